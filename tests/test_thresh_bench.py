import pytest

from valence import decks, thresh_bench


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota1 a b\n.ends\n")
    return path


def test_deck_text_sets_params_and_includes(tmp_path, netlist):
    template = tmp_path / "bench.spice"
    template.write_text("bench title\n.include ../spice/adc.spice\n.param dth=0.07\n.param lsb=3.125m\n"
                        'sim_args=["$ROOT/build/rtl/correction.vvp"]\n')
    text = thresh_bench.deck_text(template, "* header\n.temp 27\n", netlist, {"dth": "-0.07"})
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert lines[1:3] == ["* header", ".temp 27"]
    assert f".include {decks.ROOT / 'spice' / 'adc.spice'}" in lines
    assert ".param dth=-0.07" in lines and ".param dth=0.07" not in lines
    assert ".param lsb=3.125m" in lines
    assert f'sim_args=["{decks.ROOT}/build/rtl/correction.vvp"]' in lines


def test_deck_text_fails_without_the_param_or_the_deck(tmp_path, netlist):
    template = tmp_path / "bench.spice"
    template.write_text("bench title\n.param lsb=3.125m\n")
    with pytest.raises(decks.SimulationError):
        thresh_bench.deck_text(template, "* header\n", netlist, {"dth": "0.07"})
    with pytest.raises(decks.SimulationError):
        thresh_bench.deck_text(tmp_path / "none.spice", "* header\n", netlist)


def test_benches_hold_the_lines_that_the_bench_sets():
    text = thresh_bench.CONVERTER.read_text()
    assert ".param dth=" in text and "code_error_lsb" in text
    window = thresh_bench.WINDOW.read_text()
    assert "wrdata sweep1.txt" in window and "wrdata sweep2.txt" in window


def test_main_judges_the_log_that_the_runner_returned(tmp_path, netlist, monkeypatch, capsys):
    import numpy as np

    time = np.linspace(0.1e-6, 1.7e-6, 3200)
    drive = np.interp(time, [0.61e-6, 1.61e-6], [-0.6, 0.6])
    residue = 0.56 * np.tanh(2 * drive / 0.56)
    for core in (1, 2):
        np.savetxt(tmp_path / f"sweep{core}.txt", np.column_stack([time, drive, time, residue]))
    # the first run's log on disk stopped early; the retry's log is what the runner returns
    (tmp_path / "run.log").write_text("Timestep too small\n")
    good = "code_error_lsb = 0\n" + "".join(f"peak{stage}_mv = {100 * stage}\n" for stage in range(1, 7))
    monkeypatch.setattr(decks, "run", lambda text, folder, name: good if name == "run" else "")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DTH", "0.07")
    assert thresh_bench.main() == 0
    output = capsys.readouterr().out
    assert "peak6_mv = 600.0" in output
    assert "window_margin_stage = 6" in output
