import pytest

from valence import decks, trim_words


def test_gain_error_from_the_gain():
    assert trim_words.gain_error_pct(2.004) == pytest.approx(0.2)
    assert trim_words.gain_error_pct(1.996) == pytest.approx(-0.2)


@pytest.mark.parametrize("gain", [None, float("nan"), "2.0", 0.0, True])
def test_gain_error_fails_on_a_missing_or_garbled_gain(gain):
    with pytest.raises(decks.SimulationError):
        trim_words.gain_error_pct(gain)
