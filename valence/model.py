"""Error model of the pipeline, built from block simulations at one corner."""
from dataclasses import dataclass, field

import numpy as np

from . import trim
from .pipeline import BITS, LSB, STAGES, VREF, correct

CODES = 2 ** BITS
PERIOD = 100e-9
SNDR_SAMPLES = 4096
SNDR_CYCLES = 2047          # odd and prime to 4096: every sample at its own phase, just under fs/2
SNDR_AMPLITUDE = VREF * 10 ** (-0.5 / 20)   # -0.5 dBFS
DENSITY_PER_CODE = 64
SEED = 5


class ModelError(ValueError):
    pass


def _number(params, key):
    if key not in params:
        raise ModelError(f"parameter {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ModelError(f"parameter {key} is {value!r}, not a number")
    return float(value)


@dataclass
class StageModel:
    """One 1.5-bit stage: r(v, D) = (1 - eps) F(g v - D s + r0), with F the amplifier's bend.

    F is read from the D = 0 transfer curve at the end of amplify, F(g v + r0) = r(v, 0) / (1 - eps),
    so the model gives back that curve at D = 0 and moves along it by the DAC step at D = +-1.
    """
    gain: float
    dac_step: float
    offset: float
    settle_error: float
    threshold_high: float
    threshold_low: float
    bend_x: np.ndarray          # ideal outputs of the measured curve
    bend_y: np.ndarray          # the amplifier's outputs there, settled
    noise_out: float = 0.0      # amplifier noise sampled at the output, V rms (estimate from .noise)
    noise_in: float = 0.0       # kT/C of the sampling network, at the stage input, V rms

    @classmethod
    def from_params(cls, params, noise=None):
        gain = _number(params, "gain")
        step = _number(params, "dac_step_v")
        # wide bounds: a stage with a capacitor missing must still reach the figures
        if not 1.0 < gain < 3.5 or not 0.1 < step < 1.0:
            raise ModelError(f"stage gain {gain} or DAC step {step} V is not a 1.5-bit stage's")
        curve_in = np.asarray(params.get("curve_in_v", ()), dtype=float)
        curve_out = np.asarray(params.get("curve_out_v", ()), dtype=float)
        if curve_in.size < 5 or curve_in.shape != curve_out.shape or not np.all(np.isfinite(curve_out)):
            raise ModelError("the transfer curve needs at least five finite points, inputs and outputs alike")
        if np.any(np.diff(curve_in) <= 0) or np.any(np.diff(curve_out) <= 0):
            raise ModelError("the transfer curve must rise with its input")
        offset = _number(params, "offset_v")
        settle = _number(params, "settle_error")
        # a curve borrowed from another stage brings the gain, offset and settling it was measured with
        curve_gain = _number(params, "curve_gain") if "curve_gain" in params else gain
        curve_offset = _number(params, "curve_offset_v") if "curve_offset_v" in params else offset
        curve_settle = _number(params, "curve_settle_error") if "curve_settle_error" in params else settle
        noise = noise or {}
        return cls(gain=gain, dac_step=step, offset=offset, settle_error=settle,
                   threshold_high=_number(params, "threshold_high_v"),
                   threshold_low=_number(params, "threshold_low_v"),
                   bend_x=curve_gain * curve_in + curve_offset, bend_y=curve_out / (1 - curve_settle),
                   noise_out=float(noise.get("amp_out_v_rms", 0.0)),
                   noise_in=float(noise.get("ktc_v_rms", 0.0)))

    def bend(self, ideal):
        """F: the amplifier's output for an ideal output, with the last measured slope beyond the curve."""
        x, y = self.bend_x, self.bend_y
        inside = np.interp(ideal, x, y)
        low = y[0] + (ideal - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        high = y[-1] + (ideal - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        return np.where(ideal < x[0], low, np.where(ideal > x[-1], high, inside))

    def decide(self, vin, shift_high=0.0, shift_low=0.0):
        high = (vin > self.threshold_high + shift_high).astype(int)
        low = (vin > self.threshold_low + shift_low).astype(int)
        return high, low

    def residue(self, vin, high, low):
        dac = high + low - 1
        return (1 - self.settle_error) * self.bend(self.gain * vin - dac * self.dac_step + self.offset)

    def with_ratio(self, ratio):
        """The same stage and amplifier with Cs/Cf = ratio: gain 1 + ratio, DAC step in proportion."""
        scale = ratio / (self.gain - 1)
        return StageModel(1 + ratio, self.dac_step * scale, self.offset, self.settle_error,
                          self.threshold_high, self.threshold_low, self.bend_x, self.bend_y,
                          self.noise_out, self.noise_in)


@dataclass
class Trim:
    """Stage-1 Cs/Cf against the word, linear between two measured words (the bank is linear in code).

    A stage measured at one word alone gives its ratio at that word only.
    """
    words: tuple
    ratios: tuple

    @classmethod
    def from_gains(cls, gains):
        # words may come back from JSON as strings
        items = sorted((int(word), _number(gains, word)) for word in gains)
        if len(items) not in (1, 2) or len({word for word, _ in items}) != len(items):
            raise ModelError(f"the trim needs the stage-1 gain at one or two words, not {sorted(gains)}")
        return cls(tuple(word for word, _ in items), tuple(gain - 1 for _, gain in items))

    def ratio(self, word):
        if not 0 <= word < trim.WORDS:
            raise ModelError(f"trim word {word} out of range")
        if len(self.words) == 1:
            if word != self.words[0]:
                raise ModelError(f"stage 1 was measured at word {self.words[0]}, not {word}")
            return self.ratios[0]
        (first, second), (ratio_first, ratio_second) = self.words, self.ratios
        return ratio_first + (word - first) * (ratio_second - ratio_first) / (second - first)


@dataclass
class Sampling:
    """Stage-1 sampling error e = a0 + a1 v + a2 v^2 + b dv/dt + c v dv/dt, from a near-Nyquist sine run."""
    a0: float = 0.0
    a1: float = 0.0
    b: float = 0.0
    c: float = 0.0
    a2: float = 0.0

    @classmethod
    def from_params(cls, params):
        if params is None:
            return cls()
        # a2 is fitted only where it halves the residual
        return cls(*(_number(params, key) for key in ("a0", "a1", "b", "c")),
                   _number(params, "a2") if "a2" in params else 0.0)

    def error(self, v, slope):
        return self.a0 + self.a1 * v + self.a2 * v ** 2 + self.b * slope + self.c * v * slope


@dataclass
class Converter:
    """Six stages, the flash and the digital correction of rtl/correction.sv."""
    first: StageModel
    cells: list
    flash: tuple
    trim: Trim
    word: int = 16
    sampling: Sampling = field(default_factory=Sampling)

    @classmethod
    def from_params(cls, params, word=16, noise=True):
        """params: 'first' and 'cell' stage dicts, 'trim_gains' {word: stage-1 gain}, 'flash_v', optional
        'noise' {'first': ..., 'cell': ...} and 'sampling'."""
        for key in ("first", "cell", "trim_gains", "flash_v"):
            if key not in params:
                raise ModelError(f"parameter set {key} is missing")
        noises = params.get("noise") or {} if noise else {}
        first = StageModel.from_params(params["first"], noises.get("first"))
        cell = StageModel.from_params(params["cell"], noises.get("cell"))
        flash = tuple(float(value) for value in params["flash_v"])
        if len(flash) != 3 or list(flash) != sorted(flash):
            raise ModelError(f"the flash needs three rising thresholds, not {params['flash_v']}")
        return cls(first, [cell] * (STAGES - 1), flash, Trim.from_gains(params["trim_gains"]), word,
                   Sampling.from_params(params.get("sampling")))

    def stages(self, word=None):
        word = self.word if word is None else word
        return [self.first.with_ratio(self.trim.ratio(word))] + self.cells

    def decisions(self, vin, slope=0.0, word=None, shifts=None, rng=None):
        """Decision bits of each stage and the flash thermometer for inputs vin (V, differential),
        as arrays, or as plain bits for a single input."""
        if np.ndim(vin) == 0:
            bits, flash = self.decisions(np.array([vin]), slope, word, shifts, rng)
            return [(int(high[0]), int(low[0])) for high, low in bits], tuple(int(level[0]) for level in flash)
        value = np.asarray(vin, dtype=float)
        value = value + self.sampling.error(value, slope)
        shifts = shifts or {}
        bits = []
        for index, stage in enumerate(self.stages(word)):
            if rng is not None and stage.noise_in:
                value = value + rng.normal(0.0, stage.noise_in, value.shape)
            high, low = stage.decide(value, *shifts.get(index, (0.0, 0.0)))
            bits.append((high, low))
            value = stage.residue(value, high, low)
            if rng is not None and stage.noise_out:
                value = value + rng.normal(0.0, stage.noise_out, value.shape)
        flash = tuple((value > threshold).astype(int) for threshold in self.flash)
        return bits, flash

    def convert(self, vin, **options):
        bits, flash = self.decisions(vin, **options)
        code = sum((high + low) * 2 ** (BITS - 2 - index) for index, (high, low) in enumerate(bits))
        code = code + sum(flash)
        return np.clip(code, 0, CODES - 1).astype(int)


def find_word(converter):
    """The production procedure on the model: code gaps at the stage-1 decision points at words 8 and 24."""

    def convert(samples, word):
        vin = np.array([sample.vin for sample in samples])
        high = np.array([trim.SHIFT * sample.shift if sample.point == "high" else 0.0 for sample in samples])
        low = np.array([trim.SHIFT * sample.shift if sample.point == "low" else 0.0 for sample in samples])
        return [int(code) for code in converter.convert(vin, word=word, shifts={0: (high, low)})]

    return trim.find_word(convert)


def ramp_inputs(start, stop, parts, samples, warmup, sample_time=49.5e-9):
    """Inputs at the sampling instants of the transistor ramp: parts end to end, each a continuous
    ramp from the end of its warm-up to the end of its last sample (valence.decks.Conversion)."""
    values = []
    span = (stop - start) / parts
    begin, end = warmup * PERIOD, (samples + warmup) * PERIOD
    for part in range(parts):
        low = start + part * span
        for index in range(warmup, warmup + samples):
            at = index * PERIOD + sample_time
            values.append(low + span * (at - begin) / (end - begin))
    return np.array(values)


def ramp_worst(codes):
    """Largest distance of a code from the line through the first and last codes, LSB."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or codes[-1] <= codes[0]:
        raise ModelError("a ramp needs at least two rising codes")
    line = codes[0] + (codes[-1] - codes[0]) * np.arange(codes.size) / (codes.size - 1)
    return float(np.max(np.abs(codes - line)))


def sndr_db(codes, cycles=SNDR_CYCLES):
    """SNDR of a coherent sine: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64 or not 0 < cycles < codes.size // 2:
        raise ModelError(f"no coherent sine of {cycles} cycles in {codes.size} samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ModelError("the spectrum holds nothing but the signal")
    return float(10 * np.log10(signal / rest))


def sine(samples=SNDR_SAMPLES, cycles=SNDR_CYCLES, amplitude=SNDR_AMPLITUDE):
    """Inputs and slopes of a coherent sine at the sampling instants, V and V/s."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    omega = 2 * np.pi * cycles / (samples * PERIOD)
    return amplitude * np.sin(phase), amplitude * omega * np.cos(phase)


def dnl(codes):
    """Largest |DNL| over codes 1 to 254 from a code-density test of a uniform ramp, LSB."""
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)[1:CODES - 1]
    if counts.sum() == 0:
        raise ModelError("no inner codes in the code-density test")
    mean = counts.mean()
    return float(np.max(np.abs(counts / mean - 1)))


def figures(converter, seed=SEED):
    """sndr_db near Nyquist and dnl_lsb from a code-density ramp, with noise, and the worst ramp error."""
    rng = np.random.default_rng(seed)
    vin, slope = sine()
    sndr = sndr_db(converter.convert(vin, slope=slope, rng=rng))
    count = DENSITY_PER_CODE * CODES
    # half an LSB beyond each end, so that both end codes are whole
    ramp = -VREF - LSB / 2 + (2 * VREF + LSB) * (np.arange(count) + 0.5) / count
    density = converter.convert(ramp, rng=rng)
    return {"sndr_db": sndr, "dnl_lsb": dnl(density)}
