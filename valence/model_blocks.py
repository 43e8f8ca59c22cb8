"""Block parameters of the stages and comparators for the error model, from short transients."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, trim_condition

PERIOD = decks.PERIOD
VCM = decks.VCM
BENCHES = decks.ROOT / "benches"
STAGE_DECKS = {"first": BENCHES / "model_stage1.spice", "cell": BENCHES / "model_cell.spice"}
COMPARATOR_DECK = BENCHES / "model_comparators.spice"
GAIN_DECK = BENCHES / "stage1_gain.spice"

# Four warm-up samples, as before the CMFB preset. With two, the first judged stage-1 sample at
# slow (-0.35 V in) came out 4.3 mV short of its value after four.
WARMUP = 4
HOLD = 50e-9
# a part without the step still ends in a held phase, read as a normal one
SHORT_HOLD = 10e-9
DROP = 0.01
SMALL_SPAN = 0.2
RUN_CPU_LIMIT = 300.0

# Stage input at D = 0. The 1% window lies near 0.34 V of input at tt and nearer zero at the
# other corners, so the ramp keeps its 40 mV steps from 0.31 to 0.43 V. Beyond the last point
# the model carries on with the last slope.
RAMP = (0.43, 0.39, 0.35, 0.31, 0.2, 0.1, 0.0, -0.1, -0.2, -0.31, -0.35, -0.39, -0.43)
STEP = 0.39

# threshold pins: far apart force D = 0, both at vcm give the sign of the input
WIDE = (VCM + 0.4, VCM - 0.4)
SIGN = (VCM, VCM)
NOMINAL = (VCM + 0.05, VCM - 0.05)

# comparator ramps around each threshold
COMPARATOR_WARMUP = 2
# (step, span) of each pass, V. Each pass centres on the threshold that the one before found and
# reaches one step past that pass's interval, because a decision at a level within a millivolt
# of the threshold did not repeat from one pass to the next.
PASSES = (("coarse", 0.04, 0.16), ("medium", 0.005, 0.025), ("fine", 0.001, 0.004))

# stage-1 gain deck: input pairs at D = -1, 0 and +1, and the tail read 5 ns before the instant
GAIN_PAIRS = ((-0.35, -0.15, -1), (-0.05, 0.05, 0), (0.15, 0.35, 1))
IDEAL_GAIN = 2.0


class BlockError(decks.SimulationError):
    pass


# post-processing on plain lists

def _curve(inputs, outputs):
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise BlockError(f"a curve needs matching lists of at least three points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlockError("the curve holds a value that is not a number")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise BlockError("the curve has two points at one input")
    return x, y


def small_signal_gain(inputs, outputs, span=SMALL_SPAN):
    """Slope at zero input of a cubic through the points within span of zero."""
    x, y = _curve(inputs, outputs)
    near = np.abs(x) <= span + 1e-9
    if near.sum() < 5 or x[near].min() >= 0 or x[near].max() <= 0:
        raise BlockError(f"fewer than five points around zero within {span} V")
    return float(np.polyfit(x[near], y[near], 3)[2])


def value_at_zero(inputs, outputs):
    x, y = _curve(inputs, outputs)
    if not x[0] <= 0 <= x[-1]:
        raise BlockError("the curve does not span zero input")
    return float(np.interp(0.0, x, y))


def dac_step_from_curve(curve_in, curve_out, gain, offset, settle, points):
    """Mean DAC step from residues at D = +-1, each taken back through the D = 0 curve.

    The model has r(v, D) = (1 - eps) F(g v - D s + r0), with F read from the D = 0 curve, so each
    point (vin, D, residue) gives s = (g vin + r0 - F^-1(residue / (1 - eps))) / D.
    """
    x, y = _curve(curve_in, curve_out)
    if not points:
        raise BlockError("no DAC points")
    ideal = gain * x + offset
    bent = y / (1 - settle)
    steps = []
    for vin, decision, residue in points:
        if decision not in (-1, 1):
            raise BlockError(f"a DAC point needs D = +1 or -1, got {decision}")
        target = residue / (1 - settle)
        if not bent[0] <= target <= bent[-1]:
            raise BlockError(f"residue {residue} V at D = {decision:+d} lies outside the D = 0 curve")
        steps.append((gain * vin + offset - float(np.interp(target, bent, ideal))) / decision)
    return float(np.mean(steps))


def segment_slopes(rows, pairs=GAIN_PAIRS):
    """Slope of each input pair from gain-deck rows (instant, residue, residue 5 ns before, D)."""
    if len(rows) != 2 * len(pairs):
        raise BlockError(f"{len(rows)} gain samples for {len(pairs)} pairs")
    slopes = []
    for index, (low, high, decision) in enumerate(pairs):
        first, second = rows[2 * index], rows[2 * index + 1]
        for vin, row in ((low, first), (high, second)):
            if abs(row[3] - decision) > 0.5:
                raise BlockError(f"vin = {vin} V decided {row[3]:+.0f}, not {decision:+d}")
        slopes.append((second[1] - first[1]) / (high - low))
    return slopes


def worst_slope(slopes, ideal=IDEAL_GAIN):
    """The slope farthest from the ideal gain."""
    if not slopes or not all(np.isfinite(slopes)):
        raise BlockError("no finite slopes")
    return float(max(slopes, key=lambda slope: abs(slope - ideal)))


def tail_pct(rows):
    """Largest |residue 5 ns before the instant - residue at it| over the samples, in % of the residue at it."""
    if not rows:
        raise BlockError("no gain samples")
    worst = 0.0
    for _, residue, before, _ in rows:
        if not abs(residue) > 1e-3:
            raise BlockError(f"residue {residue} V is too small to refer a tail to")
        worst = max(worst, abs(before - residue) / abs(residue))
    return 100 * worst


def moved_gains(gain, trim_gains, word=trim_condition.MIDDLE_WORD):
    """Stage-1 gains at the trim words from a gain at `word`, with the trim gain per word of trim_gains."""
    items = sorted((int(key), float(value)) for key, value in trim_gains.items())
    if len(items) != 2 or items[0][0] == items[1][0] or not np.all(np.isfinite([gain] + [g for _, g in items])):
        raise BlockError(f"no trim gain per word from {trim_gains}")
    (low, low_gain), (high, high_gain) = items
    per_word = (high_gain - low_gain) / (high - low)
    return {low: gain + (low - word) * per_word, high: gain + (high - word) * per_word}


def dac_step(points):
    """Mean residue shift per unit of D, from (residue at D = 0, residue at D, D) at one input each."""
    if not points:
        raise BlockError("no DAC points")
    steps = []
    for zero, forced, decision in points:
        if decision not in (-1, 1):
            raise BlockError(f"a DAC point needs D = +1 or -1, got {decision}")
        steps.append((zero - forced) / decision)
    return float(np.mean(steps))


def gain_window(inputs, outputs, drop=DROP):
    """Output half-width where the incremental gain has fallen by drop, the nearer side, V.

    The incremental gain is the slope between neighbouring points, placed at their midpoint.
    Its value at zero input is the reference, and each side's crossing is interpolated between
    the last midpoint that holds it and the first that does not.
    """
    x, y = _curve(inputs, outputs)
    slopes = np.diff(y) / np.diff(x)
    middles = (x[1:] + x[:-1]) / 2
    if not middles[0] < 0 < middles[-1]:
        raise BlockError("the curve has no slope on both sides of zero")
    reference = float(np.interp(0.0, middles, slopes))
    if not reference > 0:
        raise BlockError("the output does not rise with the input")
    limit = (1 - drop) * reference
    centre = int(np.searchsorted(middles, 0.0))
    edges = []
    for direction in (+1, -1):
        inner = centre if direction > 0 else centre - 1
        if slopes[inner] < limit:
            raise BlockError("the gain next to zero is already below the limit")
        index = inner
        while 0 <= index + direction < len(slopes) and slopes[index + direction] >= limit:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(slopes):
            raise BlockError("the gain stays within the limit over the whole curve")
        share = (slopes[index] - limit) / (slopes[index] - slopes[outer])
        where = middles[index] + share * (middles[outer] - middles[index])
        edges.append(abs(float(np.interp(where, x, y))))
    return min(edges)


def settle_fraction(at_end, settled):
    """Share of the settled residue still missing at the end of amplify, signed."""
    if not abs(settled) > 1e-3:
        raise BlockError(f"settled residue {settled} V is too small to refer an error to")
    return (at_end - settled) / settled


def threshold(inputs, decisions):
    """Input at which the decision flips from 0 to 1, midway between the two points around it."""
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise BlockError("a threshold needs matching lists of at least two points")
    pairs = sorted(zip(inputs, decisions))
    if any(bit not in (0, 1) for _, bit in pairs):
        raise BlockError("a decision is neither 0 nor 1")
    bits = [bit for _, bit in pairs]
    flips = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(flips) != 1 or bits[0] != 0:
        raise BlockError(f"the decisions do not flip once from 0 to 1 ({''.join(map(str, bits))})")
    index = flips[0]
    return (pairs[index - 1][0] + pairs[index][0]) / 2


# log reading

def _check_log(log_text):
    failed = re.findall(r"^.*\bfailed!?\s*$|^Error: .*$", log_text, re.MULTILINE)
    if failed:
        raise BlockError(f"the run log reports {len(failed)} failures, first: {failed[0].strip()}")


def read_lines(log_text, tag, count, fields):
    """Lines 'TAG INDEX F1 F2 ...' with index 0 to count - 1, each exactly once, as lists of floats."""
    _check_log(log_text)
    rows = {}
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for line in log_text.splitlines():
        if not line.startswith(tag + " "):
            continue
        parts = line.split()
        if len(parts) != fields + 2 or not parts[1].isdigit() or not all(re.fullmatch(number, part) for part in parts[2:]):
            raise BlockError(f"garbled line: {line.strip()}")
        index = int(parts[1])
        if index in rows:
            raise BlockError(f"{tag} {index} printed twice")
        rows[index] = [float(part) for part in parts[2:]]
    if sorted(rows) != list(range(count)):
        raise BlockError(f"{len(rows)} '{tag}' lines printed for {count}")
    return [rows[index] for index in range(count)]


def read_value(log_text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{name} reads {found[0]}") from None


# deck parts

def _pwl(times, values, edge=1e-9):
    """Source holding values[k] from times[k] on, with edges of `edge`."""
    points = [f"0 {values[0]:.6f}"]
    for when, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{when * 1e9:.3f}n {before:.6f} {(when + edge) * 1e9:.3f}n {after:.6f}")
    return decks.wrap("pwl(" + " ".join(points) + ")")


def _clock(highs, stop):
    """Clock source, high over each (start, end) in highs, with 0.5 ns edges."""
    points = ["0 0"]
    for start, end in highs:
        rise = f"{start * 1e9:.1f}n 0 " if start > 0 else ""
        points.append(f"{rise}{start * 1e9 + 0.5:.1f}n {{dvdd}} {end * 1e9:.1f}n {{dvdd}} {end * 1e9 + 0.5:.1f}n 0")
    points.append(f"{stop * 1e9:.1f}n 0")
    return decks.wrap("Vclk clk_s 0 pwl(" + " ".join(points) + ")")


def _trim_sources(words, times):
    """Trim pins holding words[k] from times[k] on."""
    lines = []
    for bit in range(5):
        levels = [1.0 if (word >> bit) & 1 else 0.0 for word in words]
        if len(set(levels)) == 1:
            lines.append(f"Vtrim{bit} trim{bit} 0 {'{vdd}' if levels[0] else '0'}")
        else:
            points = [f"0 {{{levels[0]}*vdd}}"]
            for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
                if before != after:
                    points.append(f"{when * 1e9:.3f}n {{{before}*vdd}} {(when + 1e-9) * 1e9:.3f}n {{{after}*vdd}}")
            lines.append(decks.wrap(f"Vtrim{bit} trim{bit} 0 pwl(" + " ".join(points) + ")"))
    return lines


def _filled(template, header_text, netlist, folder, name, params, stimulus):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}_stimulus.spice"
    path.write_text("\n".join(stimulus) + "\n")
    return decks.fill(template, header_text, netlist, params, {"stimulus.spice": path})


def schedule(kind="first"):
    """Runs of a stage kind, each a list of (stage input, forced decision): warm-up, ramp at D = 0, step.

    Stage 1 runs in two parts side by side, each with its own warm-up, because one run of the
    whole curve on the extracted core costs more than 5 CPU minutes. The step comes last and
    starts from a full-scale residue on the other side, as in normal operation. Straight after
    a ramp point of -0.92 V of residue the cell at slow read 0.68% off its settled value.
    """
    if kind not in STAGE_DECKS:
        raise BlockError(f"no stage kind {kind!r}")
    warm = [(0.0, 0)] * WARMUP
    step = [(-STEP, -1), (STEP, 1)]
    rising = [(vin, 0) for vin in sorted(vin for vin in RAMP if vin >= 0)]
    falling = [(vin, 0) for vin in sorted((vin for vin in RAMP if vin < 0), reverse=True)]
    if kind == "first":
        return [warm + rising + step, warm + falling]
    return [warm + list(reversed(rising)) + falling + step]


def stage_deck(kind, header_text, netlist, folder, name, samples, word=trim_condition.MIDDLE_WORD, extra=(),
               hold=HOLD):
    """One transient of a stage with its decision forced; returns the deck and each judged sample's
    amplify start.

    Stage 1 samples while clk is high and is read where ph2e falls, when stage 2 opens its summing
    nodes. The cell samples while clk is low and is read where ph1e falls.
    """
    first = kind == "first"
    count = len(samples)
    offset = 0.0 if first else PERIOD / 2
    changes = [max(0.0, index * PERIOD + offset - 40e-9) for index in range(count)]
    changes[0] = 0.0
    highs = [(index * PERIOD, index * PERIOD + PERIOD / 2) for index in range(count)]
    if first:
        stop = count * PERIOD + hold
        amplify_start = [index * PERIOD + PERIOD / 2 for index in range(count)]
    else:
        highs.append((count * PERIOD, count * PERIOD + PERIOD / 2 + hold))
        stop = count * PERIOD + PERIOD / 2 + hold
        amplify_start = [(index + 1) * PERIOD for index in range(count)]
    inputs = [vin for vin, _ in samples]
    pins = [SIGN if decision else WIDE for _, decision in samples]

    stimulus = [_clock(highs, stop),
                "Vinp inp_s 0 " + _pwl(changes, [VCM + vin / 2 for vin in inputs]),
                "Vinn inn_s 0 " + _pwl(changes, [VCM - vin / 2 for vin in inputs]),
                "Vthigh thigh_s 0 " + _pwl(changes, [pair[0] for pair in pins]),
                "Vtlow tlow_s 0 " + _pwl(changes, [pair[1] for pair in pins])]
    if first:
        stimulus += _trim_sources([word], [0.0])
    stimulus += list(extra)
    params = {"first": WARMUP, "count": count, "hold": f"{hold:.4g}"}
    text = _filled(STAGE_DECKS[kind], header_text, netlist, folder, name, params, stimulus)
    return text, amplify_start[WARMUP:]


def read_stage_rows(log_text, samples, amplify_start):
    """(vin, forced D, residue) of every judged sample of one stage run, checked against its schedule."""
    rows = read_lines(log_text, "sample", len(samples), 3)
    for (vin, decision), (when, _, got), start in zip(samples, rows, amplify_start):
        if not start < when < start + 60e-9:
            raise BlockError(f"the residue of vin = {vin} V was read at {when:.4e} s, outside its amplify phase")
        if abs(got - decision) > 0.5:
            raise BlockError(f"vin = {vin} V decided {got:+.0f}, not the forced {decision:+d}")
    return [(vin, decision, row[1]) for (vin, decision), row in zip(samples, rows)]


def stage_results(rows, settled, halfway=None):
    """The stage's parameters from the judged samples of all its runs, the last one held long."""
    ramp = sorted((vin, residue) for vin, decision, residue in rows if decision == 0)
    if len({vin for vin, _ in ramp}) != len(ramp):
        raise BlockError("two ramp points at one input")
    curve_in = [vin for vin, _ in ramp]
    curve_out = [residue for _, residue in ramp]
    gain = small_signal_gain(curve_in, curve_out)
    offset = value_at_zero(curve_in, curve_out)
    settle = settle_fraction(rows[-1][2], settled)
    forced = [(vin, decision, residue) for vin, decision, residue in rows if decision]

    # The ramp residues near zero input settle far inside the phase, so the gain from their end
    # values is the settled gain. The settling error comes from the long last phase alone.
    result = {
        "gain": gain,
        "dac_step_v": dac_step_from_curve(curve_in, curve_out, gain, offset, settle, forced),
        "offset_v": offset,
        "curve_in_v": curve_in,
        "curve_out_v": curve_out,
        "settle_error": settle,
    }

    # At slow the cell's gain can stay within 1% up to the last ramp point on one side. The window
    # then lies beyond the curve and is left unset with the reason, since the model does not use it.
    try:
        result["window_v"] = gain_window(curve_in, curve_out)
    except BlockError as error:
        result["window_v"] = None
        result["window_note"] = str(error)
    if halfway is not None:
        result["hold_drift"] = settle_fraction(halfway, settled)
    return result


