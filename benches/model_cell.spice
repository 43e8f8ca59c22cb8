model_cell: stage cell with its decision forced, residue read where the next stage samples it
.include ../spice/stage.spice
.include ../spice/stageload.spice
.include ../spice/clockgen.spice
* gear at reltol 1e-3, as the stage-1 gain deck
.option reltol=1e-3 method=gear
.option klu

.param first=4
.param count=17
.param hold=50e-9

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

* The pins come from thigh_s and tlow_s, which force the decision of each sample: far apart for
* D = 0, both at vcm for the sign of the input. Every pin has 1 kohm and 0.2 pF.
Rvthp thigh_s vthp 1k
XCvthp vthp 0 cap_cmim w=11.5u l=11.5u
Rvthn tlow_s vthn 1k
XCvthn vthn 0 cap_cmim w=11.5u l=11.5u

* clock (Vclk), inputs (Vinp, Vinn) and threshold sources (Vthigh, Vtlow)
.include stimulus.spice
Rclk clk_s clk 50
Rinp inp_s vinp 50
Rinn inn_s vinn 50

Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
Xstage avdd 0 ib2 vcmi vcm vrefp vrefn vinp vinn outp outn vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b dh dl stage
Xload avdd 0 vcmi outp outn ph1 ph1b ph1e stageload
XMl1 ib1 ib1 avdd avdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xbh dech dh dvdd 0 sg13g2_buf_1
Xbl decl dl dvdd 0 sg13g2_buf_1

.csparam half = {dvdd/2}
.csparam first = {first}
.csparam count = {count}
.csparam stop = {count*100e-9+50e-9+hold}

.control
set num_threads=1
save outp outn dech decl ph1 ph1e
tran 0.5n $&stop 0 1n uic
rusage time
let vr = v(outp) - v(outn)
let dbit = (v(dech) gt half) + (v(decl) gt half) - 1

* the cell samples while clk is low, so sample k amplifies from (k + 1) * 100 ns and is read
* where ph1e falls
let index = first
while index < count - 1
  let start = (index + 1) * 100e-9
  let tend = 0
  meas tran tend when v(ph1e)=$&half fall=1 td=$&start
  meas tran res find vr at=$&tend
  meas tran dec find dbit at=$&tend
  let number = index - first
  echo "sample $&number $&tend $&res $&dec"
  let index = index + 1
end

* The clock is held high over the last amplify phase. It is read at the instant where the one
* before it ended, counted from the rise of ph1, then halfway through the hold and 2 ns before
* the end.
let before = (count - 1) * 100e-9
let last = count * 100e-9
let early_before = before - 10e-9
let early_last = last - 10e-9
meas tran rise_before when v(ph1)=$&half rise=1 td=$&early_before
meas tran end_before when v(ph1e)=$&half fall=1 td=$&before
meas tran rise_last when v(ph1)=$&half rise=1 td=$&early_last
let tend = rise_last + end_before - rise_before
let midway = (tend + stop) / 2
let near_end = stop - 2e-9
meas tran res find vr at=$&tend
meas tran dec find dbit at=$&tend
meas tran halfway find vr at=$&midway
meas tran settled find vr at=$&near_end
let number = count - 1 - first
echo "sample $&number $&tend $&res $&dec"
echo "halfway_v = $&halfway"
echo "settled_v = $&settled"
.endc

.end
