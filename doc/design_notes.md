# Design notes

Failures met while designing the blocks, each with its cause and the fix that went in.

## Bootstrapped switch

**Top plate drained at turn-on.** The pull-down of the gate-PMOS control node was gated by clk
alone, so while clkb still held the discharge stack on, the gate PMOS tied the charged top plate to
a grounded gate. The bottom plate went to -0.4 V and the boost capacitor lost its charge. The
pull-down now waits for an inverter on clkb to fall (Mcarm), and ctl is lifted as soon as clk falls.

**Stress on the gate discharge.** A two-high NMOS stack with its upper gate at vdd sees vin + Vth
across the upper device while the gate is boosted. A holding device keeps the middle node at vdd
during the on phase. This clears the steady state, but a turn-off spike of 20 to 50 ps remains
(the bootstrap_stress row).

**Delayed discharge made turn-on worse.** Delaying the gate discharge by two inverters on both
edges let the turn-on fight longer, and the bottom plate fell to -0.41 V with Vgs down to 0.80 V
at tt. The delay was removed and the bottom-plate pull-down widened to 8 um.

**Where the stress and junction rows break (open).** Node traces of the bootstrap bench at tt and
fast show that the worst forward bias is not at turn-on but at turn-off. The boost capacitor holds
only about 0.92 V at tt after sharing its charge with the gate, so when Mbot pulls the bottom plate
to ground the top plate falls to about 0.95 V, 0.30 V below vdd, before Mtop conducts (Mtop's drain
junction at vdd against its well on top). The worst stress at tt is the middle node of the
discharge stack, kicked to 1.31 V by the rising clkb edge while Mhold turns off, and at fast the
ctl node against the bottom plate (1.40 V) at turn-on. The bottom plate itself dips only 76 mV
below ground at turn-on at tt. The circuit has not been changed yet.

**A switched well for the top-plate PMOS (attempt, not taken).** We put Mtop, Mgate and Mcup in one
well switched between vdd and the top plate, raised the boost capacitor to 490 fF, swapped Mcdn and
Mcarm, and damped the discharge stack (Mdis1 8 um, Mdis2 2 um, 14 fF on the middle node). The
bootstrap bench, with probes on every terminal pair and junction, then gave a stress margin of
-0.066, -0.089 and -0.062 V and a junction margin of -0.088, -0.113 and -0.064 V at tt, slow and
fast, with 32.9, 53.3 and 28.8 ohm. What is left is the bench's clock drivers overshooting the
rails onto Mbot and Mdis2 (clkb at 1.253 V at tt) and the switched well lagging the top plate by
about 0.07 V at turn-on. The convert bench at tt then read a worst error of 1 LSB (eight of 32
codes one step toward mid-scale at both ends of the range) where the present switch reads 0, and
the cause was not found, so the change was not taken. A 300 fF boost capacitor in the same circuit
gave 102 ohm at slow, and 390 fF stopped the tt converter on a too-small timestep at 151 ns.

## Comparator

**Threshold 7% high on the bench.** The measured threshold was 107 mV for pins at vcm +- 50 mV.
The two pairs are exactly symmetric, and the error came from kickback through unequal source
impedances on the signal and threshold pins. With 50 ohm on both sides the threshold is exactly
200.0 mV for +-100 mV pins. The threshold pins of the macro are decoupled on chip for this reason.

