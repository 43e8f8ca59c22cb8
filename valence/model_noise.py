"""Noise and sampling-error parameters of the error model, from block decks at one corner."""
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import decks

BOLTZMANN = 1.380649e-23
NOISE_DECK = decks.ROOT / "benches" / "model_noise.spice"
SAMPLING_DECK = decks.ROOT / "benches" / "model_sampling.spice"
STAGE_CELL = decks.ROOT / "spice" / "mdac2.spice"

# cmim_core sidewall term of the kit, in F per um of perimeter
CMIM_PERIMETER = 40e-18

# closed-loop decks: Cs = Cf, so the stage gain is twice the Cs-path gain
FLIP_GAIN = 2.0
NOISE_SPAN = 10.0

# Sine near Nyquist: at 9/20 of the sample rate the samples step 162 degrees around the cycle.
# Seven samples are the fewest that can fit the quadratic term with two to spare.
SAMPLE_RATE = 1 / decks.PERIOD
SINE_HZ = 9 / 20 * SAMPLE_RATE
SINE_PEAK = 0.4
FIRST_SAMPLE = 2
SAMPLES = 7


class MeasureError(ValueError):
    pass


# corner facts from the header

def header_temperature(header_text):
    found = re.findall(r"^\.temp\s+([-+0-9.eE]+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"the header has {len(found)} .temp lines, not one")
    return float(found[0])


def header_cap_area(header_text):
    """cap_carea of the header's capacitor corner, in F/um2."""
    found = re.findall(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)\s*$", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"the header names {len(found)} capacitor corners, not one")
    path, section = found[0]
    library = Path(path)
    if not library.is_file():
        raise MeasureError(f"no capacitor corner file {library}")
    return cap_area_of(library.read_text(), section)


def cap_area_of(library_text, section):
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library_text,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise MeasureError(f"no section {section} in the capacitor corners")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)\s*$", body.group(1), re.MULTILINE | re.IGNORECASE)
    if not value:
        raise MeasureError(f"section {section} sets no cap_carea")
    area = 1.0
    for factor in value.group(1).split("*"):
        area *= float(factor)
    return area


# sampling capacitance of a stage core

def subckt_body(netlist_text, name):
    body = re.search(rf"^\.subckt\s+{name}\s.*?$(.*?)^\.ends", netlist_text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise MeasureError(f"no subcircuit {name}")
    return body.group(1)


def sampling_capacitance(body, cap_area):
    """Cs + Cf a side (F), every cap_cmim from summing node sa or sb to its Cs or Cf bottom plate.

    The sides add in power, so unequal sides give their harmonic mean, the capacitance of equal
    sides with the same kT/C. The trim bridges hang a few fF more on the summing nodes; they are
    left out.
    """
    sides = {"a": 0.0, "b": 0.0}
    text = re.sub(r"\n\+", " ", body)
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3].lower() != "cap_cmim":
            continue
        nodes = {words[1].lower(), words[2].lower()}
        for side in sides:
            if nodes in ({f"s{side}", f"cs{side}"}, {f"s{side}", f"cf{side}"}):
                width = _micron(line, "w")
                length = _micron(line, "l")
                sides[side] += cap_area * width * length + CMIM_PERIMETER * 2 * (width + length)
    if min(sides.values()) <= 0:
        raise MeasureError("no sampling capacitor found on a summing node")
    return 2 / (1 / sides["a"] + 1 / sides["b"])


def _micron(line, name):
    found = re.search(rf"\b{name}\s*=\s*([0-9.]+)u\b", line, re.IGNORECASE)
    if not found:
        raise MeasureError(f"no {name} in um on: {line.strip()}")
    return float(found.group(1))


