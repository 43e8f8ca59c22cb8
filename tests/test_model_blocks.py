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


def synthetic_rows(kind="first", gain=2.0, offset=0.002, step=0.4):
    """Residues of the model's stage, r(v, D) = F(g v - D s + r0), with the bend F(u) = wide(u / 2)."""
    rows = []
    for samples in blocks.schedule(kind):
        for vin, decision in samples[blocks.WARMUP:]:
            rows.append((vin, decision, wide((gain * vin - step * decision + offset) / 2)))
    return rows


def test_schedule_holds_every_ramp_point_once_and_ends_on_the_step():
    for kind in ("first", "cell"):
        runs = blocks.schedule(kind)
        judged = [sample for samples in runs for sample in samples[blocks.WARMUP:]]
        assert sorted(vin for vin, decision in judged if decision == 0) == sorted(blocks.RAMP)
        assert runs[0][-2:] == [(-blocks.STEP, -1), (blocks.STEP, 1)]
        assert all(samples[:blocks.WARMUP] == [(0.0, 0)] * blocks.WARMUP for samples in runs)
    assert len(blocks.schedule("first")) == 2 and len(blocks.schedule("cell")) == 1
    with pytest.raises(blocks.BlockError):
        blocks.schedule("flash")


def test_stage_results_from_synthetic_rows():
    rows = synthetic_rows()
    # the held sample is the last one and settles 0.1% short
    *rest, (vin, decision, residue) = rows
    rows = rest + [(vin, decision, residue * 0.999)]
    result = blocks.stage_results(rows, residue, halfway=residue * 0.9999)
    assert result["gain"] == pytest.approx(2, rel=1e-6)
    assert result["window_v"] == pytest.approx(wide(0.33), rel=0.03)
    assert result["dac_step_v"] == pytest.approx(0.4, rel=1e-4)
    assert result["offset_v"] == pytest.approx(0.002, abs=1e-6)
    assert result["settle_error"] == pytest.approx(-0.001, rel=1e-3)
    assert result["hold_drift"] == pytest.approx(-1e-4, rel=1e-3)
    assert result["curve_in_v"] == sorted(result["curve_in_v"])
    with pytest.raises(blocks.BlockError):
        blocks.stage_results(rows + [rows[0]], residue)


def test_dac_step_from_curve_known_answer_and_sign():
    x = [-0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4]
    y = [2 * v + 0.001 for v in x]
    points = [(0.39, 1, 2 * 0.39 + 0.001 - 0.45), (-0.39, -1, -2 * 0.39 + 0.001 + 0.45)]
    assert blocks.dac_step_from_curve(x, y, 2.0, 0.001, 0.0, points) == pytest.approx(0.45, rel=1e-9)
    # a bent curve is taken back through the bend: F(u) = u - 0.5 u^3
    bent = [2 * v - 0.5 * (2 * v) ** 3 for v in np.linspace(-0.45, 0.45, 91)]
    target = 0.78 - 0.4
    point = (0.39, 1, target - 0.5 * target ** 3)
    assert blocks.dac_step_from_curve(list(np.linspace(-0.45, 0.45, 91)), bent, 2.0, 0.0, 0.0,
                                      [point]) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.dac_step_from_curve(x, y, 2.0, 0.0, 0.0, [(0.1, 0, 0.2)])
    with pytest.raises(blocks.BlockError):
        blocks.dac_step_from_curve(x, y, 2.0, 0.0, 0.0, [(0.39, 1, 5.0)])
    with pytest.raises(blocks.BlockError):
        blocks.dac_step_from_curve(x, y, 2.0, 0.0, 0.0, [])


STAGE_LOG = """sample 0 1.01e-07 0.1999 0
sample 1 2.01e-07 -0.3799 -1
"""


