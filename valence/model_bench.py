"""Model bench: block runs at this corner and at 27 C and 1.2 V, the trim word, then SNDR and DNL."""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, model, model_blocks, model_noise, trim

TRIM_TEMP = 27
TRIM_VDD = 1.2
TRIM_WORDS = (8, 24)


def parameter_set(header_text, netlist, folder, tag, extra=(), noise=False):
    """Every parameter of the model at one header: stage 1 at two trim words, the stage cell,
    the flash, and with noise the .noise and kT/C estimates and the sampling network's error."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for word in TRIM_WORDS:
            jobs[("first", word)] = pool.submit(model_blocks.stage_params, "first", header_text, netlist,
                                                folder, f"{tag}_first_word{word}", word=word, extra=extra)
        jobs["cell"] = pool.submit(model_blocks.stage_params, "cell", header_text, netlist, folder, f"{tag}_cell")
        jobs["flash"] = pool.submit(model_blocks.flash_params, header_text, netlist, folder, f"{tag}_flash")
        if noise:
            jobs["noise"] = pool.submit(model_noise.noise_params, header_text, netlist, folder, f"{tag}_noise")
            jobs["sampling"] = pool.submit(model_noise.sampling_params, header_text, netlist, folder,
                                           f"{tag}_sampling")
        results = {key: job.result() for key, job in jobs.items()}
    first = {word: results[("first", word)] for word in TRIM_WORDS}
    params = {
        # the stage-1 transfer curve, offset and thresholds are taken at the first word; the
        # trim moves its gain and DAC step only
        "first": first[TRIM_WORDS[0]],
        "cell": results["cell"],
        "trim_gains": {word: values["gain"] for word, values in first.items()},
        "flash_v": results["flash"]["thresholds_v"],
        "cpu_s": sum(values.get("cpu_s", 0.0) for values in results.values() if isinstance(values, dict)),
    }
    if noise:
        params["noise"] = {"first": results["noise"]["stage1"], "cell": results["noise"]["stage"]}
        params["sampling"] = results["sampling"]
    return params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # the word from the production procedure on the model at 27 C and 1.2 V, held at this corner
    trim_header = decks.corner_header(header_text, temp=TRIM_TEMP, vdd=TRIM_VDD)
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_job = pool.submit(parameter_set, trim_header, netlist, folder, "trim")
        corner_job = pool.submit(parameter_set, header_text, netlist, folder, "corner", noise=True)
        trim_params, corner_params = trim_job.result(), corner_job.result()
    word = model.find_word(model.Converter.from_params(trim_params, noise=False)).word
    converter = model.Converter.from_params(corner_params, word=word)

    figures = model.figures(converter)
    # for the datasheet's spectrum, made again from these parameters
    (folder / "model_params.json").write_text(json.dumps({"word": word, "params": corner_params}, indent=1))
    print(f"word = {word}")
    for index, stage in enumerate(converter.stages(), start=1):
        print(f"stage{index}_gain = {stage.gain:.5f}")
    print(f"block_cpu_s = {trim_params['cpu_s'] + corner_params['cpu_s']:.0f}")
    print("note: noise is an estimate from .noise and kT/C, since ngspice has no periodic noise analysis",
          file=sys.stderr)
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, model.ModelError, trim.TrimError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
