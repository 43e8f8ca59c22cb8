# valence-pipe datasheet

valence-pipe is an 8-bit, 10 MS/s pipelined ADC hard macro on IHP SG13G2 for the IF channel of an
automotive radar baseband. It converts a 0.8 Vpp differential input with sg13_lv devices alone at
1.08 to 1.32 V and -40 to 125 C. Six 1.5-bit stages and a 2-bit flash resolve the input, and the
correction logic (`rtl/correction.sv`, placed and routed with the kit's standard cells) aligns the
decisions and adds the overlapping bits. Stage 1 samples the input through bootstrapped switches,
with no front-end sample-and-hold, and carries a 5-bit trim of its feedback capacitor. Clock,
references and thresholds come from outside the macro.

## Pins

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| avdd | supply | 1.08 to 1.32 V | analog supply of the stages, flash and bias |
| dvdd | supply | as avdd | clock generator and correction logic |
| vss | supply | 0 V | ground |
| vinp, vinn | input | 0.55 V common mode, +-0.4 V differential | signal input, driven from 50 ohm |
| vrefp, vrefn | input | 0.75 V, 0.35 V | references, 2 pF on chip each |
| vcm | input | 0.55 V | signal common mode and amplifier output common mode |
| vt1hp, vt1hn | input | vcm + 50 mV, vcm - 50 mV | upper stage-1 threshold (+100 mV), 0.2 pF on chip each |
| vt1lp, vt1ln | input | vcm - 50 mV, vcm + 50 mV | lower stage-1 threshold (-100 mV) |
| vthp, vthn | input | vcm + 50 mV, vcm - 50 mV | thresholds of stages 2 to 6 |
| vflp, vfln | input | vcm + 100 mV, vcm - 100 mV | flash thresholds (+-200 mV and zero) |
| clk | input | 0 to dvdd, 10 MHz, 50% | sample clock, high while stage 1 samples |
| trim[4:0] | input | 0 or avdd | stage-1 trim word |
| rst_n | input | 0 or dvdd | asynchronous reset of the correction logic, active low |
| code[7:0] | output | 0 or dvdd | output code, offset binary |

The threshold pins are what the production trim and the 70 mV threshold test drive. Each is
expected from a source of about 1 kohm. Note that comparator kickback moves the pin voltages, so
the thresholds on chip are smaller than the pin differences (design notes, Error model).

## Timing

One 10 MHz clock comes in, high for the stage-1 sample phase. The clock generator makes the two
non-overlapping phases and their early versions. Odd stages sample while clk is high and amplify
while it is low, even stages the reverse. Each stage's comparators decide where its early sample
phase falls, and the logic captures the decision half a cycle later: odd stages and the flash on
the rising edge, even stages on the falling edge. The code of the sample taken in cycle n is valid
after rising edge n + 4 (latency 4 clock cycles, counted from the sampling edge). After reset the
code reads zero until the first sample reaches the add.

| Timing | Limit | Notes |
|---|---|---|
| non-overlap of the phases | >= 0.8 ns | clockgen bench |
| lead of each early phase | >= 0.5 ns | clockgen bench |
| amplify window | >= 45 ns | settle bench |
| decision after its clock edge | 1.53 to 1.66 ns at slow, 0.70 to 0.75 ns at fast | stage-cell bench with decisions saved, 2026-12-23, schematic; the flow constrains 0.5 to 5 ns |

## Operating conditions

| Condition | Range |
|---|---|
| supply (avdd, dvdd) | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| sample rate | 10 MS/s |
| input | 0.8 Vpp differential at 0.55 V, from 50 ohm |

The sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff,
1.32 V, 125 C). `make crossings` runs each block's shortest bench at the crossings of that box
(doc/crossings.md).

## Figures

Every figure names its source: the error model, the schematic (with junction areas and estimated
wire loads), or the extracted layout of the stage-1 core, which every converter bench simulates.
The figures come from the clean-clone sign-off run of 2026-12-23 on the design before the error
model went in (run 1, `.ci/run`), and from `signoff sim signoff/adc.toml BENCH --corner X` runs
of the same day for the benches that came with the model (run 2), and from the clean-clone run of
commit dc24051 (run 3, `.ci/run`, its trimmed and model benches). The circuits are the same in
these three. The ramp and trim-gain rows come from the clean-clone run of commit 1bd8102 of
2026-12-24 (run 4, `.ci/run`), the run of the README's Results table, on the current circuits.
The margin is the worst corner's distance from the limit in percent of the limit, and a row that
misses stands in `signoff/pending`.

