"""Input sources and expected codes of the convert bench: a fixed set of 16 inputs, then a seeded set.

Prints the Vinp and Vinn lines and the expected codes for benches/convert.spice.
"""
import argparse

import numpy as np

LSB = 3.125e-3
VCM = 0.55
PERIOD = 100e-9
LEAD = 40e-9
EDGE = 1e-9
WARMUP = 4

# -0.45 V and +0.45 V (over the range), both ends, codes next to the stage-1 and stage-2
# decision points, mid-scale and quarter-scale
FIXED_INPUTS = [-0.45, 0.45]
FIXED_CODES = [1, 254, 95, 160, 96, 159, 127, 128, 32, 223, 64, 191, 10, 245]


def centre(code):
    return (code - 127.5) * LSB


def inputs(seed, count=16):
    """Differential inputs of the warm-up, the fixed set and the seeded set, and the expected codes."""
    rng = np.random.default_rng(seed)
    seeded = [int(code) for code in rng.integers(0, 256, count)]
    values = [centre(128)] * WARMUP + FIXED_INPUTS + [centre(code) for code in FIXED_CODES + seeded]
    expected = [0, 255] + FIXED_CODES + seeded
    return values, expected


def pwl(name, values, sign):
    points = [(0.0, VCM + sign * values[0] / 2)]
    for index in range(1, len(values)):
        start = index * PERIOD - LEAD
        points.append((start, VCM + sign * values[index - 1] / 2))
        points.append((start + EDGE, VCM + sign * values[index] / 2))
    words = [f"{time * 1e9:.3f}n {value:.6f}" if time else f"0 {value:.6f}" for time, value in points]
    lines, current = [], f"{name} 0 pwl("
    for word in words:
        if len(current) + len(word) > 98:
            lines.append(current.rstrip())
            current = "+ "
        current += word + " "
    lines.append(current.rstrip() + ")")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=11)
    args = parser.parse_args()
    values, expected = inputs(args.seed)
    print(pwl("Vinp inp_s", values, +1))
    print(pwl("Vinn inn_s", values, -1))
    print("compose expected values " + " ".join(str(code) for code in expected))


if __name__ == "__main__":
    main()
