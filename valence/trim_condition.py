"""Trim condition of the production procedure and the Cs/Cf error planted in the benches."""
from . import decks

TRIM_TEMP = 27
TRIM_VDD = 1.2
TRIM_WORDS = (8, 24)
MIDDLE_WORD = 16

# Cs/Cf error planted per corner, so the search must leave word 16: a cap_cmim across Cs (ratio
# up) or across Cf (ratio down) on both sides of the stage-1 core.
PLANTED = {
    "tt": ("cs", 1.14, +0.5),
    "slow": ("cf", 1.40, -0.8),
    "fast": ("cs", 1.53, +0.9),
}


def planted_error(corner, prefix="xadc."):
    """Lines of the planted capacitors, for stage 1 under `prefix` (empty where Xs1 is top level)."""
    if corner not in PLANTED:
        raise decks.SimulationError(f"no planted ratio error for corner {corner!r}")
    plate, side_um, percent = PLANTED[corner]
    lines = [f"* planted Cs/Cf error of about {percent:+.1f}% at this corner"]
    for side in ("a", "b"):
        node = f"{prefix}xs1.xcore.s{side}"
        other = f"{prefix}xs1.cs{side}" if plate == "cs" else f"{prefix}xs1.xcore.cf{side}"
        lines.append(f"XCplant{side} {node} {other} cap_cmim w={side_um}u l={side_um}u")
    return lines


def trim_header(header_text):
    """The corner's header moved to the trim condition: same process, 27 C and 1.2 V."""
    return decks.corner_header(header_text, temp=TRIM_TEMP, vdd=TRIM_VDD)
