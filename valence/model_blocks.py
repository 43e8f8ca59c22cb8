"""Block parameters of the stages and comparators for the error model, from short transients."""
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks

PERIOD = decks.PERIOD
VCM = decks.VCM
WARMUP = 4
LONG = 100e-9
DROP = 0.01
SMALL_SPAN = 0.2
CPU_LIMIT = 180.0

# Stage input at D = 0. The residue at the end of amplify stayed within 0.1% of a straight line
# up to 0.66 V (cell, tt), so the ramp goes on to 0.94 V, in 40 mV steps where the gain falls.
RAMP = (0.47, 0.43, 0.39, 0.35, 0.31, 0.2, 0.1, 0.0, -0.1, -0.2, -0.31, -0.35, -0.39, -0.43, -0.47)
DAC_POINTS = (0.1, -0.1)
STEP = 0.39

# threshold pins: far apart force D = 0, both at vcm give the sign of the input
WIDE = (VCM + 0.4, VCM - 0.4)
SIGN = (VCM, VCM)
NOMINAL = (VCM + 0.05, VCM - 0.05)
FLASH_PINS = (VCM + 0.1, VCM - 0.1)

# comparator ramps around each threshold
COMPARATOR_WARMUP = 2
# (step, span) of each pass, V. Each pass centres on the threshold that the one before found and
# reaches one step past that pass's interval, because a decision at a level within a millivolt
# of the threshold did not repeat from one pass to the next.
PASSES = (("coarse", 0.04, 0.16), ("medium", 0.005, 0.025), ("fine", 0.001, 0.004))

PIN_CAP = "cap_cmim w=11.5u l=11.5u"
REF_CAP = "cap_cmim w=36u l=36u"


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


def read_cpu(log_text):
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"the analysis time is printed {len(found)} times")
    return float(found[0])


# deck parts

def _pwl(times, values, edge=1e-9):
    """Source holding values[k] from times[k] on, with edges of `edge`."""
    points = [f"0 {values[0]:.6f}"]
    for when, before, after in zip(times[1:], values[:-1], values[1:]):
        points.append(f"{when * 1e9:.3f}n {before:.6f} {(when + edge) * 1e9:.3f}n {after:.6f}")
    return decks.wrap("pwl(" + " ".join(points) + ")")


def _clock(highs, stop):
    """Clock through 50 ohm, high over each (start, end) in highs, with 0.5 ns edges."""
    points = ["0 0"]
    for start, end in highs:
        points.append(f"{start * 1e9:.1f}n 0 {start * 1e9 + 0.5:.1f}n {{dvdd}} "
                      f"{end * 1e9:.1f}n {{dvdd}} {end * 1e9 + 0.5:.1f}n 0")
    points.append(f"{stop * 1e9:.1f}n 0")
    return [decks.wrap("Vclk clk_s 0 pwl(" + " ".join(points) + ")"), "Rclk clk_s clk 50"]


def _supplies():
    lines = ["Vavdd avdd 0 pwl(0 0 1n 0 31n {vdd})", "Vdvdd dvdd 0 pwl(0 0 1n 0 31n {dvdd})"]
    for name, value in (("vrefp", 0.75), ("vrefn", 0.35), ("vcm", VCM)):
        lines += [f"V{name} {name}_s 0 {value}", f"R{name} {name}_s {name} 5", f"XCd{name} {name} 0 {REF_CAP}"]
    return lines


def _pin(name, source):
    """A threshold pin through 1 kohm with its 0.2 pF on chip."""
    return [f"R{name} {source} {name} 1k", f"XC{name} {name} 0 {PIN_CAP}"]


def _diode_loads(indices):
    return [f"XMl{index} ib{index} ib{index} avdd avdd sg13_lv_pmos w={8 if index == 1 else 4}u l=1u "
            f"ad={2.72 if index == 1 else 1.36}p as={2.72 if index == 1 else 1.36}p "
            f"pd={16.68 if index == 1 else 8.68}u ps={16.68 if index == 1 else 8.68}u" for index in indices]


def schedule():
    """Stage input and forced decision of every sample: warm-up, DAC points, ramp at D = 0, step."""
    samples = [(0.0, 0)] * WARMUP
    samples += [(vin, 1 if vin > 0 else -1) for vin in DAC_POINTS]
    samples += [(vin, 0) for vin in RAMP]

    # The step starts from a full-scale residue on the other side, as in normal operation.
    # Straight after the ramp's last point (-0.92 V, far beyond any residue in operation) the
    # cell at slow read 0.68% off its settled value.
    samples += [(-STEP, -1), (STEP, 1)]
    return samples


