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

Figures from the full sign-off run of 2026-12-24 on a clean clone of commit 1bd8102 (`.ci/run`
with an empty HOME), with the stage-1 core extracted from its layout in every converter bench and
every other block as a schematic with junction areas and estimated wire loads, at tt, slow and fast.
Power is judged at tt only. The margin is the worst corner's distance from the limit, in percent of
the limit. Every row marked no stands in `signoff/pending`. That run ended SIGNOFF FAIL on two
planted faults, which the commits after it answer (see below).

| Row | Bench | Limit | tt | slow | fast | Margin | Met |
|---|---|---|---|---|---|---|---|
| function_tt, function (worst code error, LSB) | convert | <= 1 | 0 | 1 | 1 | 0% | yes |
| power (mW) | convert | <= 6 at tt | 4.95 | | | 18% | yes |
| settle (input-referred, LSB, extracted core) | settle | <= 0.25 | 0.0009 | 0.0053 | 0.0061 | 98% | yes |
| amplify_window (ns) | settle | >= 45 | 48.1 | 47.3 | 48.3 | 5% | yes |
| ramp_inl (LSB) | trimmed | <= 1 | 1.333 | 0.921 | 0.841 | -33% | no |
| gain_trimmed (%) | trimmed | +-0.3 | +0.072 (word 18) | -0.163 (word 12) | -0.172 (word 22) | 43% | yes |
| stage1_tail (%) | trimmed | <= 0.1 | 0.018 | 0.113 | 0.039 | -13% | no |
| model_agreement (LSB) | trimmed | <= 0.5 | 0.000 | 0.222 | 0.000 | 56% | yes |
| model_sndr (dB, stretch 47) | model | >= 45 | 47.27 | 47.70 | 47.24 | 5% | yes |
| model_dnl_stretch (LSB) | model | stretch <= 0.3 | 0.429 | 0.381 | 0.443 | | no |
| threshold_code (LSB, dth = +-70 mV) | thresh | <= 1 | 0 | 0 | 0 | 100% | yes |
| threshold_window (mV) | thresh | >= 50 | 170.0 | 168.7 | 73.5 | 47% | yes |
| offset (mV, mean +- 3 sigma, 20 samples) | offset | +-8 | -5.62 to +4.81 | | | 30% | yes |
| stagecell_error (LSB) | stagecell | <= 0.25 | 0.027 | 0.035 | 0.084 | 66% | yes |
| cm_start (mV) | cmstart | <= 10 | 8.45 | stopped (25.7 on the retry, see below) | 11.85 | | no |
| ota1_gain, ota2_gain (dB) | ota | >= 66 | 78.4, 75.5 | 79.0, 73.8 | 71.7, 69.9 | 6% | yes |
| ota1/ota2_phase_margin (deg) | ota | >= 60 | 79.5, 83.5 | 80.6, 85.1 | 80.1, 83.9 | 33% | yes |
| cmfb1/cmfb2_phase_margin (deg) | ota | >= 45 | 78.7, 81.8 | 61.4, 63.6 | 79.3, 83.4 | 36% | yes |
| booster1/booster2_phase_margin (deg) | ota | >= 45 | 54.9, 62.8 | 55.8, 61.3 | 53.1, 60.6 | 18% | yes |
| vcmi_phase_margin (deg) | vcmi | >= 45 | 92.9 | 93.0 | 92.8 | 106% | yes |
| bias_startup (us, both ramps, from a held core) | startup | <= 10 | 0.073 | 0.083 | 0.065 | 99% | yes |
| comparator_decision (ns) | comparator | <= 2 | 0.53 | 1.11 | 0.35 | 44% | yes |
| comparator_offset (mV, mean +- 3 sigma, 20 samples) | compoffset | +-25 | -19.77 to +23.99 | | | 4% | yes |
| trim_step (%, 20 samples, extracted core) | trimstep | 0.075 to 0.225 | 0.127 to 0.169 | | | 25% | yes |
| bootstrap_ron (ohm) | bootstrap | <= 100 | 33.7 | 54.9 | 29.4 | 45% | yes |
| bootstrap_stress (V) | bootstrap | >= 0 | -0.111 | -0.210 | -0.083 | | no |
| bootstrap_junctions (V) | bootstrap | >= 0 | -0.317 | -0.275 | -0.347 | | no |
| clock_nonoverlap (ns) | clockgen | >= 0.8 | 1.46 | 2.15 | 1.16 | 45% | yes |
| clock_lead (ns) | clockgen | >= 0.5 | 0.73 | 0.95 | 0.67 | 34% | yes |
| logic_bench, logic_reset (failures) | logic | 0 | 0, 0 | | | | yes |
| flow_routed, flow_setup, flow_hold | flow | 0, >= 0, >= 0 ns | 0, 43.861, 0.197 | | | | yes |

The trimmed bench plants a Cs/Cf error on both sides of the stage-1 core, +0.5% at tt, -0.8% at
slow and +0.9% at fast (`valence/trim_condition.py`), so that its search must leave word 16. The
words and figures of ramp_inl, gain_trimmed, stage1_tail and model_agreement are those of such
parts. On a part without that error, word 16 balances Cs and Cf.

In the same run `signoff run signoff/mdac1.toml` checked the drawn core beside it and ended
SIGNOFF PASS: DRC, LVS and extraction passed, settle_drawn passed at every corner, and LVS caught
the planted trim-wiring fault. The drawn core is 270 by 762 um with 612 extracted transistors,
after its large devices moved to wider fingers.

