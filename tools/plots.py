"""Datasheet curves from a sign-off run: python3 tools/plots.py build/signoff/adc/spec doc"""
import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from valence import model, window_post  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def bench_file(spec, bench, corner, name):
    path = Path(spec) / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"plots: no {path}")
    return path


def codes_line(text, label):
    found = re.findall(rf"^{label} ([0-9 ]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"plots: {label} printed {len(found)} times")
    return np.array([int(value) for value in found[0].split()])


def endpoint_error(codes):
    line = codes[0] + (codes[-1] - codes[0]) * np.arange(codes.size) / (codes.size - 1)
    return codes - line


def ramp(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        text = bench_file(spec, "trimmed", corner, "command.log").read_text()
        axis.plot(endpoint_error(codes_line(text, "ramp_codes")), marker="o", markersize=3, label=f"{corner}, transistors")
        axis.plot(endpoint_error(codes_line(text, "model_ramp_codes")), linestyle=":", label=f"{corner}, model")
    axis.set_xlabel("ramp sample")
    axis.set_ylabel("code - endpoint line (LSB)")
    axis.axhline(1, color="grey", linewidth=0.5)
    axis.axhline(-1, color="grey", linewidth=0.5)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(Path(out) / "ramp_inl.png", dpi=110)


def spectrum(spec, out):
    path = bench_file(spec, "model", "slow", "model_params.json")
    saved = json.loads(path.read_text())
    converter = model.Converter.from_params(saved["params"], word=saved["word"])
    vin, slope = model.sine()
    codes = converter.convert(vin, slope=slope, rng=np.random.default_rng(model.SEED))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / model.SNDR_SAMPLES * 10
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency, power_db, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB to the signal")
    axis.set_ylim(-110, 5)
    axis.set_title(f"model at slow, word {saved['word']}, SNDR {model.sndr_db(codes):.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(out) / "model_spectrum.png", dpi=110)


def settling(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(bench_file(spec, "settle", corner, "residue.txt"), ndmin=2)
        keep = (data[:, 0] > 540e-9) & (data[:, 0] < 650e-9)
        axis.plot(data[keep, 0] * 1e9, data[keep, 1], label=corner)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("stage-1 residue (V)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(out) / "stage1_settling.png", dpi=110)


def windows(spec, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for axis, core in zip(axes, (1, 2)):
        for corner in CORNERS:
            folder = Path(spec) / "thresh" / corner
            paths = sorted(folder.glob(f"**/sweep{core}.txt"))
            if not paths:
                raise SystemExit(f"plots: no sweep{core}.txt under {folder}")
            drive, residue = window_post.read_sweep(paths[0])
            slope = np.gradient(residue, drive)
            axis.plot(residue, slope / np.median(slope[np.abs(residue) < 0.1]), label=corner)
        axis.axhline(0.99, color="grey", linewidth=0.5)
        axis.set_xlabel(f"mdac{core} residue (V)")
        axis.set_ylim(0.9, 1.02)
    axes[0].set_ylabel("incremental gain / small-signal gain")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(out) / "windows.png", dpi=110)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 tools/plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = sys.argv[1:]
    for plot in (ramp, spectrum, settling, windows):
        plot(spec, out)


if __name__ == "__main__":
    main()
