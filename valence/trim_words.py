"""Stage-1 gain at each trim word around the chosen one, at 27 C and 1.2 V (a recorded sweep, not in CI)."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, model_blocks, trim_condition

WORDS = range(14, 23)


def gain_error_pct(gain):
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
        raise decks.SimulationError(f"stage gain {gain!r} is not a gain")
    return (gain / 2 - 1) * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header = trim_condition.trim_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    extra = trim_condition.planted_error(corner, prefix="")

    def gain(word):
        result = model_blocks.gain_params(header, netlist, folder, f"gain_word{word}", (word,), extra=extra)
        return gain_error_pct(result["words"][word]["gain"])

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
    except (decks.SimulationError, model_blocks.BlockError, KeyError) as error:
        print(f"trim words: {error}", file=sys.stderr)
        sys.exit(1)
