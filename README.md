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

RESULTS

## Windows

The stages are set from three windows on their transfer curves (Yu Lin, Yield and performance
enhancement of analog and mixed signal circuits, chapter 6). `python3 -m valence.windows` gives:
a reference window of +-400 mV, critical points at +-400 mV (the full-scale input, and the input
next to a threshold that is 100 mV off: 70 mV of shift, 25 mV of comparator offset and 5 mV of
common-mode error), and so a saturation window of at least +-450 mV, which is 0.325 to 0.775 V on
each amplifier output. The thresholds at +-Vref/4 leave exactly the 100 mV of redundancy that this
error needs. The amplifiers keep their 1% gain window beyond +-580 mV in the OTA block runs.

## Commands

The whole converter on transistors at the typical corner:

    make convert

Every test: the Python tests, then `signoff run signoff/adc.toml`, which runs every bench at the
typical, slow and fast corners with a 20-sample mismatch run for the offset, and holds each figure
to the specification:

    make test

Both need ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Python 3,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make test`
installs the Python packages of `requirements.txt`, and `.ci/run` also installs the Debian
packages that it uses.

## Sign-off

`signoff` judges the design, and only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN passed everything except the items listed in `signoff/pending`, which
`make test` prints. That file holds every row of the specification not met yet, with its best
figure, and every part not built yet.

## Simulation time

SIMULATION_TIME