Of the planted faults of the converter, `correction_short_alignment` and `bias_startup_missing`
were caught (the latter at slow, where the held core stays at about 17 pA; at tt and fast leakage
starts it within the limit). Two were not judged as meant, and the commits after that run answer
them:

- The patch of `ota1_booster_uncompensated` no longer applied after the wider fingers. It is
  brought up to date, and a test now applies every fault patch to the sources. On a patched clone
  the booster margin then read 54.9, 55.9 and 46.5 degrees at tt, slow and fast (`signoff sim
  signoff/adc.toml ota`), so the fault is no longer caught and stands in `signoff/pending`.
- `mdac2_cf_unit_missing` read 27.52 and 26.74 dB at tt and slow, but at fast the trim procedure on
  the faulty model found no working trim and the bench stopped. The model bench now judges such a
  part at the middle word with a note, and the patched model bench read 29.20 dB at fast, so
  model_sndr fails at every corner.
- The cmstart bench stopped at slow on a too-small timestep. It now goes through the deck runner,
  which ran it again with gear and read 25.7 mV (`signoff sim signoff/adc.toml cmstart --corner
  slow`).

The stage-1 gain after trim is met at every corner, and the stage-1 residue moves by 0.113% at
slow over the last 5 ns before stage 2 samples it (design notes, Stage-1 settling at slow). The
ramp at tt reads a stage-1 offset at the output as a whole LSB, because the ramp's first and last
samples sit within 0.05 LSB of a code edge (design notes, Where the trim lands). The datasheet
(`doc/datasheet.md`) takes its ramp and trim-gain rows from this run, and its other figures from
the runs of 2026-12-23.

## Windows

The stages are set from three windows on their transfer curves (Yu Lin, Yield and performance
enhancement of analog and mixed signal circuits, chapter 6). `python3 -m valence.windows` gives:
a reference window of +-400 mV, critical points at +-400 mV (the full-scale input, and the input
next to a threshold that is 100 mV off: 70 mV of shift, 25 mV of comparator offset and 5 mV of
common-mode error), and so a saturation window of at least +-450 mV, which is 0.325 to 0.775 V on
each amplifier output. The thresholds at +-Vref/4 leave exactly the 100 mV of redundancy that this
error needs. The thresh bench measures the 1% gain window of each core in closed loop. In the
full run of the Results section it read 560.9 and 560.6 mV (mdac1 on the extracted core, mdac2)
at tt, 559.8 and 559.4 mV at slow, and 477.0 and 453.0 mV at fast. Both windows at fast fall short
of the +-500 mV that the design review asks for, and mdac1's fell from 514.2 mV with the wider
fingers of the stage-1 core, for a reason not yet found (signoff/pending, window_crossings), and `make crossings` records the
windows at the crossings of the corner box (doc/crossings.md).

## Commands

The whole converter on transistors at the typical corner:

    make convert

Every test: the Python tests, then `make layout` (the stage-1 core's GDS from `layout/mdac1.py`),
`make ties` (each part of the core's n-channel active within 20 um of a substrate tie, the kit's
latch-up rule LU.b, which the kit's deck judges by whole devices only; a Python test draws the core
from a copy with the planted `tests/faults/mdac1_short_substrate_taps.patch` and must see it fail)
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
on the 8 cores and nothing else on the machine. That run took 68.3 minutes (`time .ci/run`): 62.4
for the specification rows, 5.9 for the planted faults, and 512 CPU minutes of ngspice (93.2
minutes and 633 CPU minutes in the run before). The ceiling is 60 minutes, with 45 as the target
and 200 CPU minutes as the aim, so the speed bar is not met (signoff/pending, simulation_speed).

| Bench | tt | slow | fast | Notes |
|---|---|---|---|---|
| trimmed | 58.4 | 62.5 | 55.5 | block runs 13.9 to 15.3 a corner, the gain run about 3, four ramp parts of 2 us about 7 each |
| model | 13.1 | 12.8 | 12.0 | block runs 737 to 797 CPU s a corner, every run started at once |
| convert | 17.9 | 34.2 | 18.5 | 4.0 us; at slow it stopped 2.0 us in on a comparator decision and ran again with gear |
| thresh | 19.9 | 19.4 | 19.1 | both dth values, converter and window sweep |
| offset | 38.6 | | | 20 samples |
| trimstep | 30.6 | | | 20 samples of the extracted stage-1 core at reltol 1e-3 |
| settle | 6.2 | 6.8 | 6.1 | extracted core |
| mdac1 (drawn core's sign-off) | 7.5 | 8.0 | 7.1 | extracted core |
| cmstart, stagecell, ota, vcmi, compoffset, clockgen, comparator, startup, bootstrap | 23.5 in all | | | |
| planted faults | 34.4 in all | | | mdac2_cf_unit_missing reruns the model bench at every corner (34.3) |

The largest cuts against the run before came from the block decks and the window sweep at reltol
1e-3 with gear, the trimstep deck at reltol 1e-3, the wider fingers of the stage-1 core (612
extracted transistors instead of 843, 18% off a stage-1 deck) and the ota bench's operating point,
which no longer falls back to a transient. The design notes (Simulation time, Error model) give
ngspice's own accounting, the tolerances that were tried, and what stops a transient.
