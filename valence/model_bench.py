"""Model bench: block runs at 27 C and 1.2 V for the trim word, at this corner for the model, then SNDR and DNL."""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, model, model_blocks, model_noise, trim, trim_condition
from .trim_condition import MIDDLE_WORD, TRIM_WORDS

# the D = 0 pair alone at each trim word, enough for the gain that the trim starts from
TRIM_PAIRS = (model_blocks.GAIN_PAIRS[1],)


def flash(cell):
    return [cell[f"threshold_flash_{level}_v"] for level in ("low", "mid", "high")]


def start_trim_set(pool, header_text, netlist, folder, extra=()):
    """Jobs of the block runs at 27 C and 1.2 V on this process, for trim_set."""
    header = trim_condition.trim_header(header_text)
    return {"gains": pool.submit(model_blocks.gain_params, header, netlist, folder, "trim_gain", TRIM_WORDS,
                                 TRIM_PAIRS, extra),
            "cell": pool.submit(model_blocks.stage_params, "cell", header, netlist, folder, "trim_cell"),
            "comparators": pool.submit(model_blocks.comparator_params, header, netlist, folder, "trim_comparators")}


def trim_set(jobs):
    """Parameters for the production procedure on the model at 27 C and 1.2 V.

    Stage 1's gain comes from one gain run with the trim pins moved from word 8 to word 24, and its
    thresholds from its own comparators. Its DAC step per unit of Cs/Cf, its bend and zero offset
    come from the stage cell, which shares the references: the procedure keeps stage 1 within
    +-0.2 V of residue, where the bend is below 0.1%.
    """
    gains = jobs["gains"].result()
    cell = dict(jobs["cell"].result())
    comparators = jobs["comparators"].result()
    cell.update(comparators["cell"])
    trim_gains = {word: gains["words"][word]["gain"] for word in TRIM_WORDS}
    reference = cell["dac_step_v"] / (cell["gain"] - 1)
    middle = (trim_gains[TRIM_WORDS[0]] + trim_gains[TRIM_WORDS[1]]) / 2
    first = {"gain": middle, "dac_step_v": reference * (middle - 1), "offset_v": 0.0, "settle_error": 0.0,
             "curve_in_v": cell["curve_in_v"], "curve_out_v": cell["curve_out_v"], "curve_gain": cell["gain"],
             "curve_offset_v": cell["offset_v"], "curve_settle_error": cell["settle_error"]}
    first.update(comparators["first"])
    cpu = {"trim_gain": gains["cpu_s"], "trim_cell": cell["cpu_s"], "trim_comparators": comparators["cpu_s"]}
    return {"first": first, "cell": cell, "trim_gains": trim_gains, "flash_v": flash(cell), "cpu": cpu,
            "runs_cpu_s": [gains["cpu_s"]] + cell["runs_cpu_s"] + comparators["runs_cpu_s"]}


def corner_set(first, cell, comparators, trim_gains, noise=None, sampling=None, word=MIDDLE_WORD):
    """The model's parameters at this corner, from the stage-1 run at word 16 and the cell.

    Stage 1 reaches the other words with the trim gain per word of the trim set, since the bank
    is linear in the word.
    """
    first, cell = dict(first), dict(cell)
    first.update(comparators["first"])
    cell.update(comparators["cell"])
    params = {"first": first, "cell": cell, "flash_v": flash(cell),
              "trim_gains": model_blocks.moved_gains(first["gain"], trim_gains, word),
              "cpu": {"corner_first": first["cpu_s"], "corner_cell": cell["cpu_s"],
                      "corner_comparators": comparators["cpu_s"]},
              "runs_cpu_s": first["runs_cpu_s"] + cell["runs_cpu_s"] + comparators["runs_cpu_s"]}
    if noise:
        params["noise"] = {"first": noise["stage1"], "cell": noise["stage"]}
        params["sampling"] = sampling
        params["cpu"].update({"corner_noise": noise["cpu_s"], "corner_sampling": sampling["cpu_s"]})
        params["runs_cpu_s"] += [noise["cpu_s"], sampling["cpu_s"]]
    return params


def first_from_gain(gain, word, cell):
    """Stage 1 at `word` from the corner's gain run, with the bend of the corner's stage cell.

    The gain run reads the residue where stage 2 samples it, so its gain already holds the
    settling that is left then, and the settling error is zero.
    """
    line = model_blocks.line_from_gain(gain["words"][word]["rows"])
    first = {"gain": line["gain"], "dac_step_v": line["dac_step_v"], "offset_v": line["offset_v"],
             "settle_error": 0.0, "curve_in_v": cell["curve_in_v"], "curve_out_v": cell["curve_out_v"],
             "curve_gain": cell["gain"], "curve_offset_v": cell["offset_v"],
             "curve_settle_error": cell["settle_error"], "cpu_s": gain["cpu_s"], "runs_cpu_s": [gain["cpu_s"]]}
    return first


