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

The design is described in `doc/design.md`, the figures a user needs in `doc/datasheet.md`, the
findings of its design review in `doc/design_review.rst`, and the failures met on the way in
`doc/design_notes.md`.

## Results

Figures from the full sign-off run of 2026-12-24 on a clean clone of commit b101302 (`.ci/run`
with an empty HOME), with the stage-1 core extracted from its layout in every converter bench and
every other block as a schematic with junction areas and estimated wire loads, at tt, slow and fast.
Power is judged at tt only. The margin is the worst corner's distance from the limit, in percent of
the limit. That run ended SIGNOFF FAIL: the trimmed and model benches stopped at slow on a stage
cell whose curve stayed within 1% on one side, which no longer stops them, and ramp_inl missed at
tt. The slow figures of those two benches come from `signoff sim signoff/adc.toml BENCH --corner
slow` on the commit with that fix (marked s). Every row marked no stands in `signoff/pending`.

| Row | Bench | Limit | tt | slow | fast | Margin | Met |
|---|---|---|---|---|---|---|---|
| function_tt, function (worst code error, LSB) | convert | <= 1 | 1 | 1 | 1 | 0% | yes |
| power (mW) | convert | <= 6 at tt | 4.95 | | | 18% | yes |
| settle (input-referred, LSB, extracted core) | settle | <= 0.25 | 0.0014 | 0.0093 | 0.0081 | 96% | yes |
| amplify_window (ns) | settle | >= 45 | 48.1 | 47.3 | 48.3 | 5% | yes |
| ramp_inl (LSB) | trimmed | <= 1 | 1.270 | 1.079 (s) | 0.921 | -27% | no |
| gain_trimmed (%) | trimmed | +-0.3 | +0.068 (word 18) | -0.117 (word 11, s) | -0.094 (word 21) | 61% | yes |
| stage1_tail (%) | trimmed | <= 0.1 | 0.030 | 0.133 (s) | 0.054 | -33% | no |
| model_agreement (LSB) | trimmed | <= 0.5 | 0.000 | 0.063 (s) | 0.000 | 87% | yes |
| model_sndr (dB, stretch 47) | model | >= 45 | 47.26 | 47.65 (s) | 47.13 | 5% | yes |
| model_dnl_stretch (LSB) | model | stretch <= 0.3 | 0.461 | 0.397 (s) | 0.443 | | no |
| threshold_code (LSB, dth = +-70 mV) | thresh | <= 1 | 0 | 0 | 0 | 100% | yes |
| threshold_window (mV) | thresh | >= 50 | 169.8 | 168.4 | 59.6 | 19% | yes |
| offset (mV, mean +- 3 sigma, 20 samples) | offset | +-8 | -6.29 to +7.73 | | | 3% | yes |
| stagecell_error (LSB) | stagecell | <= 0.25 | 0.027 | 0.035 | 0.080 | 68% | yes |
| cm_start (mV) | cmstart | <= 10 | 7.84 | 28.13 | 14.21 | -181% | no |
| ota1_gain, ota2_gain (dB) | ota | >= 66 | 75.9, 75.5 | 74.6, 73.8 | 71.1, 69.9 | 6% | yes |
| ota1/ota2_phase_margin (deg) | ota | >= 60 | 79.4, 83.5 | 80.4, 85.1 | 79.5, 83.9 | 32% | yes |
| cmfb1/cmfb2_phase_margin (deg) | ota | >= 45 | 77.8, 81.8 | 60.6, 63.6 | 78.4, 83.4 | 35% | yes |
| booster1/booster2_phase_margin (deg) | ota | >= 45 | 55.7, 62.8 | 56.7, 61.3 | 50.0, 60.6 | 11% | yes |
| bias_startup (us, both ramps) | startup | <= 10 | 0 | 0 | 0 | 100% | yes |
| comparator_decision (ns) | comparator | <= 2 | 0.53 | 1.11 | 0.35 | 44% | yes |
| comparator_offset (mV, mean +- 3 sigma, 20 samples) | compoffset | +-25 | -19.77 to +23.99 | | | 4% | yes |
| trim_step (%, 20 samples, extracted core) | trimstep | 0.075 to 0.225 | 0.127 to 0.173 | | | 23% | yes |
| bootstrap_ron (ohm) | bootstrap | <= 100 | 37.9 | 65.1 | 31.7 | 35% | yes |
| bootstrap_stress (V) | bootstrap | >= 0 | -0.111 | -0.227 | -0.083 | | no |
| bootstrap_junctions (V) | bootstrap | >= 0 | -0.297 | -0.255 | -0.327 | | no |
| clock_nonoverlap (ns) | clockgen | >= 0.8 | 1.46 | 2.15 | 1.16 | 45% | yes |
| clock_lead (ns) | clockgen | >= 0.5 | 0.73 | 0.95 | 0.67 | 34% | yes |
| logic_bench, logic_reset (failures) | logic | 0 | 0, 0 | | | | yes |
| flow_routed, flow_setup, flow_hold | flow | 0, >= 0, >= 0 ns | 0, 43.861, 0.197 | | | | yes |

