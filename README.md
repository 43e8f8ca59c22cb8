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

Figures from the full sign-off run of 2026-12-22 on a clean clone (`.ci/run` with an empty HOME,
schematic with junction areas and estimated wire loads at tt, slow and fast; no layout is extracted
yet). Met rows are marked yes, and every row marked no stands in `signoff/pending` with its
reason. Power is judged at tt only, and the slow and fast figures in brackets are from the same
runs. Some figures of that run were fixed afterwards and rerun alone with `signoff sim`, as the
notes under the table say.

| Row | Bench | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|---|
| function_tt, function (worst code error, LSB) | convert | <= 1 | 0 | 1 | 1 | yes |
| power (mW) | convert | <= 6 at tt | 4.26 | (2.16) | (7.97) | yes |
| settle (input-referred, LSB) | settle | <= 0.25 | 0.0019 | 0.0068 | 0.0033 | yes |
| amplify_window (ns) | settle | >= 45 | 48.1 | 47.4 | 48.3 | yes |
| ramp_inl (LSB) | trimmed | <= 1 | 0.921 | 0.921 | 0.762 | yes |
| gain_trimmed (%) | trimmed | +-0.3 | +0.030 (word 18) | -0.236 (word 12) | -0.143 (word 21) | yes |
| threshold_code (LSB, dth = +-70 mV) | thresh | <= 1 | 0 | 0 (a) | 0 | yes |
| threshold_window (mV) | thresh | >= 50 | 170.7 | 169.4 (a) | 70.5 | yes |
| offset (mV, mean +- 3 sigma, 20 samples) | offset | +-8 | -5.83 to +6.49 (c) | | | yes |
| stagecell_error (LSB) | stagecell | <= 0.25 | 0.032 | 0.154 | 0.090 | yes |
| cm_start (mV) | cmstart | <= 10 | 0.84 (b) | 14.6 (c) | 7.90 (b) | no |
| ota1_gain, ota2_gain (dB) | ota | >= 66 | 72.0, 72.5 | 72.3, 72.4 | 66.9, 66.6 | yes |
| ota1/ota2_phase_margin (deg) | ota | >= 60 | 85.2, 85.5 | 86.4, 87.1 | 85.1, 85.8 | yes |
| cmfb1/cmfb2_phase_margin (deg) | ota | >= 45 | 83.1, 82.4 | 65.2, 64.2 | 85.6, 84.8 | yes |
| booster1/booster2_phase_margin (deg) | ota | >= 45 | 66.7, 72.8 | 67.5, 71.1 | 67.7, 73.9 | yes |
| bias_startup (us, both ramps) | startup | <= 10 | 0 | 0 | 0 | yes |
| comparator_decision (ns) | comparator | <= 2 | 0.53 | 1.11 | 0.35 | yes |
| comparator_offset (mV, mean +- 3 sigma, 20 samples) | compoffset | +-25 | -19.77 to +23.99 | | | yes |
| trim_step (%, 20 samples) | trimstep | 0.075 to 0.225 | 0.154 to 0.161 | | | yes |
| bootstrap_ron (ohm) | bootstrap | <= 100 | 40.3 | 72.3 | 32.8 | yes |
| bootstrap_stress (V) | bootstrap | >= 0 | -0.111 | -0.217 | -0.083 | no |
| bootstrap_junctions (V) | bootstrap | >= 0 | -0.301 | -0.260 | -0.330 | no |
| clock_nonoverlap (ns) | clockgen | >= 0.8 | 1.46 | 2.15 | 1.16 | yes |
| clock_lead (ns) | clockgen | >= 0.5 | 0.73 | 0.95 | 0.67 | yes |

(a) In the full run the converter of the thresh bench at slow with dth = -70 mV stopped on a
too-small timestep with the trapezoidal rule and ran again at reltol 1e-4 with gear, but the bench
then read the first run's log and failed. The bench now judges the log of the run that finished.
The figure is from `signoff sim signoff/adc.toml thresh --corner slow` after that change.

(b) In the full run the cmstart bench at slow stopped on a too-small timestep 20 ns into the
supply ramp and printed 0 from the cycles it never read. It now runs with the trapezoidal rule,
as the convert bench does, and prints 1000 for a transient that stopped early. The three figures
are from `signoff sim signoff/adc.toml cmstart --corner X` after that change.

(c) After the full run both residue amplifiers were resized for offset (design notes, Residue
amplifier offset). The offset row is from `signoff sim signoff/adc.toml offset --corner tt` after
that change, and so is cm_start at slow (`--corner slow`), which the change made worse. The ota,
settle, stagecell, window and power figures of the resized amplifiers are in the same design
note.