def stage_deck(kind, header_text, netlist, word=16, extra=()):
    """One transient of a stage with its decision forced, residue printed at each end of amplify.

    Stage 1 samples while clk is high and is read where ph2e falls, when stage 2 opens its
    summing nodes. The cell samples while clk is low and is read where ph1e falls. The amplify
    phase of the last sample is held LONG longer, and the residue near its end is the settled one.
    """
    if kind not in ("first", "cell"):
        raise BlockError(f"no stage kind {kind!r}")
    first = kind == "first"
    samples = schedule()
    count = len(samples)
    root = decks.ROOT / "spice"

    # sample k is taken in cycle k (first) or in the second half of cycle k (cell)
    offset = 0.0 if first else PERIOD / 2
    changes = [max(0.0, index * PERIOD + offset - 40e-9) for index in range(count)]
    changes[0] = 0.0
    highs = [(index * PERIOD, index * PERIOD + PERIOD / 2) for index in range(count)]
    if first:
        stop = count * PERIOD + LONG
        amplify_phase, read_phase = "ph2", "ph2e"
        amplify_start = [index * PERIOD + PERIOD / 2 for index in range(count)]
    else:
        highs.append((count * PERIOD, count * PERIOD + PERIOD / 2 + LONG))
        stop = count * PERIOD + PERIOD / 2 + LONG
        amplify_phase, read_phase = "ph1", "ph1e"
        amplify_start = [(index + 1) * PERIOD for index in range(count)]
    inputs = [vin for vin, _ in samples]
    pins = [SIGN if decision else WIDE for _, decision in samples]

    lines = [f"model blocks: {'stage 1' if first else 'stage cell'} with its decision forced", header_text.rstrip(),
             ".option klu", decks.leaf_includes(netlist)]
    lines += [f".include {root / name}.spice" for name in
              (("stage1", "stage", "stageload", "clockgen") if first else ("stage", "stageload", "clockgen"))]
    lines += _supplies()
    lines += ["Vthigh thigh_s 0 " + _pwl(changes, [pair[0] for pair in pins]),
              "Vtlow tlow_s 0 " + _pwl(changes, [pair[1] for pair in pins])]
    if first:
        for pin, source in (("vt1hp", "thigh_s"), ("vt1ln", "thigh_s"), ("vt1hn", "tlow_s"), ("vt1lp", "tlow_s")):
            lines += _pin(pin, source)
        lines += [f"Vthp vthp_s 0 {NOMINAL[0]}", f"Vthn vthn_s 0 {NOMINAL[1]}"]
        lines += _pin("vthp", "vthp_s") + _pin("vthn", "vthn_s")
        for bit in range(5):
            lines.append(f"Vtrim{bit} trim{bit} 0 {'{vdd}' if (word >> bit) & 1 else '0'}")
    else:
        lines += _pin("vthp", "thigh_s") + _pin("vthn", "tlow_s")
    lines += _clock(highs, stop)
    lines += ["Vinp inp_s 0 " + _pwl(changes, [VCM + vin / 2 for vin in inputs]),
              "Vinn inn_s 0 " + _pwl(changes, [VCM - vin / 2 for vin in inputs]),
              "Rinp inp_s vinp 50", "Rinn inn_s vinn 50",
              "Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen",
              "Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias"]
    if first:
        lines += ["Xs1 avdd 0 ib1 vcmi vcm vrefp vrefn vinp vinn outp outn vt1hp vt1hn vt1lp vt1ln",
                  "+ ph1 ph1b ph1e ph1eb ph2 ph2b trim4 trim3 trim2 trim1 trim0 dh dl stage1",
                  "Xs2 avdd 0 ib2 vcmi vcm vrefp vrefn outp outn r2p r2n vthp vthn",
                  "+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage",
                  "Xload avdd 0 vcmi r2p r2n ph1 ph1b ph1e stageload",
                  "Xb2h dec3 d2h dvdd 0 sg13g2_buf_1", "Xb2l dec2 d2l dvdd 0 sg13g2_buf_1"]
        lines += _diode_loads(range(3, 7))
    else:
        lines += ["Xstage avdd 0 ib2 vcmi vcm vrefp vrefn vinp vinn outp outn vthp vthn",
                  "+ ph2 ph2b ph2e ph2eb ph1 ph1b dh dl stage",
                  "Xload avdd 0 vcmi outp outn ph1 ph1b ph1e stageload"]
        lines += _diode_loads((1, 3, 4, 5, 6))
    lines += ["Xbh dech dh dvdd 0 sg13g2_buf_1", "Xbl decl dl dvdd 0 sg13g2_buf_1"]
    lines += list(extra)
    lines += [".csparam half = {dvdd/2}", "", ".control", "set num_threads=1",
              f"save outp outn dech decl {amplify_phase} {read_phase}",
              f"tran 0.5n {stop * 1e9:.1f}n 0 1n uic", "rusage time",
              "let vr = v(outp) - v(outn)",
              "let dbit = (v(dech) gt half) + (v(decl) gt half) - 1"]

    # every sample but the last at its own end of amplify
    for index in range(WARMUP, count - 1):
        start = amplify_start[index]
        lines += ["let tend = 0", f"meas tran tend when v({read_phase})=$&half fall=1 td={start:.4e}",
                  "meas tran res find vr at=$&tend", "meas tran dec find dbit at=$&tend",
                  f'echo "sample {index - WARMUP} $&tend $&res $&dec"']

    # The last amplify phase is held long: the residue is read at the instant where the one
    # before it ended, counted from the rise of the amplify phase, and again 2 ns before its end.
    before, last = amplify_start[count - 2], amplify_start[count - 1]
    lines += [f"meas tran rise_before when v({amplify_phase})=$&half rise=1 td={before - 10e-9:.4e}",
              f"meas tran end_before when v({read_phase})=$&half fall=1 td={before:.4e}",
              f"meas tran rise_last when v({amplify_phase})=$&half rise=1 td={last - 10e-9:.4e}",
              "let tend = rise_last + end_before - rise_before",
              "meas tran res find vr at=$&tend", "meas tran dec find dbit at=$&tend",
              f"meas tran settled find vr at={stop - 2e-9:.4e}",
              f'echo "sample {count - 1 - WARMUP} $&tend $&res $&dec"',
              'echo "settled_v = $&settled"', ".endc", ".end"]
    return "\n".join(lines) + "\n", samples[WARMUP:], amplify_start[WARMUP:]