**Offset larger than the sizing estimate.** The compoffset bench (1 mV a strobe, thresholds at
vcm through the macro's decoupling) gave a sigma of 7.3 mV over 20 mismatch samples at tt, against
the 4.4 mV that the pair sizing predicted, with a mean of 2.1 mV. Mean plus three sigma is 24.0 mV,
just inside the 25 mV that the windows allow, so the comparator was left as it is.

## Residue amplifiers

**Wide PMOS fingers.** A single 100 um PMOS finger showed a threshold of 0.60 V against 0.35 V and
nearly cut off the tail and the pair. The kit model gives PMOS fingers wider than about 15 um far
too little current (25 times too little at 40 um), so every PMOS is split into fingers of 10 um or
less with ng.

**Leakage-driven operating point.** About 2 nA of pair gate leakage at slow, through the 100 Mohm
DC path of an early ota bench, lifted the summing nodes to 0.54 V and put the tail in triode. The
bench's DC servos now use 1 Mohm, which is negligible at the loop crossover.

**Low first-cut gain.** The first cut reached only 64 dB, because the NMOS booster with a plain
mirror has a gain of about 9 (NMOS gm/gds near 25). A cascoded mirror with a PMOS pair at L = 1 um
raised the OTA gain to 73 to 76 dB.

**Booster instability.** The PMOS booster had 37 degrees of margin, with its two mirror poles near
its crossover. 100 fF on the PMOS booster outputs and 50 fF on the NMOS booster outputs lifted the
booster margins to 59 to 64 degrees without slowing the settling. Both values were doubled later,
to 200 fF on the PMOS boosters and 100 fF on the NMOS ones (Stage-1 settling at slow).

**Common-mode offset from the bias replicas.** Replica diodes at Vgs (about 0.28 V) against fold
sinks at 0.2 V gave 6 to 11 mV of output common-mode offset. Cascoding the replicas down to 0.2 V
cut it to about 2 mV. The replicas got their own cascode bias, because loading the booster bias
cost 5 degrees of booster margin.

## Bias generator

**Mirror ratio lost on wide fingers.** A PMOS mirror meant to give 16 times its reference gave 4
times, because the model's current per um falls on wide single fingers. Every mirror device of
the bias generator is drawn in 5 um fingers.

**vcmi followed the supply.** A vcmi made as vdd - |Vgs| of a pair replica swings 0.3 V over the
corners, twice the 0.25 to 0.40 V that the amplifiers accept. It is now a resistive mix, 0.37 of
the replica level and 0.16 of an NMOS diode level that moves the other way, which holds 0.26 to
0.35 V.

**Weak start-up pull-down.** At slow the start-up node sat at 0.25 V, because its pull-down was
too weak with nb at 0.37 V. The pull-down was widened to 4 um and the injector lengthened to 1 um,
which cut the start-up current left in the core to 39 nA at fast.

**The supply ramp hid a dead start-up.** A supply ramp couples into the PMOS gates and starts
the core even with the start-up injector (XMS3) removed, so the startup bench read 0 us at every
corner and crossing and bias_startup could not fail. The bench now holds the core in its
zero-current state through the ramp. Two bench clamps pull nb to ground and pb to vdd, reached by
their flattened names, and let go in 10 ns at the end of the ramp. settle_us is counted from that
release. A core that has no steady current of at least 2 uA by the end of the 40 us run, or that
the clamps held above a quarter of its final current, reads 1000 us. The bench also prints the
current left at the release (held_na). That is the off-state leakage of the output mirror with nb
at ground, and it reaches 0.49 uA at fast.

With the injector the core starts from zero within 0.1 us at every corner. These figures are
from `signoff sim signoff/adc.toml startup --corner X` on 2026-12-24, on the schematic.

| Corner | settle_us, 1 us ramp | settle_us, 100 us ramp | ib1 (uA) | held_na |
|---|---|---|---|---|
| tt | 0.072 | 0.073 | 19.72 | 11.5, 4.5 |
| slow | 0.080 | 0.083 | 11.24 | 5.2, 0.08 |
| fast | 0.065 | 0.065 | 33.71 | 491, 484 |

**Without its injector the core starts from leakage when warm.** The planted fault
bias_startup_missing leaves XMS3 out. At slow the released core stays at 15 to 19 pA for the
whole run and reads 1000 us, so bias_startup fails there, and the fault is caught. At tt and fast
it is not caught. In weak inversion the resistor drop is negligible, so the loop gain of the core
is its width ratio K = 4 and zero current is an unstable state. The subthreshold leakage of the
core devices then starts the core within the 10 us limit (the output mirror alone leaks 5 to
11 nA at tt and 0.5 uA at fast). The
same bench on a patched copy of the project read 7.10 and 7.65 us at tt, 0.206 and 0.207 us at
fast, and 1000 us at slow, for the 1 and 100 us ramps (`signoff sim signoff/adc.toml startup
--corner X`, 2026-12-24, schematic). At two crossings of the corner box (`signoff sim
sweeps/crossings.toml startup --corner X`) the patched copy read 33.8 and 37.8 us at fast_cold
(ff, 1.32 V, -40 C) and 0.84 us at slow_hot (ss, 1.08 V, 125 C), and the intact core 0.067 and
0.078 us. The injector is what starts the core when it is cold, and the fault entry asks for
no more than a failed row at one corner.

**The vcmi buffer loop.** The buffer is a five-transistor OTA whose feedback gate (XMB3) is tied
to its output inside the bias cell, so its loop has no net of its own to break without a copy of
the cell. The vcmi bench drives an AC current into the other input (vt), reads the closed-loop
gain H = vcmi/vt, and takes T = H/(1 - H). The load is what the buffer drives in the converter:
the 4 pF of decoupling in the cell, the bench's 1 pF (XCL) and twelve 4 um reset switches onto
100 fF summing nodes, as in the startup bench. One copy runs with the switches closed and one
with them open, and the row vcmi_phase_margin (at least 45 degrees) takes the lower margin. The
decoupling sets a single dominant pole, and the other poles lie far above the crossover, so the
margin is close to 90 degrees.

To check the method, we ran Tian's method by hand in ngspice on a copy of the cell with XMB3's
gate on a net of its own, broken between vcmi and that gate. The bench reads 5 to 7 degrees more
margin and up to 0.9 dB less gain than that, because T = H/(1 - H) is exact only where both
inputs of the OTA reach the output with the same gain. The gap grows with the crossover. With
the 4 pF of decoupling and XCL also taken out of the copy, the crossover with the switches open
moved to 0.44 GHz at tt and 0.50 GHz at fast, where the closed-loop reading gave 77.2 and 77.9 degrees
and Tian's 65.5 and 64.5 degrees. The copy is not a bench. Bringing XMB3's gate out to a pin of
its own would let a bench break the loop in the cell that ships. All figures are from the
schematic on 2026-12-24 (`signoff sim signoff/adc.toml vcmi --corner X` for the bench).

| Corner | Loop gain at 1 Hz (dB) | Margin, switches closed / open (deg) | Crossover, closed / open (MHz) | Tian on the copy: gain (dB), margin closed / open (deg) |
|---|---|---|---|---|
| tt | 24.4 | 93.0 / 92.9 | 7.18 / 8.95 | 24.8, 87.4 / 86.7 |
| slow | 24.5 | 93.1 / 93.0 | 5.39 / 6.72 | 25.3, 88.1 / 87.4 |
| fast | 24.0 | 93.0 / 92.8 | 9.50 / 11.87 | 24.0, 86.7 / 86.2 |

At the crossings fast_cold and slow_hot the bench read 92.4 and 93.9 degrees with 25.3 and
22.2 dB (`signoff sim sweeps/crossings.toml vcmi --corner X`). The loop gain is printed
(gain_db) and gates nothing. The design needs vcmi between 0.25 and 0.40 V, and the level the
benches read at the output already carries the finite gain (0.263, 0.304 and 0.349 V at slow, tt
and fast).

Both benches together cost about 7 CPU s of ngspice a corner (startup 6.7, 7.0 and 5.1 s for
its two ramps at tt, slow and fast, vcmi 0.3 to 0.5 s), timed with `/usr/bin/time` on the decks
that `signoff sim` wrote.

## Clock generator

**No operating point at slow.** The cross-coupled gates' operating point failed at slow with
"timestep too small". The clock bench ramps dvdd from zero and starts from all-zero node voltages,
with the measurements taken two cycles later.

## Whole converter

**No operating point for the whole converter.** The operating point of the converter fails
through gmin and source stepping, and the transient operating point ends with "timestep too
small". Every converter-level bench therefore ramps its supplies in 30 ns from a zero start
(`uic`) and discards four warm-up samples, which also lets the switched-capacitor CMFB settle.

## Simulation time

**The first whole-converter run did not finish in 40 minutes.** At 2,091 transistors the convert
bench ran more than 16 CPU minutes per simulated microsecond, because XSPICE cuts the transient
tolerance trtol from 7 to 1 as soon as a bridge or d_cosim instance is present, and reltol was
1e-4. On the settle deck trtol = 1 alone cost 2.15 times the run time (6 min 40 s against
3 min 6 s), and reltol = 1e-3 saved 1.8 times with the settled residue 4 uV away. The correction
logic only reads the converter, so the code benches set `xtrtol=7` and `reltol=1e-3`, while the
benches that measure millivolts (settle, offset, thresh) keep reltol = 1e-4.

**Where the converter's time goes.** The convert deck at tt, run alone with `rusage all` in place
of its elapsed-time line (`signoff sim signoff/adc.toml convert --corner tt`, schematic, on the
8-core machine with two other simulations running), took 16.7 CPU minutes for 2.4 us, about
7 CPU minutes a simulated microsecond. ngspice counted 9,816 timepoints, of which 2,157 (22%) were
rejected, and 40,223 Newton iterations, about 4.1 a point. Of the 996 s of analysis, device
evaluation took 866 s (87%), factoring 76 s and solving 24 s. An iteration costs about 22 ms, or
10 us a transistor. A faster sparse solver therefore cannot buy much, because the matrix is under
a tenth of the time. What pays is fewer iterations: fewer rejected points, fewer points at the
1 ns maximum step (7,659 accepted points is one every 0.31 ns), and fewer sharp edges that force
small steps. This is open (signoff/pending, simulation_speed).

**Integration method and tolerances.** We ran the convert deck cut to 1.6 us (8 judged codes) with
`rusage all` at tt, one option changed at a time, seven runs side by side on the 8-core machine
(`signoff sim signoff/adc.toml VARIANT --corner tt`, schematic, in a scratch clone). The reference
run took 406 s of analysis, 6,579 timepoints and 26,970 iterations, about 4.2 CPU minutes a
simulated microsecond on the quieter machine.

| Change | Analysis (s) | Timepoints | Iterations | Result |
|---|---|---|---|---|
| none (gear, reltol 1e-3, xtrtol 7) | 406 | 6,579 | 26,970 | every code right, 2.509 mW |
| vntol 1e-5, abstol 1e-10 | 377 | 6,541 | 26,001 | same codes |
| method=trap | 297 | 4,481 | 19,934 | same codes, 2.510 mW |
| xtrtol 15 | 392 | 6,579 | 26,970 | no change in the step count |
| chgtol 1e-13 | 302 | 3,142 | 19,780 | same codes at tt, but a too-small timestep at slow (at 14 ns) and at fast |
| maximum step 2 ns | | | | too-small timestep at 14 ns |
| trap with chgtol 1e-13 or 1e-12 | | | | too-small timestep in the first 100 ns |

The trapezoidal rule is the one change that held: the same deck at slow and at fast ran through
with the same codes as gear (worst 1 LSB at slow and 2 LSB at fast, as before) and power within
0.1% (1.328 and 4.676 mW), in 316 s and 310 s. The converter decks (convert, thresh, the trim and
ramp runs) and the offset deck now use `method=trap` with reltol 1e-3, about 3.2 CPU minutes a
simulated microsecond. A command-bench run that still stops on a too-small timestep is run once
more at reltol 1e-4 with gear. The benches that read fractions of a millivolt from one stage
(settle, the window sweep, the stage gain of the trimmed bench) stay at reltol 1e-4 and gear.

The offset deck moved by at most 0.018 mV against reltol 1e-4 and gear on three seeds (-1.9225,
-1.7074 and -3.7683 mV against -1.9235, -1.7251 and -3.7712 mV, `signoff sim signoff/adc.toml
offset --corner tt --samples 3` on both versions), in 117 s a sample instead of 239 s.
Once the CMFB started at its operating point (Common-mode start-up), the offset deck judges
sample 3 instead of sample 5 and stops at 600 ns. On three seeds the two read within 0.004 mV
(4.6228, -7.5621 and -4.3297 mV against 4.6219, -7.5634 and -4.3332 mV, same command).

**The threshold bench in two runs.** The thresh bench ran the whole converter and both cores'
closed-loop window sweeps in one transient at reltol 1e-4, about 30 CPU minutes a run. It is now a
command bench (`valence/thresh_bench.py`) that runs the converter deck (`benches/thresh.spice`,
reltol 1e-3, trap) and the window sweep (`benches/window.spice`, reltol 1e-4) side by side and
judges the residue peaks against the windows as before. At tt a converter run took 360 s and a
sweep 92 s, with the same codes, windows (562.1 and 560.4 mV) and margin (171.6 mV) as the single
deck gave. The sweep's summing-node reset level (vcmi) was left floating in the single deck,
because its bias block's output had another name. It is now driven, and the windows did not move.
The sweep now runs gear at reltol 1e-3. At slow it gave the same windows as at 1e-4, 559.7 and
559.5 mV, in 131 s of wall time against 238 s, side by side (`signoff sim sweeps/crossings.toml
window --corner slow`, extracted stage-1 core, 2026-12-24).

**Both input sets in one convert run.** The convert bench now converts the 16 fixed code centres
and then 16 centres drawn with seed 11 (`tools/convert_inputs.py`), 4.0 us in one run instead of
two runs with their own warm-ups. Before the ota1 change (Output swing at fast) was merged, it gave
0, 1 and 2 LSB at tt, slow and fast (the misses at slow and fast are at the ends of the range and
next to the stage-1 decisions, as with the first set alone), and about 630 s a run with the machine
shared by about ten simulations.

**KLU.** The convert deck cut to 0.8 us, from the full run's folder at tt, ran side by side with
Sparse and with KLU (`ngspice -b` with `.option klu` added, schematic): 125.9 against 113.8 CPU
seconds, 10% less, as the small share of factoring and solving above leads one to expect. The
converter decks, the settle, stage-cell and window decks and the trimmed bench's gain deck now set
`.option klu`. The whole convert bench at tt then read the same codes and 4.2566 mW against
4.2564 mW, in 580 s of analysis for 4.0 us with four other simulations on the machine (`signoff
sim signoff/adc.toml convert --corner tt`), and the settle bench 0.001936 LSB as before. The ota
bench keeps Sparse, because KLU breaks `.noise`.

**The warm-up stays at four cycles.** With the CMFB preset, the cmstart bench's logs (`signoff sim
signoff/adc.toml cmstart` at each corner) give stage 3 and 5 at slow 48.8 to 53.3 mV from their
settled common mode in cycle 3 and 20.7 to 22.9 mV in cycle 4, against 10 mV. The first judged
sample therefore stays at cycle 5.

**The ramp in four parts.** In the full run the trimmed bench ended the run: the trim search took
about 24 minutes of wall time and the two ramp halves about 20 more on the loaded machine, while
every other bench had ended. The ramp now runs as four parts of 16 samples side by side, each after
its own warm-up, which costs 0.8 us more simulation a corner. In a run of the trimmed bench at tt with up to ten
simulations on the machine (`signoff sim signoff/adc.toml trimmed --corner tt`), the search took
11.2 minutes of wall time and the four ramp parts with the gain run 8.1 minutes more.

**A too-small timestep is a Newton run to NaN.** The thresh converter deck at slow with
dth = -70 mV, written as the thresh bench writes it and cut at 56 ns, stops at 53.950 ns exactly as
in the full run (schematic, ngspice 45, one thread, 32 s). Its last accepted step was 103 ps long,
and in it ph2e rose from 0.03 to 0.94 V: the early phase-2 edge, 3.4 ns after the clock fell, which
resets the even stages' comparators through their strobe inverters and is followed by ph2 turning
on the even stages' sampling switches. With `set ngdebug` the same run prints "non-convergence,
node vrefp is nan". The Newton iterate holds NaN, and vrefp is only the first node in the list that
no source sets, so "trouble with node vrefp" (the cmstart stop under Benches and the convert stop 28 ns into
the supply ramp under Output swing at fast) says nothing about the references. ngspice 45 gives each attempt at least 100 iterations (itl4 = 50 gave
the same 4,660 iterations as the default 10), and all 13 attempts from 100 ps down to 1e-20 s fail,
1,313 iterations on the last time point. The OSDI models start each attempt from the last iterate,
not from a prediction, so once an iterate is NaN no smaller step recovers. The kit's psp103.osdi uses no
voltage limiting either: the operating point of one sg13_lv_nmos converges with 1 kV on any
terminal and fails at 100 kV, so a Newton step that overshoots on a long time step can reach
voltages where the model gives no number.

Every stop we could run again is of this kind, on a step that is long against a fast nonlinear
change, and falls in one of two places:

| Run (slow, schematic) | Step control | Stop | Where |
|---|---|---|---|
| thresh converter, dth = -70 mV | trapezoidal | 53.95 ns | ph2e edge, 103 ps step |
| trimmed bench, ramp0 (full run's log) | trapezoidal | 3.1516 us | 1.6 ns after the clock fell |
| convert, V11 input set (design review) | gear | 2.10 us | 1.6 ns after a clock edge |
| cmstart, cut at 100 ns | gear | 19.64 ns | supply ramp, 1 ns steps |
| thresh converter, dth = -70 mV | trapezoidal, xmu 0.3 | 27.4 ns | supply ramp, 590 ps steps |
| cmstart | trapezoidal, xmu 0.4 | 28.7 ns | supply ramp |

At slow the comparators strobed on a clock edge regenerate and flip their SR latches 1.6 to 2 ns
later (the flash and stage-1 latches in the cut thresh deck with gear), so the ramp and V11 stops
fall on comparator decisions. In the
supply ramp the logic starts to switch near 0.6 V, in weak inversion at -40 C, while the step sits
at the 1 ns maximum. We could not name the one node that overshoots first, because a single solve
spreads the NaN over the whole solution. The thresh stop, cmstart with gear and the xmu 0.3 run
print NaN with `set ngdebug`, and cmstart with xmu 0.4 names vrefp as they do. The ramp stop is
read from the full run's log, and the V11 input set is kept outside the project.

**The trapezoidal rule rings on logic nodes at a rail.** A logic output parked at a rail has a time
constant of a few picoseconds against steps of 100 ps, and the undamped trapezoidal rule carries
any disturbance on it as an alternating error that loses only about 7% a step (f1a in the clock
generator went -22.6, +21.2, -19.0, +18.1 mV over the steps before the stop). In the cut thresh
deck we counted the nodes that changed sign on six steps in a row by more than 1 mV. ngspice's
xmu option blends the trapezoidal rule with backward Euler below its default of 0.5:

| Cut thresh deck, slow, dth = -70 mV, to 60 ns | Ringing nodes, mean (after 40 ns) | Result |
|---|---|---|
| trapezoidal (before) | 13.1 (21.5) | stops at 53.95 ns |
| trapezoidal, itl4 50 | | the same stop |
| gear, reltol 1e-3 | 0 | runs through |
| trapezoidal, xmu 0.49 | 13.4 (18.4) | runs through |
| trapezoidal, xmu 0.45 | 2.4 (3.6) | runs through |
| trapezoidal, xmu 0.4 | 0.5 (0.6) | runs through |
| trapezoidal, xmu 0.3 | 0 | stops at 27.4 ns |
| trapezoidal, cshunt 1e-17 or abstol 1e-10, or without the logic bridges | | runs through |

Almost any change moves the stop, so the last rows only show that the stop is a matter of where
the steps fall. Damping by itself does not prevent it (xmu 0.3 takes longer steps in the supply
ramp and stops there).

**Step control of the converter decks.** The converter decks (convert, thresh, cmstart and the trim
and ramp runs of the trimmed bench) now run the trapezoidal rule with xmu 0.4 at reltol 1e-3, and
their supplies ramp with a point every nanosecond from 1 to 31 ns. The points are breakpoints, and
ngspice shortens the step after each one, so the step stays well under 1 ns while the logic wakes
up. The ramp itself is the same straight line. The offset deck, which reads fractions of a millivolt,
later moved to gear (Residue amplifier offset). We timed the convert deck cut to
1.6 us at tt, one run after another with other simulations on the machine (the figures are
ngspice's analysis time, which is elapsed time):

| Step control, convert cut to 1.6 us, tt | Analysis (s) | Timepoints | Iterations | Codes |
|---|---|---|---|---|
| trapezoidal (before) | 273 | 4,442 | 19,387 | all 8 right |
| gear, reltol 1e-3 | 372 | 6,527 | 26,533 | the same |
| trapezoidal, xmu 0.4 | 256 | 4,260 | 18,199 | the same |

With the supply points and KLU as well, the whole convert bench (4.0 us) took 590 s of analysis
time at tt and 632 s at slow, with five to eight other simulations on the machine, and gave the
same codes as before: worst 0 LSB at tt and 1 LSB at slow, 4.2569 and 2.1607 mW (`signoff sim
signoff/adc.toml convert --corner X`, schematic). That is 2.5 and 2.6 CPU minutes a simulated
microsecond.

The slow cases that stopped now run through on their first run:

| Run (slow, schematic) | Before | With xmu 0.4 and the supply points |
|---|---|---|
| thresh, dth = -70 mV | stopped at 53.95 ns, retried with gear at reltol 1e-4 | runs through, code error 0 LSB |
| thresh, dth = +70 mV | ran through | runs through, code error 0 LSB |
| convert | ran through | runs through, 1 LSB |
| cmstart | 9.00 mV with the trapezoidal rule, 8.75 mV with KLU as well (gear had stopped 20 ns into the supply ramp) | runs through, 10.63 mV, which missed the row cm_start until the three-phase preset timer (Common-mode start-up) |
| trimmed, ramp part 0 | stopped at 3.1516 us, retried with gear at reltol 1e-4 | stops at 2.0015 us, 1.5 ns after a clock edge, and runs through on the retry with gear at reltol 1e-3 |

The figures are from `signoff sim signoff/adc.toml BENCH --corner slow` on the schematic. The
ramp part at slow still stops, now where a comparator decides after a clock edge as the V11 set
did, so damping cures the stops on the phase edges and in the supply ramp but not those on the
decisions. After its retry the trimmed bench gave the figures of the full run again (word 12, ramp
0.921 LSB, gain -0.236%), in 36 minutes of wall time with five to nine simulations on the machine.

A command-bench run that still stops is run again with gear at reltol 1e-3, which costs about 1.4
times the run, and only then at reltol 1e-4, about three times (`valence/decks.py`).

**The clean-clone run of 1bd8102.** `time .ci/run` took 68.3 minutes and 512 CPU minutes of ngspice
on the quiet 8-core machine (2026-12-24). The convert bench at slow stopped at 2.004 us, on a
comparator decision after a clock edge as before, and its run again with gear cost 34 CPU minutes
against 18 at the other corners. The cmstart deck at slow stopped at 252 ns with the trapezoidal
rule. It is now a command (`valence/cmstart_bench.py`) that runs the same deck through the deck
runner, and at slow the run again with gear read 25.7 mV (`signoff sim signoff/adc.toml cmstart
--corner slow`, extracted core, same day).

**The trim search at slow stops in its first cycle.** With the amplifiers sized for offset, all four
trim-search transients of the trimmed bench at slow (ss at 27 C and 1.2 V) stopped at 103.9 ns,
3.9 ns after the first rising clock edge, in the clean-clone run of 2026-12-23, and each was run
again with gear. The word8_high deck of that run, cut at 130 ns and run alone (ngspice 45 with
signoff's .spiceinit), stops at 103.88 ns as in the run, and runs through with `.option
cshunt=1e-17` or with xmu 0.45. cshunt also ran the cut thresh deck through (the table above), so
it is the next candidate for the converter decks. It puts 0.01 fF on every node, a hundredth of
the smallest wire estimate. It has not been tried on the decision stops.

We then ran the whole convert bench at slow on the extracted core twice side by side, as it is and
with `.option cshunt=1e-17` added to benches/convert.spice (`signoff sim signoff/adc.toml convert
--corner slow`, 2026-12-23, about ten simulations on the machine). As it is, the deck ran through
on the damped trapezoidal rule in 1,079 s of analysis time, worst code error 1 LSB and 2.517 mW.
With cshunt it stopped at 3.955 us on a too-small timestep and ran again with gear. cshunt moves
the stop rather than removing it, so no deck uses it.

**The convert bench goes through the deck runner.** With the extracted stage-1 core, the convert
deck at slow stopped at 3.0015 us, 1.5 ns after a clock edge, like the ramp part above (`signoff
sim signoff/adc.toml convert --corner slow`). A plain deck has no second run, so a stop on a
decision failed the function row. The convert bench is now a command (`valence/convert_bench.py`)
that runs the same deck through the deck runner and prints its two figures from the log of the run
that finished. At tt it read 1 LSB and 4.2717 mW, as the deck had on the extracted core.

## Stage timing

**Comparator kickback sampled onto the capacitors.** The first converter showed a stage-1 residue
of 0.3756 V for a 0.39 V input, 4.4 mV short of 0.38 V, with the sign of the error following the
decision. The comparators were strobed by the clock generator's ph1eb, which rises one inverter
before ph1e falls, so their kickback (about 2.3 mV at tt) reached the input while the summing
nodes were still tied to vcmi and was sampled. Each stage now strobes its comparators from a kit
inverter on its own pse, so the kick comes after the summing nodes are isolated. The settled
residue became 0.37984 V.

## Stage-1 settling at slow

**The residue slewed and rang out at slow.** The settle bench gave 0.39 LSB at slow against 0.25
LSB, with 0.008 LSB at tt. The residue trace of the slow run rose at about 20 mV/ns for 20 ns,
overshot by 63 mV and decayed with a time constant of 6.7 ns, so 2.5 mV was left at 45 ns. The
constant-gm bias gives 5.6 uA at slow against 10 uA at tt (rppd high and mobility high when cold),
which cut both the slew rate and the loop bandwidth of ota1. ota1 now has twice its first-cut
width, current and compensation capacitance everywhere, with booster references of half the
resistance, fed 20 uA from two 5 um fingers of the bias mirror. The same settle deck at slow then
gave 0.0045 LSB, and the ota bench at slow kept every margin (main 80 degrees, common mode 69,
booster 66). ota2 keeps 10 uA: the settle row binds stage 1 only, and stage 2 works at twice the
LSB size.

**Two slow tails in the stage-1 gain.** The trimmed bench read a stage-1 gain error of -0.832% at
slow against +-0.3%. Its stage-1 gain deck (valence/trimmed_bench.gain_deck with word 9 and the
planted -0.8% Cf error, extracted core) read 1.9705, 1.9809 and 1.9837 at 90, 95 and 97 ns of
each cycle at slow, so the residue was still rising when stage 2 sampled it (ph2e falls 101.2 ns
into the cycle). We ran that deck by hand with more readings and node traces, and found two tails.

The first was in the trim banks. Every trim switch passes a node near mid-rail (a Cf or Cs bottom
plate, or vcm), where the 0.5 um NMOS and 1 um PMOS gates gave about 280 kohm at slow. Behind 43 to
70 fF of extracted wiring on each far plate that is a time constant of 12 to 20 ns. The switches
are now ten times wider (5 um NMOS, 10 um PMOS in two fingers), which gives about 14 kohm. A far
plate then carries 25 fF of switch capacitance at slow and 0.55 V instead of 2.6 fF (one bit's
four switches in a small AC deck), and 48 to 77 fF of extracted wiring instead of 43 to 70 fF.
The switches drive these plates, so their capacitance moves the trim step only through wiring next
to the bridge's far node. The trimstep bench, which now runs the extracted core, reads the step
(Stage-1 MDAC layout).

The second was the PMOS-side booster of ota1. At slow the ota bench (`signoff sim signoff/adc.toml
ota --corner slow`, schematic, 2026-12-23) put its loop crossover at 11.1 MHz, against 43 MHz for
the main loop, and its loop gain is only 8.4 at DC because its pair runs below saturation. A booster that is slower than the closed main loop leaves a slow pole-zero pair in the
step response. With the wide trim switches in place, srcp and gpp were still 2.1, 1.1, 0.55 and
0.25 mV from their final values at 80, 85, 90 and 95 ns (a time constant of about 7 ns), while the
trim plates and the NMOS-side nodes were within 0.5 mV. Every width of ota1_boostp is now doubled
at the same current densities, so each booster draws 40 uA and keeps its voltages, and the
crossover moves to 19.2 MHz at slow. We stopped there because the booster margin at fast sets the
limit. It fell from 57.9 to 50.0 degrees, and the same booster with 100 fF of compensation instead
of 200 fF left 46.9 degrees at fast (the stage-1 copies of the ota bench alone, run by hand).

The gain deck at slow on the extracted core, run by hand on 2026-12-24 with the extraction before
and after the change, gives these residues. Each is the mean of two cycles, and the last column is the larger
change over the 5 ns before ph2e falls, as a share of the residue.

| Core | Input (mV) | D | 90 ns (mV) | 95 ns (mV) | 97 ns (mV) | ph2e falls (mV) | Last 5 ns (%) |
|---|---|---|---|---|---|---|---|
| Before | -150 | -1 | +97.99 | +98.59 | +98.75 | +98.97 | 0.30 |
| Before | -50 | 0 | -98.55 | -99.03 | -99.16 | -99.36 | 0.27 |
| Before | +50 | 0 | +98.50 | +99.06 | +99.21 | +99.39 | 0.25 |
| Before | +150 | +1 | -98.24 | -98.84 | -99.00 | -99.22 | 0.29 |
| After | -150 | -1 | +100.51 | +100.84 | +100.90 | +100.98 | 0.11 |
| After | -50 | 0 | -99.74 | -99.96 | -100.00 | -100.02 | 0.05 |
| After | +50 | 0 | +100.17 | +100.41 | +100.46 | +100.49 | 0.06 |
| After | +150 | +1 | -100.02 | -100.39 | -100.46 | -100.51 | 0.07 |

The gain at D = 0 went from 1.9705, 1.9809, 1.9837 and 1.9876 at 90, 95 and 97 ns and at ph2e to
1.9991, 2.0036, 2.0045 and 2.0051, so word 9 now leaves +0.23% at 97 ns where the trimmed bench
reads. The D = 0 residues change by at most 0.06% over the last 5 ns. At D = +-1 one cycle still
moves by 0.11%, with the NMOS-side booster nodes (gnp, gnn, foldp) drifting by 0.2 to 0.3 mV in
common mode over those 5 ns. The mdac1 bench reads 0.0006, 0.0024 and 0.0003 LSB at tt, slow and
fast (`signoff run signoff/mdac1.toml`, extracted, 2026-12-24), and the settle bench reads 0.0006
and 0.0039 LSB at tt and slow (`signoff sim signoff/adc.toml settle --corner X`, extracted core,
2026-12-24).

Note that the change moves the gain at a held word. On the slow process at 27 C and 1.2 V (wcs
passives), where the procedure picks its word, word 9 reads 1.9990 at 97 ns on the old extraction
and 2.0049 on the new one, so the procedure should now land about three words higher. Word 12
reads 2.0007 there and 2.0004 at slow (+0.02%), and 2.0009 at slow when ph2e falls. At tt word
18 reads 2.0008, and at fast words 22 and 27 read 1.9961 and 1.9897. These words were picked by
hand from the step of 0.0785% a word and not by the procedure, so the trimmed bench must be run
again for the row (same deck run by hand, extracted core, 2026-12-24).

The ota bench keeps every row with the new booster (`signoff sim signoff/adc.toml ota --corner X`,
schematic, 2026-12-24):

| ota1 row | tt | slow | fast |
|---|---|---|---|
| Gain (dB) | 75.9 | 74.6 | 71.1 |
| Main margin (degrees) | 79.4 | 80.4 | 79.5 |
| Common-mode margin (degrees) | 77.8 | 60.6 | 78.4 |
| Booster margin (degrees) | 55.7 | 56.7 | 50.0 |

The offset bench at tt without mismatch reads 0.146 mV (0.120 mV from stage 1), and the convert
bench at tt reads a worst error of 0 LSB with 4.95 mW (`signoff sim signoff/adc.toml offset
--corner tt --samples 0` and `convert --corner tt`, extracted core, 2026-12-24).

## Benches

**Comparator kickback moved the thresholds of the stage-level benches.** The gain run of the
trimmed bench read residues of +-0.301 V for inputs of -+50 mV at tt and fast: stage 1 decided
-1 and +1 where its thresholds at +-100 mV call for 0. Its threshold pins came through 1 kohm with
no capacitance, while the macro decouples each threshold pin with 0.2 pF on chip, and the kickback
of the strobed comparators moved them. With the macro's decoupling on four separate pins the same
deck decided 0 and gave a stage gain of 2.00247 at tt. The settle, offset and gain decks now drive
the stage-1 threshold pins as the macro does.

**The gain sweep started with an unsettled common mode.** The thresh bench's closed-loop sweep
reset each core once for 100 ns and then amplified for 1.3 us. The switched-capacitor CMFB moves
half its error per cycle, so one reset left the output common mode of mdac1 at 0.87 V, and the
1% window read 18 mV at tt. The sweep cores now run 15 cycles of 20 ns before the ramp; the
output common mode then sat at 0.53 to 0.56 V.

**The residue peaks read nothing.** The thresh bench asked for r1p to r6p at the top level,
where they are nets of the adc instance, and every peak printed 0. The measurement now reads
xadc.r1p and so on, and the post-processing fails on a failed ngspice measurement or a zero peak.

**A too-small timestep was never run again.** ngspice exits with 1 when a transient stops on a
too-small timestep, and the deck runner raised on the exit code before it looked for the message,
so the retry at reltol 1e-4 never ran (the ramp at tt stopped at 150 ns). The runner now retries
first and judges the exit code after.

**A retry judged the wrong log.** In the full run the thresh converter at slow with dth = -70 mV
stopped 54 ns in on a too-small timestep with the trapezoidal rule, and the runner ran it again at
reltol 1e-4 with gear, which went through. The bench then read the peaks from run.log, the first
run's log, and failed on its 161 failed measurements. It now judges the log that the runner
returns. Run alone after the change (`signoff sim signoff/adc.toml thresh --corner slow`), both
shifts read 0 LSB with a margin of 169.4 mV.

**The start-up bench printed 0 for a transient that stopped.** In the same run the cmstart deck at
slow stopped 20 ns into the supply ramp (trouble at vrefp, gear at reltol 1e-3) and, with no cycle
read, printed a worst error of 0. It now uses the trapezoidal rule as the convert bench does, and
a transient that stops early prints 1000. Run alone after the change it read 0.84, 9.00 and
7.90 mV at tt, slow and fast.

**The ota bench now takes its bias from the bias block.** Each copy of the amplifier in the ota
bench has its own bias generator at the bench's corner, with diode loads on the outputs that it
does not use, and the summing-node level comes from a generator of its own instead of a fixed
0.3 V (it gives 0.304 V at tt). At slow the generator gives less current than the fixed 20 uA
(gain 78.9 and 78.7 dB), and at fast about 1.7 times more (gain 69.2 and 69.3 dB, against 73.2 and
73.0 dB with the fixed current). Every ota row still holds at tt, slow and fast (`signoff sim
signoff/adc.toml ota --corner X`). A first try also gave vcm a 5 ohm source resistance, and every
loop read a crossover near 350 kHz: the copies share vcm, so each copy's injection reached the
others through it, and Tian's method needs the copies independent. vcm stays an ideal source in
this bench.

**The trim-step bench judged a copy.** The trimstep deck built its own bank from the schematic's
devices with estimated wiring and read Cf from an AC run, so it said nothing about the drawn bank
(0.144 to 0.171% in the sign-off run of 2026-12-23). It now runs the extracted mdac1 in normal
operation: clocks from clockgen through 50 ohm, the bias block, the stage-1 DAC decode held at
D = 0, stageload as the next stage's input, and the trim pins driven through 1 kohm. After the
supply ramp and four warm-up cycles it samples +80 mV at words 15, 16 and 17 and then -80 mV at
word 16, one sample a cycle. `valence/trim_step.py` takes the offset and the stage gain G from the
two word 16 samples, the gain at 15 and 17 from the others, and gives each step as a fraction of
Cf at word 16 from Cf proportional to 1 / (G - 1), for example (G15 - G16) / (G15 - 1). Each step
moves the 160 mV residue by about 120 uV, so the deck prints the residues to 0.1 uV. Warm-up is
the cost: with word 16 held, the residue still moved 64, 20, 6 and 2 uV between cycles 3 and 7
(by hand from the deck at tt, extracted), and a cycle costs about 25 CPU seconds.

| Run (tt, extracted, no mismatch) | Step 15 to 16 (%) | Step 16 to 17 (%) |
|---|---|---|
| bench, bridge 4.28 um | 0.1477 | 0.1604 |
| the same words again, cycles 10 to 12 after a -80 mV sample | 0.1389 | 0.1575 |
| bench, bridge 4.42 um | 0.1518 | 0.1660 |
| bench with three warm-up cycles, schematic (bridge 4.42 um) | 0.1630 | 0.1629 |

The bench rows come from `signoff sim signoff/adc.toml trimstep --corner tt --samples 0`
(2026-12-24, with `--schematic` for the last), the repeat from the same deck run by hand with four
more cycles. A sample takes 227 s of analysis time (8,630 timepoints for 900 ns, the machine
shared by about a dozen simulations), against an aim of 60 s. The 20 mismatch samples at tt
(`signoff sim signoff/adc.toml trimstep --corner tt`, 2026-12-24, extracted mdac1) read 0.132 to
0.163% below word 16 and 0.152 to 0.173% above it, all inside the row's 0.075 to 0.225%, and took
22 minutes of wall time with eight samples running at once on the shared machine.

**The trim-step bench at half its cost.** A sample took 205 CPU seconds in the clean-clone run of
2026-12-24, nearly 30,000 Newton iterations for 900 ns, and device evaluation took 90% of the time.
We tried one change at a time on the decks that signoff wrote for samples 1 to 3 (seeds 1 to 3, tt,
extracted mdac1, `signoff sim signoff/adc.toml trimstep --corner tt --samples 3 --out DIR`, then
each deck by hand with `ngspice -b` and signoff's `.spiceinit`, 2026-12-24). Every run kept the nine
cycles and the word sequence. The iterations are given for sample 1, because the analysis time of
one run moved by up to a quarter with the load on the machine.

| Deck | Step below word 16 (%) | Step above word 16 (%) | Iterations |
|---|---|---|---|
| as before (reltol 1e-4, gear, 0.5 ns maximum step) | 0.1388, 0.1395, 0.1463 | 0.1513, 0.1592, 0.1729 | 29,968 |
| maximum step 1 ns | 0.1386, 0.1391 | 0.1511, 0.1601 | 28,450 |
| reltol 1e-3 (taken) | 0.1375, 0.1406 | 0.1526, 0.1592 | 14,974 |
| reltol 1e-3, 1 ns | 0.1388 | 0.1471 | 13,183 |
| the same with a 1 ns print step | 0.1388 | 0.1471 | 13,177 |
| reltol 1e-3, 2 ns | 0.1395 | 0.1506 | 12,346 |
| trtol 70 at reltol 1e-4, 1 ns | 0.1388 | 0.1494 | 14,019 |
| chgtol 1e-13 at reltol 1e-4, 1 ns | 0.1388 | 0.1509 | 14,693 |
| chgtol 1e-13 at reltol 1e-3, 1 ns | 0.1404, 0.1406, 0.1489 | 0.1520, 0.1574, 0.1736 | 8,331 |
| the same with 1.5 ns | stopped at 452.5 ns, 0.1801 | stopped, 0.1738 | |
| the same with 1 ns and a plain 30 ns supply ramp | 0.1408 | 0.1516 | 8,238 |
| chgtol 5e-14 at reltol 1e-3, 1 ns | 0.1396, 0.1425, 0.1459 | 0.1494, 0.1554, 0.1711 | 8,732 |
| trapezoidal, xmu 0.4, reltol 1e-3, 1 ns | 0.1397 | 0.1517 | 8,860 |

The charge tolerance would pay most, because the step of this deck is set by the small logic and
wiring nodes, but it does not hold. At 0.1 fC the whole bench (`signoff sim signoff/adc.toml
trimstep --corner tt`, 2026-12-24, extracted) lost samples 11, 17 and 20 to too-small timesteps at
152.5 and 552.6 ns, each about 2.5 ns after the clock fell, where ph2 rises. With extra points in
the clock's waveform 1 to 3 ns after each edge they ran through, but sample 1 then read 0.1439 and
0.1473%. At 0.05 fC all 20 ran, in 8,530 to 9,204 iterations, and samples 1 to 3 and 17 read within
0.0038% of the deck as before (sample 17 0.1625 and 0.1693% against 0.1613 and 0.1706%). Sample 14,
however, read 0.1811 and 0.1337% against 0.1497 and 0.1596% at 0.1 fC and 0.1492 and 0.1625% in the
taken deck below. Its residue in cycle 6 (word 16) fell 30 uV behind the neighbouring cycles between
30 and 45 ns into the amplify phase, so the error builds up in the settling and is not in the read.
A 1 ns maximum step at reltol 1e-3 moved the step above word 16 of sample 1 by 0.0042%. We therefore
took reltol 1e-3 alone, which halves the iterations and kept samples 1 and 2 within 0.0013%. The
print step changes nothing, and the plain ramp saves 1%. We kept gear, because the trapezoidal rule
was only tried with the 1 ns step and lost offset samples to too-small timesteps (Residue amplifier
offset). The deck's `rusage totaltime` printed nothing, because ngspice has no such key, and the log
now carries the analysis time, the iterations and the accepted and rejected timepoints.

The cycles stay as they are. With word 16 held in sample 1, the residue read 159.423, 154.438,
154.155 and 154.069 mV in cycles 1 to 4. Each CMFB refresh leaves about a third of the common-mode
error (Common-mode start-up), so one warm-up cycle less would put about 25 uV, or 0.02%, onto the
step below word 16. Taking the word 16 sample at -80 mV in warm-up cycle 2 or 3 instead of cycle 8
would save a cycle. In sample 1 the read cycles then moved by 2 uV at most, but in sample 2 the
cycle after the return to +80 mV read 36 uV high and word 15 in cycle 5 read 11 uV high, so the step
below word 16 read 0.1507% against 0.1406% at the same tolerances (0.1 fC, 1 ns). A change of the
input sign disturbs the common mode like the start, and it dies away at the same rate.

The whole bench with reltol 1e-3 (`signoff sim signoff/adc.toml trimstep --corner tt`, 2026-12-24,
extracted mdac1, two samples at a time) read 0.1265 to 0.1607% below word 16 and 0.1410 to 0.1715%
above it. Samples 3 and 17 read 0.1479 and 0.1711%, and 0.1607 and 0.1715%, against 0.1463 and
0.1729%, and 0.1613 and 0.1706% from the deck as before. A sample took 14,832 to 15,164 iterations
and 130 to 190 s of analysis time with other simulations on the machine, where the deck as before
took 29,849 iterations and 268 s for sample 17 (by hand, the same day). That puts a sample near 100
CPU seconds on the machine of the clean-clone run, about twice the 50 s we aimed at.

**The ota bench found its operating point only through a transient at slow.** In the amplify phase
every switch around a CMFB's preset timer is off, so the timer and its step capacitor are left with
nothing but leakage and the 1 Tohm of rshunt. At -40 C that leakage is so small that Newton cannot
settle the node. At slow the operating point failed direct Newton, gmin stepping and source
stepping, and ngspice found it with its transient fallback, once for `op` and again for `ac`. Even
a nodeset of every node at its converged value did not converge until the timer had a DC path, so
the bias core, its start-up device and the DC servos are not the cause. In the converter the step
capacitor tops the timer up to vdd once a cycle, a switched-capacitor path of 1/(f C): 5 Mohm for
the 20 fF of cmfb1 and 2.5 Mohm for the 40 fF of cmfb2 at 10 MHz. The bench now places those
resistors from vdd to each timer, which it reaches by its flattened name (`xcmfb.timer`). The timer
only drives the preset NOR, whose other input (sampb) keeps the preset off in the amplify phase
(pre stays within 3 uV of ground), so the loops see the same circuit. Before the change the timers
sat wherever the transient left them, 0.03 to 0.25 V at slow. Every corner now converges by Newton
with ngspice's dynamic gmin stepping and no transient, and so do the five crossings (`signoff sim
sweeps/crossings.toml ota --corner X`).

The figures come from `signoff sim signoff/adc.toml ota --corner X --out DIR` on 2026-12-24,
schematic of bias, ota1, ota2, cmfb1 and cmfb2, before and after the change. The two runs agree
to within 0.001 deg.

| Figure | tt | slow | fast | Largest change |
|---|---|---|---|---|
| gain1_db, gain2_db (dB) | 75.90, 75.51 | 74.59, 73.83 | 71.10, 69.91 | 1e-5 dB |
| margin1_deg, margin2_deg | 79.42, 83.51 | 80.44, 85.05 | 79.55, 83.92 | 3e-5 deg |
| cm_margin1_deg, cm_margin2_deg | 77.76, 81.78 | 60.57, 63.56 | 78.41, 83.36 | 0.001 deg |
| booster_margin1_deg, booster_margin2_deg | 55.74, 62.83 | 56.75, 61.35 | 49.98, 60.59 | 1e-4 deg |
| ugf1_mhz, ugf2_mhz | 147.6, 121.3 | 118.0, 98.06 | 186.6, 154.8 | 1e-4 MHz |
| power1_mw, power2_mw | 1.162, 0.903 | 0.602, 0.466 | 2.153, 1.683 | 3e-7 mW |

The operating points agree as well. Dumped with `op` and `print all` from the bench's circuit,
every node apart from the timers, their step capacitors and the NOR's inner node moved by at most
0.014 mV at slow and less at tt and fast, and all 17 bias cores sit at their working point (nb at
0.371, 0.321 and 0.278 V at slow, tt and fast). The bench's time, measured around the same commands
with `/usr/bin/time` on the shared 8-core machine, is given below. The planted fault
ota1_booster_uncompensated still misses booster1_phase_margin at fast (43.3 deg), and its three
corners now take about 1.9 CPU minutes.

| Corner | Before, wall (s) | Before, CPU (s) | After, wall (s) | After, CPU (s) |
|---|---|---|---|---|
| tt | 53.9 | 53.6 | 46.4 | 46.4 |
| slow | 291.5 | 289.7 | 55.9 | 55.7 |
| fast | 42.7 | 41.6 | 38.7 | 38.7 |

Most of what is left at slow is the two operating points, each about 23 s of dynamic gmin stepping,
against 2.3 s for the AC sweep. A nodeset gets Newton through without gmin stepping only when its
values are close to the corner's own solution. With the slow values of the cascode, booster and
bias nodes of each copy (13 a copy) it converged at slow in 59 iterations, but the same nodes at
their tt values, and even every node at its tt value, needed gmin stepping again at slow. The bench
also runs at the crossings, so it keeps no nodeset. The OSDI warnings that the rppd resistors
exceed vmax come from Newton's intermediate steps, and a run started at the solution gives none.

## Output swing at fast

**Codes compress near both ends at fast.** The convert bench gave 3 LSB at fast (codes 3, 251,
12 and 243 for 1, 254, 10 and 245), against 1 LSB at tt and slow. At fast the bias current is
about 1.7 times its typical value and the devices are hot, so every saturation voltage grows: the
booster references put the fold nodes at 0.33 V (0.20 V at tt, 0.13 V at slow), and the NMOS
cascodes leave the triode edge only above about 0.42 V on each output. A closed-loop sweep of
mdac1 and mdac2 alone (the thresh bench's sweep cores, with the CMFB settled first) gave a 1% gain
window of 240 and 217 mV at fast, against 562 and 560 mV at tt and slow.

Attempt 1: booster references of 0.7 times their resistance in both amplifiers, with the NMOS
cascodes twice as wide, widened the window at fast to 436 mV in mdac1 and 338 mV in mdac2, but
the ota bench then gave 63.7 and 63.2 dB of gain at fast against 66 dB, because its ideal bias
current does not rise at fast the way the converter's does, and the sinks left saturation. It
was not taken; the function, ramp and window rows stay open at fast.

**The booster references overshot the devices they guard.** The fold nodes were held at I*R of
the constant-gm bias, 0.20 V at tt and 0.32 V at fast, while the sinks saturate near 0.13 and 0.18 V
there. I*R follows the overdrive of the bias core, and at fast it grows faster than the saturation
voltage of the sinks. The PMOS side had the same fault, with the top sources 0.38 V under the
supply at fast. We now make each reference from a replica of the guarded device, a short stack of
two devices on one gate fed 10 uA: the bottom one at the guarded device's current density (three
times it for the sinks, 0.6 times for the top sources) and a wide diode above it, so the middle
node sits where the bottom device just saturates. The top sources moved to 0.33 uA/um on their own
diode (240 um, still 80 uA), and the cascodes widened to 160 um (NMOS) and 240 um (PMOS). The
replica cascode level vrr is a copy of the fold-node reference, so the diode replicas copy at the
fold-node voltage.

The window1 bench (the stage-1 core of the thresh sweep with the bias block) then gave these 1%
windows. At tt and slow the window reaches the end of the ramp, so it reads about 560 mV at most.

| Case | Fold node (V) | Top source (V) | Window (mV) |
|---|---|---|---|
| tt | 0.126 | 1.114 | 561.2 |
| slow (ss, -40 C, 1.08 V) | 0.081 | 1.024 | 560.2 |
| fast (ff, 125 C, 1.32 V) | 0.197 | 1.196 | 522.5 |
| ff, 125 C, 1.08 V | 0.187 | 0.967 | 502.5 |
| ss, -40 C, 1.32 V | 0.089 | 1.253 | 561.2 |

Before the change the same bench gave 240 mV at fast and 274 mV at ff, 125 C, 1.08 V. The binding
case is ff, 125 C, 1.08 V, with both halves near their limits at -0.50 V (the low output 0.31 V over
a 0.19 V fold node, the high one 0.81 V under a 0.97 V top source). The reference density is a
trade: the first replica sinks at 2 uA/um and L 1u held the fold nodes at 0.14 V in the ota bench
at fast and cost 6.5 dB of gain (66.7 dB), and a PMOS replica at twice the top density left about 450 mV
at 1.08 V. The ota bench now gives 72.1, 70.2 and 69.5 dB at tt, slow and fast with 85, 86 and 84
degrees (68.1 dB and 84.7 degrees at ff, 125 C, 1.08 V, and 73.1 dB and 84.5 degrees at ss, -40 C,
1.32 V), and the settle bench at slow gives 0.026 LSB, up from 0.0045 LSB, because the wider
cascodes load the output and the fold nodes. The mdac2 window, the offset run and the converter
benches (convert, thresh, trimmed) have not been run with this change.

**The planted booster fault stopped biting.** The planted fault leaves out the 200 fF
compensation of ota1's PMOS-side boosters. After the swing repair the full run read
booster1_phase_margin at 66.7, 67.6 and 67.7 degrees at tt, slow and fast with the patch applied,
within 0.1 degree of the figures without it: the 240 um PMOS cascodes put enough gate load on the
booster outputs to hold that loop alone, and the worst booster loop is now the NMOS side. The fault
stays as it is and stands as a miss in signoff/pending.
With ota1_boostp at twice its width (Two slow tails in the stage-1 gain) the cascode gate load no
longer holds that loop alone. The stage-1 copies of the ota bench, run by hand at fast with the
patch applied on 2026-12-24, give the PMOS-side booster 43.3 degrees against 50.0 without it, so
the fault is caught at fast and its pending row is gone.

**The swing repair costs offset.** Three seeds of the offset bench at tt (`signoff sim
signoff/adc.toml offset --corner tt --samples 3`, schematic, judged at sample 3) read +4.62, -7.56
and -4.33 mV with this ota1, against -2.28, -1.88 and -0.90 mV with the ota1 before it and the same
CMFB, so the 20-sample row will read well past its +-8 mV. We think the cause is that the fold
nodes and the top sources now sit just at the edge of saturation, where the output conductance of
the sinks and top sources turns each booster's input offset into a current difference that the
input pair must cancel. Two tries point that way, at the cost of window:

| ota1 variant | Offsets of the three seeds (mV) | mdac1 window at ff, 125 C, 1.08 V (mV) |
|---|---|---|
| as merged | +4.62, -7.56, -4.33 | 503.1 |
| fold and top replicas 1.5 times denser | +4.19, -5.58, -3.41 | 415.5 |
| PMOS-side booster pair 20u/2u instead of 5u/0.5u | +2.15, -5.35, -3.78 | 483.3 |
| both | +2.49, -4.32, -3.19 | 416.1 |

Neither is taken. With ota2 repaired the same way (ota2 had the same reference fault, below), the same three seeds read +6.60,
-4.76 and -4.73 mV: the stage-1 part is unchanged (+3.31, -6.64 and -4.05 mV) and stages 2 and 3
now add their own share. Offset and swing at 1.08 V and 125 C must be designed together (larger
booster pairs and sinks, and the saturation margin that each reference leaves). The repair is
described under Residue amplifier offset (design review V4).

**The slow converter stopped 28 ns into the supply ramp.** After ota1 was doubled, the convert
run at slow stopped on a too-small timestep with the trouble at vrefp, 28 ns into the supply
ramp: the references were held at 0.75, 0.35 and 0.55 V over a macro that was not yet powered.
The deck printed a worst error of 0 from the codes it never read, which the sign-off refused
because of the failed measurements. The convert bench now ramps its references with the supplies
(the slow run then completed with a worst error of 1 LSB), and the code loops of convert and
thresh read a transient that stopped early as an error of 1000 LSB. The thresh and trimmed decks
keep held references, with which they start at every corner.

**ota2 had the same reference fault.** With ota2 doubled, its booster references were still I*R
of a 20 kohm resistor at 10 uA, and the window sweep of mdac2 gave about 218 mV at fast. We gave ota2
the references of ota1 at its own currents: the fold-node and top-source replicas are the same
two-device stacks fed 10 uA, the top sources moved to 0.33 uA/um on their own diode (180 um for
60 uA), and the PMOS cascodes widened to 180 um. With the NMOS cascodes at 120 um (0.5 uA/um, as
in ota1) the window read 473.3 mV at fast and 486 mV at ff, 125 C, 1.08 V with bcs passives. The
limit there is the low output, which leaves the NMOS cascode only about 0.1 V over a 0.2 V fold
node at the edge of the window, so the NMOS cascodes went to 180 um as well (481.5 and 488.5 mV).
That is over the +-450 mV the residues need but short of the +-500 mV asked for at those two
cases, while every other case passes:

| Case | window2 (mV) | window1 (mV) |
|---|---|---|
| tt | 560.7 | 561.2 |
| slow | 559.7 | 560.2 |
| fast | 481.5 | 523.1 |
| ff, 125 C, 1.08 V, bcs passives | 488.5 | 502.5 |
| ff, 125 C, 1.08 V, wcs passives | 528.3 | 535.9 |
| ss, -40 C, 1.32 V | 561.1 | 561.7 |
| ss, 125 C, 1.08 V | 559.0 | 559.4 |
| ff, -40 C, 1.32 V | 561.6 | 562.1 |

The gain loss is one-sided in the sweep. The slope holds to 0.1% for positive residues and falls
away only on the second half of the ramp, where the input-referred error of mdac2 grows from
1.3 mV at mid-scale to 2.5 mV at -0.56 V. mdac1 shows the same shape with a smaller loss. At ff
and -40 C both windows reach the end of the ramp, so the loss comes with the heat.

The ota bench gives 72.5, 72.4 and 66.6 dB of ota2 gain at tt, slow and fast, with 85.6, 85.8
and 85.9 degrees of main margin, 83.7, 69.9 and 85.4 degrees of common-mode margin and 74.2,
73.7 and 75.4 degrees of booster margin. At fast the gain is 0.6 dB over its row. The stage-cell
error is 0.031, 0.035 and 0.088 LSB at tt, slow and fast, and 0.088 LSB at fast and 1.08 V
(0.338 LSB before). The convert bench at fast gives a worst error of 1 LSB with 7.97 mW.
The thresh bench at fast reads no code error for either sign of dth, and its window margin is
103.3 mV at stage 2 (-154.6 mV before), with residue peaks of 390, 378, 354, 320, 260 and 327 mV.

Attempt 3: sinks at two thirds of their density (102 um each, with the mirror diode, its copies
and the refresh replica widened to match) and both replicas at 2 uA/um and L 1u, to lower the
fold nodes with the sinks' saturation voltage. The window at ff, 125 C, 1.08 V with bcs passives
fell to 481.5 mV, and the ota bench gave only 62.8 dB of ota2 gain at fast, so it was not taken.
Attempt 4: 80 uA in the output branch, as in ota1 (top sources 240 um, sinks 78 um, cascodes
240 um). The window fell to 465.1 mV at fast and 473.6 mV at ff, 125 C, 1.08 V, which we take to be
the higher saturation voltage of the low side at the larger current. It was not taken either.
Attempt 5: stronger NMOS boosters. ota1's booster (20 uA) gave 490.1 mV at fast, and one at 30 uA
gave 503.4 mV at fast and 495.1 mV at ff, 125 C, 1.08 V, but the ota bench then read 65.9 dB of
ota2 gain at fast against 66 dB, with 64.4 degrees of booster margin. It was not taken. The
booster strength is the lever that moved the window most, so the next try is a booster with more
gain at the same main-loop gain.

## Residue amplifier offset

The converter's offset comes from the two residue amplifiers alone. With the mismatch of every
device in ota1 and ota2 switched off (`mm_ok=0` on each instance), the offset bench read a sigma
of 0.034 mV over the same 20 samples, against 3.68 mV with it. An amplifier's own input-referred
offset reaches the converter input multiplied by about 1.44 for stage 1, because the summing-node
capacitance lowers the feedback factor, and stages 2 and 3 add theirs at a half and a quarter.

**How the offset splits by device.** `make offsets` runs `python3 -m valence.offset_contrib` on
each amplifier at tt. It closes the amplifier in the DC loop of the ota bench, shifts the gate of
one device at a time by 1 mV, and multiplies each slope by that device's sigma from the kit's
mismatch constants (threshold, current factor, width and length). A 200-sample mismatch run of the
same loop read 2.21 mV for the old ota1 where the sum predicts 2.42 mV, so the table reads about
10% high but ranks the devices correctly. The groups before and after the change, from the
schematic:

| Group | ota1 before (mV) | ota1 after (mV) | ota2 before (mV) | ota2 after (mV) |
|---|---|---|---|---|
| Input pair | 0.81 | 0.59 | 0.89 | 0.73 |
| Fixed sinks | 0.88 | 0.35 | 0.98 | 0.44 |
| cmfb sinks | 0.89 | 0.64 | 1.02 | 0.82 |
| Top sources | 0.30 | 0.23 | 0.32 | 0.27 |
| NMOS-side booster pairs (XMa, XMb) | 0.23 | 0.16 | 0.26 | 0.21 |
| NMOS-side booster mirrors (XMna to XMcb) | 0.67 | 0.25 | 0.76 | 0.31 |
| PMOS-side booster pairs (XMa, XMb) | 1.29 | 0.19 | 1.27 | 0.21 |
| PMOS-side booster diodes and their copies (XPa to XPbo) | 0.72 | 0.23 | 0.71 | 0.25 |
| PMOS-side booster output mirrors (XNa, XNb) | 0.94 | 0.35 | 0.93 | 0.39 |
| Everything else | 0.02 | 0.01 | 0.02 | 0.01 |
| Whole amplifier | 2.42 | 1.11 | 2.55 | 1.37 |

Two mechanisms make the boosters matter. The booster references hold the fold nodes and the top
sources at the edge of saturation, so a booster's input offset moves its node and the sink or top
source turns that into a current (gm/gds of the top sources is about 4 at tt). And the PMOS-side
booster cannot give its NMOS pair headroom: its gates sit within 0.1 V of vdd and its drains one
diode below, so the pair runs below saturation at every corner and its diode loads and mirrors
weigh as much as the pair. We therefore gave every booster device more area at the same current
density, so that the voltages and the window stay where they were. The sinks are in weak
inversion with gm/ID near 18, so a sink shifts the output current almost as much as an input
device. Their fixed half moved to L 2u with the whole vbn mirror, which keeps their saturation
voltage at 0.13 V (table). Their cmfb half stays at L 1u, because its gate capacitance against the
sense capacitors sets the common-mode error that the power-up preset leaves. The input pairs
are wider, which lowers every other device's share by a quarter and adds about 140 fF to each
summing node of stage 1.

**Attempts.** Each row below is a 20-sample run of `signoff sim signoff/adc.toml offset --corner
tt` on the schematic with the amplifiers named. Runs marked 19 lost one sample to a too-small
timestep (below).

| Amplifiers | Samples | Mean (mV) | Sigma (mV) | Mean -+ 3 sigma (mV) |
|---|---|---|---|---|
| before the change | 20 | +0.41 | 3.68 | -10.63 to +11.44 |
| mismatch off in both amplifiers | 20 | +0.005 | 0.034 | -0.10 to +0.11 |
| booster pairs 10u/2u, booster diodes doubled, booster mirrors L 2u, input pairs four times wider | 19 | -0.01 | 2.83 | -8.51 to +8.49 |
| larger booster devices, L 2u sink mirror with a quarter of the sink current on cmfb, input pairs as before | 19 | +0.24 | 2.21 | -6.40 to +6.87 |
| the same with input pairs 1.5 times wider | 19 | +0.40 | 2.01 | -5.63 to +6.43 |
| as taken, on gear | 20 | +0.33 | 2.05 | -5.83 to +6.49 |

The four times wider input pair is a poor trade. The stage-1 part of the offset fell from 3.19 to
2.37 mV while the amplifier's own offset fell from 2.21 to 1.12 mV, because the pair's
capacitance raised the factor from 1.44 to about 2.1. Twice the width is about the best point for
ota1. For ota2, 1.5 times gives nearly all of the gain.

The split with a quarter of the sink current on cmfb gave the lowest figure, but the mdac1 window
at slow fell to 221 mV and the mdac2 window to 323 mV. The window sweep at slow showed both outputs
near 0.9 V when the ramp began, because the amplifiers had not finished starting up in the 15
reset cycles. A third on cmfb failed the same way, and so did half on cmfb once the larger booster
devices were added. The cause is vbn: the L 2u mirror carries over four times the gate area, and
from 20 uA it came up about 40 ns later than before. vbn now takes 100 uA from XMbiasn, with the
reference diode and its cascode widened to match, and the windows at slow are back at 560 mV.

**The offset bench stopped single samples.** With the trapezoidal rule three of the runs above
each lost one sample to a too-small timestep at vrefp, twice about 20 ns into the supply ramp and
once at a clock edge at 453 ns with xmu 0.4. The bench now runs gear at reltol 1e-3 and ramps the
references, vcm and the input with the supplies, as the convert bench does. Gear ran the sample
that stopped at 453 ns through in 1.3 times the time.

**What the change costs.** The figures below are from `signoff sim` on the schematic with the
amplifiers as taken (ota bench at tt, slow and fast, window bench of sweeps/crossings.toml, settle
and stagecell at slow, convert at tt).

| Figure | Before | After |
|---|---|---|
| ota1 gain, tt, slow, fast (dB) | 72.0, 72.3, 66.9 | 75.9, 74.6, 71.1 |
| ota2 gain, tt, slow, fast (dB) | 72.5, 72.4, 66.6 | 75.5, 73.8, 69.9 |
| ota1 and ota2 phase margin, least of three corners (deg) | 85.1, 85.5 | 81.0, 83.5 |
| cmfb1 and cmfb2 phase margin, least of three corners (deg) | 65.2, 64.2 | 63.9, 63.6 |
| booster1 and booster2 phase margin, least of three corners (deg) | 66.7, 71.1 | 55.7, 60.6 |
| mdac1 1% window, tt, slow, fast, ff/125 C/1.08 V (mV) | 561.0, 559.9, 485.6, 491.3 | 561.5, 560.5, 481.5, 493.0 |
| mdac2 1% window, tt, slow, fast, ff/125 C/1.08 V (mV) | 560.4, 559.3, 448.6, 475.0 | 560.7, 559.5, 440.2, 470.7 |
| settle error at slow (LSB) | 0.0068 | 0.045 |
| stage-cell error at slow (LSB) | 0.154 | 0.035 |
| power at tt, convert bench (mW) | 4.26 | 4.80 |
| ota1 and ota2 copy in the ota bench at tt (mW) | | 1.02, 0.90 |

The figures before are from the full run in the README, except the windows, which are from the
same window bench run on the amplifiers before the change.

The booster margins are lower, because the larger booster devices put their mirror poles closer
to the crossover, and they stay above 45 degrees. The planted booster fault is still not caught
(55.7, 56.6 and 57.9 degrees at tt, slow and fast with its patch, the same as without), because the
worst loop is the NMOS side (it is caught again since the booster change under Two slow tails in
the stage-1 gain). The mdac2 window at fast lost 8 mV, which stands in signoff/pending
with the other crossings. The thresh bench at fast (`signoff sim signoff/adc.toml thresh --corner
fast`) reads no code error for either dth and a window margin of 61.6 mV, against 70.5 mV in the
full run, and the convert bench at tt reads a worst error of 0 LSB. The stage-cell error at tt
and fast is 0.027 and 0.080 LSB.

**The top-source current at fast (attempt, not taken).** The L 2u copies of vbn give the top
sources 132 uA at fast where the L 1u copies gave 148 uA, because a weakly inverted L 2u device
gains less from its high drain voltage. The sinks then need less current from cmfb, so at balance
cmfb sits 10.6 mV (ota1) and 8.6 mV (ota2) under vbcm, and the output common mode sits as much
under vcm (DC loop of the ota bench at fast). The low output leaves the window earlier, which is
most of the 8 mV lost in mdac2. With the top and replica copies at 18.5u instead of 16.5u the top
sources carry 151 uA at fast (92 uA at tt and 52 uA at slow). The windows at fast then read 495.8
and 454.5 mV, at ff, 125 C, 1.08 V 493.4 and 475.1 mV, and cm_start at slow 10.93 mV. But every
fold current grows with it, and the offset run read -6.41 to +7.06 mV (mean 0.32 mV, sigma
2.25 mV), settle at slow 0.103 LSB, and the convert bench at tt stopped on a too-small timestep at
3.85 us. It was not taken. A width between the two would split the difference.

**The common-mode start-up is slower (open).** The cmstart bench at slow (`signoff sim
signoff/adc.toml cmstart --corner slow`) read 10.63 mV on the amplifiers before the change,
already over its 10 mV, and reads 14.6 mV on the amplifiers as taken, with stages 1, 3 and 5 about
12 to 15 mV off at the first judged sample. Variants moved it without a clear trend: 29.8 mV with
60 uA on vbn, 16.2 mV with the old booster sizes, 12.0 mV with the old L 1u mirror and 21.9 mV with
the old input pairs. At tt and fast it reads 5.56 and 5.48 mV. We have not found what sets it
at slow, and the row stands in signoff/pending.

## Residues at slow

**The residue peaks grow from stage to stage at slow.** In the thresh runs at slow the residue
peaks were 390, 408, 425, 458, 531 and 662 mV for stages 1 to 6 (dth = -70 mV), against 390, 380,
358, 313, 252 and 105 mV at tt, and two codes were 2 LSB off. A residue that grows means that a
stage subtracts less than its reference step or amplifies by more than 2. The cause was ota2
slewing through the amplify phase at its first cut, as the next section shows on the stage-cell
bench.

## Stage 2 to 6 settling at slow

**ota2 slewed through the amplify phase at slow.** With ota2 at its first cut (10 uA of ibias,
about 5.6 uA at slow) the stage-2 residue of the slow converter slewed at about 25 mV/ns for the
whole amplify phase and ended past its target, and stage 3 did the same. On the stage-cell bench
at slow the first cut left 15.1 mV of error on a -0.4 V residue (-0.4151 V), with a gain of 2.038
and a DAC step of 0.408 V, which is 1.21 LSB at the converter input. ota2 now has twice its
first-cut width, current and compensation capacitance everywhere, as ota1 does, but ibias stays
at 10 uA, so the bias block is unchanged and the mirrors copy it at twice the ratio. The booster
references are 20 kohm at 10 uA, so the fold nodes sit where they did (0.2 V at tt, near 0.33 V at
fast). On the same bench the error is now 0.028, 0.023 and 0.125 LSB at tt, slow and fast, and the
ota bench keeps 75.0 dB of gain and 82, 69 and 64 degrees of main, common-mode and booster margin
at slow. At fast the error is the compressed swing described under Output swing at fast
(residues about 1.5 mV short at +-0.4 V), not settling, and the first cut gave 0.132 LSB there.
Each copy takes 0.58 mW at tt on the ota bench, against 0.30 mW before. The convert bench then
gave a worst error of 0 LSB at tt and slow and 1 LSB at fast, with 3.96 mW at tt (7.42 mW at
fast, where the bias gives about 1.7 times its current).

**The stage cell misses its row at fast and 1.08 V.** At the crossing of the fast corner with the
low supply the stage-cell bench gives 0.338 LSB (0.353 with the first cut), with residues 4 mV
short at +-0.4 V and a gain of 1.981. This is the swing limit described under Output swing at fast,
and the settling at slow does not change it. Attempt 2: booster references of 16 kohm (0.8 times)
in ota2 alone gave 0.208 LSB at that crossing and 0.028, 0.029 and 0.076 LSB at tt, slow and fast,
and the convert bench kept 0 LSB at tt and 1 LSB at fast. The ota bench then gave 67.8 dB of gain
at fast and only 66.3 dB at fast and 1.08 V, because its fixed 10 uA does not rise at fast and the
sinks come near triode. It was not taken, so the crossing stays open until the ota bench is biased
from the bias block.

**The stage-cell decisions cannot be set one comparator at a time.** The two comparators of a
stage share the threshold pins with opposite signs, so a threshold of -0.4 V on one is +0.4 V on
the other, and both cannot be pushed below every input. The stage-cell bench therefore forces 0
with thresholds of +-0.8 V (pins at 0.95 and 0.15 V), and +1 or -1 with both pins at 0.55 V and
inputs of one sign only, at least 0.1 V from the shared zero threshold.

## Where the trim lands

The trim procedure picks its word from the code gaps at the two stage-1 decision points. `make
trimwords` runs the stage-1 gain deck of the trimmed bench at words 14 to 22, at 27 C and 1.2 V on
the tt process with the bench's planted +0.5% Cs error (schematic, with the ota1 of Output swing
at fast). The gain error falls by 0.0785% a word:

| Word | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 |
|---|---|---|---|---|---|---|---|---|---|
| Gain error (%) | +0.347 | +0.268 | +0.189 | +0.110 | +0.031 | -0.047 | -0.125 | -0.203 | -0.281 |

The best word is 18. The last full sign-off run, with the earlier ota1, chose word 17 and read
+0.134% there. A code gap holds more than the stage-1 gain: the back end (stages 2 to 6 and the
flash) converts the residue with its own gain, so an error in that gain moves the code on both
sides of a decision point and adds to the gap that the procedure reads. The procedure therefore
lands where the gap, not the stage-1 gain alone, is smallest, about one word away here. Both
words leave the gain well within +-0.3%.

stage subtracts less than its reference step or amplifies by more than 2. The cause has not been
found yet: neither the reference and vcm switches of stages 2 to 6 nor the slewing of ota2, which
still runs at 10 uA and so at 5.6 uA at slow, has been simulated on its own.

**The gain deck reads what stage 2 holds.** The stage-1 gain deck read the residue at 97 ns of each
cycle for inputs of +-50 mV. At slow the residue is still rising there, so any instant other than
stage 2's own hides or invents error. The deck (`benches/stage1_gain.spice`) now reads the residue
where ph2e falls, at pairs of inputs at D = -1, 0 and +1, and takes the slope farthest from 2 as
the stage gain (design, Error model). It also reads the residue 5 ns earlier, and `tail_pct` is the
largest difference in percent of the residue. We ran the deck by hand on the extracted core with
the bench's planted ratio error of each corner, at the word the trimmed bench last chose there
(ngspice with signoff's `.spiceinit`, 2026-12-24; the tt header from `signoff sim signoff/adc.toml
model --corner tt`, the slow one written as signoff writes it for ss, wcs passives, -40 C and 1.08 V):

| Corner, word | Slope at D = -1, 0, +1 | stage_gain | gain_error_pct | tail_pct | CPU s |
|---|---|---|---|---|---|
| tt, 18 | 1.99975, 1.99975, 1.99970 | 1.99970 | -0.015 | 0.029 | 379 |
| slow, 9 | 1.99631, 1.98776, 1.99309 | 1.98776 | -0.612 | 0.391 | 447 |

At slow the worst pair is the one at D = 0, against -0.832% read at 97 ns with +-50 mV, and the
largest tail is on the residue of +0.1 V at D = -1 (0.39 mV in the last 5 ns). The design must hold
the tail within 0.1%, and it does not yet at slow (gain_trimmed in signoff/pending).

**Two warm-up samples are not enough for stage 1 at slow.** With the CMFB preset we tried two
warm-up samples instead of four in the stage and gain decks. At tt the stage cell's curve did not
move by more than 0.01 mV, stage 1's by 0.2 mV, and the gain deck's D = -1 slope at word 18 read
2.00030 against 1.99975. At slow the gain deck's first judged sample
(-0.35 V in, D = -1) read -0.2956 V after two warm-up samples and -0.2999 V after four, still
moving by 1.9 mV in its last 5 ns, so the D = -1 slope read 1.9744 instead of 1.9963 and the gain
error -1.283% instead of -0.612% (same deck and word, by hand as above, 380 and 447 CPU s). The
stage and gain decks keep four warm-up samples.

**The ramp at tt reads a tenth of an LSB of offset as a whole LSB.** In the clean-clone run of
2026-12-24 the trimmed bench at tt read 1.270 LSB on the 64-sample ramp (word 18, extracted core
with the redrawn trim banks), against 0.921 LSB in the run of 2026-12-23, and the model of the same
corner read exactly the same codes. The codes are one high at samples 16 to 20 and one low at
samples 30, 31, 39 to 47 and 61 to 63, and the last code is 251 where an ideal quantizer gives 252.
The first and last samples of the ramp fall at 3.949 and 252.012 LSB, within 0.05 LSB of a code
edge, so a small offset moves an end code, and the endpoint line then tilts by one code over the
ramp. We replayed the model from that run's block logs (no new simulation) with only stage 1's
output-referred offset changed: -0.90, -0.66 and -0.40 mV give 1.270, 1.270 and 1.333 LSB, -0.20 to
+0.40 mV give 0.921 LSB, and +0.66 mV gives 1.333 LSB. The run's gain deck put that offset at
-0.66 mV, against +0.09 mV before the banks were redrawn, and its DAC step at 0.4009 V. The
redrawn core is not wired alike on both sides (sa 88.7 against sb 84.3 fF, cfa 126.9 against
cfb 148.0 fF of extracted capacitance), which is the first suspect. The row stays in
signoff/pending (ramp_inl) until the offset is found. At fast the same run read 0.921 LSB, and at
slow `signoff sim signoff/adc.toml trimmed --corner slow` read 1.079 LSB at word 11 (the run's
own slow corner stopped on the cell window, fixed since).

## Common-mode start-up

**The output common mode took eight cycles to settle.** The switched-capacitor CMFB powers up
with its sense capacitors empty, and with refresh capacitors equal to the sense capacitors each
refresh removed only half of the error. The cmstart bench at tt read stage 1 at 1.089, 0.841,
0.709, 0.638 and 0.601 V at the end of its amplify phase in cycles 1 to 5, against 0.568 V in cycle
8, so the first judged sample was 32.9 mV off. Two changes went in. A power-up preset in each CMFB
ties cmfb to vbcm and both outputs to vcm in every sample phase until a small switched-capacitor
timer, clocked by the phases themselves, has counted two cycles (in cmfb2 now three amplify phases,
see below). The refresh capacitors are now
100 fF, twice the sense capacitors, so a refresh leaves a third of the error, and their switches
are twice as wide so that the injected charge per farad stays the same.

**The preset leaves the amplifier's own offset, multiplied.** The cmfb node carries the gates of
the cmfb sinks, roughly 2 pF in ota1, beside 100 fF of sense capacitance. The preset charges those
gates to vbcm, but the amplifier balances a little away from it, and when the loop later moves
cmfb to its balance point the outputs move by that offset times about the ratio of the two
capacitances. At fast the balance point is 14 mV below vbcm (0.208 against 0.222 V), and stage 1
left the preset 120 mV low. With 50 fF refresh capacitors the first judged sample at fast was
still 13.7 mV off (stage 6) with the preset over three cycles, and 17.1 mV with two. We ended
the preset after two cycles and relied on the faster refreshes for the rest.

**The preset switches on the outputs were too narrow at slow.** With the outputs tied to vcm
through 4 um NMOS and 8 um PMOS, stages 2 to 6 were still about 14 mV above their settled level
after the first refresh at slow, and the error travelled down the pipeline, so stage 6 was still
14.8 mV off at the first judged sample. We put it down to the amplifier's common-mode current
through those switches while the preset holds the outputs. Three times the width (12 um and
24 um in 6 um fingers) brought it to 6.2 mV.

**Warm-up after the repair.** The cmstart bench now gives 1.4 mV at tt, 6.2 mV at slow and
5.8 mV at fast at the first judged sample (stage 6 each time), against 10 mV. One cycle earlier,
after three warm-up cycles, stage 6 is 5.0 mV off at tt, but stage 4 is 12.4 mV off at slow and
stage 6 is 18.0 mV off at fast, so the converter benches keep their four warm-up cycles. The
settled common mode itself lies between 0.546 and 0.577 V over stages and corners, against 0.55 V
for vcm. That offset is not judged by the bench and is still open.

**More refresh capacitance during start-up pushed the common mode away.** We also tried 200 fF of
extra refresh capacitance a side, switched in for the first three amplify phases, in place of the
preset. The common mode went to 0.61 V at tt and 0.80 V at fast during those phases, and the first
judged sample was 15 and 60 mV off. We did not find the cause. The extra capacitance raises the
common-mode loop's feedback factor about two and a half times in those phases, so a loss of its
margin is the likely one.

**The odd stages left the preset before ota2 had settled.** The row read 10.63 mV at slow (`signoff
sim signoff/adc.toml cmstart --corner slow`, schematic), up from 6.20 mV before the swing repair of
ota2. Stages 3 and 5 bound it. Stage 5 read 0.6080, 0.5748, 0.5574, 0.5509, 0.5475 and 0.5468 V in
cycles 3 to 8, while the even stages stayed within 1.5 mV. The same deck with the nodes of ota2 and
cmfb2 saved (schematic, slow) shows the cause. The swing repair hangs the top sources on their own
diode (vtop), fed 10 uA from the vbn mirror, and that node waits for vbn and then slews down a gate
of several hundred microns. At slow it reads 1.011 V at 100 ns, 0.734 V at 150 ns and 0.620 V at 200
ns, and settles at 0.609 V near 230 ns. Until then the top sources carry too little current, the
PMOS boosters rail (gpp of stage 5 at 1.07 V against 0.567 V settled) and the cmfb sinks balance far
below vbcm, which comes from ibias and is ready by about 130 ns.

The timing of the preset decides which stages see this. Each timer counts the amplify phases of its
own stage, and its step capacitor was first charged in a sample phase. The odd stages sample first,
during the supply ramp, so their first amplify phase (50 to 100 ns) counted and their preset ended
at 150 ns. The even stages amplify first, during the ramp, before any sample phase has charged the
step capacitor, so that phase did not count (their timer read 0.037 V after it, against 0.438 V in
the odd stages after theirs) and their preset ended at 200 ns. The odd stages therefore amplified on
their own from 150 ns with vtop still 0.12 V high. In that phase stage 5's cmfb fell to 0.266 V
against 0.343 V for vbcm and its outputs to 0.31 V. The charge that this moved between the cmfb
gates and the sense and refresh capacitors put the common mode 61 mV high in cycle 3, and each
refresh leaves about 0.4 of it. The even stages first amplify on their own at 200 ns, when vtop is
within 11 mV of its final level.

**A vbcm replica that follows vtop (attempt, not taken).** We first gave the refresh level the same
bias path as the sinks' balance point. It was a quarter-scale copy of one fold node, with half the
tail current from ibias, the top-source current from vtop and the fixed-sink current from vbn, into
the cascoded diode of the cmfb sinks. vbcm then followed vtop (0.296 V at 150 ns, 0.335 V at 200
ns), but in the first free amplify phase the sinks still balanced near 0.22 V, because the boosters
and fold nodes were far from their operating points as well. The row read 29.1 mV at slow, and the
settled common mode of stage 5 fell by 13 mV (0.534 V), because the copies work at a much larger
drain voltage than the top sources at the edge of saturation. Only the vbcm replica lines of ota2
were changed in this attempt.

**The preset now ends after ota2 has settled, for both stage types.** The step capacitor of the
cmfb2 timer now returns to vdd instead of vss, so it is full from power-up and the first amplify
phase counts even when it falls in the supply ramp. The timer passes the NOR threshold after the
third count instead of the second. A 40 fF step and a 130 fF hold capacitor give 0.24, 0.43 and 0.56
of vdd after the first three amplify phases. A DC sweep of sg13g2_nor2_1 put its threshold at 0.47
to 0.52 of vdd over tt, the slow and fast corners, sf, fs, ss at 125 C and ff at -40 C. The even
stages keep their preset to 200 ns, and the odd stages now keep theirs to 250 ns, so every stage
first amplifies on its own at 200 ns or later, and both types get two refreshes before the first
judged sample. With 20 and 66 fF the timer rose by 0.057 of vdd during the ramp at fast, through the
switch junctions and the NOR input, and the odd stages' last preset phase drove the switches with
only 0.70 of vdd. Doubling both capacitors halved that rise. The smallest margin is still that phase
at fast, where the timer reads 0.448 of vdd and the preset switches get 0.81 of vdd. Counting three
amplify phases with the step capacitor still on vss read 7.47 mV at slow as well, but it holds the
even stages' preset to 300 ns and leaves them one refresh before the first judged sample, so it was
not taken.

The cmstart bench now gives these distances at the first judged sample (`signoff sim
signoff/adc.toml cmstart --corner tt`, `--corner slow` and `--corner fast`, schematic):

| Corner | Before (mV) | After (mV) | Binding stage after | Stages 2 to 6 after (mV) |
|---|---|---|---|---|
| tt | 1.70 | 1.77 | 6 | 0.61 to 1.77 |
| slow | 10.63 | 7.41 | 1 | 0.25 to 4.57 |
| fast | 3.85 | 4.01 | 6 | 0.62 to 4.01 |

Stage 5 at slow now reads 0.5502, 0.5539, 0.5500, 0.5478, 0.5468 and 0.5455 V in cycles 3 to 8.
Stage 1, on cmfb1, binds at slow with 7.41 mV (6.44 mV before). Its cycle-5 value is the same as
before and its cycle-8 value 1.1 mV lower. From cycle 5 on, stages 1, 3 and 5 still fall by 1 to 2
mV a cycle at slow and the even stages rise by up to 1.3 mV. This slower drift does not come from
the bias, because vcmi, ib1, ib5, vtop and the cmfb and vbcm nodes of stages 1 and 5 hold within 0.2
mV over the same cycles (the same deck with those nodes saved, schematic). We have not traced it
yet. After three warm-up cycles the worst stage would be 5.10, 16.10 and 3.63 mV off at tt, slow and
fast (stages 6, 1 and 6), so the converter benches keep four.

The timer sits outside the amplify-phase loops, so the other benches read as before. The ota bench
gives 72.4 and 66.6 dB of ota2 gain at slow and fast, with 87.1 and 85.8 degrees of main margin,
64.2 and 84.8 degrees of common-mode margin (cmfb2_phase_margin) and 71.1 and 73.9 degrees of
booster margin (`signoff sim signoff/adc.toml ota --corner slow` and `--corner fast`, schematic, the
same at slow as before the change). The stage-cell bench reads 0.154 LSB at slow, as before
(`signoff sim signoff/adc.toml stagecell --corner slow`, schematic), and the convert bench at tt
reads no code error with 4.257 mW (`signoff sim signoff/adc.toml convert --corner tt`, schematic).

**The offset resize undid the start-up margin.** With the amplifiers sized for offset (Residue
amplifier offset) the cmstart bench reads 8.4, 29.9 and 12.6 mV at tt, slow and fast (`signoff sim
signoff/adc.toml cmstart --corner X`, schematic), against 1.77, 7.41 and 4.01 mV with the
amplifiers before the resize, and 5.56, 14.6 and 5.48 mV with the resize on the two-phase timer. At
slow stage 1 leaves the preset of cmfb1, which still ends after two amplify phases, at 0.829 V in
cycle 3 and is 29.9 mV off in cycle 5, and stages 4 and 6 on cmfb2 drift by 10 to 14 mV from cycle
5 to cycle 8 instead of decaying by a fixed ratio a cycle. We have not traced either. The three-phase
timer of cmfb2 would move into cmfb1 as two device-table edits of the drawn core, but it cannot
cure the drift of stages 4 and 6, so the row stays open in signoff/pending.

**The three-phase timer in cmfb1 (attempt, not taken).** We moved the timer of cmfb2 into cmfb1
(a 40 fF step capacitor returning to vdd and a 130 fF hold capacitor, so the preset ends after the
third amplify phase) and changed the two capacitors of the drawn core to match. DRC and LVS still
passed (`signoff run signoff/mdac1.toml --only drc,lvs`), but the cmstart bench at slow read 34.0 mV
against 29.9 mV before (`signoff sim signoff/adc.toml cmstart --corner slow`, extracted stage-1
core). Stage 1 read 0.392 and 0.278 V at the end of its first two amplify phases, under the preset,
then 0.835, 0.644, 0.583, 0.560 and 0.552 V in cycles 3 to 7. The jump at the end of the preset is
the one described above. While the preset holds cmfb at vbcm, the amplifier would balance at
another cmfb level, and when the loop takes over, the charge that moves the cmfb gates (roughly 2 pF
in ota1) must come through the 150 fF of sense and refresh capacitance that the amplify phase
connects, so the outputs move by about fourteen times the distance between the two levels. A later preset does not shrink the jump, and it
leaves one refresh fewer before the first judged sample. The cure has to make the preset level the
amplifier's own balance point, or make the ratio of gate to sense capacitance smaller, and neither
is built yet.

**The timer only starts from zero.** The timer capacitor is empty when the supply comes up from
zero. After a short supply dip it may keep part of its charge, so the preset is shorter or missing,
and the CMFB then settles at a third of its error per cycle from wherever it starts.

## Stage-1 MDAC layout

**Trim unit under the MIM area rule.** The trim units were drawn at 1.14 um, the kit's least MIM
width, but a 1.14 um square has 1.2996 um² and the kit's DRC deck asks for at least 1.30 um² per MIM
(MIM.f). The unit is now 1.15 um square (2.17 fF instead of 2.13 fF) in the schematic and the layout,
which moves the trim step by under 2%. The Cs bank takes the same unit, so word 16 still balances Cs
and Cf.

**Bootstraps starved by their own wiring.** The first drawn core settled to 11 LSB at tt (mdac1
bench, extracted). The flip switch of side a still held 100 mV across it 25 ns into the amplify
phase, because its boosted gate had 270 fF of wiring against the 300 fF boost capacitor, so the
gate rose far less than vdd above the input. All nets then met their Metal4 spines at the far left
of the block, so every track ran 200 to 400 um, and the tracks of one channel came in name order,
so the straps of a 40 um switch ran across the whole channel. The spines now stand near the middle
of each net's pins, the tracks with the most straps lie next to their devices, the track pitch went
from 0.6 to 0.9 um, and the reset switches moved under ota1. The bootstrap gate nodes fell to 56 to
74 fF, the summing nodes from 264 to under 100 fF, and the error to 0.017 LSB at tt.

**Trim plates wired across the block.** The first cut placed the trim switches in the bottom rows,
so the far plates of every trim group ran about 600 um up to their units in the capacitor array
and carried 80 to 117 fF. Behind the 0.5 um NMOS and 1 um PMOS trim switches, which barely conduct
near vcm at slow, these plates settled slowly, and the mdac1 bench read 0.119 LSB at slow
(`signoff run signoff/mdac1.toml`, extracted). With the trim rows right under the array the same
bench read 0.034 LSB at slow (`signoff sim signoff/mdac1.toml mdac1 --corner slow`, extracted).

**A clock beside a summing node.** The track and spine rules took every net outside the signal
list as a quiet neighbour, clocks included. The ps spine ran beside the sb spine and coupled
0.97 fF into sb, and the falling ps edge, which comes after the summing nodes are isolated, left
-1.15 mV of offset at stage 1 with no mismatch (`signoff sim signoff/adc.toml offset --corner tt
--samples 0`, extracted, against 0.0001 mV on the schematic). Taking the couplings between the
summing nodes and the clock nets out of the extracted netlist moved it to +0.31 mV, while taking
out those to ota1's nets left it at -1.23 mV. Only supplies, references, biases and the trim word
count as quiet now, a switching net never lies beside a signal net, and the same run reads
+0.09 mV.

**The slow tail that remained.** After that change the mdac1 bench reads 0.105 LSB at slow
again, against 0.011 LSB on the schematic. Node traces of the mdac1 deck at slow show side b alone
still moving after 45 ns (sb 0.17 mV and outn 0.5 mV from their final values) with a time constant
of 15 to 20 ns, while ota1's booster outputs and the trim plates have settled. The sb spine now
runs beside the vbcm spine over 159 um (8.8 fF), but taking that coupling out of the extraction
only brought the error to 0.092 LSB. Keeping every net but vss, vdd and vcm away from the summing
nodes gave 0.108 LSB, and the booster compensation capacitors beside ota1 (now in the layout) made
no difference either. The row held with more than twice its margin.
The tail came from the trim switches and from the PMOS-side booster of ota1 (Two slow tails in the
stage-1 gain, under Stage-1 settling at slow). With both changed, the same bench reads 0.0024 LSB
at slow (`signoff run signoff/mdac1.toml`, extracted, 2026-12-24).

**Wire estimates of the undrawn bootstraps.** The drawn core's LVS takes no ideal capacitor, so the
bootstrap cell lost its 11 fF of estimated wiring. Its gate, top and bottom plate are now ports,
and spice/stage.spice wraps it as bootstrap_wired with the estimates on those nets, for stages 2 to
6, stageload and the stage-2 switches of the window bench. A first version kept the devices in an
inner subcircuit, which the converter benches could not find. They simulate mdac1's extraction,
which holds no bootstrap, so signoff supplied no bootstrap file and with it no inner subcircuit.

**Trim bridge far node across the cap rows.** Each trim bank was a line of its 31 units and two
dummies at 5.05 um pitch behind its bridge, and the far node (tfa, tsa, tsb, tfb) ran as a Metal3
track under the whole line, about 170 um, with a TopVia1 stack and a Metal4 strap at every unit.
Magic gave it 49 fF of wiring (30 fF of it to vss) beside 97 fF of bridge and units, and the track
also ran past the bit 4 and bit 3 plates (7.6 and 4.0 fF), so the bits were no longer binary. From
the extracted capacitances alone, word 15 to 16 moved Cf by -0.03 to 0.00% and word 16 to 17 by
0.14 to 0.17% (`signoff extract signoff/mdac1.toml mdac1`, 2026-12-23), and the design review read
0.106% a step from the code gaps at words 8 and 24. We now take the far node on the bridge's top
plate, and the units' top plates and the bridge's top plate form one TopMetal1 strip, so the far
node has no track, via or spine at all. The units stand at 2.95 um pitch (0.6 um of Metal5
between plates), which makes a bank 99 um long. The far node now carries 14.9 fF, 7.3 fF of it to
vss and the rest to the units' own bottom plates in proportion to their count.

**Bridge size for 0.15%.** With the far node short the 30 fF bridge gave too large a step, so
the bridge is now 4.28 um square (28.2 fF). The table gives the step of each side from the
extracted capacitances (the charge that each bit moves into the summing node, bits held ideally
at their plate or at vcm), with `make layout` and `signoff extract signoff/mdac1.toml mdac1` at
each size (2026-12-24). The trimstep bench ran at 4.28 and 4.42 um, and its figures stand under
Benches (The trim-step bench judged a copy).

| Bridge (um) | Bridge (fF) | Step 15 to 16 (%) | Step 16 to 17 (%) |
|---|---|---|---|
| 4.15 | 26.5 | 0.139 to 0.147 | 0.144 to 0.150 |
| 4.28 | 28.2 | 0.145 to 0.153 | 0.150 to 0.156 |
| 4.42 | 30.0 | 0.152 to 0.159 | 0.157 to 0.163 |
| 4.56 | 31.9 | 0.158 to 0.166 | 0.164 to 0.170 |

A step moves by about 0.005% for 0.1 um of bridge. Wider trim switches add junction capacitance
on the far plates, which the switches drive, so they move the step only through the wiring that
they add next to the far node. The far node is TopMetal1 over the units, so that should stay
small, and the table shows how far to move the bridge once an extraction says otherwise. With the
bridge at 4.28 um, `signoff run signoff/mdac1.toml` ended SIGNOFF PASS on 2026-12-24: DRC, LVS and
extraction passed, LVS caught the planted trim-wiring fault, and settle_drawn read 0.0020, 0.125
and 0.0096 LSB at tt, slow and fast (extracted, at most 0.25), and the settle bench read 0.0020 LSB
with an amplify window of 48.1 ns (`signoff sim signoff/adc.toml settle --corner tt`, extracted
mdac1). The block is 326 by 722 um.

**Summing node beside the far plates.** The bridge's bottom plate is the summing node now. At
0.6 um from the first unit it took 0.2 fF straight from bit 4, about a third of a step on that
bit alone, so 3 um of clear Metal5 now follows the bridge. The sb spine, placed at the middle of
its pins, stood 70 um into the banks, and its bank tracks ran beside the bit 4 tracks (2.6 fF
from xfb4 and from xsb4, against 0.2 fF on side a). Both summing-node spines now stand at the left
edge beside the bridges (SUMMING in `layout/mdac1.py`), and the spines of the far plates just past
the end of the banks. Every far plate now couples less than 0.1 fF into its summing node.

**Trim word beside the CMFB.** The spine rules counted the trim word as quiet, and once the
summing-node spines moved to the left edge the trim spines stood beside them, cmfb and the boosters (trim1 15.5 fF to sa and to sb, trim0
6.8 fF to cmfb and 8.6 fF to ota.gnp). A word change then kicked the CMFB, and in the trimstep
deck the residue after a change read 76, 22 and 6 uV low in the next three cycles (by hand from
the bench's deck at tt, extracted). The trim word now counts as a switching net, and the largest
couplings left are 5.6 fF from trimb4 to an inner node of a booster and 2.6 fF from trim0 to a
CMFB reference plate, which is reset every cycle.

**Fewer, wider fingers.** Every converter bench simulates the extracted core, and Magic lists each
finger as a transistor of its own, so the 10 um fingers of the first drawing gave 843 transistors
(433 NMOS, 410 PMOS), each one PSP evaluation per iteration. The large NMOS devices of ota1 and
its boosters are now drawn in 20 um fingers (mnrefc 400 um in 20, the sinks 180 um in 9, the
cascodes 160 um in 8, mcmp and mcmn in 18 um fingers), the bootstrap switches in two 20 um
fingers and the PMOS trim switches in one 10 um finger. The NMOS current per um rises smoothly with
the finger width, 10 to 16% from 10 to 20 um over the corners (an operating point of single fingers
at Vgs 0.55 V and Vds 0.6 V, L 0.5 to 2 um), so every device of the vbn mirror moved together
(mtopr and mrefp to one 16.5 um finger) and each mirror keeps its ratio.

The PMOS devices cannot follow. At |Vgs| 0.65 V, L 0.5 um and tt the kit model gives a 15 um
finger 3% less current per um than a 10 um one, a 20 um finger 30% less and a 40 um finger 93%
less. mtail, the input pair, mtopp, mtopn, mpcp, mpcn and mrpt went to 12 or 12.5 um fingers (under
1% less), and the bias mirror and the PMOS of the boosters stay at 10 um. The PMOS then still hold
344 of the 612 transistors, so the core cannot come down to about 450 this way.

The narrower block moved the spines. Placed from the middle of their pins, the vrn and vgn spines
stood beside sa and sb (7 fF on each), and the csb spine crossed the sa tracks in the array, which
gave sa 0.6 fF from the other side's plate and moved the settled residue of the settle bench by
0.73 mV at tt. Only supplies and references now take a column within three columns of a
summing-node spine (CLEAR), no other signal spine stands left of them, and the four plate spines
keep their places (PLATES). The settled residue is then 0.32 mV from its old value, and sb carries
0.7 fF more to vss because the taller ota1 and trim rows lengthen its spine.

| Extraction | 10 um fingers | Wider fingers |
|---|---|---|
| Transistors (NMOS, PMOS) | 843 (433, 410) | 612 (268, 344) |
| Wiring capacitors | 2,713 | 2,863 |
| Wiring in all (fF) | 6,023 | 6,045 |
| sa, sb (fF) | 88.5, 83.0 | 87.4, 83.7 |
| outp, outn (fF) | 148.6, 175.6 | 124.9, 139.4 |
| foldp, foldn (fF) | 89.7, 78.7 | 77.2, 81.7 |
| srcp, srcn (fF) | 66.6, 62.7 | 63.6, 60.7 |
| Block (um) | 323 by 730 | 270 by 762 |

The extraction figures come from `signoff extract signoff/mdac1.toml mdac1` on commit fe7a62c and
on the wider fingers (2026-12-24). The settle bench ran at both (`signoff sim signoff/adc.toml
settle --corner tt` and `--corner slow`, extracted core, 2026-12-24). Its analysis times come from
the deck that each run wrote, run again by hand with `rusage all`, the two versions side by side
on the shared machine.

| Settle bench | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| settle (LSB, at most 0.25) | 0.00138 | 0.00086 | 0.00928 | 0.00530 |
| amplify_window (ns) | 48.064 | 48.065 | 47.344 | 47.342 |
| settled residue (V) | 0.37878 | 0.37910 | 0.37900 | 0.37930 |
| analysis time (s) | 363.8 | 299.8 | 392.2 | 323.1 |
| timepoints, iterations | 8,849, 30,282 | 8,823, 30,099 | 9,200, 32,676 | 9,219, 32,672 |

The deck holds 1,019 transistors before and 788 after, and its analysis time fell by 18% at both
corners with the same number of steps. The stage-1 gain deck (`signoff sim sweeps/crossings.toml
stagegain --corner tt`, extracted core, 2026-12-24) read a stage gain of 1.9992 before and 1.9993
after, with a tail of 0.031 and 0.023%, and its analysis time fell from 456.9 to 375.3 s (1,065 and
834 transistors in the deck). The gain did not move, so the 0.3 mV of the settled residue is an
offset at the output.

With the wider fingers `signoff run signoff/mdac1.toml` ended SIGNOFF PASS (2026-12-24): DRC, LVS
and extraction passed, LVS caught the planted trim-wiring fault, and settle_drawn read 0.0009,
0.0036 and 0.0057 LSB at tt, slow and fast (extracted), against 0.0078 LSB at fast on commit
fe7a62c (`signoff sim signoff/mdac1.toml mdac1 --corner fast`). The trim bits keep their weights.
From the extracted capacitances the charge of each bit into its summing node moved by less than
0.01 fF (bit 0 of side a from 0.662 to 0.669 fF), although the one-finger PMOS trim switches add
3 pm² of drain to each far plate (1.5 pm² for each of its two PMOS switches). The trimstep bench
was not run.

The ota bench at fast (`signoff sim signoff/adc.toml ota --corner fast`, schematic, 2026-12-24)
read booster margins of 53.1 and 60.6 degrees for ota1 and ota2, against 50.0 and 60.6 on commit
fe7a62c. The PMOS-side booster of ota1 is the one that gained, with its NMOS pair and mirror now
in 20 um fingers. For ota1 the same runs read 71.7 dB of gain against 71.1 dB, 80.1 degrees of
phase margin against 79.5, and 2.153 mW in both.

**Substrate taps too far from the tops of the fingers.** Each NMOS row had its substrate taps as
1 um squares at its foot, so the top of a 20 um finger in the middle of a wide device lay up to
25.45 um from a tie, against the 20 um of the kit's latch-up rule LU.b (`layout/ties.py` on the
GDS of commit 5240ae4, 2026-12-25). The kit's deck passed it (`run_drc.py --no_density`, 0 errors),
because it flags a device only when none of its active lies within 20 um of a tie. The substrate
taps now stand as tall as the row's tallest n-channel finger, and the farthest part of any
n-channel active is 16.94 um from a tie (`make ties`, drawn layout, 2026-12-25). The taps' Metal1
adds 5.8 fF of wiring in all: vss carries 6.4 fF more, and the most on a signal net is 0.81 fF
on ota.foldp and 0.49 fF on ota.foldn (`signoff extract signoff/mdac1.toml mdac1` on both layouts,
2026-12-25). `signoff run signoff/mdac1.toml` then ended SIGNOFF PASS, with settle_drawn at 0.0008,
0.0037 and 0.0058 LSB at tt, slow and fast (extracted, 2026-12-25).

## Error model

**The stage-1 runs dominate the model's cost.** A transient of stage 1 with the extracted core,
stage 2 as its load, the clock generator and the bias costs about 230 CPU seconds a simulated
microsecond, and the stage cell about 75 (`signoff sim signoff/adc.toml blocks --corner tt`,
2026-12-23, a probe bench since folded into the model bench). The stage-1 curve needs about 2.3 us
(four warm-up samples, a ramp of 15 points that reaches past the 1% window, DAC points and a
settling step), so one stage-1 run takes about 530 CPU seconds and the stage cell with its
comparator thresholds about 250, against the 3 CPU minutes a parameter set that the plan aimed at.
We cut the runs instead of the curve. The trim set at 27 C and 1.2 V takes stage 1's gain from the
short gain run (1 us) at words 8 and 24, and borrows the DAC step per unit of Cs/Cf, the bend and
the thresholds from the stage cell, because the procedure keeps the stage-1 residue within +-0.2 V
and moves its thresholds 50 mV past each input. The corner set runs stage 1 once, at the chosen
word. The model's budget stays open in signoff/pending.

**The threshold pins move under kickback.** The comparator runs of the model put the stage-1
thresholds at +-85 mV, the stage cell's at +-63 mV and the flash's at -135, 0 and +135 mV, against
+-100 and +-200 mV from the pins (tt, 1 kohm pin source and 0.2 pF on chip, as in the macro). Each
strobe pulls charge through the reference pair, and the average current through 1 kohm shifts the
pins; the more comparators share a pin, the larger the shift. With two stage-1 pairs on shared pins
the high threshold fell to about 45 mV. The converter benches hold the same pins, so every row
judged there already carries this shift, and the redundancy of +-100 mV holds it. We have not yet
checked the vthp and vthn pins of the macro, which serve all ten comparators of stages 2 to 6.

**The sampling network is a delay.** The near-Nyquist sine on the extracted stage-1 sampling
network (4.5 MHz, 0.8 Vpp through 50 ohm) fits a nearly pure delay of 560, 929 and 465 ps at tt,
slow and fast, with a signal-dependent part under 3 ps/V and a fit residual of 6, 149 and 1 uV
(`signoff sim signoff/adc.toml noiseprobe`, 2026-12-23, a probe bench since folded into the model
bench). A delay costs no SNDR, and the held sample differs by at most 10 mV at slow from the input
at the comparators' strobe, inside the redundancy. The residual at slow is largest on the first
samples after the warm-up, and we have not found its cause.

**Noise.** The estimate from `.noise` of the closed amplify-phase loops and kT/C of the sampling
capacitors gives 255, 221 and 314 uV rms at the input at tt, slow and fast, against the plan's
budget of 250 uV (`signoff sim signoff/adc.toml noiseprobe`, 2026-12-23, schematic amplifier loops,
kT/C from the extracted capacitors). The amplifiers give more than kT/C, 183 against 102 uV in
stage 1 at tt. Against 0.9 mV of quantisation noise this costs about 0.3 dB of SNDR.

**The planted model fault first stopped the bench instead of moving its figure.** With one Cf unit
left out of one side of the stage cell, the kT/C estimate refused the unequal sides (329.5 and
439.3 fF at slow) and the model bench ended on that error at every corner (clean-clone run of
2026-12-23, planted faults). The sides add in power, so unequal sides now give their harmonic mean.
The stage-cell run of that fault at tt read a gain of 2.380 and a DAC step of 0.539 V, and the model
with those two parameters in place of the cell's, and the rest of the tt parameters, reads an SNDR of
27.4 dB and a DNL of 2.37 LSB (computed from the run's stage log, not a bench run).

**The block runs start at once and stage 1 no longer waits for the word.** The model bench used to
run the trim set first and then a serial stage-1 run of 2.3 us at the chosen word. Every block run
now starts at the beginning. Stage 1 of the corner runs at word 16 and is moved to the chosen word
by the trim set's gain per word, because the bank is linear in the word. The trim gains at words 8
and 24 come from one gain run that switches the trim pins 10 ns into a sample phase, after stage 2
has taken the residue before. The stage-1, cell and flash comparators share one deck of three
passes at each condition, so the trim set now has stage 1's own thresholds instead of the cell's.
The stage runs have a ramp of 13 points instead of 15 (the points at +-0.47 V are gone). The DAC step comes from the two step samples at +-0.39 V, each
taken back through the D = 0 curve, so the separate DAC points are gone too. The sampling run
judges 7 samples instead of 10, the fewest that still fit the quadratic term with two to spare.
Stage 1 runs in two parts side by side, each with its own warm-up.

The table compares the model bench at tt before and after (before: the parameters of
`tests/cases/model_params_tt.json`, from `signoff sim signoff/adc.toml model --corner tt` of
2026-12-23, whose cell runs a partial rerun on the current design matched to the last digit;
after: the same command on 2026-12-24, both with the extracted stage-1 core and the rest schematic).
Stage 1 was measured at word 15 before, and at word 16 and moved to word 15 after.

| Figure at tt | Before | After |
|---|---|---|
| trim gain at word 8, word 24 (27 C, 1.2 V) | 2.00852, 1.98705 (read at 97 ns) | 2.00826, 1.98667 (read where ph2e falls) |
| word | 15 | 15 |
| stage-1 gain at word 15 | 1.99800 | 1.99881 |
| stage-1 DAC step (V), at the word run | 0.39949 (word 15) | 0.39937 (word 16) |
| stage-1 offset (mV), settle error | +0.086, -1.8e-5 | +0.066, -1.1e-5 |
| stage-1 1% window (V) | 0.682 | 0.725 |
| cell gain, DAC step (V) | 1.99831, 0.39949 | 1.99830, 0.39963 |
| cell 1% window (V), settle error | 0.725, -3.2e-5 | 0.741, -2.9e-5 |
| thresholds: stage 1, cell, flash (mV) | +-85, +-63, -135/0/+135 | the same |
| aperture (ps), fit residual (uV) | 560.3, 6.3 | 562.2, 4.4 |
| SNDR (dB), DNL (LSB) | 47.23, 0.430 | 47.34, 0.403 |

The stage-1 gain at word 15 differs by 0.04%. The run at word 16 read 1.99746, and the trim set
gives -0.00135 a word, while the old run at word 15 read 1.99800 directly. The hold of the last
sample went from 100 to 50 ns, and the residue halfway through it equals the settled one to six
digits. The windows moved because the large residues remember the sample before them: the +0.43 V
point read 0.8438 V after +0.47 V in the old ramp and 0.8483 V after +0.39 V in the new one (stage
1), 0.8484 and 0.8519 V in the cell. Residues in operation stay within +-0.5 V, so the SNDR and DNL
hardly see it, but the window is now read without a saturated sample before it.

With the planted fault `mdac2_cf_unit_missing` the same command read a cell gain of 2.3808 and a
DAC step of 0.5489 V (the step now comes from the step samples), word 0, and an SNDR of 27.34 dB,
so model_sndr still fails (2133 CPU s of block runs, with two warm-up samples).

**The stage-1 runs still dominate, at about 380 CPU seconds a simulated microsecond.** The CPU
seconds of each block run at tt after the change, from each ngspice child's own rusage (every run
on two cores shared by up to nine simulations, so somewhat above a quiet machine):

| Block run (tt) | Simulated | CPU s |
|---|---|---|
| stage-1 gain, words 8 and 24 (27 C, 1.2 V) | 0.81 us | 305 |
| stage cell (27 C, 1.2 V) | 2.0 us | 240 |
| comparators, three passes (27 C, 1.2 V) | 3.5 us | 155 |
| stage 1 at word 16, part with the step | 1.35 us | 475 |
| stage 1 at word 16, other part | 1.01 us | 368 |
| stage cell | 2.0 us | 239 |
| comparators, three passes | 3.5 us | 155 |
| noise (.noise of both amplify-phase loops) | | 6 |
| sampling network, 9 cycles | 0.96 us | 127 |
| all block runs (block_cpu_s) | | 2069 |

That is 2069 CPU s against 2723 in the clean-clone run, and still far above the 8 CPU minutes a
corner that the model bench must fit. Stage 1 on the extracted core costs 1148 CPU s in three
runs, each over 5 CPU minutes. At 350 to 380 CPU s a simulated microsecond, the trim-gain run
alone takes 5 of the 8 minutes, so the budget leaves no room for a stage-1 curve at the corner.
The longest run (475 CPU s) now starts at the beginning instead of after the trim set. This stays
open (signoff/pending, model_block_cost).


**Stage 1 of the corner from the gain run.** The stage-1 curve at the corner cost 843 CPU s in two
runs, and what the model takes from it near the residues of normal operation is a gain, an offset
and a DAC step. The gain deck already reads those at D = -1, 0 and +1 where stage 2 samples, so
the model bench (at word 16) and the trimmed bench (at its chosen word, the run that gives
gain_trimmed) now take stage 1 from the gain run: the D = 0 pair gives the gain and the offset,
and each point at D = +1 or -1 gives the DAC step as its distance from that line. The bend beyond
comes from the corner's stage cell, as in the trim set. The gain run reads the residue at the
instant that stage 2 samples it, so the settling that is left then is already in the gain and the
settling error is zero. The stage-1 curve's own 1% window is no longer printed by the model bench
(the thresh bench measures it in closed loop). At fast the model bench then read word 16, an SNDR
of 47.13 dB and a DNL of 0.443 LSB with 1644 CPU s of block runs, the gain run 382 CPU s of them
(`signoff sim signoff/adc.toml model --corner fast`, 2026-12-24, extracted stage-1 core, the
machine shared with three other benches).

**Block decks at reltol 1e-3 with gear.** The stage-1 gain deck ran at the header's reltol 1e-4
with gear, about 350 CPU s for its ten cycles. We ran it at word 16 three ways side by side
(`signoff sim sweeps/crossings.toml stagegain --corner X`, extracted stage-1 core, 2026-12-24,
the machine shared with four to six other simulations, so the times are only comparable within a
corner):

| Gain deck, word 16 | tt gain error (%) | tt tail (%) | tt analysis (s) | slow gain error (%) | slow tail (%) | slow analysis (s) |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4 (before) | -0.039 | 0.031 | 440 | -0.089 | 0.088 | 552 |
| gear, reltol 1e-3 | -0.036 | 0.027 | 190 | -0.088 | 0.089 | 279 |
| trapezoidal, xmu 0.4, reltol 1e-3 | -0.034 | 0.017 | 133 | -0.092 | 0.111 | 221 |

Every residue of the gear run at 1e-3 lies within 26 uV of the run at 1e-4. The trapezoidal rule
is faster, but it moves the tail by 0.02%, a fifth of the stage1_tail limit, so it is not used.
The stage cell at 1e-3 with gear gave a gain of 1.9984 against 1.9983, a DAC step of 0.39965 V
against 0.39963 V, a window of 0.742 V against 0.741 V and the same comparator thresholds, in
145 against 304 CPU s for the cell and 116 against 169 for the three comparator passes (a probe
of `model_blocks.stage_params` and `comparator_params` at tt, extracted core, same date). The gain,
stage and comparator decks of the model and trimmed benches now run gear at reltol 1e-3, and a run
that stops on a too-small timestep is run again at 1e-4. With that, `signoff sim signoff/adc.toml
model --corner tt` read 47.27 dB and 0.461 LSB (47.26 dB and 0.461 LSB before) with 1264 CPU s of
block runs, and `signoff sim signoff/adc.toml trimmed --corner tt` read word 18, a ramp of
1.270 LSB, a gain error of +0.070% (+0.068% before) and a tail of 0.026% (0.030% before) with
1064 CPU s of block runs and 265 for the gain run (extracted core, 2026-12-24, with the machine
loaded to between 8 and 16 runnable processes on 8 cores, which raised the CPU seconds of the
unchanged sampling run from 121 to 201).

The gain deck keeps its four warm-up cycles. With two, at slow and gear at reltol 1e-3, the first
judged residue (-0.35 V in, D = -1) read -0.29909 V against -0.30031 V after four, and the worst
slope moved the gain error from -0.088% to -0.329% (`signoff sim sweeps/crossings.toml stagegain
--corner slow` with the warm-up changed in a scratch clone, extracted core, 2026-12-24). The
residues still move by about 40 uV from the fifth to the seventh cycle, so the first judged pair
carries some start-up error even after four.

In the clean-clone run of 1bd8102 (2026-12-24) the model bench's block runs took 737 to 797 CPU s
a corner (12.3 to 13.3 CPU minutes, after 24 to 26), the longest run being the corner's gain run at
139 to 150 CPU s. That is still above the 8 CPU minutes a corner (signoff/pending,
model_block_cost).
