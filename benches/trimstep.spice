trimstep: stage-1 residue at trim words 15, 16 and 17, the input held inside D = 0
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice

.option klu

* Both residues of a step come from one run, so reltol 1e-3 moves them alike: the steps of two
* samples stayed within 0.0013% of Cf of reltol 1e-4 in half the iterations. Keep the charge
* tolerance and the 0.5 ns step, because loosening either moved single residues by microvolts
* during their settling (design notes, Benches).
.option reltol=1e-3

* supplies and references ramp up in 30 ns with a point every nanosecond, as in the mdac1 deck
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
Vrefp vrefp_s 0 pwl(0 0 1n 0 31n 0.75)
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 pwl(0 0 1n 0 31n 0.35)
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 pwl(0 0 1n 0 31n 0.55)
Rcm vcm_s vcm 5
XCdrefp vrefp 0 cap_cmim w=36u l=36u
XCdrefn vrefn 0 cap_cmim w=36u l=36u
XCdvcm vcm 0 cap_cmim w=36u l=36u

* 10 MS/s clock, sampling while it is high
Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* Four warm-up cycles after the ramp at word 16, while the CMFB preset runs out and the common
* mode settles, then one sample a cycle: words 15, 16 and 17 at +80 mV, each after a cycle at
* +80 mV, and word 16 at -80 mV last for the offset and the stage gain. The residue still creeps
* by 6 uV from cycle 5 to 6 and by 2 uV from 6 to 7, against steps of about 120 uV.
* Pins and input change 5 ns into each sample phase.
Vinp inp_s 0 pwl(0 0.59 805n 0.59 806n 0.51)
Vinn inn_s 0 pwl(0 0.51 805n 0.51 806n 0.59)
Rinp inp_s vinp 50
Rinn inn_s vinn 50
Vtrim4 trim4_s 0 pwl(0 0 1n 0 31n {vdd} 505n {vdd} 506n 0 605n 0 606n {vdd})
Vtrim3 trim3_s 0 pwl(0 0 505n 0 506n {vdd} 605n {vdd} 606n 0)
Vtrim2 trim2_s 0 pwl(0 0 505n 0 506n {vdd} 605n {vdd} 606n 0)
Vtrim1 trim1_s 0 pwl(0 0 505n 0 506n {vdd} 605n {vdd} 606n 0)
Vtrim0 trim0_s 0 pwl(0 0 505n 0 506n {vdd} 605n {vdd} 606n 0 705n 0 706n {vdd} 805n {vdd} 806n 0)
Rtrim4 trim4_s trim4 1k
Rtrim3 trim3_s trim3 1k
Rtrim2 trim2_s trim2 1k
Rtrim1 trim1_s trim1 1k
Rtrim0 trim0_s trim0 1k

* decisions held at D = 0 (dh low, dl high), into the stage-1 DAC decode
Rdh 0 dh 1k
Rdl avdd dl 1k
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
Xload avdd 0 vcmi r1p r1n ph2 ph2b ph2e stageload

* the other bias outputs into OTA-like diode loads
XMl2 ib2 ib2 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.csparam half = {dvdd/2}

.control
set num_threads=1
save r1p r1n ph2
tran 0.2n 900n 0 0.5n uic
rusage time totiter accept rejected

* residue 45 ns into the amplify phases of cycles 5 to 8, in mV to 0.1 uV
let r1 = v(r1p) - v(r1n)
meas tran start5 when v(ph2)=$&half rise=1 td=540n
meas tran start6 when v(ph2)=$&half rise=1 td=640n
meas tran start7 when v(ph2)=$&half rise=1 td=740n
meas tran start8 when v(ph2)=$&half rise=1 td=840n
let at5 = start5 + 45n
let at6 = start6 + 45n
let at7 = start7 + 45n
let at8 = start8 + 45n
meas tran res5 find r1 at=$&at5
meas tran res6 find r1 at=$&at6
meas tran res7 find r1 at=$&at7
meas tran res8 find r1 at=$&at8
let residue_w15p_mv = res5 * 1000
let residue_w16p_mv = res6 * 1000
let residue_w17p_mv = res7 * 1000
let residue_w16n_mv = res8 * 1000
set numdgt=10
print residue_w15p_mv
print residue_w16p_mv
print residue_w17p_mv
print residue_w16n_mv
.endc
.end
