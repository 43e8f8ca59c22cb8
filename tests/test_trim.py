import pytest

from valence import trim
from valence.pipeline import LSB, VREF, Pipeline, Stage

STEP = 0.0015


def converter(mismatch, asymmetry=0.0):
    """Synthetic converter whose stage-1 Cs/Cf is (1 + mismatch) at word 16."""

    def convert(samples, word):
        codes = []
        for sample in samples:
            pins = trim.threshold_pins(sample)
            ratio = (1 + mismatch) / (1 + STEP * (word - 16))
            first = Stage(ratio=ratio,
                          threshold_high=pins["vt1hp"] - pins["vt1hn"],
                          threshold_low=pins["vt1lp"] - pins["vt1ln"])
            pipeline = Pipeline(stages=[first] + [Stage() for _ in range(5)])
            bits, flash = pipeline.decisions(sample.vin)
            high, low = bits[0]
            dac = high + low - 1
            # a reference error that differs between the two DAC levels
            residue = (1 + ratio) * sample.vin - ratio * dac * VREF * (1 + asymmetry * dac)
            rest = Pipeline(stages=[Stage() for _ in range(5)])
            rest_bits, flash = rest.decisions(residue)
            from valence.pipeline import correct
            codes.append(correct([bits[0]] + rest_bits, flash))
        return codes

    return convert


def test_plan_spreads_one_lsb_per_point():
    samples = trim.plan()
    assert len(samples) == 2 * 2 * 12
    for point, centre in trim.POINTS.items():
        levels = sorted({s.vin for s in samples if s.point == point})
        assert len(levels) == 12
        assert levels[-1] - levels[0] == pytest.approx(11 / 12 * LSB)
        assert sum(levels) / 12 == pytest.approx(centre)
    shifts = [s.shift for s in samples]
    assert all(a != b for a, b in zip(shifts, shifts[1:]))


def test_plan_refuses_too_few_levels():
    with pytest.raises(trim.TrimError):
        trim.plan(levels=6)


def test_threshold_pins_move_the_named_comparator():
    sample = trim.Sample("high", 0.1, +1)
    pins = trim.threshold_pins(sample)
    assert pins["vt1hp"] - pins["vt1hn"] == pytest.approx(0.15)
    assert pins["vt1lp"] - pins["vt1ln"] == pytest.approx(-0.10)
    assert (pins["vt1hp"] + pins["vt1hn"]) / 2 == pytest.approx(0.55)
    pins = trim.threshold_pins(trim.Sample("low", -0.1, -1))
    assert pins["vt1lp"] - pins["vt1ln"] == pytest.approx(-0.15)
    assert pins["vt1hp"] - pins["vt1hn"] == pytest.approx(0.10)


@pytest.mark.parametrize("mismatch, expected", [(0.0, 16), (0.006, 20), (-0.009, 10), (0.015, 26)])
def test_known_mismatch_gives_known_word(mismatch, expected):
    result = trim.find_word(converter(mismatch))
    # 12 levels resolve the gap to 1/12 LSB, about one step
    assert abs(result.word - expected) <= 1
    assert not result.at_limit
    # a step moves the gap by about 64 * 0.15% of a stage-1 segment
    assert result.gap_per_step == pytest.approx(-64 * STEP, rel=0.25)


def test_word_beyond_range_is_reported():
    result = trim.find_word(converter(0.04))
    assert result.word == 31
    assert result.at_limit


def test_unequal_gaps_at_the_two_points_in_both_orders():
    plus = trim.find_word(converter(0.006, asymmetry=0.004))
    minus = trim.find_word(converter(0.006, asymmetry=-0.004))
    assert plus.word == minus.word == 20


def test_gap_sign_and_size_from_codes():
    samples = trim.plan()
    codes = [130 if s.shift > 0 and s.point == "high" else 128 for s in samples]
    gaps = trim.gaps(samples, codes)
    assert gaps["high"] == pytest.approx(2.0)
    assert gaps["low"] == pytest.approx(0.0)


def test_choose_in_both_word_orders():
    first = trim.choose({8: 0.8, 24: -0.8})
    second = trim.choose({24: -0.8, 8: 0.8})
    assert first.word == second.word == 16
    assert first.gap_per_step == pytest.approx(-0.1)
    assert trim.choose({8: 0.4, 24: -1.2}).word == 12


def test_missing_codes_fail():
    samples = trim.plan()
    with pytest.raises(trim.TrimError, match="codes for"):
        trim.gaps(samples, [128] * (len(samples) - 1))


@pytest.mark.parametrize("bad", [None, 256, -1, "128", 12.5, True])
def test_garbled_code_fails(bad):
    samples = trim.plan()
    codes = [128] * len(samples)
    codes[5] = bad
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.gaps(samples, codes)


def test_dead_trim_bank_fails():
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.choose({8: 0.3, 24: 0.3})
    with pytest.raises(trim.TrimError, match="does not act"):
        trim.choose({8: -0.8, 24: 0.8})


def test_ramp_segments_tile_the_range_in_order():
    from valence.trimmed_bench import ramp_segments
    segments = ramp_segments(-0.4, 0.4, 4)
    assert segments[0] == pytest.approx((-0.4, -0.2))
    assert segments[-1] == pytest.approx((0.2, 0.4))
    for (_, end), (begin, _) in zip(segments, segments[1:]):
        assert end == pytest.approx(begin)


def test_ramp_segments_refuse_a_falling_or_empty_ramp():
    from valence import decks
    from valence.trimmed_bench import ramp_segments
    with pytest.raises(decks.SimulationError):
        ramp_segments(0.4, -0.4, 4)
    with pytest.raises(decks.SimulationError):
        ramp_segments(-0.4, 0.4, 0)
