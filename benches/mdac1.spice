mdac1: stage-1 core with its switches, residue after a full-scale step, 45 ns into the amplify phase
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice
.include ../spice/bias.spice
.include ../spice/bootstrap.spice
.include ../spice/comparator.spice
.include ../spice/ota2.spice
.include ../spice/cmfb2.spice

.option klu

* the supplies ramp up in 30 ns and the transient starts from zero
* A point every nanosecond holds the step well under 1 ns while the logic wakes up in the ramp.
* With 1 ns steps there, Newton ran off to NaN at slow (design notes, Simulation time).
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
* The references come up with the supplies. Held at full value from the start, they stopped a tt run
* of the extracted core in the ramp (timestep too small on vrefp).
Vrefp vrefp_s 0 pwl(0 0 1n 0 31n 0.75)
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 pwl(0 0 1n 0 31n 0.35)
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 pwl(0 0 1n 0 31n 0.55)
Rcm vcm_s vcm 5
XCdrefp vrefp 0 cap_cmim w=36u l=36u
XCdrefn vrefn 0 cap_cmim w=36u l=36u
XCdvcm vcm 0 cap_cmim w=36u l=36u
Vthp vthp_s 0 pwl(0 0 1n 0 31n 0.60)
Rthp vthp_s vthp 1k
Vthn vthn_s 0 pwl(0 0 1n 0 31n 0.50)
Rthn vthn_s vthn 1k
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
Vinp inp_s 0 pwl(0 0.355 60n 0.355 61n 0.745 160n 0.745 161n 0.355 260n 0.355 261n 0.745 360n 0.745
+ 361n 0.355 460n 0.355 461n 0.745 560n 0.745 561n 0.355 660n 0.355 661n 0.745)
Vinn inn_s 0 pwl(0 0.745 60n 0.745 61n 0.355 160n 0.355 161n 0.745 260n 0.745 261n 0.355 360n 0.355
+ 361n 0.745 460n 0.745 461n 0.355 560n 0.355 561n 0.745 660n 0.745 661n 0.355)
Rinp inp_s vinp 50
Rinn inn_s vinn 50

* both stage-1 decisions follow the input's sign (D = +1 or -1), set in the middle of each sample phase
Vdec dec_s 0 pwl(0 0 120n 0 120.5n {vdd} 220n {vdd} 220.5n 0 320n 0 320.5n {vdd} 420n {vdd} 420.5n 0
+ 520n 0 520.5n {vdd} 620n {vdd} 620.5n 0 720n 0 720.5n {vdd})
Rdh dec_s dh 1k
Rdl dec_s dl 1k

* the DAC decode of stage 1
Xdlb dlb dl avdd 0 sg13g2_inv_1
Xup upb dh ph2 avdd 0 sg13g2_nand2_1
Xupi up upb avdd 0 sg13g2_inv_1
Xdn dn dl ph2b avdd 0 sg13g2_nor2_1
Xdni dnb dn avdd 0 sg13g2_inv_1
Xmid midr dlb dh ph2b avdd 0 sg13g2_nor3_1
Xmidb midb midr avdd 0 sg13g2_inv_2
Xmidd mid midb avdd 0 sg13g2_inv_2

Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
Xcore avdd 0 ib1 vcmi vcm vrefp vrefn vinp vinn csa csb r1p r1n ph1 ph1b ph1e ph2 ph2b
+ mid midb up upb dn dnb trim4 trim3 trim2 trim1 trim0 mdac1
Xs2 avdd 0 ib2 vcmi vcm vrefp vrefn r1p r1n r2p r2n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage
Xload avdd 0 vcmi r2p r2n ph1 ph1b ph1e stageload

* the other bias outputs into OTA-like diode loads
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* stage-2 decision buffers as in the macro
Xb2h dec3 d2h dvdd 0 sg13g2_buf_1
Xb2l dec2 d2l dvdd 0 sg13g2_buf_1

.csparam half = {dvdd/2}

.control
set num_threads=1
save r1p r1n ph2 ph2e
tran 0.2n 1160n 0 0.5n uic

* sample 5 is the measured step after four warm-up samples, sample 7 the long amplify phase
meas tran step_start when v(ph2)=$&half rise=1 td=540e-9
meas tran long_start when v(ph2)=$&half rise=1 td=740e-9
let at_normal = step_start + 45e-9
let r1 = v(r1p) - v(r1n)
meas tran residue find r1 at=$&at_normal
meas tran settled find r1 at=1150e-9

* residue error over the stage gain of 2, in input LSB of 3.125 mV
let error = abs(residue - settled) / 2 / 3.125m
echo "error_lsb = $&error"
echo "settled_v = $&settled"
.endc
.end
