import pytest

from valence import decks, trim_words


def test_gain_error_from_the_log():
    assert trim_words.gain_error_pct("x\nstage_gain = 2.004\n") == pytest.approx(0.2)
    assert trim_words.gain_error_pct("stage_gain = 1.996\n") == pytest.approx(-0.2)


@pytest.mark.parametrize("log", ["", "stage_gain = 2.0\nstage_gain = 2.0\n", "stage_gain = nan-ish\n"])
def test_gain_error_fails_on_a_missing_or_doubled_gain(log):
    with pytest.raises((decks.SimulationError, ValueError)):
        trim_words.gain_error_pct(log)
