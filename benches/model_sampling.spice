model_sampling: stage-1 core sampling a full-scale sine near Nyquist, charge held after each sample phase
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice

* reltol 1e-3 rather than the header's 1e-4 halves the run, which keeps a set within its three
* CPU minutes. At tt it moved the early edge 24 ps against 1e-4 but the fitted aperture only 2 ps
* (560 against 558 ps), because the held charge moves with the edge. At slow the two agree to 1 ps.
.option reltol=1e-3

.param fin=4.5e6
.param amplitude=0.2
.param first=2
.param count=10

* the supplies ramp up in 30 ns and the transient starts from zero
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

* references up with the supplies
Vrefp vrefp_s 0 pwl(0 0 1n 0 31n 0.75)
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 pwl(0 0 1n 0 31n 0.35)
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 pwl(0 0 1n 0 31n 0.55)
Rcm vcm_s vcm 5
XCdrefp vrefp 0 cap_cmim w=36u l=36u
XCdrefn vrefn 0 cap_cmim w=36u l=36u
XCdvcm vcm 0 cap_cmim w=36u l=36u
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* clock, and the sine through 50 ohm on each side
Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50
Vinp inp_s 0 sin(0.55 {amplitude} {fin})
Vinn inn_s 0 sin(0.55 {-amplitude} {fin})
Rinp inp_s vinp 50
Rinn inn_s vinn 50

* decisions held at D = 0 (dh low, dl high), through the stage-1 decode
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
XMl2 ib2 ib2 avdd avdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.csparam half = {dvdd/2}
.csparam first = {first}
.csparam count = {count}

.control
set num_threads=1
save clk ph1 ph1e ph2 xcore.sa xcore.sb csa csb xcore.cfa xcore.cfb
+ xcore.bsa_gate xcore.bfa_gate xcore.bsb_gate xcore.bfb_gate r1p r1n
let stop = (first + count) * 100e-9 + 56e-9
tran 0.2n $&stop 0 1n uic

* Every plate floats in the gap between the sample and amplify phases. The summing node holds
* its charge from the early edge on, but follows the bottom plates through its own parasitic
* capacitance until they open, so the post-processing takes the charge from both voltages.
let held = (v(csa) + v(xcore.cfa))/2 - v(xcore.sa) - (v(csb) + v(xcore.cfb))/2 + v(xcore.sb)
let summing = v(xcore.sa) - v(xcore.sb)
let index = first
while index < first + count
  let begin = index * 100e-9 + 20e-9
  meas tran clock_fall when v(clk)=$&half fall=1 td=$&begin
  meas tran early_fall when v(ph1e)=$&half fall=1 td=$&begin
  meas tran sample_fall when v(ph1)=$&half fall=1 td=$&begin
  meas tran amplify_rise when v(ph2)=$&half rise=1 td=$&begin
  let open = early_fall + 0.2e-9
  meas tran held_open find held at=$&open
  meas tran summing_open find summing at=$&open
  meas tran held_gap find held at=$&amplify_rise
  meas tran summing_gap find summing at=$&amplify_rise
  let cycle = index * 100e-9
  let clock_ns = (clock_fall - cycle) * 1e9
  let early_ns = (early_fall - cycle) * 1e9
  let sample_ns = (sample_fall - cycle) * 1e9
  let amplify_ns = (amplify_rise - cycle) * 1e9
  echo "sample $&index $&clock_ns $&early_ns $&sample_ns $&amplify_ns $&held_open $&summing_open $&held_gap $&summing_gap"
  let index = index + 1
end
.endc

.end
