import re

import pytest

from valence import decks, trim_condition


def test_read_codes_in_order():
    log = "noise\ncode 1 12.0\ncode 0 255.0000\ncode 2 0\n"
    assert decks.read_codes(log, 3) == [255, 12, 0]


@pytest.mark.parametrize("log", ["code 0 12\ncode 2 14\n", "code 0 12\n", ""])
def test_missing_codes_fail(log):
    with pytest.raises(decks.SimulationError):
        decks.read_codes(log, 3)


@pytest.mark.parametrize("value", ["12.5", "256", "-1", "0.4"])
def test_garbled_code_fails(value):
    with pytest.raises(decks.SimulationError):
        decks.read_codes(f"code 0 {value}\ncode 1 3\n", 2)


def test_corner_header_moves_temperature_and_supply():
    header = ".lib x mos_ss\n.temp -40\n.param vdd=1.08\n.param dvdd=1.08\n"
    moved = decks.corner_header(header, temp=27, vdd=1.2)
    assert ".temp 27" in moved and ".temp -40" not in moved
    assert ".param vdd=1.2" in moved and ".param dvdd=1.2" in moved
    assert ".lib x mos_ss" in moved
    with pytest.raises(decks.SimulationError):
        decks.corner_header(".lib x mos_ss\n", temp=27)


def test_planted_error_differs_in_sign_between_corners():
    assert trim_condition.PLANTED["tt"][2] > 0 > trim_condition.PLANTED["slow"][2]
    lines = trim_condition.planted_error("slow")
    assert any("xadc.xs1.xcore.sa xadc.xs1.xcore.cfa" in line for line in lines)
    top = trim_condition.planted_error("tt", prefix="")
    assert any(line.startswith("XCplanta xs1.xcore.sa xs1.csa ") for line in top)
    with pytest.raises(decks.SimulationError):
        trim_condition.planted_error("nokit")


def test_trim_header_is_27_c_and_1v2():
    moved = trim_condition.trim_header(".lib x mos_ss\n.temp -40\n.param vdd=1.08\n.param dvdd=1.08\n")
    assert ".temp 27" in moved and ".param vdd=1.2" in moved and ".param dvdd=1.2" in moved


def test_fill_sets_params_and_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "leaf_includes", lambda netlist: "* leaves")
    template = tmp_path / "bench.spice"
    template.write_text("bench: title\n.include ../spice/stage.spice\n.param count=8\n.include stimulus.spice\n.end\n")
    stimulus = tmp_path / "run_stimulus.spice"
    text = decks.fill(template, "* header\n", "net.spice", {"count": 12}, {"stimulus.spice": stimulus})
    lines = text.splitlines()
    assert lines[:3] == ["bench: title", "* header", "* leaves"]
    assert f".include {decks.ROOT / 'spice' / 'stage.spice'}" in lines
    assert ".param count=12" in lines and f".include {stimulus.resolve()}" in lines
    with pytest.raises(decks.SimulationError, match="hold"):
        decks.fill(template, "* header\n", "net.spice", {"hold": 1})
    with pytest.raises(decks.SimulationError, match="other.spice"):
        decks.fill(template, "* header\n", "net.spice", includes={"other.spice": stimulus})
    with pytest.raises(decks.SimulationError):
        decks.fill(tmp_path / "missing.spice", "* header\n", "net.spice")


def test_run_cpu_adds_a_run_and_its_retries(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "RUN_CPU", {tmp_path / "gain.sp": 10.0, tmp_path / "gain_gear.sp": 5.0,
                                           tmp_path / "gain_word8.sp": 100.0, tmp_path / "cell.sp": 2.0})
    assert decks.run_cpu(tmp_path, ["gain"]) == pytest.approx(15.0)
    assert decks.run_cpu(tmp_path, ["gain", "cell"]) == pytest.approx(17.0)
    with pytest.raises(decks.SimulationError):
        decks.run_cpu(tmp_path, ["missing"])
    with pytest.raises(decks.SimulationError):
        decks.run_cpu(tmp_path / "other", ["gain"])


def test_a_real_child_is_timed_on_its_own(tmp_path):
    import subprocess
    import sys
    process = subprocess.Popen([sys.executable, "-c", "sum(range(3000000)); raise SystemExit(3)"])
    code, seconds = decks._reap(process, None)
    assert code == 3 and 0 < seconds < 30


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.5e-07\n"
DECK = "* deck\n.option reltol=1e-3 method=trap xmu=0.4\nR1 a 0 1k\n"


