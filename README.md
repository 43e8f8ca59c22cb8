# valence-pipe

valence-pipe is an 8-bit, 10 MS/s pipelined ADC hard macro on IHP SG13G2 for the IF channel of an
automotive radar baseband. It converts a 0.8 Vpp differential input with sg13_lv devices alone, at
1.08 to 1.32 V and -40 to 125 C. Six 1.5-bit stages and a 2-bit flash resolve the input, and a
SystemVerilog block aligns their decisions and adds the overlapping bits. Stage 1 samples the input
directly through bootstrapped switches and carries a 5-bit trim of its feedback capacitor, set from
pins. Clock and references come from outside the macro.

```
 vinp/vinn -50R-> [bootstrap] -> [stage 1 + trim] -> [stage 2] -> ... -> [stage 6] -> [flash 2b]
                                      | 2b              | 2b               | 2b          | 3
 clk -> [clockgen] - ph1 ph1e ph2 ph2e -> all stages    v                  v             v
 [bias] - 20 + 5 x 10 uA, vcmi -> OTAs         [correction.sv: align + add] -> code[7:0]
```

The design is described in `doc/design.md`, the findings of its design review in
`doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.

## Results

Figures from the full sign-off run of 2026-12-22 on a clean clone (`make test` through `.ci/run`,
which ended in SIGNOFF OPEN: every bench at tt, slow and fast on the schematic with junction areas
and estimated wire loads; no layout is extracted yet). Met rows are marked yes; every row marked
no stands in `signoff/pending` with its reason. Power is judged at tt only; the slow and fast
figures in brackets are from the same runs.

| Row | Bench | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|---|
| function_tt, function (worst code error, LSB) | convert | <= 1 | 0 | 1 | 2 | tt yes, fast no |
| power (mW) | convert | <= 6 at tt | 2.51 | (1.33) | (4.67) | yes |
| settle (input-referred, LSB) | settle | <= 0.25 | 0.0001 | 0.0045 | 0.029 | yes |
| amplify_window (ns) | settle | >= 45 | 48.1 | 47.4 | 48.3 | yes |
| ramp_inl (LSB) | trimmed | <= 1 | 0.84 | 1.57 | 1.56 | no |
| gain_trimmed (%) | trimmed | +-0.3 | +0.134 (word 17) | -0.116 (word 12) | -0.030 (word 20) | yes |
| threshold_code (LSB, dth = +-70 mV) | thresh | <= 1 | 0 | 2 | 2 | no |
| threshold_window (mV) | thresh | >= 50 | 171.4 | -184.9 | -154.6 | no |
| offset (mV, mean +- 3 sigma, 20 samples) | offset | +-8 | -7.00 to +8.02 | | | no |
| ota1_gain, ota2_gain (dB) | ota | >= 66 | 76.0, 76.0 | 74.9, 75.0 | 73.2, 73.0 | yes |
| ota1/ota2_phase_margin (deg) | ota | >= 60 | 79.1, 83.6 | 80.1, 85.8 | 76.7, 81.8 | yes |
| cmfb1/cmfb2_phase_margin (deg) | ota | >= 45 | 79.1, 77.2 | 69.3, 68.6 | 80.1, 78.0 | yes |
| booster1/booster2_phase_margin (deg) | ota | >= 45 | 62.8, 60.3 | 66.0, 63.8 | 61.3, 58.6 | yes |
| bias_startup (us, both ramps) | startup | <= 10 | 0 | 0 | 0 | yes |
| comparator_decision (ns) | comparator | <= 2 | 0.53 | 1.11 | 0.35 | yes |
| bootstrap_ron (ohm) | bootstrap | <= 100 | 40.3 | 72.3 | 32.8 | yes |
| bootstrap_stress (V) | bootstrap | >= 0 | -0.111 | -0.217 | -0.083 | no |
| bootstrap_junctions (V) | bootstrap | >= 0 | -0.301 | -0.260 | -0.330 | no |
| clock_nonoverlap (ns) | clockgen | >= 0.8 | 1.46 | 2.15 | 1.16 | yes |
| clock_lead (ns) | clockgen | >= 0.5 | 0.73 | 0.95 | 0.67 | yes |

The model rows (model_sndr, model_agreement and the stretch rows), the logic bench, the reset test
and the flow rows have no bench yet. The planted fault `ota1_booster_uncompensated` was caught in
the same run (the booster1_phase_margin row failed with the patch applied).

## Windows

The stages are set from three windows on their transfer curves (Yu Lin, Yield and performance
enhancement of analog and mixed signal circuits, chapter 6). `python3 -m valence.windows` gives:
a reference window of +-400 mV, critical points at +-400 mV (the full-scale input, and the input
next to a threshold that is 100 mV off: 70 mV of shift, 25 mV of comparator offset and 5 mV of
common-mode error), and so a saturation window of at least +-450 mV, which is 0.325 to 0.775 V on
each amplifier output. The thresholds at +-Vref/4 leave exactly the 100 mV of redundancy that this
error needs. The thresh bench measures the 1% gain window of each core in closed loop: 562 and
560 mV (mdac1, mdac2) at tt and slow, but only 241 and 218 mV at fast, where the output swing is
short (see the design notes).

## Commands

The whole converter on transistors at the typical corner:

    make convert

Every test: the Python tests, then `signoff run signoff/adc.toml`, which runs every bench at the
typical, slow and fast corners with a 20-sample mismatch run for the offset, and holds each figure
to the specification:

    make test

Both need ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make test`
installs the Python packages of `requirements.txt`, and `.ci/run` also installs the Debian
packages that it uses.

## Sign-off

`signoff` judges the design, and only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN passed everything except the items listed in `signoff/pending`, which
`make test` prints. That file holds every row of the specification not met yet, with its best
figure, and every part not built yet.

## Simulation time

The whole converter (2,091 transistors, 16 conversions and 4 warm-up samples in 2.4 us) took about
12 CPU minutes at tt in the full run before the last, on 2026-12-22 (11.7 minutes of CPU time read
from its ngspice process at most 30 s before it ended), one thread, with 16 other runs sharing 8
cores: about 5 CPU minutes per simulated microsecond, at reltol 1e-3 and xtrtol 7. The convert bench
also prints ngspice's analysis time, which is elapsed time, not CPU time: in the last full run it
read 1321 s at tt, 1289 s at slow and 1332 s at fast, with the machine shared by about 16 runs.
Bench lengths and time limits follow from these figures. The full `make test` took about 85 minutes
on 8 cores (4964 s for the benches), over the aim of 60 minutes: the thresh runs, at reltol 1e-4 for
their millivolt readings, take about 55 minutes each on a loaded machine.
