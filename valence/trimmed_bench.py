"""Trimmed bench: trim word from the model at 27 C and 1.2 V, then the 64-sample ramp and stage-1 gain at the corner."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, model, model_bench, model_blocks, trim, trim_condition
from .model import ramp_worst
from .pipeline import LSB, VREF

RAMP_SAMPLES = 64
RAMP_PARTS = 4


def ramp_segments(start, stop, parts):
    """(start, stop) of each ramp part, end to end, in order."""
    if parts < 1 or stop <= start:
        raise decks.SimulationError(f"no ramp from {start} to {stop} in {parts} parts")
    span = stop - start
    return [(start + span * part / parts, start + span * (part + 1) / parts) for part in range(parts)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    extra = trim_condition.planted_error(corner)
    stage_extra = trim_condition.planted_error(corner, prefix="")

    # The production procedure on the model of this process at 27 C and 1.2 V, from its own block
    # runs. The cell and comparator runs of this corner for the model's agreement start beside
    # them. Stage 1 of this corner comes from the gain run at the chosen word, which the gain row
    # needs anyway.
    with ThreadPoolExecutor(max_workers=8) as pool:
        trim_jobs = model_bench.start_trim_set(pool, header_text, netlist, folder, stage_extra)
        cell_job = pool.submit(model_blocks.stage_params, "cell", header_text, netlist, folder, "corner_cell")
        comparator_job = pool.submit(model_blocks.comparator_params, header_text, netlist, folder,
                                     "corner_comparators")
        trim_params = model_bench.trim_set(trim_jobs)
        result = model.find_word(model.Converter.from_params(trim_params, noise=False))
        for word, gap in result.gaps.items():
            print(f"gap_word{word}_lsb = {gap:.3f}")
        print(f"word = {result.word}")
        print(f"gap_per_step_lsb = {result.gap_per_step:.4f}")
        if result.at_limit:
            print(f"note: trim word {result.word} is at the end of its range", file=sys.stderr)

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

        parts = [pool.submit(ramp_part, part) for part in range(RAMP_PARTS)]
        gain_job = pool.submit(model_blocks.gain_params, header_text, netlist, folder, "gain", (result.word,),
                               model_blocks.GAIN_PAIRS, stage_extra)
        ramp_codes = [code for job in parts for code in job.result()]
        gain = gain_job.result()
        cell = cell_job.result()
        first = model_bench.first_from_gain(gain, result.word, cell)
        corner_params = model_bench.corner_set(first, cell, comparator_job.result(), trim_params["trim_gains"],
                                               word=result.word)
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
    model_bench.print_cpu(trim_params, corner_params)

    # the worst segment of the gain run sets the gain error
    reading = gain["words"][result.word]
    print("stage_slopes " + " ".join(f"{slope:.5f}" for slope in reading["slopes"]))
    print(f"gain_cpu_s = {gain['cpu_s']:.0f}")
    print(f"stage_gain = {reading['gain']:.5f}")
    print(f"gain_error_pct = {(reading['gain'] / 2 - 1) * 100:.3f}")
    print(f"tail_pct = {reading['tail_pct']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, trim.TrimError, model.ModelError, model_blocks.BlockError, KeyError) as error:
        print(f"trimmed bench: {error}", file=sys.stderr)
        sys.exit(1)
