import pytest

from valence import cmstart_bench, decks

LOG = """stage 6 cycle 8 common mode 0.5512 V
stage 6 error 3.25 mV
cm_error_mv = 7.84
"""


def test_error_read_from_the_log():
    assert cmstart_bench.read_error(LOG) == pytest.approx(7.84)
    assert cmstart_bench.read_error(LOG.replace("7.84", "28.13")) == pytest.approx(28.13)


def test_a_stopped_run_reads_as_a_huge_error():
    log = "note: the transient stopped at 2.5161e-07\ncm_error_mv = 1000\n"
    assert cmstart_bench.read_error(log) == 1000


def test_a_missing_doubled_or_garbled_error_fails():
    with pytest.raises(decks.SimulationError):
        cmstart_bench.read_error(LOG.replace("cm_error_mv = 7.84\n", ""))
    with pytest.raises(decks.SimulationError):
        cmstart_bench.read_error(LOG + "cm_error_mv = 1.0\n")
    with pytest.raises(decks.SimulationError):
        cmstart_bench.read_error(LOG.replace("7.84", "nan"))