def trim_word(converter):
    """The word of the procedure on the model, or the middle word and the reason when it fails.

    A back end broken badly enough hides the trim bank's action in the code gaps. The converter
    is then judged at the middle word, so that its SNDR is still printed; the trimmed bench runs
    the same procedure and fails on such a part.
    """
    try:
        return model.find_word(converter).word, None
    except trim.TrimError as error:
        return MIDDLE_WORD, str(error)


def print_cpu(*sets):
    """CPU seconds of every block run, their total, and a note for any run over its limit."""
    total = 0.0
    for params in sets:
        for name, seconds in params["cpu"].items():
            print(f"{name}_cpu_s = {seconds:.0f}")
            total += seconds
        for seconds in params["runs_cpu_s"]:
            if seconds > model_blocks.RUN_CPU_LIMIT:
                print(f"note: a block run took {seconds:.0f} CPU s, over {model_blocks.RUN_CPU_LIMIT:.0f}",
                      file=sys.stderr)
    print(f"block_cpu_s = {total:.0f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # every block run starts at once; the word from the procedure on the model at 27 C and 1.2 V
    # moves stage 1 of this corner from word 16 afterwards
    with ThreadPoolExecutor(max_workers=8) as pool:
        trim_jobs = start_trim_set(pool, header_text, netlist, folder)
        gain_job = pool.submit(model_blocks.gain_params, header_text, netlist, folder, "corner_gain")
        cell_job = pool.submit(model_blocks.stage_params, "cell", header_text, netlist, folder, "corner_cell")
        comparator_job = pool.submit(model_blocks.comparator_params, header_text, netlist, folder,
                                     "corner_comparators")
        noise_job = pool.submit(model_noise.noise_params, header_text, netlist, folder, "corner_noise")
        sampling_job = pool.submit(model_noise.sampling_params, header_text, netlist, folder, "corner_sampling")
        trim_params = trim_set(trim_jobs)
        word, failure = trim_word(model.Converter.from_params(trim_params, noise=False))
        if failure:
            print(f"note: the trim procedure failed on the model ({failure}); judged at word {word}",
                  file=sys.stderr)
        cell = cell_job.result()
        first = first_from_gain(gain_job.result(), MIDDLE_WORD, cell)
        corner_params = corner_set(first, cell, comparator_job.result(), trim_params["trim_gains"],
                                   noise_job.result(), sampling_job.result())
    converter = model.Converter.from_params(corner_params, word=word)

    figures = model.figures(converter)
    # for the datasheet's spectrum, made again from these parameters
    (folder / "model_params.json").write_text(json.dumps({"word": word, "params": corner_params}, indent=1))
    print(f"word = {word}")
    for word_key, gain in trim_params["trim_gains"].items():
        print(f"trim_gain_word{word_key} = {gain:.5f}")
    print(f"stage1_gain = {converter.stages()[0].gain:.5f}")
    print(f"stage1_gain_word16 = {corner_params['first']['gain']:.5f}")
    print(f"cell_gain = {converter.cells[0].gain:.5f}")
    for prefix, stage in (("stage1", corner_params["first"]), ("cell", corner_params["cell"])):
        print(f"{prefix}_dac_step_v = {stage['dac_step_v']:.5f}")
        print(f"{prefix}_threshold_high_v = {stage['threshold_high_v']:.4f}")
        print(f"{prefix}_threshold_low_v = {stage['threshold_low_v']:.4f}")
    cell = corner_params["cell"]
    if cell["window_v"] is None:
        print(f"note: no cell window at this corner: {cell['window_note']}", file=sys.stderr)
    else:
        print(f"cell_window_v = {cell['window_v']:.4f}")
    print(f"cell_settle_error = {cell['settle_error']:.3g}")
    print(f"cell_hold_drift = {cell['hold_drift']:.3g}")
    print("flash_thresholds_v = " + " ".join(f"{value:.4f}" for value in corner_params["flash_v"]))
    print(f"input_noise_uv = {1e6 * model_noise.input_noise({'stage1': corner_params['noise']['first'], 'stage': corner_params['noise']['cell']}):.1f}")
    print(f"aperture_ps = {1e12 * corner_params['sampling']['aperture_s']:.1f}")
    print_cpu(trim_params, corner_params)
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