def test_read_stage_rows_checks_instant_and_decision():
    samples, starts = [(0.1, 0), (-0.39, -1)], [0.5e-7, 1.5e-7]
    assert blocks.read_stage_rows(STAGE_LOG, samples, starts) == [(0.1, 0, 0.1999), (-0.39, -1, -0.3799)]
    with pytest.raises(blocks.BlockError):
        blocks.read_stage_rows(STAGE_LOG, samples, [0.5e-7, 2.5e-7])
    with pytest.raises(blocks.BlockError):
        blocks.read_stage_rows(STAGE_LOG.replace("-0.3799 -1", "-0.3799 0"), samples, starts)
    with pytest.raises(blocks.BlockError):
        blocks.read_stage_rows(STAGE_LOG.splitlines()[0], samples, starts)


def gain_rows(slopes, tail=0.0):
    rows = []
    for (low, high, decision), slope in zip(blocks.GAIN_PAIRS, slopes):
        for vin in (low, high):
            residue = 2 * vin - 0.4 * decision + (slope - 2) * (vin - (low + high) / 2)
            rows.append([0.0, residue, residue * (1 - tail), decision])
    return rows


def test_segment_slopes_known_answer_and_decisions():
    slopes = blocks.segment_slopes(gain_rows([1.99, 2.0, 2.004]))
    assert slopes == pytest.approx([1.99, 2.0, 2.004], rel=1e-9)
    wrong = gain_rows([2.0] * 3)
    wrong[0][3] = 0
    with pytest.raises(blocks.BlockError):
        blocks.segment_slopes(wrong)
    with pytest.raises(blocks.BlockError):
        blocks.segment_slopes(gain_rows([2.0] * 3)[:4])


def test_worst_slope_is_farthest_from_two_in_both_orders():
    assert blocks.worst_slope([1.99, 2.0, 2.004]) == pytest.approx(1.99)
    assert blocks.worst_slope([2.004, 2.0, 1.99]) == pytest.approx(1.99)
    assert blocks.worst_slope([1.999, 2.011]) == pytest.approx(2.011)
    assert blocks.worst_slope([2.011, 1.999]) == pytest.approx(2.011)
    with pytest.raises(blocks.BlockError):
        blocks.worst_slope([])
    with pytest.raises(blocks.BlockError):
        blocks.worst_slope([2.0, float("nan")])