def stage_params(kind, header_text, netlist, folder, name, word=trim_condition.MIDDLE_WORD, extra=()):
    """Parameters of one stage kind at the header's corner, as a dict of floats and lists."""
    folder = Path(folder)
    runs = schedule(kind)
    names = [f"{name}_stage" if len(runs) == 1 else f"{name}_stage{part}" for part in range(len(runs))]
    decks_and_starts = [stage_deck(kind, header_text, netlist, folder, run_name, samples, word, extra,
                                   HOLD if part == 0 else SHORT_HOLD)
                        for part, (run_name, samples) in enumerate(zip(names, runs))]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        logs = list(pool.map(lambda item: decks.run(item[0][0], folder, item[1]), zip(decks_and_starts, names)))
    rows = []
    for log, samples, (_, starts) in zip(logs, runs, decks_and_starts):
        rows += read_stage_rows(log, samples[WARMUP:], starts)

    # the part with the step is listed first for stage 1, so the held sample is put last
    held = logs[0] if kind == "first" else logs[-1]
    if kind == "first":
        rows = rows[len(runs[0]) - WARMUP:] + rows[:len(runs[0]) - WARMUP]
    result = stage_results(rows, read_value(held, "settled_v"), read_value(held, "halfway_v"))
    result["runs_cpu_s"] = [decks.run_cpu(folder, [run_name]) for run_name in names]
    result["cpu_s"] = sum(result["runs_cpu_s"])
    return result


