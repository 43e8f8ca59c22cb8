stage1_gain: stage 1 on its core with stage 2 as load, residue read where stage 2 samples it
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice

* Gear at reltol 1e-3 read the slopes and the tail within 0.004% of the header's 1e-4 at tt and
* slow, in half the time. The trapezoidal rule moved the tail by 0.02%.
.option reltol=1e-3 method=gear
.option klu

.param first=4
.param count=10

Vavdd avdd 0 pwl(0 0 1n 0 31n {vdd})
Vdvdd dvdd 0 pwl(0 0 1n 0 31n {dvdd})

* references through 5 ohm, decoupled on chip
Vvrefp vrefp_s 0 0.75
Rvrefp vrefp_s vrefp 5
XCdvrefp vrefp 0 cap_cmim w=36u l=36u
Vvrefn vrefn_s 0 0.35
Rvrefn vrefn_s vrefn 5
XCdvrefn vrefn 0 cap_cmim w=36u l=36u
Vvcm vcm_s 0 0.55
Rvcm vcm_s vcm 5
XCdvcm vcm 0 cap_cmim w=36u l=36u

* threshold pins as the macro has them: 1 kohm from the source and 0.2 pF on chip. Without the
* capacitors the comparator kickback moved the stage-1 thresholds to about zero.
Vthp vthp_s 0 0.60
Vthn vthn_s 0 0.50
Rthp vthp_s vthp 1k
XCvthp vthp 0 cap_cmim w=11.5u l=11.5u
Rthn vthn_s vthn 1k
XCvthn vthn 0 cap_cmim w=11.5u l=11.5u
Rvt1hp vthp_s vt1hp 1k
XCvt1hp vt1hp 0 cap_cmim w=11.5u l=11.5u
Rvt1ln vthp_s vt1ln 1k
XCvt1ln vt1ln 0 cap_cmim w=11.5u l=11.5u
Rvt1hn vthn_s vt1hn 1k
XCvt1hn vt1hn 0 cap_cmim w=11.5u l=11.5u
Rvt1lp vthn_s vt1lp 1k
XCvt1lp vt1lp 0 cap_cmim w=11.5u l=11.5u

Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* inputs (Vinp, Vinn), trim pins (Vtrim0 to Vtrim4) and any planted error
.include stimulus.spice
Rinp inp_s vinp 50
Rinn inn_s vinn 50

Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
Xs1 avdd 0 ib1 vcmi vcm vrefp vrefn vinp vinn r1p r1n vt1hp vt1hn vt1lp vt1ln
+ ph1 ph1b ph1e ph1eb ph2 ph2b trim4 trim3 trim2 trim1 trim0 d1h d1l stage1
Xs2 avdd 0 ib2 vcmi vcm vrefp vrefn r1p r1n r2p r2n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage
Xload avdd 0 vcmi r2p r2n ph1 ph1b ph1e stageload
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xb1h dec1 d1h dvdd 0 sg13g2_buf_1
Xb1l dec0 d1l dvdd 0 sg13g2_buf_1

.csparam half = {dvdd/2}
.csparam first = {first}
.csparam count = {count}
.csparam stop = {count*100e-9+10e-9}

.control
set num_threads=1
save r1p r1n dec1 dec0 ph2e
tran 0.5n $&stop 0 1n uic
rusage time
let r1 = v(r1p) - v(r1n)
let dbit = (v(dec1) gt half) + (v(dec0) gt half) - 1

* Stage 2 holds the residue where ph2e falls at the end of each amplify phase. A failed meas
* keeps its old value, so the instant is cleared before each one.
let index = first
while index < count
  let start = index * 100e-9 + 60e-9
  let instant = 0
  meas tran instant when v(ph2e)=$&half fall=1 td=$&start
  let early = instant - 5e-9
  meas tran res find r1 at=$&instant
  meas tran before find r1 at=$&early
  meas tran dec find dbit at=$&instant
  let number = index - first
  echo "sample $&number $&instant $&res $&before $&dec"
  let index = index + 1
end
.endc

.end