def stage_results(log_text, samples, amplify_start):
    """The stage's parameters from its log."""
    rows = read_lines(log_text, "sample", len(samples), 3)
    for (vin, decision), (when, _, got), start in zip(samples, rows, amplify_start):
        if not start < when < start + 60e-9:
            raise BlockError(f"the residue of vin = {vin} V was read at {when:.4e} s, outside its amplify phase")
        if abs(got - decision) > 0.5:
            raise BlockError(f"vin = {vin} V decided {got:+.0f}, not the forced {decision:+d}")
    settled = read_value(log_text, "settled_v")
    residue = [row[1] for row in rows]
    ramp = [(vin, res) for (vin, decision), res in zip(samples, residue) if decision == 0]
    curve_in = [vin for vin, _ in sorted(ramp)]
    curve_out = [res for _, res in sorted(ramp)]
    zero_at = dict(ramp)
    dac = []
    for (vin, decision), res in zip(samples[:-1], residue[:-1]):
        if decision and vin in zero_at:
            dac.append((zero_at[vin], res, decision))
    # The ramp residues near zero input settle far inside the phase, so the gain from their end
    # values is the settled gain. The settling error comes from the long last phase alone.
    return {
        "gain": small_signal_gain(curve_in, curve_out),
        "dac_step_v": dac_step(dac),
        "offset_v": value_at_zero(curve_in, curve_out),
        "curve_in_v": curve_in,
        "curve_out_v": curve_out,
        "window_v": gain_window(curve_in, curve_out),
        "settle_error": settle_fraction(residue[-1], settled),
    }


def _levels(centre, step, span):
    count = int(round(span / step))
    return [centre + step * index for index in range(-count, count + 1)]


def comparator_targets(kind):
    """(name, nominal threshold, output) of every comparator that a stage kind measures."""
    if kind not in ("first", "cell"):
        raise BlockError(f"no stage kind {kind!r}")
    targets = [("high", 0.1, "h"), ("low", -0.1, "l")]
    if kind == "cell":
        targets += [("flash_low", -0.2, "d0"), ("flash_mid", 0.0, "d1"), ("flash_high", 0.2, "d2")]
    return targets