def ktc_rms(capacitance, temp_c):
    """Differential sampled kT/C (V rms) of a pair of sides with `capacitance` each.

    We count the charge frozen on each summing node as its reset switch opens, kT/C of the side's
    Cs + Cf, and the two sides add in power. The input switches open later into a floating bottom
    plate and add no charge (bottom-plate sampling). The summing-node parasitics would lower the
    figure slightly and are left out, so it stays on the safe side.
    """
    if capacitance <= 0:
        raise MeasureError("the sampling capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# tables and spectra

def read_table(path, rows=10):
    """Two columns (frequency, value) as written by wrdata; anything short or odd fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.shape[0] < rows or table.shape[1] < 2:
        raise MeasureError(f"{path.name} holds {table.shape[0]} rows, fewer than {rows}")
    frequency, value = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table[:, :2])) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise MeasureError(f"{path.name} is not a rising frequency table of finite values")
    return frequency, value


def integrate_rms(frequency, density, stop=None):
    """rms of a density (per root Hz) over its table, up to `stop` Hz, trapezoidal in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if stop is not None:
        if stop <= frequency[0]:
            raise MeasureError(f"the noise is to stop at {stop:g} Hz, below the table")
        if stop > frequency[-1] * 1.0001:
            raise MeasureError(f"the table ends at {frequency[-1]:g} Hz, before {stop:g} Hz")
        inside = frequency < stop
        last = np.interp(math.log(stop), np.log(frequency), np.log(density))
        frequency = np.append(frequency[inside], stop)
        density = np.append(density[inside], math.exp(last))
    power = density ** 2 * frequency
    logs = np.log(frequency)
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(logs))))


def one_pole_rms(density, pole, stop=math.inf):
    """rms of a white density through one pole at `pole` Hz, from zero up to `stop` Hz."""
    return density * math.sqrt(pole * math.atan(stop / pole))


