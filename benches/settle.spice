settle: stage-1 residue after a full-scale step, 45 ns into the amplify phase
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice

.option klu

* the supplies ramp up in 30 ns and the transient starts from zero
Vavdd avdd 0 pwl(0 0 1n 0 31n {vdd})
Vdvdd dvdd 0 pwl(0 0 1n 0 31n {dvdd})
Vrefp vrefp_s 0 0.75
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 0.35
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 5
XCdrefp vrefp 0 cap_cmim w=36u l=36u
XCdrefn vrefn 0 cap_cmim w=36u l=36u
XCdvcm vcm 0 cap_cmim w=36u l=36u
Vthp vthp_s 0 0.60
Rthp vthp_s vthp 1k
Vthn vthn_s 0 0.50
Rthn vthn_s vthn 1k
* stage-1 threshold pins as the macro has them: 1 kohm each from the source, 0.2 pF on chip
Rt1hp vthp_s vt1hp 1k
Rt1ln vthp_s vt1ln 1k
Rt1hn vthn_s vt1hn 1k
Rt1lp vthn_s vt1lp 1k
XCt1hp vt1hp 0 cap_cmim w=11.5u l=11.5u
XCt1hn vt1hn 0 cap_cmim w=11.5u l=11.5u
XCt1lp vt1lp 0 cap_cmim w=11.5u l=11.5u
XCt1ln vt1ln 0 cap_cmim w=11.5u l=11.5u
XCthp vthp 0 cap_cmim w=11.5u l=11.5u
XCthn vthn 0 cap_cmim w=11.5u l=11.5u
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* seven normal cycles, then an amplify phase of 400 ns that gives the settled residue
Vclk clk_s 0 pwl(0 0 0.5n {dvdd} 50n {dvdd} 50.5n 0 100n 0 100.5n {dvdd} 150n {dvdd} 150.5n 0 200n 0
+ 200.5n {dvdd} 250n {dvdd} 250.5n 0 300n 0 300.5n {dvdd} 350n {dvdd} 350.5n 0 400n 0 400.5n {dvdd}
+ 450n {dvdd} 450.5n 0 500n 0 500.5n {dvdd} 550n {dvdd} 550.5n 0 600n 0 600.5n {dvdd} 650n {dvdd}
+ 650.5n 0 700n 0 700.5n {dvdd} 750n {dvdd} 750.5n 0 1160n 0)
Rclk clk_s clk 50

* -0.39 V and +0.39 V in turn, so each +0.39 V sample is a full-scale step
Vinp inp_s 0 pwl(0 0.355000 60.000n 0.355000 61.000n 0.745000 160.000n 0.745000 161.000n 0.355000 260.000n
+ 0.355000 261.000n 0.745000 360.000n 0.745000 361.000n 0.355000 460.000n 0.355000 461.000n 0.745000
+ 560.000n 0.745000 561.000n 0.355000 660.000n 0.355000 661.000n 0.745000)
Vinn inn_s 0 pwl(0 0.745000 60.000n 0.745000 61.000n 0.355000 160.000n 0.355000 161.000n 0.745000 260.000n
+ 0.745000 261.000n 0.355000 360.000n 0.355000 361.000n 0.745000 460.000n 0.745000 461.000n 0.355000
+ 560.000n 0.355000 561.000n 0.745000 660.000n 0.745000 661.000n 0.355000)
Rinp inp_s vinp 50
Rinn inn_s vinn 50

Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
Xs1 avdd 0 ib1 vcmi vcm vrefp vrefn vinp vinn r1p r1n vt1hp vt1hn vt1lp vt1ln
+ ph1 ph1b ph1e ph1eb ph2 ph2b trim4 trim3 trim2 trim1 trim0 d1h d1l stage1
Xs2 avdd 0 ib2 vcmi vcm vrefp vrefn r1p r1n r2p r2n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage
Xload avdd 0 vcmi r2p r2n ph1 ph1b ph1e stageload

* the other bias outputs into OTA-like diode loads
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* decision buffers as in the macro
Xb1h dec1 d1h dvdd 0 sg13g2_buf_1
Xb1l dec0 d1l dvdd 0 sg13g2_buf_1
Xb2h dec3 d2h dvdd 0 sg13g2_buf_1
Xb2l dec2 d2l dvdd 0 sg13g2_buf_1

* edge threshold for the control section
.csparam half = {dvdd/2}

.control
set num_threads=1
save r1p r1n ph2 ph2e
tran 0.2n 1160n 0 0.5n uic

* sample 5 is the measured step after four warm-up samples, sample 7 the long amplify phase
meas tran step_start when v(ph2)=$&half rise=1 td=540e-9
meas tran window_end when v(ph2e)=$&half fall=1 td=$&step_start
meas tran long_start when v(ph2)=$&half rise=1 td=740e-9
let amplify = (window_end - step_start) * 1e9
echo "amplify_ns = $&amplify"
let at_normal = step_start + 45e-9
let at_long = long_start + 45e-9
let r1 = v(r1p) - v(r1n)
* the residue waveform for the datasheet's settling plot
wrdata residue.txt r1
meas tran residue find r1 at=$&at_normal
meas tran residue_long find r1 at=$&at_long
meas tran settled find r1 at=1150e-9

* residue error over the stage gain of 2, in input LSB of 3.125 mV
let error = abs(residue - settled) / 2 / 3.125m
let repeat = abs(residue_long - residue) / 2 / 3.125m
echo "error_lsb = $&error"
echo "repeat_lsb = $&repeat"
echo "settled_v = $&settled"
.endc
.end
