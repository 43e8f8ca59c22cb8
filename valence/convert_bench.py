"""Convert bench: the whole converter on transistors, run through the deck runner so that a stop is run again."""
import os
import re
import sys
from pathlib import Path

from . import decks
from .thresh_bench import deck_text

DECK = decks.ROOT / "benches" / "convert.spice"
FIGURES = ("worst_lsb", "power_mw")


def read_figures(log):
    """worst_lsb and power_mw, each printed exactly once in the converter's log.

    A measure's line goes on after its value with the interval it averaged over.
    """
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)(?:\s.*)?$", log, re.MULTILINE)
        if len(found) != 1:
            raise decks.SimulationError(f"{name} printed {len(found)} times in the converter run")
        figures[name] = float(found[0])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    log = decks.run(deck_text(DECK, header, netlist), folder, "run")
    for name, value in read_figures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, KeyError) as error:
        print(f"convert bench: {error}", file=sys.stderr)
        sys.exit(1)