def _levels(centre, step, span):
    count = int(round(span / step))
    return [centre + step * index for index in range(-count, count + 1)]


# (copy in the deck, kind, key, nominal threshold) of every comparator that the model takes
COMPARATORS = (("s1_high", "first", "threshold_high_v", 0.1), ("s1_low", "first", "threshold_low_v", -0.1),
               ("cell_high", "cell", "threshold_high_v", 0.1), ("cell_low", "cell", "threshold_low_v", -0.1),
               ("flash_low", "cell", "threshold_flash_low_v", -0.2), ("flash_mid", "cell", "threshold_flash_mid_v", 0.0),
               ("flash_high", "cell", "threshold_flash_high_v", 0.2))


def comparator_deck(header_text, netlist, folder, name, centres, step, span):
    """Every comparator of the model on its own input ramp from centre - span to centre + span."""
    count = COMPARATOR_WARMUP + len(_levels(0.0, step, span))
    changes = [max(0.0, index * PERIOD - 40e-9) for index in range(count)]
    stimulus, reads = [], []
    for copy, _, _, _ in COMPARATORS:
        levels = _levels(centres[copy], step, span)
        levels = [levels[0]] * COMPARATOR_WARMUP + levels
        stimulus += [f"Vi{copy}p i{copy}p_s 0 " + _pwl(changes, [VCM + level / 2 for level in levels]),
                     f"Vi{copy}n i{copy}n_s 0 " + _pwl(changes, [VCM - level / 2 for level in levels])]
        reads.append((copy, levels[COMPARATOR_WARMUP:]))
    text = _filled(COMPARATOR_DECK, header_text, netlist, folder, name,
                   {"first": COMPARATOR_WARMUP, "count": count}, stimulus)
    return text, reads


