import pytest

from valence import convert_bench, decks

LOG = """sample 31 code 33 expected 33
worst_lsb = 1
power_mw            =  4.256932e+00 from=  1.200000e-06 to=  2.200000e-06
"""


def test_figures_read_from_the_log():
    assert convert_bench.read_figures(LOG) == {"worst_lsb": 1.0, "power_mw": pytest.approx(4.256932)}
    log = LOG.replace("worst_lsb = 1", "worst_lsb = 1000").replace("4.256932e+00", "2.160684e+00")
    assert convert_bench.read_figures(log) == {"worst_lsb": 1000.0, "power_mw": pytest.approx(2.160684)}
    log = LOG.replace(" from=  1.200000e-06 to=  2.200000e-06", "")
    assert convert_bench.read_figures(log) == {"worst_lsb": 1.0, "power_mw": pytest.approx(4.256932)}


def test_a_missing_doubled_or_garbled_figure_fails():
    log = LOG
    with pytest.raises(decks.SimulationError):
        convert_bench.read_figures(log.replace("worst_lsb = 1\n", ""))
    with pytest.raises(decks.SimulationError):
        convert_bench.read_figures(log + "worst_lsb = 0\n")
    with pytest.raises(decks.SimulationError):
        convert_bench.read_figures(log.replace("4.256932e+00", "nan"))
