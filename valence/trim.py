"""Production trim of the stage-1 feedback capacitor from code gaps at the stage-1 decision points."""
from dataclasses import dataclass

from .pipeline import LSB, VREF

WORDS = 32
POINTS = {"high": VREF / 4, "low": -VREF / 4}
LEVELS = 12
SHIFT = 0.05


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    point: str        # "high" or "low" decision point
    vin: float        # differential input, V
    shift: int        # +1: that threshold moved above the input, -1: below


@dataclass(frozen=True)
class TrimResult:
    word: int
    gap_per_step: float
    gaps: dict        # word -> gap in LSB, mean of both points
    at_limit: bool


def plan(levels=LEVELS):
    """Inputs spread over exactly 1 LSB at each decision point, thresholds alternated every sample."""
    if levels < LEVELS:
        raise TrimError(f"at least {LEVELS} input levels are needed, not {levels}")
    samples = []
    for point, centre in POINTS.items():
        for index in range(levels):
            vin = centre + (index / levels - 0.5 + 0.5 / levels) * LSB
            samples.append(Sample(point, vin, +1))
            samples.append(Sample(point, vin, -1))
    return samples


def threshold_pins(sample, vcm=0.55, shift=SHIFT):
    """Stage-1 threshold pin voltages for one sample: the moved comparator's pins get +-shift/2."""
    nominal = 0.05
    high = (vcm + nominal, vcm - nominal)
    low = (vcm - nominal, vcm + nominal)
    half = sample.shift * shift / 2
    if sample.point == "high":
        high = (high[0] + half, high[1] - half)
    else:
        low = (low[0] + half, low[1] - half)
    return {"vt1hp": high[0], "vt1hn": high[1], "vt1lp": low[0], "vt1ln": low[1]}


def gaps(samples, codes):
    """Code gap at each decision point, in LSB: the code with the lower stage-1 decision less the code with the higher one.

    It is 64 (Cs/Cf - 1) for a stage 1 whose back end is ideal.
    """
    if len(samples) != len(codes):
        raise TrimError(f"{len(codes)} codes for {len(samples)} samples")
    sums = {point: {+1: [], -1: []} for point in POINTS}
    for sample, code in zip(samples, codes):
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 255:
            raise TrimError(f"garbled code {code!r} at {sample}")
        sums[sample.point][sample.shift].append(code)
    result = {}
    for point, sides in sums.items():
        above, below = sides[+1], sides[-1]
        if len(above) < LEVELS or len(above) != len(below):
            raise TrimError(f"point {point}: {len(above)} and {len(below)} codes, need {LEVELS} each")
        result[point] = (sum(above) - sum(below)) / len(above)
    return result


def choose(gaps_by_word):
    """Word at which the mean gap crosses zero, from the gaps at two words."""
    if len(gaps_by_word) != 2:
        raise TrimError(f"gaps at exactly two words are needed, not {sorted(gaps_by_word)}")
    (first, gap_first), (second, gap_second) = sorted(gaps_by_word.items())
    if not 0 <= first < second < WORDS:
        raise TrimError(f"words {first} and {second} out of range")
    per_step = (gap_second - gap_first) / (second - first)
    # each set bit adds to Cf, which lowers Cs/Cf and so the gap
    if per_step > -0.02:
        raise TrimError(f"gap moves {per_step:+.4f} LSB a step; the trim bank does not act, or acts backwards")
    exact = first - gap_first / per_step
    word = int(round(exact))
    at_limit = word <= 0 or word >= WORDS - 1
    word = max(0, min(WORDS - 1, word))
    return TrimResult(word, per_step, dict(sorted(gaps_by_word.items())), at_limit)


def find_word(convert, words=(8, 24), levels=LEVELS):
    """Run the procedure on a converter: convert(samples, word) returns one code a sample."""
    samples = plan(levels)
    measured = {}
    for word in words:
        point_gaps = gaps(samples, list(convert(samples, word)))
        measured[word] = (point_gaps["high"] + point_gaps["low"]) / 2
    return choose(measured)
