Design review
=============

The plan of the converter was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case, and the plan carries
its fix. A second reading of the plan later added cases S1 to S4. The last column names the bench,
test or run that covers the finding in this project, and says plainly where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain folded cascode in sg13_lv reaches 53 to 58 dB (gm/gds of 14 to 18 at the cascode
       bias), below the 66 dB of ota1_gain and ota2_gain, and 1/(A beta) of 0.5% breaks the
       gain-after-trim budget.
     - serious
     - Both OTAs boost their NMOS and PMOS cascodes, with 72 dB as the design target at every
       corner.
     - ota bench (gain1_db, gain2_db and the margins) at every corner
   * - R2
     - Unboosted switches at 0.55 V are nearly off at ss, 1.08 V, -40 C (183 kohm um for a
       transmission gate), so a 10 um flip switch gives an 18 ns time constant.
     - serious
     - Summing nodes reset to vcmi of about 0.3 V by NMOS switches with a PMOS input pair. Input,
       flip and DAC vcm switches are bootstrapped and sized at the slow corner.
     - bootstrap bench (ron_max_ohm at slow); settle bench at slow
   * - R3
     - The trim bridge only adds to Cf, so word 16 is not nominal (gain -1.17%, a 1.5 LSB missing
       code at each stage-1 decision point).
     - serious
     - An identical bridged bank on Cs, wired to word 16, balances word 16 and matches the
       parasitics. The range is then +-16 steps.
     - mdac1 netlist; convert bench at word 16; trimmed bench (word, gain_error_pct)
   * - R4
     - Capturing all 15 decisions on one clock edge races the even-stage strobes and gives code
       errors of 4 to 64 LSB, which a held-input bench cannot see.
     - serious
     - Odd stages and the flash are captured on the rising edge and even stages on the falling
       edge, half a cycle after each strobe. The convert inputs change every sample.
     - convert bench (inputs change every sample); rtl/correction.sv
   * - R5
     - Stage-1 settling at the slow corner needs 47.5 to 56 ns against 45 ns with an NMOS pair,
       an 80 um summing switch and unbootstrapped stage-2 inputs.
     - serious
     - PMOS pair at vcmi, bootstrapped stage inputs, bandwidth set from the feedback factor and
       load computed at the slow corner.
     - settle bench at every corner; ota bench
   * - R6
     - ota2 sized for half the load settles with about 1.2 LSB of error at slow, because stages 2
       to 5 drive the same next-stage input as stage 1.
     - serious
     - Both OTAs are sized for the same load, ota2 at about three quarters of the first-cut
       ota1's gm. ota1 was later doubled in width and current for stage-1 settling at slow.
     - convert bench at every corner; power row
   * - R7
     - A whole-converter transient costs 2.5 to 6 CPU minutes per simulated microsecond, so the
       planned benches would not fit in CI.
     - serious
     - The rate is measured first. Trim, ramp and gain share one trimmed bench, offset runs on
       stages 1 to 3, and thresh has about ten conversions per dth.
     - measured rate in the README; CI wall time
   * - R8
     - A trim search from a few code differences cannot resolve 0.096 LSB a step, because
       noise-free transients give integer codes.
     - moderate
     - 12 input levels over exactly 1 LSB at each decision point, thresholds alternated every
       sample, gap per step from two words, a word at 0 or 31 reported.
     - tests/test_trim.py; trimmed bench
   * - R9
     - Moving one threshold pin by 70 mV moves the reference common mode by 35 mV, which shifts a
       two-pair StrongARM threshold by about 70 mV more.
     - moderate
     - Threshold pairs are centred on vcm, and a shift is applied as +-dth/2 on both pins.
     - thresh bench; comparator bench (cm_shift_mv_per_mv)
   * - R10
     - Stage 6 drives only the flash, so its loop crosses higher and has about 36 degrees of
       margin where stage 3 has 65.
     - moderate
     - Stage 6 drives a dummy stage input (stageload) as well.
     - adc netlist; ota bench (margin2_deg with the full next-stage load)
   * - R11
     - A non-overlap of 1.5 to 3 ns cannot hold over corners, and a long one eats the amplify
       window.
     - moderate
     - Non-overlap at least 0.8 ns and early lead at least 0.5 ns at every corner, amplify window
       at least 45 ns at slow.
     - clockgen bench; settle bench (amplify_ns)
   * - R12
     - "No oxide sees more than vdd" cannot hold in a bootstrap, whose gate reaches vin + vdd.
     - moderate
     - Vgs, Vgd and Vds within vdd in magnitude, junctions reverse biased, a PMOS on the boosted
       node with its well on that node.
     - bootstrap bench (stress_margin_v and junction_margin_v, rows bootstrap_stress and
       bootstrap_junctions); both rows are not met yet and stand in signoff/pending
   * - R13
     - The gain-after-trim budget blamed ota2's finite gain, which the code gap cancels.
     - note
     - Budget corrected to 0.04 + 0.02 + 0.05 + 0.1%.
     - trimmed bench (gain_error_pct)
   * - S1
     - The model has no frequency-dependent term, so a bootstrap whose tracking delay rises towards
       the signal peaks at slow (1 ns gives a -42 dB third harmonic near Nyquist) passes every
       held-input row while the real SNDR is below 45 dB.
     - serious
     - The model gets a signal-dependent tracking and aperture term, taken at each corner from a
       transistor run of the bootstraps and the stage-1 sampling network driven through 50 ohm by
       a full-scale sine near Nyquist.
     - model bench: the sampling network's error from a 4.5 MHz full-scale sine through 50 ohm
       on the extracted stage-1 core at each corner, fitted as offset, gain, delay and a
       signal-dependent delay and applied to every stage-1 sample of the model. It read a
       nearly pure delay of 560, 929 and 465 ps at tt, slow and fast with under 3 ps/V of
       signal dependence (`signoff sim`, 2026-12-23; design notes, Error model)
   * - S2
     - With word 16 balanced by construction and no mismatch, the search ends next to word 16 at
       every corner, so swapped trim bits or too small a range pass unseen.
     - moderate
     - The trimmed bench plants a known Cs/Cf error with a different sign and size at each corner
       (+0.5% at tt, -0.8% at slow, +0.9% at fast), so the search must reach words well away
       from 16.
     - trimmed bench (word, gain_error_pct): the full run of 2026-12-22 chose words 17 (tt), 12
       (slow) and 20 (fast) and left gain errors of +0.134, -0.116 and -0.030%
   * - S3
     - The booster loops have no stability check, and all four main-loop margins can pass with an
       unstable booster.
     - moderate
     - The ota bench breaks each booster loop in place with its real load and reports the least
       margin of each OTA as a gated row.
     - ota bench (booster_margin1_deg, booster_margin2_deg), rows booster1_phase_margin and
       booster2_phase_margin
   * - S4
     - The settle row is judged on the schematic, although the specification binds it on the
       extracted layout.
     - serious
     - A configuration of kind analog for the drawn mdac1 runs the settle bench on the extracted
       netlist at all three corners. The binding row stays pending until it passes there.
     - signoff/mdac1.toml (row settle_drawn on the mdac1 bench, extracted: 0.0132, 0.105 and
       0.0039 LSB at tt, slow and fast, with DRC, LVS and the planted trim-wiring fault). Every
       converter bench of signoff/adc.toml simulates the extracted core, and the settle bench
       reads 0.0134, 0.104 and 0.0045 LSB there (`signoff sim`, extracted; design.md, Stage-1
       layout)

