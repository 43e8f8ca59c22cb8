"""Stage-1 gain at each trim word around the chosen one, at 27 C and 1.2 V (a recorded sweep, not in CI)."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, trimmed_bench

WORDS = range(14, 23)


def gain_error_pct(log_text):
    found = re.findall(r"^stage_gain = ([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise decks.SimulationError("the gain run printed no stage_gain")
    return (float(found[0]) / 2 - 1) * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header = decks.corner_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                                 temp=trimmed_bench.TRIM_TEMP, vdd=trimmed_bench.TRIM_VDD)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    extra = trimmed_bench.planted_error(corner)

    def gain(word):
        deck = trimmed_bench.gain_deck(header, netlist, word, extra)
        return gain_error_pct(decks.run(deck, folder, f"gain_word{word}"))

    with ThreadPoolExecutor(max_workers=len(WORDS)) as pool:
        errors = dict(zip(WORDS, pool.map(gain, WORDS)))
    for word, error in errors.items():
        print(f"gain_error_word{word}_pct = {error:.4f}")
    best = min(errors, key=lambda word: abs(errors[word]))
    print(f"best_word = {best}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, KeyError) as error:
        print(f"trim words: {error}", file=sys.stderr)
        sys.exit(1)
