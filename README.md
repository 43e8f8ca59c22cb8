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

Figures from the full sign-off run of 2026-12-23 on a clean clone (`.ci/run` with an empty HOME),
with the stage-1 core extracted from its layout in every converter bench and every other block
as a schematic with junction areas and estimated wire loads, at tt, slow and fast. Power is judged
at tt only. The margin is the worst corner's distance from the limit, in percent of the limit.
Every row marked no stands in `signoff/pending` with its reason. That run ended SIGNOFF FAIL on
one row that was not yet listed, gain_trimmed at slow, which now stands in `signoff/pending`.

| Row | Bench | Limit | tt | slow | fast | Margin | Met |
|---|---|---|---|---|---|---|---|
| function_tt, function (worst code error, LSB) | convert | <= 1 | 0 | 1 | 1 | 0% | yes |
| power (mW) | convert | <= 6 at tt | 4.81 | | | 20% | yes |
| settle (input-referred, LSB, extracted core) | settle | <= 0.25 | 0.0016 | 0.133 | 0.0041 | 47% | yes |
| amplify_window (ns) | settle | >= 45 | 48.1 | 47.3 | 48.3 | 5% | yes |
| ramp_inl (LSB) | trimmed | <= 1 | 0.921 | 0.841 | 0.841 | 8% | yes |
| gain_trimmed (%) | trimmed | +-0.3 | +0.005 (word 18) | -0.832 (word 9) | -0.162 | -177% | no |
| threshold_code (LSB, dth = +-70 mV) | thresh | <= 1 | 0 | 0 | 0 | 100% | yes |
| threshold_window (mV) | thresh | >= 50 | 168.8 | 168.2 | 61.6 | 23% | yes |
| offset (mV, mean +- 3 sigma, 20 samples) | offset | +-8 | -5.67 to +6.14 | | | 23% | yes |
| stagecell_error (LSB) | stagecell | <= 0.25 | 0.027 | 0.035 | 0.080 | 68% | yes |
| cm_start (mV) | cmstart | <= 10 | 8.37 | 29.89 | 12.56 | -199% | no |
| ota1_gain, ota2_gain (dB) | ota | >= 66 | 75.9, 75.5 | 74.6, 73.8 | 71.1, 69.9 | 6% | yes |
| ota1/ota2_phase_margin (deg) | ota | >= 60 | 81.0, 83.5 | 81.1, 85.1 | 82.4, 83.9 | 35% | yes |
| cmfb1/cmfb2_phase_margin (deg) | ota | >= 45 | 82.3, 81.8 | 63.8, 63.6 | 85.0, 83.4 | 41% | yes |
| booster1/booster2_phase_margin (deg) | ota | >= 45 | 55.7, 62.8 | 56.5, 61.3 | 57.9, 60.6 | 24% | yes |
| bias_startup (us, both ramps) | startup | <= 10 | 0 | 0 | 0 | 100% | yes |
| comparator_decision (ns) | comparator | <= 2 | 0.53 | 1.11 | 0.35 | 44% | yes |
| comparator_offset (mV, mean +- 3 sigma, 20 samples) | compoffset | +-25 | -19.77 to +23.99 | | | 4% | yes |
| trim_step (%, 20 samples) | trimstep | 0.075 to 0.225 | 0.144 to 0.171 | | | 24% | yes |
| bootstrap_ron (ohm) | bootstrap | <= 100 | 37.9 | 65.1 | 31.7 | 35% | yes |
| bootstrap_stress (V) | bootstrap | >= 0 | -0.111 | -0.227 | -0.083 | | no |
| bootstrap_junctions (V) | bootstrap | >= 0 | -0.297 | -0.255 | -0.327 | | no |
| clock_nonoverlap (ns) | clockgen | >= 0.8 | 1.46 | 2.15 | 1.16 | 45% | yes |
| clock_lead (ns) | clockgen | >= 0.5 | 0.73 | 0.95 | 0.67 | 34% | yes |

In the same run `signoff run signoff/mdac1.toml` checked the drawn core beside it and ended
SIGNOFF PASS: DRC, LVS and extraction passed, settle_drawn read 0.0016, 0.134 and 0.0044 LSB at tt,
slow and fast on the extracted core (at most 0.25), and LVS caught the planted trim-wiring fault.

That run predates the error model, the logic bench and the flow, and its trimmed bench still
searched the trim word on transistors. With the word from the model the trimmed bench read, at
slow, word 9 (as the transistor search), a ramp error of 0.841 LSB, a gain error of -0.832% and a
model gap of 0.238 LSB against 0.5 (`signoff sim signoff/adc.toml trimmed --corner slow`,
2026-12-23, extracted core). The model bench read an SNDR of 47.23 dB near Nyquist and a DNL of
0.430 LSB at tt (`signoff sim`, model from block runs on the extracted core). The logic bench read
no failure and no unknown output after reset, and the flow no routed violation, 43.861 ns of setup
and 0.197 ns of hold slack at the slow and fast corners with a 5% derate (`signoff sim`). The
datasheet (`doc/datasheet.md`) gathers these figures with their sources. The planted fault
`ota1_booster_uncompensated` is caught again at fast since the PMOS-side boosters of ota1 were
doubled (43.3 degrees with its patch, from the stage-1 copies of the ota bench run by hand on
2026-12-24). A full run has not confirmed it yet.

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

The table gives the CPU minutes of each bench in the full run of the Results section, read from
each ngspice process under /proc every 5 s (so runs shorter than a few seconds read low), with the
machine's 8 cores shared by up to 20 simulations. The whole run took 68.5 minutes on 8 cores
(`time .ci/run`) and about 500 CPU minutes of ngspice, against 45 minutes and the aim of 200 CPU minutes, so the
speed bar is not met (signoff/pending, simulation_speed). Three short runs of our own (3 CPU
minutes) shared the machine for three minutes.

| Bench | tt | slow | fast | Notes |
|---|---|---|---|---|
| trimmed | 88.3 | 115.9 | 93.6 | trim search, four ramp parts and stage gain; at slow all four search runs stopped at 103.9 ns and ran again with gear, at fast one ramp part did |
| thresh | 20.0 | 20.5 | 18.7 | both dth values, converter and window sweep |
| convert | 15.0 | 16.5 | 15.5 | 4.0 us of the whole converter with the extracted core |
| offset | 33.1 | | | 20 samples on gear |
| settle | 4.9 | 5.5 | 4.6 | extracted core |
| mdac1 (drawn core's sign-off) | 5.6 | 6.0 | 5.3 | extracted core |
| stagecell, cmstart, ota, comparator, clockgen, bootstrap, startup, compoffset, trimstep | about 9 in all | | | |

The whole converter with the extracted core ran at 3.7 to 4.1 CPU minutes a simulated microsecond
in this run (the convert bench, 4.0 us in 15.0 to 16.5 CPU minutes, with the machine full) and at
3.0 with at most five other simulations (722 CPU s at tt, `signoff sim`), against 2.5 on the
schematic. The design notes (Simulation time) give ngspice's own accounting, the tolerances that
were tried, and what stops a transient: a Newton run to NaN on a step that is long against a fast
change. The converter decks damp the trapezoidal rule (xmu 0.4) and ramp the supplies with a point
every nanosecond, and a command-bench run that stops is run again with gear at reltol 1e-3, about
1.4 times the cost, before reltol 1e-4. The retries at slow set the end of this run.