def comparator_results(log_text, reads, dvdd):
    """Threshold of each comparator from its decisions, V."""
    rows = read_lines(log_text, "strobe", len(reads[0][1]), len(reads))
    result = {}
    for number, (name, levels) in enumerate(reads):
        bits = []
        for row in rows:
            level = row[number] / dvdd
            if 0.2 < level < 0.8:
                raise BlockError(f"comparator {name} output at {row[number]} V, neither low nor high")
            bits.append(1 if level > 0.5 else 0)
        try:
            result[name] = threshold(levels, bits)
        except BlockError as error:
            raise BlockError(f"comparator {name}: {error}") from None
    return result


def comparator_params(header_text, netlist, folder, name):
    """Thresholds of the stage-1, cell and flash comparators, input-referred, as {'first': ..., 'cell': ...}.

    Three short ramps narrow each threshold down, from 40 mV steps over +-160 mV to 1 mV steps
    over +-4 mV, which cost less than one fine ramp over the whole range.
    """
    dvdd = _dvdd(header_text)
    centres = {copy: nominal for copy, _, _, nominal in COMPARATORS}
    names = []
    for stage, step, span in PASSES:
        run_name = f"{name}_{stage}"
        text, reads = comparator_deck(header_text, netlist, folder, run_name, centres, step, span)
        log = decks.run(text, folder, run_name)
        centres = comparator_results(log, reads, dvdd)
        names.append(run_name)
    result = {"first": {}, "cell": {}}
    for copy, kind, key, _ in COMPARATORS:
        result[kind][key] = centres[copy]
    result["runs_cpu_s"] = [decks.run_cpu(folder, [run_name]) for run_name in names]
    result["cpu_s"] = sum(result["runs_cpu_s"])
    return result


