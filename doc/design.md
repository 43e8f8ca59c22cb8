# Design of the converter

## Signal levels

All levels are differential unless stated. The reference is Vref = vrefp - vrefn = 0.4 V
(vrefp 0.75 V, vrefn 0.35 V), so the full-scale input is +-0.4 V and 1 LSB is 3.125 mV. The signal
common mode vcm is 0.55 V, which is also the CMFB target of every amplifier output. The amplifier
input common mode vcmi, about 0.3 V, comes from the bias generator, which makes it from a replica
of the PMOS input pair so that it tracks the corners. The summing nodes are reset to vcmi by NMOS
switches.

A 1.5-bit stage gives Vres = 2 Vin - D Vref with D in {-1, 0, +1}, deciding at +-Vref/4. The code
is

    code = sum over k = 1..6 of b_k 2^(7-k) + f,    b_k = D_k + 1,    f = flash thermometer count

clamped to 0..255. Code c covers inputs from (c - 128) to (c - 127) LSB, so the centre of code c is
at (c - 127.5) x 3.125 mV.

## Windows

Each stage is set from three windows on its transfer curve, following the over-range scheme of
Yu Lin's dissertation (Yield and performance enhancement of analog and mixed signal circuits,
chapter 6). `python3 -m valence.windows` computes them:

| Window | Value |
|---|---|
| reference window | +-400 mV |
| boundary critical point (full-scale input) | +-400 mV |
| threshold error held (70 mV shift, 25 mV comparator offset, 5 mV common-mode error) | 100 mV |
| internal critical point, Vref/2 + 2 x error | +-400 mV |
| redundancy of the +-Vref/4 thresholds | +-100 mV |
| saturation window needed (critical point + 50 mV) | +-450 mV |
| amplifier output range per side at vcm 0.55 V | 0.325 to 0.775 V |

The thresholds sit at +-Vref/4 because that leaves exactly the 100 mV of threshold error that the
specification's 70 mV shift needs. The amplifier swing follows from the saturation window: each
side must stay within 1% of its mid-scale incremental gain from 0.325 to 0.775 V at every corner.
The sizing aimed at +-500 mV at slow. The thresh bench measures the window in closed loop with the
real feedback network (the 1% point of the incremental gain of each MDAC core during a slow ramp
of its Cs plates, after 15 cycles that settle its CMFB) and the settled residue peaks of all six
stages with the stage-1 thresholds moved by +-70 mV. The full run of 2026-12-22 (schematic) gave
562 and 560 mV (mdac1, mdac2) at tt and slow but 241 and 218 mV at fast, and residue peaks that
grow from 390 mV at stage 1 to 662 to 745 mV at stage 6 at slow, so the threshold_window row is
open at slow and fast.

## Blocks

| Block | File | Contents |
|---|---|---|
| bootstrap | spice/bootstrap.spice | constant-Vgs NMOS switch, 40 um, 300 fF boost capacitor; gate, top and bottom plate as ports |
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | PMOS-input folded cascode with boosted NMOS and PMOS cascodes; ota1 runs at 20 uA of bias, ota2 at 10 uA |
| cmfb1, cmfb2 | spice/cmfb1.spice, spice/cmfb2.spice | switched-capacitor CMFB, 50 fF cap_cmim, transmission gates |
| comparator | spice/comparator.spice | StrongARM with signal and threshold pairs, NOR latch |
| mdac1 | spice/mdac1.spice, layout/mdac1.py | stage-1 core: ota1, cmfb1, Cs = Cf = 4 x 100 fF, the sampling, flip and mid-level bootstraps, reset, short and reference switches, trim banks; drawn |
| mdac2 | spice/mdac2.spice | core of stages 2 to 6: ota2, cmfb2, Cs = Cf = 2 x 100 fF |
| stage1 | spice/stage1.spice | two comparators, DAC decode and mdac1 |
| stage | spice/stage.spice | bootstraps with estimated wiring (bootstrap_wired, 5 fF on the top plate, 3 fF on the gate and on the bottom plate), two comparators, DAC decode and mdac2 |
| stageload | spice/stageload.spice | dummy stage input behind stage 6 |
| flash | spice/flash.spice | three comparators at -Vref/2, 0, +Vref/2 |
| clockgen | spice/clockgen.spice | kit standard cells: non-overlapping ph1, ph2, early phases and complements |
| bias | spice/bias.spice | constant-gm generator with rppd and start-up, 20 uA for ota1 and five 10 uA outputs, vcmi buffer |
| adc | spice/adc.spice | the macro: stages, flash, bias, clockgen, decision buffers, decoupling |
| correction | rtl/correction.sv | alignment and overlapping add |

