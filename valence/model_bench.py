"""Model bench: block runs at 27 C and 1.2 V for the trim word, at this corner for the model, then SNDR and DNL."""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, model, model_blocks, model_noise, trim

TRIM_TEMP = 27
TRIM_VDD = 1.2
TRIM_WORDS = (8, 24)


def stage_gain(log):
    found = re.findall(r"^stage_gain = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise decks.SimulationError(f"the gain run printed stage_gain {len(found)} times")
    return float(found[0])


def flash(cell):
    return [cell[f"threshold_flash_{level}_v"] for level in ("low", "mid", "high")]


def trim_set(header_text, netlist, folder, extra=()):
    """Parameters for the production procedure on the model at 27 C and 1.2 V.

    Stage 1's gain comes from the short gain run at both words, at the end of amplify. Its DAC
    step per unit of Cs/Cf, its bend, thresholds and zero offset come from the stage cell, which
    shares the references and comparators: the procedure keeps stage 1 within +-0.2 V of residue,
    where the bend is below 0.1%, and moves its thresholds 50 mV past every input. A full stage-1
    run at each word would cost about three times as much.
    """
    from .trimmed_bench import gain_deck

    header = decks.corner_header(header_text, temp=TRIM_TEMP, vdd=TRIM_VDD)
    with ThreadPoolExecutor(max_workers=3) as pool:
        gains = {word: pool.submit(decks.run, gain_deck(header, netlist, word, extra), folder, f"trim_gain_word{word}")
                 for word in TRIM_WORDS}
        cell_job = pool.submit(model_blocks.stage_params, "cell", header, netlist, folder, "trim_cell")
        gains = {word: stage_gain(job.result()) for word, job in gains.items()}
        cell = cell_job.result()
    reference = cell["dac_step_v"] / (cell["gain"] - 1)
    middle = (gains[TRIM_WORDS[0]] + gains[TRIM_WORDS[1]]) / 2
    first = {"gain": middle, "dac_step_v": reference * (middle - 1), "offset_v": 0.0, "settle_error": 0.0,
             "threshold_high_v": cell["threshold_high_v"], "threshold_low_v": cell["threshold_low_v"],
             "curve_in_v": cell["curve_in_v"], "curve_out_v": cell["curve_out_v"], "curve_gain": cell["gain"],
             "curve_offset_v": cell["offset_v"], "curve_settle_error": cell["settle_error"]}
    return {"first": first, "cell": cell, "trim_gains": gains, "flash_v": flash(cell), "cpu_s": cell["cpu_s"]}


def corner_set(first, cell, word, noise=None, sampling=None):
    """The model's parameters at this corner from the stage-1 run at the chosen word and the cell."""
    params = {"first": first, "cell": cell, "trim_gains": {word: first["gain"]}, "flash_v": flash(cell),
              "cpu_s": first["cpu_s"] + cell["cpu_s"]}
    if noise:
        params["noise"] = {"first": noise["stage1"], "cell": noise["stage"]}
        params["sampling"] = sampling
        params["cpu_s"] += noise["cpu_s"] + sampling["cpu_s"]
    return params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # the word from the production procedure on the model at 27 C and 1.2 V, held at this corner
    with ThreadPoolExecutor(max_workers=4) as pool:
        cell_job = pool.submit(model_blocks.stage_params, "cell", header_text, netlist, folder, "corner_cell")
        noise = (pool.submit(model_noise.noise_params, header_text, netlist, folder, "corner_noise"),
                 pool.submit(model_noise.sampling_params, header_text, netlist, folder, "corner_sampling"))
        trim_params = trim_set(header_text, netlist, folder)
        word = model.find_word(model.Converter.from_params(trim_params, noise=False)).word
        first = model_blocks.stage_params("first", header_text, netlist, folder, "corner_first", word=word)
        corner_params = corner_set(first, cell_job.result(), word, noise[0].result(), noise[1].result())
    converter = model.Converter.from_params(corner_params, word=word)

    figures = model.figures(converter)
    # for the datasheet's spectrum, made again from these parameters
    (folder / "model_params.json").write_text(json.dumps({"word": word, "params": corner_params}, indent=1))
    print(f"word = {word}")
    print(f"stage1_gain = {converter.stages()[0].gain:.5f}")
    print(f"cell_gain = {converter.cells[0].gain:.5f}")
    print(f"input_noise_uv = {1e6 * model_noise.input_noise({'stage1': corner_params['noise']['first'], 'stage': corner_params['noise']['cell']}):.1f}")
    print(f"aperture_ps = {1e12 * corner_params['sampling']['aperture_s']:.1f}")
    print(f"block_cpu_s = {trim_params['cpu_s'] + corner_params['cpu_s']:.0f}")
    print("note: noise is an estimate from .noise and kT/C, since ngspice has no periodic noise analysis",
          file=sys.stderr)
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, model.ModelError, model_noise.MeasureError, model_blocks.BlockError,
            trim.TrimError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
