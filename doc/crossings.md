# Crossings of the corner box

The sign-off corners move process, supply, temperature and passives together. `make crossings`
runs the shortest bench of each block at five crossings where they move apart, from the
configuration `sweeps/crossings.toml` (outside CI). Every figure below is from one run of `make
crossings` on 2026-12-23, in two parts (`CROSS_BENCHES="comparator bootstrap clockgen startup"`
before the residue amplifiers were sized for offset, then `CROSS_BENCHES="ota window settle"` and
`CROSS_BENCHES="stagecell"` after it, with the three-phase preset timer of cmfb2). The settle and window benches simulate the
extracted stage-1 core, and every other block is the schematic.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| fast_low | ff | 1.08 | 125 | wcs |
| fast_low_bcs | ff | 1.08 | 125 | bcs |
| slow_high | ss | 1.32 | -40 | bcs |
| slow_hot | ss | 1.08 | 125 | wcs |
| fast_cold | ff | 1.32 | -40 | bcs |

## Results

| Figure | Limit | fast_low | fast_low_bcs | slow_high | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| ota1 gain (dB) | >= 66 | 70.3 | 70.4 | 76.7 | 71.4 | 78.0 |
| ota2 gain (dB) | >= 66 | 69.2 | 69.4 | 76.3 | 71.0 | 77.6 |
| ota1 / ota2 phase margin (deg) | >= 60 | 81.6 / 84.2 | 81.9 / 84.7 | 80.3 / 82.5 | 81.0 / 84.1 | 81.2 / 82.1 |
| cmfb1 / cmfb2 phase margin (deg) | >= 45 | 84.7 / 83.8 | 87.1 / 85.0 | 80.9 / 80.2 | 82.5 / 81.7 | 81.1 / 80.5 |
| booster1 / booster2 phase margin (deg) | >= 45 | 58.5 / 65.0 | 57.2 / 63.7 | 55.5 / 62.6 | 56.3 / 62.7 | 55.2 / 57.5 |
| comparator decision (ns) | <= 2 | 0.47 | 0.47 | 0.69 | 0.81 | 0.36 |
| bootstrap on-resistance (ohm) | <= 100 | 43.8 | 50.7 | 34.6 | 59.7 | 27.7 |
| bootstrap stress margin (V) | >= 0 | **-0.087** | **-0.079** | **-0.138** | **-0.161** | **-0.115** |
| bootstrap junction margin (V) | >= 0 | **-0.240** | **-0.279** | **-0.350** | **-0.245** | **-0.350** |
| clock non-overlap (ns) | >= 0.8 | 1.58 | 1.54 | 1.31 | 2.35 | 0.95 |
| clock lead (ns) | >= 0.5 | 0.86 | 0.86 | 0.64 | 1.16 | **0.49** |
| bias start-up (us, 1 us and 100 us ramps) | <= 10 | 0 | 0 | 0 | 0 | 0 |
| mdac1 1% window (mV) | >= 500 | 539.8 | 506.2 | 559.6 | 557.6 | 560.1 |
| mdac2 1% window (mV) | >= 500 | 518.1 | **470.7** | 561.1 | 559.0 | 561.5 |
| settle error (LSB, extracted core) | <= 0.25 | 0.0070 | 0.0022 | 0.0023 | 0.057 | 0.0007 |
| stage-cell error (LSB) | <= 0.25 | 0.079 | 0.082 | 0.026 | 0.036 | 0.023 |
| amplify window (ns) | >= 45 | 47.8 | 47.8 | 48.3 | 46.9 | 48.7 |

The windows at tt and at the cold crossings reach the end of the sweep's ramp, so about 560 mV is
a lower bound there.

## Misses

- The clock lead is 0.49 ns at fast_cold against 0.5 ns. The early phases lead through kit delay
  cells, whose delay is shortest with fast devices at high supply and cold. A longer lead costs
  amplify window, which is 46.9 ns at slow_hot against 45 ns.
- The mdac2 window is 470.7 mV at fast_low_bcs, the crossing that the design review names (W5),
  against 500 mV. It was 275.8 mV there before ota2's booster references followed replicas, and
  the offset resize took about 5 mV of it (design notes, Residue amplifier offset).
- Both bootstrap rows fail at every crossing, as at every corner (design review V5).

These misses stand in `signoff/pending` under crossings and window_crossings.