The first converter on transistors was reviewed in the same way, from its netlists, its benches
and a full sign-off run, with transients of the stage residues at slow and fast. A review of the
work plan against the simulation budget followed (W1 to W5). Rows V1 to V11 and W1 to W5 are
listed here with the bench that covers each. Where the repair has not landed yet, the last column
says so, and the rows that it touches stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At fast (ff, 1.32 V, 125 C) the constant-gm bias gives about 1.7 times its typical current
       and the fold nodes sit at 0.33 V, so the 1% window of the residue amplifiers is 241 mV
       (mdac1) and 218 mV (mdac2) against +-450 mV. function, ramp_inl and both threshold rows
       fail at fast.
     - serious
     - Output stacks sized for the fast corner in weak to moderate inversion, 0.28 V for the top
       PMOS and its cascode at 125 C, booster references from replicas of the guarded devices,
       and a window of at least +-500 mV at every corner and at the crossings ff/125 C/1.08 V
       and ss/-40 C/1.08 V.
     - thresh bench (window_margin_mv), convert and trimmed at fast. Booster references from
       replicas in both amplifiers: in the clean-clone run of 2026-12-23 function reads 1 LSB at
       fast, the threshold rows hold at every corner (margin 61.6 mV at fast), and the windows
       are 514.2 mV (mdac1, extracted core) and 440.2 mV (mdac2) at fast, so mdac2 is still short
       of +-500 mV (listed in signoff/pending, window_crossings). The repair raised the offset
       (V4)
   * - V2
     - At slow the residue peaks grow from 390 mV (stage 1) to 662 mV (stage 6), because stage 2
       slews at about 25 mV/ns for the whole amplify phase and ends 52 mV past its target. ota2
       still runs at its first-cut 10 uA (5.6 uA at slow).
     - serious
     - ota2 sized at the slow corner for its real load (slew current, gm, booster recovery), and a
       stage-cell bench with decisions forced to -1, 0 and +1 and a project row (error referred
       to the input at most 0.25 LSB).
     - stagecell bench (row stagecell_error): 0.027, 0.035 and 0.080 LSB at tt, slow and fast in
       the clean-clone run of 2026-12-23 (schematic), against 1.21 LSB at slow with ota2's first
       cut. At the crossings of 2026-12-23 (`make crossings`) it reads 0.023 to 0.082 LSB, the
       worst at ff, 125 C, 1.08 V with bcs passives, where it read 0.338 LSB before the V1
       repair of ota2
   * - V3
     - The sign-off run took 85 minutes on 8 cores, and a convert run at tt alone took 8.2 CPU
       minutes a simulated microsecond, so the transients that the specification requires do not
       fit in CI on a smaller machine.
     - serious
     - Simulation speed first (ngspice's accounting on the convert deck, at most 3 CPU minutes a
       simulated microsecond with the extracted core), then a table of CPU minutes a bench, the
       whole run within 45 minutes on 8 cores and 200 CPU minutes as the aim.
     - README time table from the clean-clone run of 2026-12-23: 68.5 minutes on 8 cores and
       about 500 CPU minutes, with the extracted core at 3.7 to 4.1 CPU minutes a simulated
       microsecond on the full machine (3.0 with at most five other simulations). KLU, the ramp
       in four parts, the damped trapezoidal rule and the retry ladder (design notes, Simulation
       time) did not bring the run within 45 minutes, because the trim search and the gear
       retries at slow set its end. Not met, listed in signoff/pending
   * - V4
     - Offset mean plus three sigma is +8.02 mV against 8 mV in 20 samples.
     - moderate
     - Find the devices that give the sigma and size for 6.5 mV.
     - offset bench (20 samples): -5.83 to +6.49 mV (mean 0.33 mV, sigma 2.05 mV) with the
       booster devices, the fixed sinks and the input pairs resized from a device-by-device
       breakdown (`make offsets`), against -10.63 to +11.44 mV after the V1 repair. The common-mode
       start-up at slow got worse (cm_start 14.6 mV, in signoff/pending; design notes, Residue
       amplifier offset)
   * - V5
     - The bootstrapped switch overstresses (stress margin -0.217 V at slow, a 20 to 50 ps
       turn-off spike) and forward-biases (bottom plate -0.33 V at fast at turn-on).
     - moderate
     - Mend both, or show with the waveform why a row measures the wrong thing and define it
       right. Neither row is deleted.
     - bootstrap bench (rows bootstrap_stress and bootstrap_junctions); not repaired yet, both
       rows in signoff/pending
   * - V6
     - The ota bench biases the amplifiers from an ideal current that does not follow the
       corners, so its rows judge another circuit than the converter's.
     - moderate
     - Bias the ota bench from the bias block at the same corner.
     - ota bench, each copy biased by its own bias generator; every ota row met at tt, slow and
       fast (`signoff sim`, schematic)
   * - V7
     - The windows allow 25 mV of comparator offset and no mismatch run shows it, nor the trim
       step against mismatch.
     - moderate
     - Fixed-seed mismatch runs of the comparator (3 sigma within 25 mV) and of the trim step.
     - compoffset bench (row comparator_offset, 20 samples: -19.8 to +24.0 mV at tt) and trimstep
       bench (row trim_step, 20 samples: 0.144 to 0.170%), both from `signoff sim` on the
       schematic at tt
   * - V8
     - At tt the chosen word leaves +0.134%, about two steps from the best word, because the
       code gap holds the back end's own gain too.
     - note
     - Run the stage-1 gain at the words around the chosen one at 27 C and 1.2 V once and
       explain the difference.
     - `make trimwords` (sweeps/trimwords.toml), run once at tt on the schematic: best word 18
       (+0.031%), word 17 at +0.110%; the explanation is in the design notes (Where the trim
       lands)
   * - V9
     - The output common mode takes about eight cycles to settle after start-up (stage 1 at
       0.754 V in cycle 3 at slow), so the first judged samples carry 30 to 60 mV of
       common-mode error.
     - moderate
     - A CMFB that starts at its operating point, with the common mode within 10 mV at the first
       judged sample, then shorter warm-ups.
     - cmstart bench (row cm_start): 1.77, 7.41 and 4.01 mV at tt, slow and fast with the
       cmfb2 preset held until the third amplify phase counted from power-up, so that both
       stage types leave it once ota2's bias has settled (`signoff sim signoff/adc.toml cmstart
       --corner tt`, `--corner slow` and `--corner fast`, schematic). Stage 1, on cmfb1, binds
       at slow. Three warm-up cycles would leave 16.1 mV at slow, so the benches keep four. With
       the amplifiers later sized for offset (V4) the same bench reads 8.4, 29.9 and 12.6 mV, so
       the row is open again and stands in signoff/pending (design notes, Common-mode start-up)
   * - V10
     - The deck runner of the command benches stopped each ngspice run after 3600 s of wall
       time, so the trim search at fast failed on a loaded machine.
     - moderate
     - Runs are bounded by what they simulate. The runner has no wall-clock limit, and the
       bench's minutes in the sign-off bound the command.
     - trimmed bench in the full run
   * - V11
     - With another set of 16 code centres, the convert deck at slow stopped at 2.10 us on a
       too-small timestep, 1.6 ns after a clock edge.
     - serious
     - Find the event and node that stop the transient, make the circuit or the settings robust,
       and add a second seeded set of 16 code centres to the convert bench.
     - convert bench, now 32 inputs in one run: the 16 fixed centres, then 16 drawn with seed 11
       (written by tools/convert_inputs.py). Each stop that could be run again was a Newton run
       to NaN on a step that was long against a fast change (the kit's PSP model has no voltage
       limiting): on a phase edge, in the supply ramp, or about 1.5 ns after a clock edge where a
       comparator decides (design notes, Simulation time). The converter decks now damp the
       trapezoidal rule (xmu 0.4) and ramp the supplies in 1 ns points, and the thresh case that
       stopped at slow runs through (`signoff sim`, schematic). Stops on a decision remain: the
       trimmed bench's ramp part 0 at slow stops at 2.0015 us, and the convert deck at slow on the
       extracted core at 3.0015 us. The deck runner runs such a run again with gear at reltol
       1e-3, then 1e-4, and the convert bench now goes through it too (1 LSB at slow after the
       retry). The set that stopped is kept outside the project and was not rerun, listed in
       signoff/pending
   * - W1
     - The converter transients that the specification requires (about 43 us) cost about 350 CPU
       minutes at 8.2 CPU minutes a microsecond, before the trim search, mismatch, settle, model
       or flow.
     - serious
     - Simulation speed is the first gate, as for V3.
     - as V3
   * - W2
     - The transistor trim search is four converter runs a corner before the ramp can start,
       about 107 CPU minutes and 60 minutes of wall time a corner.
     - serious
     - Calibration runs on the model in CI, and the transistor search becomes a recorded make
       target with its words beside the model's.
     - trimmed bench: the procedure on the model from block runs at 27 C and 1.2 V chose word 9
       at slow (`signoff sim`, 2026-12-23), the word that the transistor search chose in the
       clean-clone run of the same day. The model's gaps were 0.083 and -1.000 LSB at words 8
       and 24, and the transistor search's gap at word 8 was 0.083 LSB too. `make trimsearch`
       keeps the transistor search
   * - W3
     - The 20-sample offset run costs about 100 CPU minutes, which no budget named.
     - moderate
     - Judge an earlier sample once the CMFB starts at its operating point (V9), and reltol 1e-3
       once three seeds show the offset moving less than 0.05 mV. All 20 samples stay.
     - offset bench: three seeds moved by at most 0.018 mV, so it runs at reltol 1e-3, now with
       gear, because the trapezoidal rule stopped single samples (design notes, Residue amplifier
       offset). With the CMFB preset
       of V9 it judges sample 3 instead of sample 5 (600 ns instead of 800 ns), which three seeds
       read within 0.004 mV of sample 5. All 20 samples stay
   * - W4
     - Benches share no results, so the model's block runs repeat in the model bench, in the
       trimmed bench at the corner and at 27 C and 1.2 V, and again for a fault.
     - moderate
     - Each set at most 3 CPU minutes, measured. The model fault aims at model_sndr only.
     - not met: the model bench's block runs cost 1981 CPU s at tt (`signoff sim`, 2026-12-23),
       because a stage-1 transient with the extracted core costs about 230 CPU s a simulated
       microsecond. The trim set borrows the stage cell's curve for stage 1, and stage 1 runs
       once a corner, at the chosen word. Listed in signoff/pending (model_block_cost); the
       planted fault mdac2_cf_unit_missing aims at model_sndr
   * - W5
     - V1 closed at the fast corner alone still fails at ff, 125 C, 1.08 V, where a booster
       reference of vdd less I R leaves about +-100 mV of window.
     - serious
     - Close V1 at that crossing, with booster references from replicas and the window sweep
       run at ff/125 C/1.08 V and ss/-40 C/1.08 V.
     - window sweep at both crossings (`make crossings`, sweeps/crossings.toml): mdac1 502.5 mV
       and mdac2 488.5 mV at ff, 125 C, 1.08 V after the V1 repair (`signoff sim
       sweeps/crossings.toml window`); mdac2 short of 500 mV, listed in signoff/pending

The converter with the stage-1 core drawn and extracted, the error model, the logic and its flow
were reviewed from their netlists, benches and documents, from a full sign-off run on a clean clone
(32 of 36 specification items met) and from stage-1 gain transients at slow on the extracted core.
Rows X1 to X7 follow. Where the repair has not landed yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - gain_trimmed reads -0.832% at slow. Read at 90, 95 and 97 ns of each cycle, the stage-1
       gain at slow is 1.9685, 1.9796 and 1.9826 from cycle 5 to cycle 25, so the residue is
       still rising when it is read (a tail of about 9 ns). The trim transmission gates measure
       250 kohm at 0.55 V at ss, -40 C and 1.08 V, and widening them ten times only halves the
       error: a second tail of about 8 ns remains at D = -1 and +1 as at D = 0. The settle row
       does not see either, because its full-scale step keeps the plates away from mid-rail.
     - serious
     - Trim switches that conduct at mid-rail at slow, the second tail found and removed, and a
       gain deck that reads the residue where stage 2 samples it, at D = -1, 0 and +1, with the
       residue 5 ns earlier within 0.1%.
     - trimmed bench (rows gain_trimmed and stage1_tail) at every corner on the extracted
       core. The trim switches are ten times wider (14 kohm at slow) and the PMOS-side boosters of
       ota1 twice as strong (crossover 19.2 MHz at slow against 11.1 MHz), and the gain deck reads
       the residue where ph2e falls at D = -1, 0 and +1. gain_trimmed reads +0.068, -0.117 and
       -0.094% at tt, slow and fast (clean-clone run of 2026-12-24, slow from `signoff sim` after
       the cell-window fix). The tail is 0.030, 0.133 and 0.054%, so the slow corner is still
       0.033% over and stands in signoff/pending (stage1_tail). The gain deck joins `make
       crossings` as the stagegain bench, not run there yet
   * - X2
     - The trim_step row judged a copy of the trim bank with wire estimates. On the extracted core
       the trim gaps at words 8 and 24 give about 0.106% of Cf a step against 0.15%, because the
       bridge's far node runs about 170 um across the capacitor rows.
     - moderate
     - The trimstep bench instantiates the stage-1 core, so that it is judged on the extraction
       with its 20-sample mismatch run, and the banks are drawn compact beside their bridges, which
       are sized for 0.15% extracted.
     - trimstep bench (row trim_step) on the extracted stage-1 core, 20 samples: 0.127 to
       0.173% (clean-clone run of 2026-12-24). The banks now carry their far node on one TopMetal1
       strip beside the bridge (14.9 fF of wiring against 49.2 fF), with 28.2 fF bridges. The
       step below word 16 reads lower than the one above (0.141 against 0.161% without mismatch),
       because the two sides are not wired alike, and the redrawn core's stage-1 offset moved the
       ramp at tt to 1.270 LSB (signoff/pending, ramp_inl)
   * - X3
     - The sign-off run does not fit CI: 110 minutes and 619 CPU minutes on 8 cores for
       `.ci/run` (74 for the specification rows, 36 for the planted faults), 117.9 minutes in an
       earlier clean-clone run, against CI's limit of 120. The model fault reruns the model
       bench, whose block runs cost about 45 CPU minutes a corner.
     - serious
     - `.ci/run` within 60 minutes on 8 cores on a quiet machine, 45 minutes the target and 200
       CPU minutes the aim. The model bench's block runs and those of the trimmed bench at most 8
       CPU minutes a corner, with no serial run over 5 CPU minutes.
     - not met. The clean-clone run of 1bd8102 (2026-12-24) took 68.3 minutes and 512 CPU
       minutes (62.4 for the specification rows, 5.9 for the planted faults; README time table),
       after 93.2 minutes and 633 CPU minutes. The block decks run gear at reltol 1e-3, every
       block run starts at once, the stage-1 core has 612 extracted transistors instead of 843,
       and the model bench costs 12.0 to 13.1 CPU minutes a corner with no run over 150 CPU s.
       Listed in signoff/pending (simulation_speed, model_block_cost)
   * - X4
     - Comparator kickback moves the threshold pins: the model's comparator runs put stage 1 at
       +-85 mV, the stage cell at +-63 mV and the flash at +-135 mV, against +-100 and +-200 mV
       from the pins (1 kohm and 0.2 pF). The windows budget spends its 100 mV of redundancy
       without any pull-in, the stage 2 to 6 pins serve ten comparators and were characterised
       with two, and the flash's 65 mV is about 0.33 LSB of DNL.
     - moderate
     - Measure the pull-in on the macro's own pins at every corner, put it into the windows
       budget, and hold the thresholds with a lower source impedance at the comparators or a
       threshold input that draws no net charge.
     - not repaired yet. The converter benches carry the shift on the macro's pins, and the
       threshold rows hold with it. Listed in signoff/pending (threshold_pullin)
   * - X5
     - The bias start-up row cannot fail, because the supply ramp starts the core without its
       start-up device (0 us at every corner and crossing). The vcmi buffer is a unity-gain
       feedback amplifier with no stability row. The ota bench's operating point converges only
       by ngspice's transient fallback.
     - moderate
     - Hold the bias core at zero current through the ramp and judge the start-up from its
       release, with a planted fault that removes the start-up device; a loop-gain and
       phase-margin row for the vcmi buffer; an operating point that converges in the ota bench.
     - The ota bench's operating point is repaired: each CMFB's preset timer, which has no DC
       path in the held amplify phase, is tied to vdd through the resistance of its step
       capacitor at 10 MHz, and every corner converges by Newton with gmin stepping, with every
       printed figure unchanged (ota bench, `signoff sim signoff/adc.toml ota --corner X`,
       2026-12-24). The startup bench now holds the core at zero current through the ramp and
       judges the start-up from the release at its end: 0.072 to 0.083 us at tt, slow and fast
       on the schematic (`signoff sim signoff/adc.toml startup --corner X`, 2026-12-24). The
       planted fault bias_startup_missing (start-up injector left out) reads 1000 us at slow, so
       bias_startup fails there, while at tt and fast leakage starts the core within 7.6 us
       (design notes, Bias generator). The vcmi bench gives the new row vcmi_phase_margin: 92.9,
       93.0 and 92.8 degrees at tt, slow and fast with a DC loop gain of 24.0 to 24.5 dB, read
       from the closed-loop gain because the loop has no net of its own to break
       (`signoff sim signoff/adc.toml vcmi --corner X`, 2026-12-24, schematic)
   * - X6
     - Figures disagree between the documents (the review table's S2 and S4, V4 against V9, the
       datasheet's runs against the README's), and the datasheet's curves were never drawn.
     - moderate
     - One whole run names every figure, and the README table and the datasheet's tables and
       curves are made from its report by the project's scripts.
     - not repaired yet. Listed in signoff/pending (datasheet_plots)
   * - X7
     - The drawn core covers 350 by 726 um (0.254 mm2) for about 4,300 um2 of gate and
       4,800 um2 of MIM, and its long wires load the summing nodes and the trim bridges and cost
       simulation time in every converter bench.
     - note
     - A floor plan that keeps every matched pair and the common centroid and shortens the
       wires, with its area as a figure of the drawn core.
     - not repaired yet. The large devices now use wider fingers, which cut the extracted
       transistors from 843 to 612 and the stage-1 settle deck's analysis time by 18%, and the
       block is 270 by 762 um (`signoff extract signoff/mdac1.toml mdac1` and the settle bench,
       2026-12-24). The floor plan itself is listed in signoff/pending (core_floorplan)