def comparator_deck(kind, header_text, netlist, centres, step, span):
    """Comparators as the stages and the flash wire them, each with its own input ramp.

    Every comparator is strobed where ph1e falls, as in stages 1, 3 and 5 and the flash, and its
    decision is read 45 ns later. A stage pair (strobe inverter and both comparators) is placed
    once for the high threshold and once for the low one, and the cell kind adds one flash per
    flash threshold. Each ramp runs from centre - span to centre + span in steps of step.
    """
    targets = comparator_targets(kind)
    pins = ("vt1hp", "vt1hn", "vt1lp", "vt1ln") if kind == "first" else ("vthp", "vthn", "vthn", "vthp")
    count = COMPARATOR_WARMUP + len(_levels(0.0, step, span))
    changes = [max(0.0, index * PERIOD - 40e-9) for index in range(count)]
    stop = count * PERIOD

    lines = ["model blocks: comparator thresholds", header_text.rstrip(), ".option klu",
             decks.leaf_includes(netlist), f".include {decks.ROOT / 'spice' / 'flash.spice'}"]
    lines += _supplies()
    lines += [f"Vthigh thigh_s 0 {NOMINAL[0]}", f"Vtlow tlow_s 0 {NOMINAL[1]}"]
    if kind == "cell":
        lines += [f"Vflp vflp_s 0 {FLASH_PINS[0]}", f"Vfln vfln_s 0 {FLASH_PINS[1]}"]

    # The early phase comes from kit cells, not the clock generator, which took ten times the
    # CPU time of the comparators themselves.
    lines += ["Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)", "Rclk clk_s clk 50",
              "Xph1e ph1e clk dvdd 0 sg13g2_buf_4", "Xph1eb ph1eb ph1e dvdd 0 sg13g2_inv_4",
              "Cwph1e ph1e 0 20f", "Cwph1eb ph1eb 0 20f"]
    reads = []
    for name, _, output in targets:
        levels = _levels(centres[name], step, span)
        levels = [levels[0]] * COMPARATOR_WARMUP + levels
        lines += [f"Vi{name}p i{name}p_s 0 " + _pwl(changes, [VCM + level / 2 for level in levels]),
                  f"Vi{name}n i{name}n_s 0 " + _pwl(changes, [VCM - level / 2 for level in levels]),
                  f"Ri{name}p i{name}p_s i{name}p 50", f"Ri{name}n i{name}n_s i{name}n 50"]
        # Each copy has its own pins, because comparator kickback on a shared pin moves the
        # threshold of every comparator on it.
        if name.startswith("flash"):
            lines += _pin(f"{name}_vflp", "vflp_s") + _pin(f"{name}_vfln", "vfln_s")
            lines.append(f"X{name} avdd 0 i{name}p i{name}n {name}_vflp {name}_vfln vcm ph1eb "
                         f"{name}_d2 {name}_d1 {name}_d0 flash")
            lines += [f"X{name}_{bit} {name}_{bit}b {name}_{bit} dvdd 0 sg13g2_buf_1" for bit in ("d2", "d1", "d0")]
            node = f"{name}_{output}"
        else:
            nets = [f"{name}_{pin}" for pin in pins]
            for pin in dict.fromkeys(nets):
                lines += _pin(pin, "thigh_s" if pin.endswith(("vt1hp", "vt1ln", "vthp")) else "tlow_s")
            lines += [f"X{name}_strobe {name}_strobe ph1e avdd 0 sg13g2_inv_2",
                      f"X{name}_ch avdd 0 i{name}p i{name}n {nets[0]} {nets[1]} {name}_strobe {name}_dh {name}_dhb comparator",
                      f"X{name}_cl avdd 0 i{name}p i{name}n {nets[2]} {nets[3]} {name}_strobe {name}_dl {name}_dlb comparator",
                      f"X{name}_bh {name}_bh {name}_dh dvdd 0 sg13g2_buf_1",
                      f"X{name}_bl {name}_bl {name}_dl dvdd 0 sg13g2_buf_1"]
            lines += [f"C{name}_{net} {name}_{net} 0 10f" for net in ("dh", "dl", "dhb", "dlb")]
            node = f"{name}_d{output}"
        reads.append((name, node, levels[COMPARATOR_WARMUP:]))

    lines += [".csparam half = {dvdd/2}", "", ".control", "set num_threads=1",
              "save " + " ".join(node for _, node, _ in reads),
              f"tran 0.5n {stop * 1e9:.1f}n 0 1n uic", "rusage time"]
    values = " ".join(f"$&q{number}" for number in range(len(reads)))
    for index in range(COMPARATOR_WARMUP, count):
        when = index * PERIOD + 95e-9
        for number, (_, node, _) in enumerate(reads):
            lines.append(f"meas tran q{number} find v({node}) at={when:.4e}")
        lines.append(f'echo "strobe {index - COMPARATOR_WARMUP} {values}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", reads


def comparator_results(log_text, reads, dvdd):
    """Threshold of each comparator from its decisions, V."""
    rows = read_lines(log_text, "strobe", len(reads[0][2]), len(reads))
    result = {}
    for number, (name, _, levels) in enumerate(reads):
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


def comparator_params(header_text, netlist, folder, name, kind="cell"):
    """Thresholds of the stage's comparators (and the flash's), input-referred, with CPU seconds.

    Three short ramps narrow each threshold down, from 40 mV steps over +-160 mV to 1 mV steps
    over +-4 mV, which cost less than one fine ramp over the whole range.
    """
    dvdd = _dvdd(header_text)
    targets = comparator_targets(kind)
    centres = {target: nominal for target, nominal, _ in targets}
    cpu = []
    for stage, step, span in PASSES:
        text, reads = comparator_deck(kind, header_text, netlist, centres, step, span)
        log = decks.run(text, folder, f"{name}_{stage}")
        centres = comparator_results(log, reads, dvdd)
        cpu.append(read_cpu(log))
    result = {f"threshold_{target}_v": value for target, value in centres.items()}
    result["comparator_cpu_s"] = sum(cpu)
    return result


def _dvdd(header_text):
    found = re.findall(r"^\.param\s+dvdd\s*=\s*(\S+)\s*$", header_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BlockError("the header does not set dvdd once")
    return float(found[0])


def stage_params(kind, header_text, netlist, folder, name, word=16, extra=(), thresholds=True):
    """Parameters of one stage kind at the header's corner, as a dict of floats and lists."""
    folder = Path(folder)
    stage_text, samples, starts = stage_deck(kind, header_text, netlist, word, extra)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if thresholds:
        with ThreadPoolExecutor(max_workers=2) as pool:
            stage_job = pool.submit(decks.run, stage_text, folder, f"{name}_stage")
            comparator_job = pool.submit(comparator_params, header_text, netlist, folder, f"{name}_comparators", kind)
            stage_log, comparators = stage_job.result(), comparator_job.result()
    else:
        stage_log, comparators = decks.run(stage_text, folder, f"{name}_stage"), {}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = stage_results(stage_log, samples, starts)
    result.update(comparators)
    result["stage_cpu_s"] = read_cpu(stage_log)
    result["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result


def trim_gains(header_text, netlist, folder, corner, words=(8, 24)):
    """Stage-1 parameters at 27 C and 1.2 V on this process with the corner's planted ratio error.

    The words run side by side without the comparator runs, so cpu_s of each holds both.
    """
    from .trimmed_bench import TRIM_TEMP, TRIM_VDD, planted_error

    header = decks.corner_header(header_text, temp=TRIM_TEMP, vdd=TRIM_VDD)
    extra = [line.replace("xadc.", "") for line in planted_error(corner)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {word: pool.submit(stage_params, "first", header, netlist, folder, f"trim_word{word}", word,
                                  extra, False) for word in words}
        return {word: job.result() for word, job in jobs.items()}


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # with --trim, only the stage-1 gains that the production trim starts from
    if arguments == ["--trim"]:
        for word, result in trim_gains(header_text, netlist, folder, os.environ["SIGNOFF_CORNER"]).items():
            print(f"stage1_gain_word{word} = {result['gain']:.6g}")
            print(f"stage1_stage_cpu_s_word{word} = {result['stage_cpu_s']:.1f}")
        return 0
    if arguments:
        raise BlockError(f"unknown arguments {arguments}")

    total = 0.0
    for kind, prefix in (("first", "stage1"), ("cell", "cell")):
        result = stage_params(kind, header_text, netlist, folder, prefix)
        for key, value in result.items():
            if isinstance(value, float):
                print(f"{prefix}_{key} = {value:.6g}")
        print(f"{prefix}_curve " + " ".join(f"{vin:+.3f}:{res:+.5f}"
                                             for vin, res in zip(result["curve_in_v"], result["curve_out_v"])))
        if result["cpu_s"] > CPU_LIMIT:
            print(f"note: the {kind} set took {result['cpu_s']:.0f} CPU s, over {CPU_LIMIT:.0f}", file=sys.stderr)
        total += result["cpu_s"]
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (decks.SimulationError, KeyError, OSError) as error:
        print(f"model blocks: {error}", file=sys.stderr)
        sys.exit(1)
