import math

import numpy as np
import pytest

from valence import model_blocks as blocks


# curve with a known 1% point: y = 2x(1 - (x/0.9)^2), y' = 2(1 - 3x^2/0.81)
def cubic(x):
    return 2 * x * (1 - (x / 0.9) ** 2)


CUBIC_EDGE = math.sqrt(0.0081 / 3)


def test_gain_window_known_point():
    x = np.linspace(-0.3, 0.3, 121)
    window = blocks.gain_window(list(x), list(cubic(x)))
    assert window == pytest.approx(cubic(CUBIC_EDGE), rel=0.02)


def test_gain_window_takes_nearer_side_in_both_orders():
    x = np.linspace(-0.3, 0.3, 121)
    # gain falls sooner on the positive side (a = 0.6) than on the negative one (a = 0.9)
    lopsided = [2 * v * (1 - (v / (0.6 if v > 0 else 0.9)) ** 2) for v in x]
    edge = math.sqrt(0.36 * 0.01 / 3)
    expected = 2 * edge * (1 - (edge / 0.6) ** 2)
    assert blocks.gain_window(list(x), lopsided) == pytest.approx(expected, rel=0.03)
    mirrored = [-value for value in reversed(lopsided)]
    assert blocks.gain_window(list(x), mirrored) == pytest.approx(expected, rel=0.03)
    # unsorted input gives the same answer
    order = np.random.default_rng(1).permutation(len(x))
    assert blocks.gain_window(list(x[order]), list(np.asarray(lopsided)[order])) == pytest.approx(expected, rel=0.03)


# the same shape with its 1% point at 0.33 V input, as a stage would have it
WIDE = 0.33 * math.sqrt(300)


def wide(x):
    return 2 * x * (1 - (x / WIDE) ** 2)


def test_gain_window_sparse_ramp():
    x = np.array(blocks.RAMP)
    window = blocks.gain_window(list(x), list(wide(x)))
    assert window == pytest.approx(wide(0.33), rel=0.03)


def test_gain_window_fails_without_drop_or_on_bad_input():
    x = [-0.3, -0.1, 0.0, 0.1, 0.3]
    with pytest.raises(blocks.BlockError):
        blocks.gain_window(x, [2 * v for v in x])
    with pytest.raises(blocks.BlockError):
        blocks.gain_window(x, [0.1, 0.2, float("nan"), 0.3, 0.4])
    with pytest.raises(blocks.BlockError):
        blocks.gain_window(x, [1.0, 2.0])
    with pytest.raises(blocks.BlockError):
        blocks.gain_window(x, [-2 * v for v in x])


def test_small_signal_gain_and_offset():
    x = list(blocks.RAMP)
    y = [1.98 * v + 0.004 for v in x]
    assert blocks.small_signal_gain(x, y) == pytest.approx(1.98, rel=1e-9)
    assert blocks.value_at_zero(x, y) == pytest.approx(0.004, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.small_signal_gain([-0.1, 0.0, 0.1, 0.3, 0.4], [-0.2, 0.0, 0.2, 0.6, 0.8])


def test_dac_step_sign_and_size():
    # residue 2 vin - D vref with vref = 0.4
    points = [(0.2, 0.2 - 0.4, 1), (-0.2, -0.2 + 0.4, -1)]
    assert blocks.dac_step(points) == pytest.approx(0.4)
    with pytest.raises(blocks.BlockError):
        blocks.dac_step([])
    with pytest.raises(blocks.BlockError):
        blocks.dac_step([(0.2, 0.2, 0)])


def test_settle_fraction_signed():
    assert blocks.settle_fraction(0.399, 0.4) == pytest.approx(-0.0025)
    assert blocks.settle_fraction(-0.399, -0.4) == pytest.approx(-0.0025)
    assert blocks.settle_fraction(0.401, 0.4) == pytest.approx(0.0025)
    with pytest.raises(blocks.BlockError):
        blocks.settle_fraction(0.0, 0.0)


def test_threshold_known_flip_in_both_orders():
    levels = [0.1 + 0.001 * step for step in range(-5, 6)]
    bits = [0 if level < 0.1025 else 1 for level in levels]
    assert blocks.threshold(levels, bits) == pytest.approx(0.1025)
    assert blocks.threshold(list(reversed(levels)), list(reversed(bits))) == pytest.approx(0.1025)


def test_threshold_fails_without_single_rising_flip():
    levels = [0.001 * step for step in range(5)]
    for bits in ([0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [1, 1, 0, 0, 0], [0, 1, 0, 1, 1], [0, 0, 2, 1, 1]):
        with pytest.raises(blocks.BlockError):
            blocks.threshold(levels, bits)
    with pytest.raises(blocks.BlockError):
        blocks.threshold(levels, [0, 1])


LOG = """Total analysis time (seconds) = 12.5
sample 0 5.49e-07 -0.679 0
sample 1 6.49e-07 -0.62 0.000000e+00
settled_v = 0.3801
"""


def test_log_lines_read_and_fail():
    rows = blocks.read_lines(LOG, "sample", 2, 3)
    assert rows[1] == [6.49e-07, -0.62, 0.0]
    assert blocks.read_value(LOG, "settled_v") == pytest.approx(0.3801)
    assert blocks.read_cpu(LOG) == pytest.approx(12.5)
    with pytest.raises(blocks.BlockError):
        blocks.read_lines(LOG, "sample", 3, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_lines(LOG.replace("-0.62", "-0.6x2"), "sample", 2, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_lines(LOG + "sample 1 6.49e-07 -0.62 0\n", "sample", 2, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_lines(LOG + "meas tran res failed!\n", "sample", 2, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_value(LOG, "missing_v")
    with pytest.raises(blocks.BlockError):
        blocks.read_cpu("no time here")


def test_stage_results_from_a_synthetic_log():
    samples = blocks.schedule()[blocks.WARMUP:]
    starts = [index * 1e-7 for index in range(len(samples))]
    lines = []
    for index, ((vin, decision), start) in enumerate(zip(samples, starts)):
        residue = wide(vin) + 0.002 - 0.4 * decision
        if index == len(samples) - 1:
            residue *= 0.999
        lines.append(f"sample {index} {start + 49e-9:.4e} {residue:.8f} {decision}")
    settled = wide(blocks.STEP) + 0.002 - 0.4
    lines.append(f"settled_v = {settled:.8f}")
    result = blocks.stage_results("\n".join(lines), samples, starts)
    assert result["gain"] == pytest.approx(2, rel=1e-6)
    assert result["window_v"] == pytest.approx(wide(0.33), rel=0.03)
    assert result["dac_step_v"] == pytest.approx(0.4, rel=1e-4)
    assert result["offset_v"] == pytest.approx(0.002, abs=1e-6)
    assert result["settle_error"] == pytest.approx(-0.001, rel=1e-3)
    assert result["curve_in_v"] == sorted(result["curve_in_v"])
    # a forced decision that did not happen fails
    wrong = "\n".join(lines).replace(f"sample {len(samples) - 1} ", "X", 1)
    with pytest.raises(blocks.BlockError):
        blocks.stage_results(wrong, samples, starts)
    flipped = "\n".join(lines).replace(" 1\nsample", " -1\nsample", 1)
    with pytest.raises(blocks.BlockError):
        blocks.stage_results(flipped, samples, starts)
