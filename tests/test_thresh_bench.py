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
