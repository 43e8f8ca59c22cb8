"""Reference window, critical points and saturation window of a 1.5-bit stage."""
from dataclasses import dataclass

from .pipeline import VREF

THRESHOLD = VREF / 4
SHIFT = 0.070            # stage-1 threshold shift that the converter must hold
OFFSET_3SIGMA = 0.025    # comparator offset budget
COMMON_MODE = 0.005      # threshold error from the stage common-mode error
MARGIN = 0.050           # residue peak inside the 1% gain window
VCM = 0.55


@dataclass(frozen=True)
class Windows:
    reference: float            # residue full scale, V differential
    boundary_point: float       # residue at full-scale input
    internal_point: float       # residue next to a threshold moved by the whole error
    threshold_error: float
    redundancy: float           # threshold error that the stage holds inside the reference window
    saturation_needed: float    # least 1%-gain window, differential
    side_low: float             # single-ended output range that the OTA needs
    side_high: float


def stage_windows(shift=SHIFT, offset=OFFSET_3SIGMA, common_mode=COMMON_MODE, margin=MARGIN):
    error = shift + offset + common_mode
    internal = VREF / 2 + 2 * error
    boundary = VREF
    critical = max(internal, boundary)
    needed = critical + margin
    return Windows(reference=VREF, boundary_point=boundary, internal_point=internal,
                   threshold_error=error, redundancy=VREF / 4, saturation_needed=needed,
                   side_low=VCM - needed / 2, side_high=VCM + needed / 2)


def residue_peak(threshold_error):
    """Largest residue of a stage whose thresholds sit threshold_error outward of +-Vref/4."""
    return max(VREF, VREF / 2 + 2 * abs(threshold_error))


def main():
    windows = stage_windows()
    rows = [
        ("reference window", f"+-{windows.reference * 1e3:.0f} mV"),
        ("boundary critical point", f"+-{windows.boundary_point * 1e3:.0f} mV"),
        ("threshold error (shift, offset, common mode)", f"{windows.threshold_error * 1e3:.0f} mV"),
        ("internal critical point", f"+-{windows.internal_point * 1e3:.0f} mV"),
        ("redundancy of the +-Vref/4 thresholds", f"+-{windows.redundancy * 1e3:.0f} mV"),
        ("saturation window needed", f"+-{windows.saturation_needed * 1e3:.0f} mV"),
        ("OTA output side range at vcm 0.55 V",
         f"{windows.side_low:.3f} to {windows.side_high:.3f} V"),
    ]
    for name, value in rows:
        print(f"{name:48s} {value}")


if __name__ == "__main__":
    main()