| Row | Limit | tt | slow | fast | Margin | Source | Run |
|---|---|---|---|---|---|---|---|
| worst code error, 32 inputs (LSB) | <= 1 | 0 | 1 | 1 | 0% | extracted | 1 |
| power (mW) | <= 6 at tt | 4.81 | | | 20% | extracted | 1 |
| stage-1 settling after a full-scale step (LSB) | <= 0.25 | 0.0016 | 0.133 | 0.0041 | 47% | extracted | 1 |
| amplify window (ns) | >= 45 | 48.1 | 47.3 | 48.3 | 5% | extracted | 1 |
| 64-sample ramp, worst code error after trim (LSB) | <= 1 | 1.333 (fails) | 0.921 | 0.841 | -33% | extracted | 4 |
| stage-1 gain error after trim, on parts with a planted Cs/Cf error of +0.5, -0.8 and +0.9% at tt, slow and fast (%) | +-0.3 | +0.072 (word 18) | -0.163 (word 12) | -0.172 (word 22) | 43% | extracted | 4 |
| model against transistors on the ramp (LSB) | <= 0.5 | 0.000 | 0.238 | 0.238 | 52% | model, extracted | 3 |
| code error with the thresholds moved 70 mV (LSB) | <= 1 | 0 | 0 | 0 | 100% | extracted | 1 |
| residue peak inside the 1% window (mV) | >= 50 | 168.8 | 168.2 | 61.6 | 23% | extracted | 1 |
| input offset, mean +- 3 sigma, 20 samples (mV) | +-8 | -5.67 to +6.14 | | | 23% | extracted | 1 |
| model SNDR near Nyquist after trim (dB) | >= 45 (stretch 47) | 47.23 | 47.45 | 46.96 | 4% | model | 3 |
| model DNL (LSB) | stretch <= 0.3 | 0.430 | 0.393 | 0.738 | -146% | model | 3 |
| stage-cell error (LSB) | <= 0.25 | 0.027 | 0.035 | 0.080 | 68% | schematic | 1 |
| common mode at the first judged sample (mV) | <= 10 | 8.37 | 29.89 | 12.56 | -199% | extracted | 1 |
| ota1, ota2 open-loop gain (dB) | >= 66 | 75.9, 75.5 | 74.6, 73.8 | 71.1, 69.9 | 6% | schematic | 1 |
| ota1, ota2 phase margin (deg) | >= 60 | 81.0, 83.5 | 81.1, 85.1 | 82.4, 83.9 | 35% | schematic | 1 |
| cmfb1, cmfb2 phase margin (deg) | >= 45 | 82.3, 81.8 | 63.8, 63.6 | 85.0, 83.4 | 41% | schematic | 1 |
| booster phase margins, ota1, ota2 (deg) | >= 45 | 55.7, 62.8 | 56.5, 61.3 | 57.9, 60.6 | 24% | schematic | 1 |
| bias start-up (us) | <= 10 | 0 | 0 | 0 | 100% | schematic | 1 |
| comparator decision at 1 mV (ns) | <= 2 | 0.53 | 1.11 | 0.35 | 44% | schematic | 1 |
| comparator offset, 20 samples (mV) | +-25 | -19.77 to +23.99 | | | 4% | schematic | 1 |
| trim step, 20 samples (%) | 0.075 to 0.225 | 0.144 to 0.171 | | | 24% | schematic | 1 |
| bootstrap on-resistance (ohm) | <= 100 | 37.9 | 65.1 | 31.7 | 35% | schematic | 1 |
| bootstrap stress margin (V) | >= 0 | -0.111 | -0.227 | -0.083 | | schematic | 1 |
| bootstrap junction margin (V) | >= 0 | -0.297 | -0.255 | -0.327 | | schematic | 1 |
| clock non-overlap (ns) | >= 0.8 | 1.46 | 2.15 | 1.16 | 45% | schematic | 1 |
| clock lead (ns) | >= 0.5 | 0.73 | 0.95 | 0.67 | 34% | schematic | 1 |
| logic testbench failures | 0 | 0 | | | | logic (Icarus) | 2 |
| unknown outputs after reset | 0 | 0 | | | | logic (Icarus) | 2 |
| routed DRC violations | 0 | 0 | | | | flow | 2 |
| setup slack, slow and fast with 5% derate (ns) | >= 0 | 43.861 | | | | flow | 2 |
| hold slack, slow and fast with 5% derate (ns) | >= 0 | 0.197 | | | | flow | 2 |

The stage-1 core alone (`signoff run signoff/mdac1.toml`) passes
DRC, LVS and its settling row on the extracted core.

## Trim procedure

The trim is a production step run once per part at 27 C and 1.2 V, and the word is then held.

1. Set trim to word 8. Convert inputs at each stage-1 decision point (+-100 mV), 12 levels spread
   over exactly 1 LSB, with the threshold pins of that decision point moved by +-25 mV each
   (+-50 mV of threshold) on alternate samples, so that each level is converted once with the
   lower and once with the higher stage-1 decision.
2. The code gap of a point is the mean code with the lower decision less the mean code with the
   higher one. Average the two points.
3. Repeat at word 24. In the trimmed bench the gap moves -0.073, -0.078 and -0.073 LSB a step
   at tt, slow and fast (error model, `signoff sim signoff/adc.toml trimmed --corner X`,
   2026-12-24). An ideal back end would read 64 times the trim step of 0.15%, -0.096 LSB; the
   model reads less because its flash thresholds, at +-131 to +-140 mV against +-200 mV from the
   pins, make the back end's codes unequal in width.
4. The word is where the gap crosses zero, rounded. A word at 0 or 31 is reported as out of
   range. Offset is never trimmed.

In sign-off the trimmed bench runs this procedure on the error model, whose parameters come from
block simulations at 27 C and 1.2 V on the corner's process, then converts the 64-sample ramp and
measures stage 1's gain on transistors with that word. `make trimsearch` runs the same procedure
on the whole converter on transistors (design notes, Where the trim lands).

## Curves

The curves are made by `make plots` from a finished sign-off run (`tools/plots.py`).

The plot script needs a whole sign-off run, with the trimmed and model benches at every corner,
and none has been drawn from such a run yet. The layout of the stage-1 core is in
`doc/mdac1_layout.png`.