def _dvdd(header_text):
    found = re.findall(r"^\.param\s+dvdd\s*=\s*(\S+)\s*$", header_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BlockError("the header does not set dvdd once")
    return float(found[0])


def gain_samples(words=(trim_condition.MIDDLE_WORD,), pairs=GAIN_PAIRS):
    """(input, word) of every sample of the gain deck: the warm-up at the first word, then each pair
    at each word."""
    samples = [(0.0, words[0])] * WARMUP
    for word in words:
        for low, high, _ in pairs:
            samples += [(low, word), (high, word)]
    return samples


def gain_deck(header_text, netlist, folder, name, samples, extra=()):
    """Stage 1 with stage 2 as load, converting `samples` (input, word) in turn.

    The trim pins change 10 ns into a sample phase, after stage 2 has taken the residue before.
    """
    count = len(samples)
    times = [0.0] + [index * PERIOD + 10e-9 for index in range(1, count)]
    stimulus = ["Vinp inp_s 0 " + decks.pwl([VCM + vin / 2 for vin, _ in samples]),
                "Vinn inn_s 0 " + decks.pwl([VCM - vin / 2 for vin, _ in samples])]
    stimulus += _trim_sources([word for _, word in samples], times)
    stimulus += list(extra)
    return _filled(GAIN_DECK, header_text, netlist, folder, name, {"first": WARMUP, "count": count}, stimulus)


def read_gain_rows(log_text, count):
    """(instant, residue, residue 5 ns before, D) of each judged gain sample, in order."""
    rows = read_lines(log_text, "sample", count, 4)
    for index, (instant, _, _, _) in enumerate(rows):
        cycle = (WARMUP + index) * PERIOD
        if not cycle + 60e-9 < instant < cycle + 120e-9:
            raise BlockError(f"gain sample {index} was read at {instant:.4e} s, not where stage 2 samples it")
    return rows


def gain_params(header_text, netlist, folder, name, words=(trim_condition.MIDDLE_WORD,), pairs=GAIN_PAIRS,
                extra=()):
    """Stage-1 gain at each word: the worst segment slope, every slope and the tail."""
    samples = gain_samples(words, pairs)
    log = decks.run(gain_deck(header_text, netlist, folder, name, samples, extra), folder, name)
    rows = read_gain_rows(log, len(samples) - WARMUP)
    result = {"cpu_s": decks.run_cpu(folder, [name]), "words": {}}
    size = 2 * len(pairs)
    for number, word in enumerate(words):
        part = rows[number * size:(number + 1) * size]
        slopes = segment_slopes(part, pairs)
        result["words"][word] = {"gain": worst_slope(slopes), "slopes": slopes, "tail_pct": tail_pct(part),
                                 "rows": part}
    return result


def line_from_gain(rows, pairs=GAIN_PAIRS):
    """Gain, offset and DAC step of stage 1 from the gain run, read where stage 2 samples.

    The D = 0 pair gives the gain and the offset. Each point at D = +1 or -1 then gives the DAC
    step as its distance from that line, and the step is their mean.
    """
    slopes = segment_slopes(rows, pairs)
    centre = [index for index, (_, _, decision) in enumerate(pairs) if decision == 0]
    if len(centre) != 1 or len(pairs) < 2:
        raise BlockError("the gain run needs one D = 0 pair and at least one other")
    index = centre[0]
    low, high, _ = pairs[index]
    gain = slopes[index]
    offset = rows[2 * index][1] - gain * low
    offset = (offset + rows[2 * index + 1][1] - gain * high) / 2
    points = []
    for number, (first, second, decision) in enumerate(pairs):
        if decision:
            for vin, row in ((first, rows[2 * number]), (second, rows[2 * number + 1])):
                points.append((gain * vin + offset, row[1], decision))
    return {"gain": gain, "offset_v": offset, "dac_step_v": dac_step(points)}


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # with --gain, the stage-1 gain deck alone at word 16, for the crossings
    if arguments == ["--gain"]:
        reading = gain_params(header_text, netlist, folder, "gain")["words"][trim_condition.MIDDLE_WORD]
        print("stage_slopes " + " ".join(f"{slope:.5f}" for slope in reading["slopes"]))
        print(f"stage_gain = {reading['gain']:.5f}")
        print(f"gain_error_pct = {(reading['gain'] / 2 - 1) * 100:.3f}")
        print(f"tail_pct = {reading['tail_pct']:.3f}")
        return 0
    if arguments:
        raise BlockError(f"unknown arguments {arguments}")

    total = 0.0
    comparators = comparator_params(header_text, netlist, folder, "comparators")
    for kind, prefix in (("first", "stage1"), ("cell", "cell")):
        result = stage_params(kind, header_text, netlist, folder, prefix)
        result.update(comparators[kind])
        for key, value in result.items():
            if isinstance(value, float):
                print(f"{prefix}_{key} = {value:.6g}")
        print(f"{prefix}_curve " + " ".join(f"{vin:+.3f}:{res:+.5f}"
                                             for vin, res in zip(result["curve_in_v"], result["curve_out_v"])))
        total += result["cpu_s"]
    print(f"cpu_s = {total + comparators['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (decks.SimulationError, KeyError, OSError) as error:
        print(f"model blocks: {error}", file=sys.stderr)
        sys.exit(1)