In the same run `signoff run signoff/mdac1.toml` checked the drawn core beside it and ended
SIGNOFF PASS: DRC, LVS and extraction passed, settle_drawn passed at every corner, and LVS caught
the planted trim-wiring fault. Of the planted faults of the converter, `ota1_booster_uncompensated`
and `correction_short_alignment` were caught. `mdac2_cf_unit_missing` could not be judged in that
run, because model_sndr had no value at slow without it. On the final code, the model bench of a patched
clone read 26.68 dB at slow and 29.77 dB at fast (`signoff sim signoff/adc.toml model`), so that
fault fails model_sndr there. With the stage-1 trim switches ten times
wider and the PMOS-side boosters of ota1 twice as strong, the stage-1 gain after trim is met at
every corner, and the stage-1 residue moves by 0.133% at slow over the last 5 ns before stage 2
samples it (0.27 to 0.30% before the repair, design notes, Stage-1 settling at slow). The ramp at
tt reads a stage-1 offset of -0.66 mV at the output as a whole LSB, because the ramp's first and
last samples sit within 0.05 LSB of a code edge (design notes, Where the trim lands). The datasheet
(`doc/datasheet.md`) still carries the figures of the runs of 2026-12-23.

## Windows

The stages are set from three windows on their transfer curves (Yu Lin, Yield and performance
enhancement of analog and mixed signal circuits, chapter 6). `python3 -m valence.windows` gives:
a reference window of +-400 mV, critical points at +-400 mV (the full-scale input, and the input
next to a threshold that is 100 mV off: 70 mV of shift, 25 mV of comparator offset and 5 mV of
common-mode error), and so a saturation window of at least +-450 mV, which is 0.325 to 0.775 V on
each amplifier output. The thresholds at +-Vref/4 leave exactly the 100 mV of redundancy that this
error needs. The thresh bench measures the 1% gain window of each core in closed loop. In the
full run of the Results section it read 559.3 and 560.7 mV (mdac1 on the extracted core, mdac2)
at tt, 558.3 and 559.5 mV at slow, and 514.2 and 440.2 mV at fast. The mdac2 window at fast still
falls short of the +-500 mV that the design review asks for, and `make crossings` records the
windows at the crossings of the corner box (doc/crossings.md).

## Commands

The whole converter on transistors at the typical corner:

    make convert

Every test: the Python tests, then `make layout` (the stage-1 core's GDS from `layout/mdac1.py`)
and two sign-off runs side by side. `signoff run signoff/adc.toml` runs every bench at the typical,
slow and fast corners, with a 20-sample mismatch run for the offset and the extracted stage-1 core
in every converter bench, and holds each figure to the specification. `signoff run
signoff/mdac1.toml` checks the drawn core (DRC, LVS, extraction, its settling row and the planted
trim-wiring fault):

    make test

Four recorded sweeps run outside CI: `make offsets` (each amplifier's offset by device group,
design notes, Residue amplifier offset), `make trimwords` (the stage-1 gain at the trim words around
the chosen one, design notes, Where the trim lands), `make trimsearch CORNER=slow` (the production
trim on the whole converter on transistors, whose word stands beside the one that the trimmed bench
finds on the model) and `make crossings` (the shortest bench of each block at the crossings of the
corner box, doc/crossings.md). `make plots` draws the datasheet's curves from a finished sign-off
run and prints its figure table.

They need ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3 with KLayout's module (`$PYTHON_EXE` if set),
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make test`
installs the Python packages of `requirements.txt`, and `.ci/run` also installs the Debian
packages that it uses.

## Sign-off

`signoff` judges the design, and only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN passed everything except the items listed in `signoff/pending`, which
`make test` prints. That file holds every row of the specification not met yet, with its best
figure, and every part not built yet.

## Simulation time

The table gives the CPU minutes of each bench in the clean-clone run of the Results section, read
from each ngspice process under /proc every 5 s, with signoff running up to eight benches at once
on the 8 cores. That run took 93.2 minutes (`time .ci/run`): 70.8 for the specification rows,
22.2 for the planted faults, and about 633 CPU minutes of ngspice. Two benches of our own shared
the machine in its last 25 minutes. The ceiling is 60 minutes, with 45 as the target and 200 CPU
minutes as the aim, so the speed bar is not met (signoff/pending, simulation_speed).

| Bench | tt | slow | fast | Notes |
|---|---|---|---|---|
| trimmed | 60.8 | 65.6 | 58.3 | trim set at 27 C and 1.2 V, four ramp parts of 2 us (about 7.3 CPU minutes each), gain run and the corner's cell and comparators |
| model | 24.1 | 25.5 | 23.5 | every block run starts at once; at slow it stopped at the end on the cell window |
| trimstep | 68.4 | | | 20 samples of the extracted stage-1 core, about 205 CPU s each |
| thresh | 60.3 in all | | | both dth values, converter and window sweep |
| convert | 23.5 | 16.7 | 16.4 | 4.0 us with the extracted core; at tt it stopped on a too-small timestep and ran again with gear |
| offset | 39.1 | | | 20 samples on gear |
| settle | 5.9 | 6.3 | 5.7 | extracted core |
| mdac1 (drawn core's sign-off) | 6.7 | 7.2 | 6.5 | extracted core |
| cmstart, stagecell, ota, compoffset, clockgen, comparator, startup, bootstrap | 25.6 in all | | | |
| planted faults | 72.2 in all | | | mdac2_cf_unit_missing reruns the model bench at every corner (67.2) |

The whole converter with the extracted core runs at about 3.7 CPU minutes a simulated microsecond
with the machine full. The design notes (Simulation time) give ngspice's own accounting, the
tolerances that were tried, and what stops a transient.
