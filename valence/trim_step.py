"""Stage-1 trim step from the residues of the trimstep deck, in percent of Cf at word 16."""
import math
import os
import re
import sys
from pathlib import Path

INPUT_V = 0.08
RESIDUES = ("w16p", "w16n", "w15p", "w17p")
GAIN_RANGE = (1.5, 2.5)


class MeasureError(RuntimeError):
    pass


def read_residues(log_text):
    """The four residues of the deck, V, by name (w16p is word 16 at +INPUT_V, w16n at -INPUT_V)."""
    failed = re.findall(r"^.*\bfailed!\s*$|^Error: .*$", log_text, re.MULTILINE)
    if failed:
        raise MeasureError(f"the run log reports {len(failed)} failures, first: {failed[0].strip()}")
    residues = {}
    for name in RESIDUES:
        found = re.findall(rf"^residue_{name}_mv = (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"residue_{name}_mv printed {len(found)} times in the run log")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"residue_{name}_mv reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"residue_{name}_mv reads {value}")
        residues[name] = value / 1000
    return residues


def steps(residues, vin=INPUT_V):
    """Trim steps below and above word 16, percent of Cf at word 16.

    In a flip-around stage the gain is G = 1 + Cs/Cf, so Cf is proportional to 1 / (G - 1) while
    Cs and its bank stay put. The offset comes from the two signs at word 16 and is taken off the
    other words, which are read at +vin alone.
    """
    offset = (residues["w16p"] + residues["w16n"]) / 2
    gain = {
        16: (residues["w16p"] - residues["w16n"]) / (2 * vin),
        15: (residues["w15p"] - offset) / vin,
        17: (residues["w17p"] - offset) / vin,
    }
    for word, value in gain.items():
        if not GAIN_RANGE[0] < value < GAIN_RANGE[1]:
            raise MeasureError(f"stage gain {value:.4f} at word {word} is no flip-around gain near 2")
    below = (gain[15] - gain[16]) / (gain[15] - 1) * 100
    above = (gain[16] - gain[17]) / (gain[17] - 1) * 100
    return below, above, gain[16], offset


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run log in {folder}")
    below, above, gain, offset = steps(read_residues(log.read_text()))
    print(f"step_pct = {below:.4f}")
    print(f"step_pct = {above:.4f}")
    print(f"step_below_pct = {below:.4f}")
    print(f"step_above_pct = {above:.4f}")
    print(f"gain16 = {gain:.5f}")
    print(f"offset_mv = {offset * 1000:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
    except MeasureError as error:
        print(f"trim_step: {error}", file=sys.stderr)
        sys.exit(1)
