"""Saturation window of the residue amplifiers and its margin over the stage residue peaks."""
import os
import re
import sys
from pathlib import Path

import numpy as np

DROP = 0.01
RAMP = (0.63e-6, 1.59e-6)
STAGES = 6


class MeasureError(RuntimeError):
    pass


def read_sweep(path, window=RAMP):
    """Residue against Cs-plate drive from ngspice wrdata columns: time, drive, time, residue."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no sweep file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 4 or len(data) < 50:
        raise MeasureError(f"{path}: expected four columns and at least 50 rows, got {data.shape}")
    keep = (data[:, 0] >= window[0]) & (data[:, 0] <= window[1])
    if keep.sum() < 50:
        raise MeasureError(f"{path}: only {keep.sum()} points inside the ramp")
    return data[keep, 1], data[keep, 3]


def gain_window(drive, residue, drop=DROP, span=0.02):
    """Least |residue| at which the incremental gain has fallen by drop from its mid-scale value, V."""
    order = np.argsort(drive)
    drive, residue = np.asarray(drive)[order], np.asarray(residue)[order]
    grid = np.linspace(drive[0], drive[-1], 2001)
    values = np.interp(grid, drive, residue)
    step = grid[1] - grid[0]
    half = max(2, int(round(span / 2 / step)))
    slopes = np.full(len(grid), np.nan)
    for index in range(half, len(grid) - half):
        part = slice(index - half, index + half + 1)
        slopes[index] = np.polyfit(grid[part], values[part], 1)[0]
    valid = ~np.isnan(slopes)
    centre = np.argmin(np.where(valid, np.abs(values), np.inf))
    mid = abs(slopes[centre])
    if not mid > 0:
        raise MeasureError("the residue does not follow the drive")
    edges = []
    for direction in (+1, -1):
        index = centre
        while valid[index + direction] and abs(slopes[index + direction]) >= (1 - drop) * mid:
            index += direction
        edges.append(abs(values[index]))
    return min(edges)


def read_peaks(log_text):
    """Residue peak of each stage, mV, from the thresh run log.

    A measurement that ngspice reports as failed, or a peak that is not above zero (no residue
    was read), is an error: a working stage always leaves some residue over ten samples.
    """
    failed = re.findall(r"^.*\bfailed!\s*$|^Error: .*$", log_text, re.MULTILINE)
    if failed:
        raise MeasureError(f"the run log reports {len(failed)} failed measurements, first: {failed[0].strip()}")
    peaks = {}
    for stage in range(1, STAGES + 1):
        found = re.findall(rf"^peak{stage}_mv = ([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"peak{stage}_mv printed {len(found)} times in the run log")
        peaks[stage] = float(found[0])
        if not peaks[stage] > 0:
            raise MeasureError(f"peak{stage}_mv is {peaks[stage]}: no residue was read for stage {stage}")
    return peaks


def margins(windows_mv, peaks_mv):
    """Least distance of each stage's residue peak inside its core's window, mV."""
    result = {}
    for stage, peak in peaks_mv.items():
        window = windows_mv[1] if stage == 1 else windows_mv[2]
        result[stage] = window - peak
    return result


def read_windows(folder):
    """1% windows of both cores, mV, from the sweep files in folder."""
    return {core: 1000 * gain_window(*read_sweep(Path(folder) / f"sweep{core}.txt")) for core in (1, 2)}


def main(folder=None, windows_only=False):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    windows = read_windows(folder)
    if windows_only:
        print(f"window1_mv = {windows[1]:.1f}")
        print(f"window2_mv = {windows[2]:.1f}")
        return 0
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run log in {folder}")
    stage_margins = margins(windows, read_peaks(log.read_text()))
    print(f"window1_mv = {windows[1]:.1f}")
    print(f"window2_mv = {windows[2]:.1f}")
    worst = min(stage_margins, key=stage_margins.get)
    print(f"window_margin_stage = {worst}")
    print(f"window_margin_mv = {stage_margins[worst]:.1f}")
    return 0


if __name__ == "__main__":
    try:
        arguments = [argument for argument in sys.argv[1:] if argument != "--windows"]
        sys.exit(main(arguments[0] if arguments else None, windows_only="--windows" in sys.argv[1:]))
    except MeasureError as error:
        print(f"window_post: {error}", file=sys.stderr)
        sys.exit(1)
