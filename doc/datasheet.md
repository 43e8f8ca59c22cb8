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

FIGURES

## Trim procedure

The trim is a production step run once per part at 27 C and 1.2 V, and the word is then held.

1. Set trim to word 8. Convert inputs at each stage-1 decision point (+-100 mV), 12 levels spread
   over exactly 1 LSB, with the threshold pins of that decision point moved by +-25 mV each
   (+-50 mV of threshold) on alternate samples, so that each level is converted once with the
   lower and once with the higher stage-1 decision.
2. The code gap of a point is the mean code with the lower decision less the mean code with the
   higher one. Average the two points.
3. Repeat at word 24. The gap moves about -0.07 LSB a step.
4. The word is where the gap crosses zero, rounded. A word at 0 or 31 is reported as out of
   range. Offset is never trimmed.

In sign-off the trimmed bench runs this procedure on the error model, whose parameters come from
block simulations at 27 C and 1.2 V on the corner's process, then converts the 64-sample ramp and
measures stage 1's gain on transistors with that word. `make trimsearch` runs the same procedure
on the whole converter on transistors (design notes, Where the trim lands).

## Curves

The curves are made by `make plots` from a finished sign-off run (`tools/plots.py`).

PLOTS
