# Crossings of the corner box

The sign-off corners move process, supply, temperature and passives together. `make crossings`
runs the shortest bench of each block at five crossings where they move apart, from the
configuration `sweeps/crossings.toml` (outside CI). Every figure below is from one run of `make
crossings` on the schematic, with ota1 after its swing repair (design notes, Output swing at fast)
and with ota2 at its first cut and the CMFB before its start-up preset. The ota2 and CMFB figures
are therefore out of date, and the sweep must be run again on the current design.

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
| ota1 gain (dB) | >= 66 | 66.4 | 66.4 | 73.3 | 68.0 | 73.7 |
| ota2 gain (dB) | >= 66 | 69.7 | 68.0 | 78.3 | 69.9 | 77.8 |
| ota1 / ota2 phase margin (deg) | >= 60 | 85.2 / 83.4 | 85.6 / 82.7 | 84.1 / 83.5 | 85.5 / 83.8 | 84.2 / 83.4 |
| cmfb1 / cmfb2 phase margin (deg) | >= 45 | 86.8 / 79.8 | 88.9 / 80.1 | 83.5 / 76.6 | 86.6 / 77.9 | 83.9 / 77.1 |
| booster1 / booster2 phase margin (deg) | >= 45 | 69.7 / 65.0 | 68.9 / 63.2 | 68.4 / 55.9 | 68.9 / 63.2 | 68.4 / 53.1 |
| comparator decision (ns) | <= 2 | 0.47 | 0.47 | 0.69 | 0.81 | 0.36 |
| bootstrap on-resistance (ohm) | <= 100 | 46.0 | 53.9 | 37.1 | 64.2 | 29.1 |
| bootstrap stress margin (V) | >= 0 | -0.082 | -0.080 | -0.138 | -0.155 | -0.116 |
| bootstrap junction margin (V) | >= 0 | -0.244 | -0.283 | -0.352 | -0.250 | -0.354 |
| clock non-overlap (ns) | >= 0.8 | 1.58 | 1.54 | 1.31 | 2.35 | 0.95 |
| clock lead (ns) | >= 0.5 | 0.86 | 0.86 | 0.64 | 1.16 | **0.49** |
| bias start-up (us, 1 us ramp) | <= 10 | 0 | 0 | 0 | 0 | 0 |
| mdac1 1% window (mV) | >= 500 | 535.9 | 503.1 | 561.7 | 559.4 | 562.1 |
| mdac2 1% window (mV) | >= 500 | **290.5** | **275.8** | 561.4 | **380.0** | 561.6 |
| settle error (LSB) | <= 0.25 | 0.011 | 0.024 | 0.0004 | 0.035 | 0.0002 |
| amplify window (ns) | >= 45 | 47.9 | 47.9 | 48.3 | 47.0 | 48.7 |

The windows at tt and at the cold crossings reach the end of the sweep's ramp, so about 560 mV is
a lower bound there.

## Misses

- The clock lead is 0.49 ns at fast_cold against 0.5 ns. The early phases lead through kit delay
  cells, whose delay is shortest with fast devices at high supply and cold. A longer lead costs
  amplify window, which is 47.0 ns at slow_hot against 45 ns.
- The mdac2 window is short wherever the devices are fast or hot, because ota2's booster
  references were still I*R of a fixed resistor in this run (design review V1 and W5).
- Both bootstrap rows fail at every crossing, as at every corner (design review V5).

These misses stand in `signoff/pending` under crossings.