def test_tail_is_the_largest_share_in_percent():
    rows = gain_rows([2.0] * 3)
    rows[2][2] = rows[2][1] * 1.002
    rows[4][2] = rows[4][1] * (1 - 0.0005)
    assert blocks.tail_pct(rows) == pytest.approx(0.2, rel=1e-6)
    assert blocks.tail_pct(list(reversed(rows))) == pytest.approx(0.2, rel=1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.tail_pct([])
    with pytest.raises(blocks.BlockError):
        blocks.tail_pct([[0.0, 0.0, 0.0001, 0]])


def test_moved_gains_follow_the_trim_gain_per_word():
    moved = blocks.moved_gains(1.99, {8: 1.98, 24: 2.02}, 16)
    assert moved == {8: pytest.approx(1.97), 24: pytest.approx(2.01)}
    assert blocks.moved_gains(1.99, {"24": 2.02, "8": 1.98}) == moved
    with pytest.raises(blocks.BlockError):
        blocks.moved_gains(1.99, {8: 1.98, 8.0: 2.0})
    with pytest.raises(blocks.BlockError):
        blocks.moved_gains(float("nan"), {8: 1.98, 24: 2.02})


FIRST_READ = (blocks.WARMUP + 1) * 1e-7 + 1e-9
GAIN_LOG = f"""sample 0 {FIRST_READ:.4e} -0.29970 -0.29975 -1
sample 1 {FIRST_READ + 1e-7:.4e} 0.09990 0.09989 -1
"""


def test_read_gain_rows_at_stage_two_sampling():
    rows = blocks.read_gain_rows(GAIN_LOG, 2)
    assert rows[1] == [pytest.approx(FIRST_READ + 1e-7), 0.0999, 0.09989, -1.0]
    early = f"{FIRST_READ + 0.5e-7:.4e}"
    with pytest.raises(blocks.BlockError):
        blocks.read_gain_rows(GAIN_LOG.replace(f"{FIRST_READ + 1e-7:.4e}", early), 2)
    with pytest.raises(blocks.BlockError):
        blocks.read_gain_rows(GAIN_LOG, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_gain_rows(GAIN_LOG.replace("0.09989", "0.0998x"), 2)


def test_gain_samples_switch_words_after_the_warm_up():
    samples = blocks.gain_samples((8, 24), (blocks.GAIN_PAIRS[1],))
    assert samples == [(0.0, 8)] * blocks.WARMUP + [(-0.05, 8), (0.05, 8), (-0.05, 24), (0.05, 24)]


def test_trim_sources_switch_only_the_bits_that_change():
    lines = blocks._trim_sources([8, 8, 24], [0.0, 1e-7, 2.1e-7])
    assert lines[3] == "Vtrim3 trim3 0 {vdd}"
    assert lines[4].startswith("Vtrim4 trim4 0 pwl(0 {0.0*vdd} 210.000n {0.0*vdd} 211.000n {1.0*vdd}")
    assert lines[0] == "Vtrim0 trim0 0 0"


def test_comparator_results_of_the_merged_deck():
    reads = [(copy, [-0.01, 0.0, 0.01]) for copy, _, _, _ in blocks.COMPARATORS]
    count = len(reads)
    log = "\n".join(f"strobe {index} " + " ".join([f"{1.2 * (index > 0):.1f}"] * count) for index in range(3))
    result = blocks.comparator_results(log, reads, 1.2)
    assert set(result) == {copy for copy, _, _, _ in blocks.COMPARATORS}
    assert result["flash_mid"] == pytest.approx(-0.005)
    with pytest.raises(blocks.BlockError):
        blocks.comparator_results(log.replace("strobe 1 1.2", "strobe 1 0.6"), reads, 1.2)


def line_rows(gain, offset, step, pairs=blocks.GAIN_PAIRS):
    return [(1e-7, gain * vin - decision * step + offset, 0.0, decision)
            for low, high, decision in pairs for vin in (low, high)]


def test_line_from_gain_gives_back_gain_offset_and_step():
    line = blocks.line_from_gain(line_rows(1.987, 0.002, 0.3985))
    assert line["gain"] == pytest.approx(1.987, abs=1e-9)
    assert line["offset_v"] == pytest.approx(0.002, abs=1e-9)
    assert line["dac_step_v"] == pytest.approx(0.3985, abs=1e-9)


def test_line_from_gain_keeps_the_sign_of_the_step():
    rows = line_rows(2.0, 0.0, -0.4)
    assert blocks.line_from_gain(rows)["dac_step_v"] == pytest.approx(-0.4)


def test_line_from_gain_needs_a_centre_pair_and_whole_rows():
    pairs = ((-0.35, -0.15, -1), (0.15, 0.35, 1))
    with pytest.raises(blocks.BlockError):
        blocks.line_from_gain(line_rows(2.0, 0.0, 0.4, pairs), pairs)
    with pytest.raises(blocks.BlockError):
        blocks.line_from_gain(line_rows(2.0, 0.0, 0.4)[:-1])


def test_stage_results_leave_the_window_unset_when_the_curve_never_bends():
    inputs = [-0.43, -0.39, -0.35, -0.31, -0.2, -0.1, 0.0, 0.1, 0.2, 0.31, 0.35, 0.39, 0.43]
    rows = [(vin, 0, 2 * vin) for vin in inputs] + [(-0.39, -1, -0.38), (0.39, 1, 0.38)]
    result = blocks.stage_results(rows, 0.38)
    assert result["window_v"] is None and "limit" in result["window_note"]
    assert result["gain"] == pytest.approx(2.0)
