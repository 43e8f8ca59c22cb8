offset: input-referred offset of stages 1 to 3 at zero input, before trim
* Gear at reltol 1e-3: the trapezoidal rule stopped single samples on a too-small timestep at
* vrefp, in the supply ramp and at a clock edge (453 ns), with xmu 0.4 as well. Gear ran the same
* sample through in 1.3 times the time.
.option reltol=1e-3 method=gear
.option klu
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice

* the supplies ramp up in 30 ns and the transient starts from zero
* A point every nanosecond holds the step well under 1 ns while the logic wakes up in the ramp.
Vavdd avdd 0 pwl(0 0 1n 0 2n {1*vdd/30} 3n {2*vdd/30} 4n {3*vdd/30} 5n {4*vdd/30} 6n {5*vdd/30} 7n
+ {6*vdd/30} 8n {7*vdd/30} 9n {8*vdd/30} 10n {9*vdd/30} 11n {10*vdd/30} 12n {11*vdd/30} 13n
+ {12*vdd/30} 14n {13*vdd/30} 15n {14*vdd/30} 16n {15*vdd/30} 17n {16*vdd/30} 18n {17*vdd/30} 19n
+ {18*vdd/30} 20n {19*vdd/30} 21n {20*vdd/30} 22n {21*vdd/30} 23n {22*vdd/30} 24n {23*vdd/30} 25n
+ {24*vdd/30} 26n {25*vdd/30} 27n {26*vdd/30} 28n {27*vdd/30} 29n {28*vdd/30} 30n {29*vdd/30} 31n
+ {vdd})
Vdvdd dvdd 0 pwl(0 0 1n 0 2n {1*dvdd/30} 3n {2*dvdd/30} 4n {3*dvdd/30} 5n {4*dvdd/30} 6n {5*dvdd/30}
+ 7n {6*dvdd/30} 8n {7*dvdd/30} 9n {8*dvdd/30} 10n {9*dvdd/30} 11n {10*dvdd/30} 12n {11*dvdd/30} 13n
+ {12*dvdd/30} 14n {13*dvdd/30} 15n {14*dvdd/30} 16n {15*dvdd/30} 17n {16*dvdd/30} 18n {17*dvdd/30}
+ 19n {18*dvdd/30} 20n {19*dvdd/30} 21n {20*dvdd/30} 22n {21*dvdd/30} 23n {22*dvdd/30} 24n
+ {23*dvdd/30} 25n {24*dvdd/30} 26n {25*dvdd/30} 27n {26*dvdd/30} 28n {27*dvdd/30} 29n {28*dvdd/30}
+ 30n {29*dvdd/30} 31n {dvdd})
* references, vcm and the input ramp with the supplies, as in the convert bench
Vrefp vrefp_s 0 pwl(0 0 1n 0 31n 0.75)
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 pwl(0 0 1n 0 31n 0.35)
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 pwl(0 0 1n 0 31n 0.55)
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

Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* zero differential input at vcm through 50 ohm a side
Vin in_s 0 pwl(0 0 1n 0 31n 0.55)
Rinp in_s vinp 50
Rinn in_s vinn 50

Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
Xs1 avdd 0 ib1 vcmi vcm vrefp vrefn vinp vinn r1p r1n vt1hp vt1hn vt1lp vt1ln
+ ph1 ph1b ph1e ph1eb ph2 ph2b trim4 trim3 trim2 trim1 trim0 d1h d1l stage1
Xs2 avdd 0 ib2 vcmi vcm vrefp vrefn r1p r1n r2p r2n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage
Xs3 avdd 0 ib3 vcmi vcm vrefp vrefn r2p r2n r3p r3n vthp vthn
+ ph1 ph1b ph1e ph1eb ph2 ph2b d3h d3l stage
Xload avdd 0 vcmi r3p r3n ph2 ph2b ph2e stageload

XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

Xb1h dec1 d1h dvdd 0 sg13g2_buf_1
Xb1l dec0 d1l dvdd 0 sg13g2_buf_1
Xb2h dec3 d2h dvdd 0 sg13g2_buf_1
Xb2l dec2 d2l dvdd 0 sg13g2_buf_1
Xb3h dec5 d3h dvdd 0 sg13g2_buf_1
Xb3l dec4 d3l dvdd 0 sg13g2_buf_1

* edge threshold for the control section
.csparam half = {vdd/2}

.control
set num_threads=1
save r1p r1n r3p r3n d1h d1l d2h d2l d3h d3l
tran 0.5n 600n 0 1n uic

* sample 3, once the CMFB has left its start-up preset: stage k amplifies it in the half cycle
* ending at 300 + 100 k ns (three seeds read within 0.004 mV of sample 5)
let r3 = v(r3p) - v(r3n)
let r1 = v(r1p) - v(r1n)
meas tran residue3 find r3 at=597e-9
meas tran residue1 find r1 at=397e-9
meas tran high1 find v(d1h) at=397e-9
meas tran low1 find v(d1l) at=397e-9
meas tran high2 find v(d2h) at=497e-9
meas tran low2 find v(d2l) at=497e-9
meas tran high3 find v(d3h) at=597e-9
meas tran low3 find v(d3l) at=597e-9

* undo the DAC steps, in case a comparator decided other than zero
let decision1 = (high1 gt half) + (low1 gt half) - 1
let decision2 = (high2 gt half) + (low2 gt half) - 1
let decision3 = (high3 gt half) + (low3 gt half) - 1
let offset = (residue3 + 0.4 * (4 * decision1 + 2 * decision2 + decision3)) / 8 * 1000
let stage1 = (residue1 + 0.4 * decision1) / 2 * 1000
echo "decision1 = $&decision1"
echo "decision2 = $&decision2"
echo "decision3 = $&decision3"
echo "offset_mv = $&offset"
echo "stage1_offset_mv = $&stage1"
.endc
.end
