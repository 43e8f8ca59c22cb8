import numpy as np
import pytest

from valence import window_post as post


def saturating(drive, positive=5.0, negative=5.0, gain=-1.0):
    """Residue whose incremental gain falls 1% at |residue| = limit / 10."""
    ideal = gain * np.asarray(drive)
    limit = np.where(ideal >= 0, positive, negative)
    return limit * np.tanh(ideal / limit)


def test_known_window():
    drive = np.linspace(-0.6, 0.6, 3000)
    assert post.gain_window(drive, saturating(drive)) == pytest.approx(0.5, rel=0.02)


def test_doubled_limit_doubles_the_window():
    drive = np.linspace(-1.2, 1.2, 3000)
    assert post.gain_window(drive, saturating(drive, 10.0, 10.0)) == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("positive, negative", [(4.0, 6.0), (6.0, 4.0)])
def test_unequal_sides_give_the_smaller(positive, negative):
    drive = np.linspace(-0.6, 0.6, 3000)
    window = post.gain_window(drive, saturating(drive, positive, negative))
    assert window == pytest.approx(0.4, rel=0.02)


def test_margins_pick_each_core():
    result = post.margins({1: 480.0, 2: 460.0}, {1: 400.0, 2: 420.0, 3: 300.0, 4: 300.0, 5: 300.0, 6: 300.0})
    assert result[1] == pytest.approx(80.0)
    assert result[2] == pytest.approx(40.0)
    assert min(result.values()) == pytest.approx(40.0)


def write_sweep(path):
    """Drive ramps -0.6 V to +0.6 V from 0.61 us to 1.61 us, as in the thresh bench."""
    time = np.linspace(0.1e-6, 1.7e-6, 3200)
    drive = np.interp(time, [0.61e-6, 1.61e-6], [-0.6, 0.6])
    np.savetxt(path, np.column_stack([time, drive, time, saturating(drive)]))


def log_text(peaks):
    return "\n".join(f"peak{stage}_mv = {value}" for stage, value in peaks.items()) + "\n"


def test_main_prints_the_least_margin(tmp_path, capsys):
    for core in (1, 2):
        write_sweep(tmp_path / f"sweep{core}.txt")
    (tmp_path / "run.log").write_text(log_text({1: 400, 2: 350, 3: 300, 4: 430, 5: 200, 6: 100}))
    assert post.main(tmp_path) == 0
    output = capsys.readouterr().out
    assert "window_margin_stage = 4" in output
    margin = float(output.split("window_margin_mv = ")[1].split()[0])
    assert margin == pytest.approx(70.0, abs=10.0)


def test_missing_sweep_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_text({k: 100 for k in range(1, 7)}))
    with pytest.raises(post.MeasureError, match="no sweep file"):
        post.main(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep1.txt").write_text("1 2 3 x\n" * 100)
    with pytest.raises(post.MeasureError):
        post.read_sweep(tmp_path / "sweep1.txt")


def test_missing_peak_fails():
    with pytest.raises(post.MeasureError, match="peak3_mv"):
        post.read_peaks("peak1_mv = 1\npeak2_mv = 2\npeak4_mv = 4\npeak5_mv = 5\npeak6_mv = 6\n")


def test_zero_peak_fails():
    with pytest.raises(post.MeasureError, match="peak2_mv is 0"):
        post.read_peaks(log_text({1: 300, 2: 0, 3: 200, 4: 200, 5: 200, 6: 200}))


def test_failed_measurement_fails():
    text = "Error: no such vector as res1.\n meas tran value find res1 at=4.97e-07 failed!\n"
    with pytest.raises(post.MeasureError, match="failed measurements"):
        post.read_peaks(text + log_text({k: 300 for k in range(1, 7)}))


def test_windows_only_needs_no_run_log(tmp_path, capsys):
    for core in (1, 2):
        write_sweep(tmp_path / f"sweep{core}.txt")
    assert post.main(tmp_path, windows_only=True) == 0
    output = capsys.readouterr().out
    assert "window1_mv = " in output and "window2_mv = " in output
    assert "window_margin" not in output
    (tmp_path / "sweep2.txt").unlink()
    with pytest.raises(post.MeasureError, match="no sweep file"):
        post.main(tmp_path, windows_only=True)