The model rows (model_sndr, model_agreement and the stretch rows), the logic bench, the reset test
and the flow rows have no bench yet. The planted fault
`ota1_booster_uncompensated` was not caught in the same run: with the wider cascodes of the swing
repair, the PMOS-side booster of ota1 keeps its margin without its 200 fF (booster1_phase_margin
66.7, 67.6 and 67.7 degrees at tt, slow and fast with the patch applied, against 66.7, 67.5 and
67.7 without it), so the miss stands in `signoff/pending`.

## Windows

The stages are set from three windows on their transfer curves (Yu Lin, Yield and performance
enhancement of analog and mixed signal circuits, chapter 6). `python3 -m valence.windows` gives:
a reference window of +-400 mV, critical points at +-400 mV (the full-scale input, and the input
next to a threshold that is 100 mV off: 70 mV of shift, 25 mV of comparator offset and 5 mV of
common-mode error), and so a saturation window of at least +-450 mV, which is 0.325 to 0.775 V on
each amplifier output. The thresholds at +-Vref/4 leave exactly the 100 mV of redundancy that this
error needs. The thresh bench measures the 1% gain window of each core in closed loop. In the
full run of the Results section it read 561.0 and 560.4 mV (mdac1, mdac2) at tt, 559.9 and 559.3 mV
at slow, and 485.6 and 448.6 mV at fast, where the residue amplifiers' booster references now
follow replicas of the devices that they guard (design notes, Output swing at fast). The fast
windows still fall short of the +-500 mV that the design review asks for, and `make crossings`
records the windows at the crossings of the corner box (doc/crossings.md).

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

Three recorded sweeps run outside CI: `make offsets` (each amplifier's offset by device group,
design notes, Residue amplifier offset), `make trimwords` (the stage-1 gain at the trim words around
the chosen one, design notes, Where the trim lands) and `make crossings` (the shortest bench of each
block at the crossings of the corner box, doc/crossings.md).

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

The table gives the CPU minutes of each bench in the full run of the Results section, read from
each ngspice process under /proc every 5 s (so runs shorter than a few seconds read low), with the
machine's 8 cores shared by up to 18 simulations. The whole run took 78 minutes on 8 cores
(391 CPU minutes for `make test` in all, from `time`), against the aim of 45 minutes and
200 CPU minutes.

| Bench | tt | slow | fast | Notes |
|---|---|---|---|---|
| trimmed | 70.4 | 96.4 | 67.8 | trim search, ramp halves and stage gain; slow includes a ramp half run again at reltol 1e-4 with gear |
| thresh | 14.5 | 25.6 | 14.0 | both dth values; slow includes a converter run again at reltol 1e-4 with gear |
| convert | 13.0 | 13.2 | 13.1 | 4.0 us of the whole converter |
| offset | 17.8 | | | 20 samples |
| settle | 3.2 | 3.3 | 3.1 | |
| cmstart | 2.9 | 0.3 | 2.8 | slow stopped early in this run |
| stagecell | 2.0 | 2.1 | 1.9 | |
| compoffset | 2.6 | | | 20 samples |
| ota, comparator, clockgen, bootstrap, startup, trimstep | 1.6 | 3.7 | 1.4 | |

The trim search (four whole-converter transients of 3.26 us a corner) took 42 to 45 CPU minutes at
each corner, the ramp halves most of the rest. The trim search is calibration, which the
specification allows on the model, and it stays on transistors until the model exists.

The whole converter runs at about 3.3 CPU minutes a simulated microsecond in this run (the convert
bench, 4.0 us in 13 CPU minutes at each corner, with the machine full) and about 3.1 with seven
runs on the machine (1.6 us in 297 s of analysis time at tt), with the trapezoidal rule at reltol 1e-3. The design notes
(Simulation time) give ngspice's own accounting and the tolerances that were tried. In this run
two transients at slow (a ramp half and a thresh converter) stopped on a too-small timestep and
were run again at reltol 1e-4 with gear, about three times the cost, which set the end of the run.
Both stops were Newton runs to NaN on long steps. The converter decks now damp the trapezoidal rule
(xmu 0.4) and ramp the supplies with a point every nanosecond. The thresh case now runs through on
its first run, while the ramp part still stops at slow, 1.5 ns after a clock edge where a comparator
decides. A command-bench run that stops is run again with gear at reltol 1e-3, about 1.4 times the
cost, before reltol 1e-4.
