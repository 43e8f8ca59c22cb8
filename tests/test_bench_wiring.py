import json
from pathlib import Path

import pytest

from valence import decks, model_bench, model_blocks, model_noise, trimmed_bench

PARAMS = json.loads((Path(__file__).parent / "cases" / "model_params_tt.json").read_text())["params"]


def fake_stage(kind, header_text, netlist, folder, name, word=16, extra=()):
    stage = dict(PARAMS["first" if kind == "first" else "cell"])
    for key in [key for key in stage if key.startswith("threshold")]:
        del stage[key]
    stage.update({"hold_drift": 0.0, "window_v": 0.7, "runs_cpu_s": [100.0], "cpu_s": 100.0})
    return stage


def fake_comparators(header_text, netlist, folder, name):
    cell = {key: value for key, value in PARAMS["cell"].items() if key.startswith("threshold")}
    first = {key: value for key, value in PARAMS["first"].items() if key.startswith("threshold")}
    return {"first": first, "cell": cell, "runs_cpu_s": [10.0, 10.0, 10.0], "cpu_s": 30.0}


def fake_gains(header_text, netlist, folder, name, words=(16,), pairs=model_blocks.GAIN_PAIRS, extra=()):
    assert ".temp 27" in header_text or name == "gain"
    table = {8: 2.0095, 24: 1.9868}
    rows = [(1e-7, 1.9990 * vin - decision * 0.3996, 1.9990 * vin - decision * 0.3996, decision)
            for low, high, decision in pairs for vin in (low, high)]
    return {"cpu_s": 50.0, "words": {word: {"gain": table.get(word, 1.9990), "slopes": [1.9990] * len(pairs),
                                            "tail_pct": 0.03, "rows": rows} for word in words}}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2\n")
    netlist = tmp_path / "mdac1.spice"
    netlist.write_text(".subckt mdac1 a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(model_blocks, "stage_params", fake_stage)
    monkeypatch.setattr(model_blocks, "comparator_params", fake_comparators)
    monkeypatch.setattr(model_blocks, "gain_params", fake_gains)
    return tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_model_bench_prints_its_figures_and_the_block_cost(bench, monkeypatch, capsys):
    noise = {"amp_out_v_rms": 3e-4, "amp_in_v_rms": 1.5e-4, "ktc_v_rms": 1e-4}
    monkeypatch.setattr(model_noise, "noise_params",
                        lambda *args: {"stage1": noise, "stage": noise, "cpu_s": 8.0})
    monkeypatch.setattr(model_noise, "sampling_params",
                        lambda *args: dict(PARAMS["sampling"], cpu_s=130.0))
    assert model_bench.main() == 0
    found = figures(capsys.readouterr().out)
    # trim set 50 + 100 + 30, corner set 100 + 100 + 30 + 8 + 130
    assert float(found["block_cpu_s"]) == pytest.approx(498)
    assert 0 <= int(found["word"]) < 32 and float(found["sndr_db"]) > 40
    assert float(found["trim_gain_word8"]) == pytest.approx(2.0095)


def test_trimmed_bench_prints_the_gain_reading_at_its_word(bench, monkeypatch, capsys):
    def fake_run(deck_text, folder, name, timeout=None):
        count = 16 + decks.WARMUP
        return "\n".join(f"code {index} {40 + 10 * index}" for index in range(count)) + "\n"

    monkeypatch.setattr(decks, "run", fake_run)
    assert trimmed_bench.main() == 0
    found = figures(capsys.readouterr().out)
    assert float(found["stage_gain"]) == pytest.approx(1.9990)
    assert float(found["gain_error_pct"]) == pytest.approx(-0.05)
    assert float(found["tail_pct"]) == pytest.approx(0.03)
    assert float(found["block_cpu_s"]) == pytest.approx(360)