def closed_loop_band(frequency, gain):
    """Mid-band gain (the peak of the table) and the -3 dB frequency above it."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    peak = int(np.argmax(gain))
    edge = gain[peak] / math.sqrt(2)
    below = np.nonzero(gain[peak:] < edge)[0]
    if not len(below):
        raise MeasureError("the closed-loop response never falls 3 dB in the table")
    upper = peak + int(below[0])
    lower = upper - 1
    share = (math.log(gain[lower]) - math.log(edge)) / (math.log(gain[lower]) - math.log(gain[upper]))
    band = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
    return float(gain[peak]), band


def read_value(log_text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} reads {found[0]}, not a number") from None


def timed_run(deck_text, folder, name):
    """decks.run, with the CPU seconds of its ngspice."""
    log = decks.run(deck_text, folder, name)
    return log, decks.run_cpu(folder, [name])


def amplifier_noise(frequency, gain, spectrum_frequency, density):
    """Sampled output noise (V rms) of one closed loop, with its band and gains."""
    midband, band = closed_loop_band(frequency, gain)
    output = integrate_rms(spectrum_frequency, density, NOISE_SPAN * band)
    closed = FLIP_GAIN * midband
    return {"amp_out_v_rms": output, "amp_in_v_rms": output / closed, "band_hz": band, "closed_gain": closed}


def noise_deck(header_text, netlist):
    """The closed-loop noise deck; a KLU option from anywhere fails, as .noise must run without it."""
    deck = decks.fill(NOISE_DECK, header_text, netlist)
    if re.search(r"^\.options?\b.*\bklu\b", deck, re.MULTILINE | re.IGNORECASE):
        raise MeasureError("the noise deck would run with .option klu")
    return deck


def noise_params(header_text, netlist, folder, name):
    """kT/C and amplifier noise of stage 1 and of the stage cell, as a dict of two dicts.

    ngspice has no periodic noise analysis and its devices are silent in transient, so the
    amplifier figure is an estimate: the .noise density of the closed amplify-phase loop,
    integrated up to ten times its closed-loop bandwidth. The stage-1 loop uses ota1 and cmfb1 as
    schematic cells, because the extracted mdac1 cannot be opened as a loop. Its kT/C comes from
    the capacitors of the extracted core.
    """
    folder = Path(folder)
    temp = header_temperature(header_text)
    area = header_cap_area(header_text)
    netlist_text = Path(netlist).read_text()
    capacitance = {"stage1": sampling_capacitance(subckt_body(netlist_text, "mdac1"), area),
                   "stage": sampling_capacitance(subckt_body(STAGE_CELL.read_text(), "mdac2"), area)}

    # tables of an earlier run must not stand in for a run that wrote none
    for table in ("response1", "response2", "spectrum1", "spectrum2"):
        (folder / f"{table}.txt").unlink(missing_ok=True)

    deck = noise_deck(header_text, netlist)
    log, cpu = timed_run(deck, folder, name)
    result = {"cpu_s": cpu, "temp_c": temp}
    for index, stage in ((1, "stage1"), (2, "stage")):
        response = read_table(folder / f"response{index}.txt")
        spectrum = read_table(folder / f"spectrum{index}.txt")
        figures = amplifier_noise(*response, *spectrum)
        figures["ktc_v_rms"] = ktc_rms(capacitance[stage], temp)
        figures["sampling_f"] = capacitance[stage]
        figures["ngspice_total_v_rms"] = read_value(log, f"ngspice_total{index}_v")
        result[stage] = figures
    return result


# sampling error of stage 1

SAMPLE_LINE = re.compile(r"^sample (\d+)((?: \S+){8})\s*$", re.MULTILINE)


def read_samples(log_text, first, count):
    """The per-sample lines of the sampling deck, in order; a missing or odd line fails."""
    samples = {}
    for index, rest in SAMPLE_LINE.findall(log_text):
        try:
            values = [float(word) for word in rest.split()]
        except ValueError:
            raise MeasureError(f"sample {index} line is not numbers: {rest.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"sample {index} holds a value that is not finite")
        samples[int(index)] = values
    wanted = list(range(first, first + count))
    if sorted(samples) != wanted:
        raise MeasureError(f"samples {sorted(samples)} printed, not {first} to {first + count - 1}")
    keys = ("clock_ns", "early_ns", "sample_ns", "amplify_ns", "held_open", "summing_open", "held_gap", "summing_gap")
    return [dict(zip(keys, samples[index]), index=index) for index in wanted]


def parasitic_ratio(samples):
    """Summing-node parasitic over Cs + Cf, from how far the held voltage moved with the summing nodes."""
    moved = np.array([sample["held_gap"] - sample["held_open"] for sample in samples])
    summing = np.array([sample["summing_gap"] - sample["summing_open"] for sample in samples])
    if float(np.sum(summing ** 2)) <= 0:
        raise MeasureError("the summing nodes never moved in the gap, so their parasitic is unknown")
    return float(np.sum(moved * summing) / np.sum(summing ** 2))


def sample_errors(samples, sine_hz=SINE_HZ, peak=SINE_PEAK, period=decks.PERIOD):
    """Ideal value, slope and error of every sample, taken at the early-phase fall.

    The charge on the floating summing node is constant after the early edge. The held differential
    voltage less the parasitic share of the summing-node voltage stands for it, taken while the
    bottom plates still track, where the summing nodes have moved least.
    """
    ratio = parasitic_ratio(samples)
    instants, values, slopes, errors = [], [], [], []
    for sample in samples:
        instant = sample["index"] * period + sample["early_ns"] * 1e-9
        phase = 2 * math.pi * sine_hz * instant
        value = peak * math.sin(phase)
        held = sample["held_open"] - ratio * sample["summing_open"]
        instants.append(instant)
        values.append(value)
        slopes.append(peak * 2 * math.pi * sine_hz * math.cos(phase))
        errors.append(held - value)
    return {"instant": np.array(instants), "value": np.array(values), "slope": np.array(slopes),
            "error": np.array(errors), "parasitic_ratio": ratio}


def fit_error(values, slopes, errors, quadratic=False):
    """Least-squares error = a0 + a1 v + b dv/dt + c v dv/dt (+ a2 v^2), with the residuals."""
    values, slopes, errors = (np.asarray(item, float) for item in (values, slopes, errors))
    names = ["a0", "a1", "b", "c"] + (["a2"] if quadratic else [])
    if len(values) < len(names) + 2:
        raise MeasureError(f"{len(values)} samples can't fit {len(names)} coefficients")
    # slopes in V/ns keep the columns of one size
    scale = 1e-9
    columns = [np.ones_like(values), values, slopes * scale, values * slopes * scale]
    if quadratic:
        columns.append(values ** 2)
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(names):
        raise MeasureError("the samples do not spread over the sine's phase")
    found, *_ = np.linalg.lstsq(matrix, errors, rcond=None)
    residual = errors - matrix @ found
    found[2:4] *= scale
    coefficients = dict(zip(names, (float(value) for value in found)))
    coefficients.setdefault("a2", 0.0)
    coefficients["residual_v_rms"] = float(np.sqrt(np.mean(residual ** 2)))
    return coefficients


def apply_error(coefficients, value, slope):
    """The error that the model adds to a stage-1 sample of `value` V moving at `slope` V/s."""
    return (coefficients["a0"] + coefficients["a1"] * value + coefficients["b"] * slope
            + coefficients["c"] * value * slope + coefficients.get("a2", 0.0) * value ** 2)


def fit_samples(points, floor=10e-6):
    """Linear fit, or the quadratic one where it halves a residual above `floor` V rms.

    The floor is about what reltol 1e-3 leaves on the held voltages, so the quadratic term is not
    fitted to simulator noise.
    """
    linear = fit_error(points["value"], points["slope"], points["error"])
    if linear["residual_v_rms"] <= floor:
        return linear
    quadratic = fit_error(points["value"], points["slope"], points["error"], quadratic=True)
    return quadratic if quadratic["residual_v_rms"] < 0.5 * linear["residual_v_rms"] else linear


def sampling_params(header_text, netlist, folder, name):
    """Signal-dependent tracking and aperture error of the stage-1 sampling network, as a dict."""
    folder = Path(folder)
    params = {"fin": f"{SINE_HZ:.8g}", "amplitude": f"{SINE_PEAK / 2:g}", "first": FIRST_SAMPLE, "count": SAMPLES}
    log, cpu = timed_run(decks.fill(SAMPLING_DECK, header_text, netlist, params), folder, name)
    samples = read_samples(log, FIRST_SAMPLE, SAMPLES)
    points = sample_errors(samples)
    result = fit_samples(points)
    result.update({
        "cpu_s": cpu,
        "error_v_rms": float(np.sqrt(np.mean(points["error"] ** 2))),
        "error_v_worst": float(np.max(np.abs(points["error"]))),
        "aperture_s": -result["b"],
        "instant_s": float(np.mean([(sample["early_ns"] - sample["clock_ns"]) * 1e-9 for sample in samples])),
        "parasitic_ratio": points["parasitic_ratio"],
        "samples": len(samples),
    })
    return result


def input_noise(noise, stages=6):
    """Thermal noise (V rms) referred to the converter input: stage k counts over a gain of 2^(k-1)."""
    power = 0.0
    for stage in range(1, stages + 1):
        figures = noise["stage1" if stage == 1 else "stage"]
        power += (figures["ktc_v_rms"] ** 2 + figures["amp_in_v_rms"] ** 2) / 4 ** (stage - 1)
    return math.sqrt(power)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    with ProcessPoolExecutor(max_workers=2) as pool:
        noise_run = pool.submit(noise_params, header, netlist, folder / "noise", "noise")
        sampling_run = pool.submit(sampling_params, header, netlist, folder / "sampling", "sampling")
        noise, sampling = noise_run.result(), sampling_run.result()

    # noise figures are .noise estimates, not a periodic or transient noise analysis
    print(f"temp_c = {noise['temp_c']:g}")
    for stage in ("stage1", "stage"):
        figures = noise[stage]
        print(f"{stage}_sampling_ff = {figures['sampling_f'] * 1e15:.1f}")
        print(f"{stage}_ktc_uv = {figures['ktc_v_rms'] * 1e6:.1f}")
        print(f"{stage}_amp_out_uv = {figures['amp_out_v_rms'] * 1e6:.1f}")
        print(f"{stage}_amp_in_uv = {figures['amp_in_v_rms'] * 1e6:.1f}")
        print(f"{stage}_band_mhz = {figures['band_hz'] / 1e6:.1f}")
        print(f"{stage}_closed_gain = {figures['closed_gain']:.3f}")
        print(f"{stage}_ngspice_total_uv = {figures['ngspice_total_v_rms'] * 1e6:.1f}")
    print(f"input_noise_uv = {input_noise(noise) * 1e6:.1f}")
    print(f"noise_cpu_s = {noise['cpu_s']:.1f}")

    print(f"sampling_a0_mv = {sampling['a0'] * 1e3:.4f}")
    print(f"sampling_a1_pct = {sampling['a1'] * 100:.4f}")
    print(f"sampling_a2_per_v = {sampling['a2']:.5f}")
    print(f"sampling_b_ps = {sampling['b'] * 1e12:.3f}")
    print(f"sampling_c_ps_per_v = {sampling['c'] * 1e12:.3f}")
    print(f"sampling_rms_mv = {sampling['error_v_rms'] * 1e3:.4f}")
    print(f"sampling_worst_mv = {sampling['error_v_worst'] * 1e3:.4f}")
    print(f"sampling_residual_uv = {sampling['residual_v_rms'] * 1e6:.1f}")
    print(f"aperture_ps = {sampling['aperture_s'] * 1e12:.3f}")
    print(f"sampling_instant_ns = {sampling['instant_s'] * 1e9:.4f}")
    print(f"parasitic_ratio = {sampling['parasitic_ratio']:.4f}")
    print(f"sampling_cpu_s = {sampling['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, MeasureError, KeyError, OSError) as failure:
        print(f"noiseprobe bench: {failure}", file=sys.stderr)
        sys.exit(1)
