# valence-pipe

valence-pipe is an 8-bit, 10 MS/s pipelined ADC hard macro on IHP SG13G2 for the IF channel of an
automotive radar baseband. It converts a 0.8 Vpp differential input from sg13_lv devices alone, at
1.08 to 1.32 V and -40 to 125 C. Six 1.5-bit stages and a 2-bit flash resolve the input, and a
SystemVerilog block aligns their decisions and adds the overlapping bits. Stage 1 samples the input
directly through bootstrapped switches and carries a 5-bit trim of its feedback capacitor, set from
pins. Clock and references come from outside the macro.

```
 vinp/vinn -50R-> [bootstrap] -> [stage 1 + trim] -> [stage 2] -> ... -> [stage 6] -> [flash 2b]
                                      | 2b              | 2b               | 2b          | 3
 clk -> [clockgen] - ph1 ph1e ph2 ph2e -> all stages    v                  v             v
 [bias] - ibias x6, vcmi -> OTAs               [correction.sv: align + add] -> code[7:0]
```

RESULTS_TABLE

## Commands

The whole converter on transistors at the typical corner (about MINUTES minutes on one core):

    make convert

Every test: the Python tests and `signoff run signoff/adc.toml`, which runs every bench at the
typical, slow and fast corners and holds each figure to the specification:

    make test

Both need `ngspice` (45, with XSPICE and its Icarus co-simulation library), Icarus Verilog,
Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. `.ci/run` installs the Debian and Python packages and runs `make test`.

## Sign-off

`signoff` judges the design, and only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN passed everything except the items listed in `signoff/pending`, which CI
prints. That file holds every row of the specification not met yet, with its best figure, and
every part not built yet.
