import pytest

from valence import windows


def test_windows_of_the_stage():
    result = windows.stage_windows()
    assert result.threshold_error == pytest.approx(0.100)
    assert result.internal_point == pytest.approx(0.400)
    assert result.saturation_needed == pytest.approx(0.450)
    assert result.side_low == pytest.approx(0.325)
    assert result.side_high == pytest.approx(0.775)


def test_residue_peak_grows_twice_as_fast_as_the_threshold_error():
    assert windows.residue_peak(0.0) == pytest.approx(0.4)
    assert windows.residue_peak(0.12) == pytest.approx(0.44)
    assert windows.residue_peak(-0.12) == pytest.approx(0.44)
