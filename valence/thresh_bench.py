"""Thresh bench: codes and residue peaks with the stage-1 thresholds moved, against the cores' 1% windows."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, window_post

CONVERTER = decks.ROOT / "benches" / "thresh.spice"
WINDOW = decks.ROOT / "benches" / "window.spice"


def deck_text(template, header, netlist, params=None):
    """A bench deck with the corner's header and cells, its includes made absolute and params set."""
    params = params or {}
    template = Path(template)
    if not template.is_file():
        raise decks.SimulationError(f"no deck {template}")
    lines = template.read_text().splitlines()
    if not lines:
        raise decks.SimulationError(f"{template} is empty")
    body, found = [], set()
    for line in lines[1:]:
        include = re.match(r"^\.include\s+\.\./spice/(\S+)\s*$", line, re.IGNORECASE)
        if include:
            line = f".include {decks.ROOT / 'spice' / include.group(1)}"
        param = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if param and param.group(1) in params:
            line = f".param {param.group(1)}={params[param.group(1)]}"
            found.add(param.group(1))
        body.append(line.replace("$ROOT", str(decks.ROOT)))
    missing = set(params) - found
    if missing:
        raise decks.SimulationError(f"{template.name} has no .param line for {', '.join(sorted(missing))}")
    return "\n".join([lines[0], header.rstrip(), decks.leaf_includes(netlist)] + body) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    dth = float(os.environ["SIGNOFF_DTH"])

    # the converter and the window sweep side by side
    converter = deck_text(CONVERTER, header, netlist, {"dth": f"{dth:g}"})
    window = deck_text(WINDOW, header, netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(decks.run, converter, folder, "run"), pool.submit(decks.run, window, folder, "window")]
        log = runs[0].result()
        runs[1].result()

    found = re.findall(r"^code_error_lsb = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise decks.SimulationError(f"code_error_lsb printed {len(found)} times in the converter run")
    print(f"code_error_lsb = {float(found[0]):g}")
    # the peaks come from the log that decks.run returned, which is the retry's after a retry
    peaks = window_post.read_peaks(log)
    for stage, peak in peaks.items():
        print(f"peak{stage}_mv = {peak:.1f}")
    windows = window_post.read_windows(folder)
    stage_margins = window_post.margins(windows, peaks)
    print(f"window1_mv = {windows[1]:.1f}")
    print(f"window2_mv = {windows[2]:.1f}")
    worst = min(stage_margins, key=stage_margins.get)
    print(f"window_margin_stage = {worst}")
    print(f"window_margin_mv = {stage_margins[worst]:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, window_post.MeasureError, KeyError, ValueError) as error:
        print(f"thresh bench: {error}", file=sys.stderr)
        sys.exit(1)