## Clocking

One 10 MHz clock comes in, high for ph1. Odd stages sample on ph1 and amplify on ph2, even stages
the reverse. The early phase opens the summing-node switches first and strobes that stage's
comparators as it falls. Stage k strobes (k - 1)/2 cycles after the sample, and the flash 3.0
cycles after it. The logic captures each stage half a cycle after its strobe, odd stages and the
flash on the rising edge and even stages on the falling edge, and the code comes out on the rising
edge 3.5 cycles after the sample.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 10 MHz, high for ph1 |
| rst_n | in | asynchronous reset, active low |
| dec[2k-1:2k-2] | in | high and low comparator of stage k |
| dec[14:12] | in | flash thermometer |
| code[7:0] | out | corrected code |

## Trim

Stage 1 carries a 5-bit trim on Cf. On each side five binary groups of 2.17 fF units (1 to 16
units) connect through a 28 fF bridge to the summing node. A set bit ties its far plates to the Cf
bottom plate and a clear bit to vcm, so the added capacitance is linear in the word, about 0.62 fF
(0.15%) a step on the extracted core. Cs carries the same bank wired to word 16, so word 16 balances Cs and Cf and both
banks see the same parasitics.

The production procedure (`valence/trim.py`) converts 12 inputs spread over exactly 1 LSB around
each stage-1 decision point, each once with that comparator's threshold moved 50 mV above the input
and once 50 mV below, alternating every sample. The mean code difference is the gap at that point,
which is 64 (Cs/Cf - 1) LSB for an ideal back end. It measures the gap at words 8 and 24, takes the
gap per step from the two, and picks the word where the gap crosses zero. A word at 0 or 31 is
reported. The procedure runs at 27 C and 1.2 V, and the word is then held at every corner. Offset
is never trimmed.

## Stage-1 layout

The stage-1 core mdac1 is the one drawn block. `layout/mdac1.py` places the kit's PCells in rows
with gdstk and wires them on fixed tracks, and `make layout` writes build/gds/mdac1.gds. The block
is 270 by 762 um (doc/mdac1_layout.png shows an earlier cut of 350 by 726 um). Large NMOS devices
are drawn in 20 um fingers and PMOS in fingers of 12.5 um at most, because the kit model gives
wider PMOS fingers far less current per um. Every device size sits in the device table at the top of
the script, so a resize is one edit there beside the one in the schematic, and the rows then move
by themselves. The offset resize of ota1 (input pair, booster devices, fixed sinks and the vbn
mirror) changed 20 entries and redrew with DRC, LVS and extraction passing in under half a minute.

Each MOS row starts and ends with a tap, and takes another one before a device once more than 8 um
of device width has passed since the last. In the NMOS rows these substrate taps stand as tall as
the row's tallest finger (20 um in the bootstrap row and the two ota1 NMOS rows), so that each part of every n-channel active lies within the 20 um of the kit's
latch-up rule LU.b from a tie. The kit's deck judges that rule by whole devices, so `make ties`
(`layout/ties.py`) measures it part by part on the GDS, and `make test` runs it; on this layout it
reads 16.94 um at most (drawn layout, `make ties`, 2026-12-25).

From the bottom, the rows hold:

| Rows | Contents |
|---|---|
| standard cells | trim word inverters, CMFB preset gates |
| bootstraps | NMOS row and PMOS row, then each 300 fF boost capacitor above its switch |
| cmfb1 | NMOS and PMOS switches, then its capacitors |
| switches | reference and output-short switches, then the summing-node reset switches |
| ota1 | two NMOS rows and two PMOS rows, then the booster compensation capacitors |
| trim switches | NMOS row and PMOS row, right under their units |
| capacitor array | the four trim lines (fa, sa, sb, fb), then Cs and Cf |

