"""Cmstart bench: the common mode of every stage after power-up, through the deck runner."""
import os
import re
import sys
from pathlib import Path

from . import decks
from .thresh_bench import deck_text

DECK = decks.ROOT / "benches" / "cmstart.spice"


def read_error(log):
    """cm_error_mv, printed exactly once in the log of the run that finished."""
    found = re.findall(r"^cm_error_mv = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise decks.SimulationError(f"cm_error_mv printed {len(found)} times in the cmstart run")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    log = decks.run(deck_text(DECK, header, netlist), folder, "run")
    print(f"cm_error_mv = {read_error(log):g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, KeyError) as error:
        print(f"cmstart bench: {error}", file=sys.stderr)
        sys.exit(1)