def scripted(monkeypatch, logs):
    calls = []

    def fake(deck_text, folder, name, timeout):
        calls.append((name, deck_text))
        return logs[len(calls) - 1], (1 if "Timestep too small" in logs[len(calls) - 1] else 0)

    monkeypatch.setattr(decks, "_run_once", fake)
    return calls


def test_run_retries_a_failed_timestep_with_gear_first(tmp_path, monkeypatch):
    calls = scripted(monkeypatch, [STOPPED, "code 0 12\n"])
    text = decks.run(DECK, tmp_path, "ramp1")
    assert text == "code 0 12\n"
    assert [name for name, _ in calls] == ["ramp1", "ramp1_gear"]
    assert ".option reltol=1e-3 method=gear\n" in calls[1][1]
    assert "trap" not in calls[1][1] and "xmu" not in calls[1][1] and "R1 a 0 1k" in calls[1][1]


def test_run_goes_to_reltol_1e4_when_gear_stops_too(tmp_path, monkeypatch):
    calls = scripted(monkeypatch, [STOPPED, STOPPED, "code 0 12\n"])
    assert decks.run(DECK, tmp_path, "run") == "code 0 12\n"
    assert [name for name, _ in calls] == ["run", "run_gear", "run_tight"]
    assert ".option reltol=1e-4 method=gear\n" in calls[2][1]
    assert calls[2][1].count(".option") == 1


def test_run_fails_when_every_retry_stops(tmp_path, monkeypatch):
    calls = scripted(monkeypatch, [STOPPED, STOPPED, STOPPED])
    with pytest.raises(decks.SimulationError, match="run_tight"):
        decks.run(DECK, tmp_path, "run")
    assert len(calls) == 3


def test_run_on_gear_skips_the_retry_it_already_is(tmp_path, monkeypatch):
    calls = scripted(monkeypatch, [STOPPED, "code 0 12\n"])
    decks.run("* deck\n.option reltol=1e-3 method=gear\n", tmp_path, "gain")
    assert [name for name, _ in calls] == ["gain", "gain_tight"]


def test_run_fails_on_an_error_in_the_retry_that_finished(tmp_path, monkeypatch):
    calls = scripted(monkeypatch, [STOPPED, "Error: measure got find(AT) : out of interval\n"])
    with pytest.raises(decks.SimulationError, match="run_gear"):
        decks.run(DECK, tmp_path, "run")
    assert len(calls) == 2


def test_run_does_not_retry_a_run_that_failed_otherwise(tmp_path, monkeypatch):
    calls = scripted(monkeypatch, ["Error: unknown subckt: xadc\n"])
    with pytest.raises(decks.SimulationError):
        decks.run(DECK, tmp_path, "run")
    assert len(calls) == 1


@pytest.mark.parametrize("deck", ["* deck\n.option reltol=1e-4 method=gear\n", "* deck\n",
                                  "* deck\n.option seed=1 reltol=1e-3 method=trap\n"])
def test_run_does_not_retry_a_deck_without_the_step_control_line(tmp_path, monkeypatch, deck):
    calls = scripted(monkeypatch, [STOPPED, "code 0 12\n"])
    with pytest.raises(decks.SimulationError):
        decks.run(deck, tmp_path, "window")
    assert len(calls) == 1


@pytest.mark.parametrize("log, code", [("Error: no such vector\n", 0), ("fine\n", 1),
                                       ("Timestep too small\n", 1)])
def test_run_fails_on_an_error_an_exit_code_or_a_second_timestep(tmp_path, monkeypatch, log, code):
    monkeypatch.setattr(decks, "_run_once", lambda deck_text, folder, name, timeout: (log, code))
    with pytest.raises(decks.SimulationError):
        decks.run(".option reltol=1e-3\n", tmp_path, "gain")


def test_supply_ramp_is_a_straight_line_with_a_point_every_nanosecond(tmp_path):
    text = decks.supply_ramp("avdd", "vdd").replace("\n+ ", " ")
    assert text.startswith("Vavdd avdd 0 pwl(0 0 1n 0 2n {1*vdd/30} ")
    assert text.endswith(" 30n {29*vdd/30} 31n {vdd})")
    times = re.findall(r" (\d+)n ", text + " ")
    assert [int(time) for time in times] == list(range(1, 32))
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt ota1 a b\n.ends\n")
    deck = decks.Conversion(inputs=[0.0] * 5).text("* corner\n", cell).replace("\n+ ", " ")
    assert ".option reltol=1e-3 method=trap xmu=0.4" in deck
    assert "31n {vdd})" in deck and "31n {dvdd})" in deck