Cs and Cf form a 6 by 6 array of 100 fF units. The inner 4 by 4 holds the four Cs and four Cf
units of each side in common centroid about the array centre, side a on the outer rows and side b
on the inner ones, and a ring of 20 dummies with both plates on vss surrounds it. Each trim bank
is a line of its 31 units after its 28 fF bridge (4.28 um square), in ruler order (4 3 4 2 4 3 4 1
and so on), so that the centroid of every bit lies on the middle unit, which is bit 0. A dummy unit
closes the far end. The bridge's top plate and the units' top plates are one TopMetal1 strip,
which is the whole far node, and the bridge's bottom plate is the summing node. The units stand at
2.95 um pitch, and the bridge is followed by 3 um of clear Metal5 so that its plate does not couple
into the first unit. The summing-node spines stand at the left edge beside the bridges, and the
far-plate spines just past the end of the banks.

Between the rows run channels of horizontal Metal3 tracks at 0.9 um pitch. Transistors reach
their tracks through Metal2 straps and capacitors through Metal4, and a net that spans channels
climbs a vertical Metal4 spine near the middle of its pins. The a and b devices of every pair are
mirrored about the centre of their row, so their straps have the same length. A signal net (the
summing nodes, outputs, capacitor and trim plates, and ota1's fold, source and booster nodes) gets
quiet neighbours in its channel, that is supplies, references or biases, and never
takes a spine column next to another signal net or a switching one. The spines are still placed
one net at a time, so the two sides do not get the same wiring. Magic's totals from each net to
all others (`signoff extract signoff/mdac1.toml mdac1`, extracted, 2026-12-24) are:

| Nets (a, b) | a (fF) | b (fF) |
|---|---|---|
| sa, sb | 87.4 | 83.7 |
| outp, outn | 124.9 | 139.4 |
| csa, csb | 136.8 | 156.4 |
| cfa, cfb | 124.0 | 132.6 |
| tfa, tfb | 14.9 | 14.9 |
| inp, inn | 24.2 | 21.1 |

The extraction holds 6.04 pF of capacitance between nets in all (the figure mdac1.wiring_fF
counts wiring alone). The sides still differ by 4 to 20 fF on every signal pair, and the stage-1
offset at the output moved with each redraw, so wiring both sides alike is still open (design
notes, Where the trim lands). Before the trim banks were redrawn,
with no mismatch, the offset bench read +0.09 mV at stage 1 on the extracted core and 0.0001 mV on
the schematic (`signoff sim signoff/adc.toml offset --corner tt --samples 0`, with and without
`--schematic`).

The extracted netlist keeps the drain and source areas and perimeters of every transistor. Magic
splits the 298 schematic transistors and the 7 standard cells into 612 transistors, one for each
finger, none with a zero area, and the drain areas add up to 778 pm² (NMOS) and 730 pm² (PMOS)
against 997 and 1,052 pm² in the schematic, because neighbouring fingers share their diffusion. The
extraction also adds 2,863 wiring capacitors, the 28 dummy MIM units and a 1e15 ohm resistor that
ties one floating piece to ground.

All benches of the converter now simulate this extraction (`layout` key of mdac1 in
signoff/adc.toml), and signoff/mdac1.toml checks the drawing with its own row, settle_drawn, on the
mdac1 bench. The stage-cell bench holds no mdac1.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| settle_drawn (LSB, at most 0.25) | `signoff run signoff/mdac1.toml`, extracted | 0.0132 | 0.105 | 0.0039 |
| settle (LSB, at most 0.25) | `signoff sim signoff/adc.toml settle`, extracted | 0.0134 | 0.104 | 0.0045 |
| settle (LSB) | the same with `--schematic` | 0.0015 | 0.011 | 0.0031 |
| window1_mv | `signoff sim signoff/adc.toml window1` (now `sweeps/crossings.toml window1`), extracted | 562.8 | | |
| worst code error (LSB, at most 1) | `signoff sim signoff/adc.toml convert`, extracted | 1 | | |
| power (mW, at most 6) | the same run | 4.27 | | |

At slow the extracted core settles ten times worse than the schematic, still within the row
(design notes, Stage-1 MDAC layout). In the convert run five of the 32 codes are one off, upwards
near code 0 and downwards near code 255, which is the stage-1 gain at word 16 before the trim
search. The run took 710 s of analysis time and 722 CPU seconds for 4.0 us, that is 3.0 CPU
minutes a simulated microsecond, against 600 CPU seconds, all 32 codes right and 4.26 mW for the
schematic in the same conditions (`/usr/bin/time` around `signoff sim signoff/adc.toml convert
--corner tt`, with and without `--schematic`).

## Error model

`valence/model.py` is a behavioural copy of the pipeline whose every parameter comes from block
simulations that the bench itself makes at the same corner. Each stage gives

    r(v, D) = (1 - eps) F(g v - D s + r0)

where g is the settled closed-loop gain, s the DAC step, r0 the output offset and eps the
fraction left unsettled at the end of amplify. F is the amplifier's bend, read from the transfer
curve at D = 0, so the model gives back the measured curve at D = 0 and slides along it by the DAC
step at D = +-1. The comparators decide at their measured thresholds, the flash at its three, and
the code is the overlapping add of `rtl/correction.sv`. Stage 1's Cs/Cf is linear in the trim word
between two measured words. The stage-1 sample carries the sampling network's error
e = a0 + a1 v + b dv/dt + c v dv/dt from a near-Nyquist sine, and noise enters as seeded Gaussian
samples: kT/C at each stage input and the amplifier's sampled noise at each output, estimates from
`.noise` because ngspice has no periodic noise analysis.

The model bench (`valence/model_bench.py`) starts every block run at once. At the corner it runs
the stage-1 gain deck at word 16, the stage cell, the comparators, the noise loops and the sampling
network, and beside them the trim set at 27 C and 1.2 V: one stage-1 gain run that switches the trim
pins from word 8 to word 24, the stage cell and the comparators. Stage 1's gain and offset come from
the gain deck's D = 0 pair and its DAC step from the points at D = +-1, read where stage 2 samples,
so eps is zero for stage 1, and its bend F comes from the corner's stage cell. The production
procedure on the trim set gives the word, and stage 1 of the corner is moved from word 16 to that
word by the trim set's gain per word. The trimmed bench takes stage 1 the same way from its gain
run at the chosen word. The bench prints the SNDR of a 4096-sample coherent sine at 2047/4096 of the sample rate
and -0.5 dBFS, and the largest DNL of a code-density ramp of 64 samples a code, both with noise. The
trimmed bench uses the same sets without noise: its word comes from the model, and the model of the
corner converts the same 64-sample ramp as the transistors, so that `model_gap_lsb` compares the
two worst code errors.

The block runs are plain decks under `benches/` (`model_stage1.spice`, `model_cell.spice`,
`model_comparators.spice`, `stage1_gain.spice`). `valence/model_blocks.py` fills their `.param`
lines and writes each run's inputs, pins and trim words into a stimulus file that the deck
includes, so a run can be repeated by hand from its folder.

The stage-1 gain deck (`benches/stage1_gain.spice`) reads the residue where ph2e falls, which is
the instant at which stage 2 opens its summing nodes and holds what stage 1 gave it. Its inputs
come in pairs at D = -1, 0 and +1, and the gain is the slope of the pair farthest from 2:

| Pair (V) | D | Ideal residues (V) |
|---|---|---|
| -0.35, -0.15 | -1 | -0.30, +0.10 |
| -0.05, +0.05 | 0 | -0.10, +0.10 |
| +0.15, +0.35 | +1 | -0.10, +0.30 |

The deck also reads the residue 5 ns before that instant, and `tail_pct` is the largest difference
over the six samples, in percent of the residue at the instant. The design must hold it within
0.1%. The trim set uses the same deck with the D = 0 pair alone at each of its two words.
