"""Trimmed bench: trim word from the model at 27 C and 1.2 V, then the 64-sample ramp and stage-1 gain at the corner."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, model, model_bench, model_blocks, trim
from .model import ramp_worst
from .pipeline import LSB, VREF

TRIM_TEMP = 27
TRIM_VDD = 1.2
RAMP_SAMPLES = 64
RAMP_PARTS = 4
SEARCH_WORDS = (8, 24)

# Cs/Cf error planted per corner in the bench, so the search must leave word 16: a cap_cmim
# across Cs (ratio up) or across Cf (ratio down) on both sides of the stage-1 core.
PLANTED = {
    "tt": ("cs", 1.14, +0.5),
    "slow": ("cf", 1.40, -0.8),
    "fast": ("cs", 1.53, +0.9),
}


def planted_error(corner):
    if corner not in PLANTED:
        raise decks.SimulationError(f"no planted ratio error for corner {corner!r}")
    plate, side_um, percent = PLANTED[corner]
    lines = [f"* planted Cs/Cf error of about {percent:+.1f}% at this corner"]
    for side in ("a", "b"):
        node = f"xadc.xs1.xcore.s{side}"
        other = f"xadc.xs1.cs{side}" if plate == "cs" else f"xadc.xs1.xcore.cf{side}"
        lines.append(f"XCplant{side} {node} {other} cap_cmim w={side_um}u l={side_um}u")
    return lines


def ramp_segments(start, stop, parts):
    """(start, stop) of each ramp part, end to end, in order."""
    if parts < 1 or stop <= start:
        raise decks.SimulationError(f"no ramp from {start} to {stop} in {parts} parts")
    span = stop - start
    return [(start + span * part / parts, start + span * (part + 1) / parts) for part in range(parts)]


def gain_deck(header, netlist, word, extra):
    """Stage 1 with stage 2 as load, converting -50 mV and +50 mV in turn."""
    root = decks.ROOT / "spice"
    low, high = -0.05, 0.05
    inputs = [0.0] * 4 + [low, high] * 3
    lines = ["stage-1 gain", header.rstrip(), ".option klu", decks.leaf_includes(netlist),
             f".include {root / 'stage1.spice'}", f".include {root / 'stage.spice'}",
             f".include {root / 'stageload.spice'}", f".include {root / 'clockgen.spice'}",
             "Vavdd avdd 0 pwl(0 0 1n 0 31n {vdd})", "Vdvdd dvdd 0 pwl(0 0 1n 0 31n {dvdd})"]
    for name, value in (("vrefp", 0.75), ("vrefn", 0.35), ("vcm", 0.55)):
        lines += [f"V{name} {name}_s 0 {value}", f"R{name} {name}_s {name} 5",
                  f"XCd{name} {name} 0 cap_cmim w=36u l=36u"]
    lines += ["Vthp vthp_s 0 0.60", "Rthp vthp_s vthp 1k", "Vthn vthn_s 0 0.50", "Rthn vthn_s vthn 1k"]
    # stage-1 threshold pins as the macro has them: 1 kohm each from the source and 0.2 pF on
    # chip; without the capacitors the comparator kickback moved the thresholds to about zero
    for pin, source in (("vt1hp", "vthp_s"), ("vt1ln", "vthp_s"), ("vt1hn", "vthn_s"), ("vt1lp", "vthn_s")):
        lines += [f"R{pin} {source} {pin} 1k", f"XC{pin} {pin} 0 cap_cmim w=11.5u l=11.5u"]
    lines += ["XCvthp vthp 0 cap_cmim w=11.5u l=11.5u", "XCvthn vthn 0 cap_cmim w=11.5u l=11.5u"]
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {'{vdd}' if (word >> bit) & 1 else '0'}")
    lines += ["Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)", "Rclk clk_s clk 50",
              "Vinp inp_s 0 " + decks.pwl([0.55 + value / 2 for value in inputs]),
              "Vinn inn_s 0 " + decks.pwl([0.55 - value / 2 for value in inputs]),
              "Rinp inp_s vinp 50", "Rinn inn_s vinn 50",
              "Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen",
              "Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias",
              "Xs1 avdd 0 ib1 vcmi vcm vrefp vrefn vinp vinn r1p r1n vt1hp vt1hn vt1lp vt1ln",
              "+ ph1 ph1b ph1e ph1eb ph2 ph2b trim4 trim3 trim2 trim1 trim0 d1h d1l stage1",
              "Xs2 avdd 0 ib2 vcmi vcm vrefp vrefn r1p r1n r2p r2n vthp vthn",
              "+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage",
              "Xload avdd 0 vcmi r2p r2n ph1 ph1b ph1e stageload"]
    for index in range(3, 7):
        lines.append(f"XMl{index} ib{index} ib{index} avdd avdd sg13_lv_pmos w=4u l=1u "
                     "ad=1.36p as=1.36p pd=8.68u ps=8.68u")
    lines += ["Xb1h dec1 d1h dvdd 0 sg13g2_buf_1", "Xb1l dec0 d1l dvdd 0 sg13g2_buf_1"]
    lines += [line.replace("xadc.", "") for line in extra]
    lines += [".control", "set num_threads=1", "save r1p r1n", "tran 0.5n 1000n 0 1n uic", "let r1 = v(r1p) - v(r1n)"]
    for index in range(4, len(inputs)):
        lines.append(f"meas tran res{index} find r1 at={(index * 100 + 97) * 1e-9:.4e}")
    lows = " + ".join(f"res{index}" for index in range(4, len(inputs), 2))
    highs = " + ".join(f"res{index}" for index in range(5, len(inputs), 2))
    lines += [f"let gain = (({highs}) - ({lows})) / 3 / {high - low}",
              'echo "stage_gain = $&gain"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    extra = planted_error(corner)
    stage_extra = [line.replace("xadc.", "") for line in extra]

    # the production procedure on the model of this process at 27 C and 1.2 V, from its own
    # block runs, while the stage cell of this corner runs for the model's agreement
    with ThreadPoolExecutor(max_workers=2) as pool:
        cell_job = pool.submit(model_blocks.stage_params, "cell", header_text, netlist, folder, "corner_cell")
        trim_params = model_bench.trim_set(header_text, netlist, folder, extra)
        result = model.find_word(model.Converter.from_params(trim_params, noise=False))
        for word, gap in result.gaps.items():
            print(f"gap_word{word}_lsb = {gap:.3f}")
        print(f"word = {result.word}")
        print(f"gap_per_step_lsb = {result.gap_per_step:.4f}")
        if result.at_limit:
            print(f"note: trim word {result.word} is at the end of its range", file=sys.stderr)
        cell = cell_job.result()

    # ramp and stage gain at this corner with that word, on transistors; the ramp runs as four
    # parts of 16 samples side by side, each after its own warm-up, with the input continuing
    # across the parts
    part_samples = RAMP_SAMPLES // RAMP_PARTS
    segments = ramp_segments(-VREF + 2 * LSB, VREF - 2 * LSB, RAMP_PARTS)

    def ramp_part(part):
        conversion = decks.Conversion(
            inputs=[0.0] * (part_samples + decks.WARMUP), word=result.word, extra=extra,
            ramp=segments[part])
        log = decks.run(conversion.text(header_text, netlist), folder, f"ramp{part}")
        return decks.read_codes(log, part_samples + decks.WARMUP)[decks.WARMUP:]

    with ThreadPoolExecutor(max_workers=RAMP_PARTS + 2) as pool:
        parts = [pool.submit(ramp_part, part) for part in range(RAMP_PARTS)]
        gain_job = pool.submit(decks.run, gain_deck(header_text, netlist, result.word, extra), folder, "gain")
        first_job = pool.submit(model_blocks.stage_params, "first", header_text, netlist, folder, "corner_first",
                                word=result.word, extra=stage_extra)
        ramp_codes = [code for job in parts for code in job.result()]
        gain_log = gain_job.result()
        corner_params = model_bench.corner_set(first_job.result(), cell, result.word)
    worst = ramp_worst(ramp_codes)
    print("ramp_codes " + " ".join(str(code) for code in ramp_codes))
    print(f"ramp_worst_lsb = {worst:.3f}")

    # the model of this corner on the same ramp with the same word, noiseless as the transient is
    converter = model.Converter.from_params(corner_params, word=result.word, noise=False)
    inputs = model.ramp_inputs(-VREF + 2 * LSB, VREF - 2 * LSB, RAMP_PARTS, part_samples, decks.WARMUP)
    model_codes = converter.convert(inputs)
    model_worst = ramp_worst(model_codes)
    print("model_ramp_codes " + " ".join(str(code) for code in model_codes))
    print(f"model_ramp_worst_lsb = {model_worst:.3f}")
    print(f"model_gap_lsb = {abs(model_worst - worst):.3f}")

    found = re.findall(r"^stage_gain = ([-+0-9.eE]+)\s*$", gain_log, re.MULTILINE)
    if len(found) != 1:
        raise decks.SimulationError("the gain run printed no stage_gain")
    gain = float(found[0])
    print(f"stage_gain = {gain:.5f}")
    print(f"gain_error_pct = {(gain / 2 - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, trim.TrimError, model.ModelError, KeyError) as error:
        print(f"trimmed bench: {error}", file=sys.stderr)
        sys.exit(1)
