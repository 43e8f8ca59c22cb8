stagecell: one stage cell of stages 2 to 6 with its decision forced, residue error at the end of amplify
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

* threshold pins through 1 kohm, decoupled on chip as in the macro
* Both at 0.55 V the two comparators share a zero threshold, so every positive input gives +1
* and every negative one -1. At 0.95 and 0.15 V the thresholds are +-0.8 V and every input
* gives 0.
Vthp vthp_s 0 pwl(0 0.950 510n 0.950 511n 0.550 910n 0.550 911n 0.950)
Rthp vthp_s vthp 1k
Vthn vthn_s 0 pwl(0 0.150 510n 0.150 511n 0.550 910n 0.550 911n 0.150)
Rthn vthn_s vthn 1k
XCthp vthp 0 cap_cmim w=11.5u l=11.5u
XCthn vthn 0 cap_cmim w=11.5u l=11.5u

* 10 MS/s, the stage samples while clk is low and amplifies while it is high
Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* five warm-up samples at zero, then eight samples that change 10 ns into each amplify phase
* differential input: +0.4 +0.1 -0.4 -0.1 at the zero threshold, +0.2 -0.2 +0.1 -0.1 at the wide one
Vinp inp_s 0 pwl(0 0.550 510n 0.550 511n 0.750 610n 0.750 611n 0.600 710n 0.600 711n 0.350 810n 0.350
+ 811n 0.500 910n 0.500 911n 0.650 1010n 0.650 1011n 0.450 1110n 0.450 1111n 0.600
+ 1210n 0.600 1211n 0.500)
Vinn inn_s 0 pwl(0 0.550 510n 0.550 511n 0.350 610n 0.350 611n 0.500 710n 0.500 711n 0.750 810n 0.750
+ 811n 0.600 910n 0.600 911n 0.450 1010n 0.450 1011n 0.650 1110n 0.650 1111n 0.500
+ 1210n 0.500 1211n 0.600)
Rinp inp_s vinp 50
Rinn inn_s vinn 50

Xclock dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
Xstage avdd 0 ib2 vcmi vcm vrefp vrefn vinp vinn rp rn vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b dh dl stage
Xload avdd 0 vcmi rp rn ph1 ph1b ph1e stageload

* the other bias outputs into OTA-like diode loads
XMl1 ib1 ib1 avdd avdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl3 ib3 ib3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ib4 ib4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ib5 ib5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ib6 ib6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* decision buffers as in the macro
Xbh dech dh dvdd 0 sg13g2_buf_1
Xbl decl dl dvdd 0 sg13g2_buf_1

* edge threshold for the control section
.csparam half = {dvdd/2}

.control
set num_threads=1
save rp rn ph1e dech decl vrefp vrefn
tran 0.2n 1360n 0 0.5n uic

* applied inputs and the decisions they must give
compose vin values 0.4 0.1 (-0.4) (-0.1) 0.2 (-0.2) 0.1 (-0.1)
compose want values 1 1 (-1) (-1) 0 0 0 0
let vr = v(rp) - v(rn)
let vref = v(vrefp) - v(vrefn)
let dbit = (v(dech) gt half) + (v(decl) gt half) - 1
compose res values 0 0 0 0 0 0 0 0
let worst = 0
let wrong = 0

* Sample k is taken while clk is low in cycle k + 5 and amplified while it is high in the
* next cycle. The stage output is read where ph1e falls, the instant at which the next stage
* opens its summing nodes.
foreach k 0 1 2 3 4 5 6 7
  let start = ($k + 6) * 100e-9
  let tend = 0
  meas tran tend when v(ph1e)=$&half fall=1 td=$&start
  let late = start + 60e-9
  let wrong = wrong + (tend lt start) + (tend gt late)
  meas tran rk find vr at=$&tend
  meas tran dk find dbit at=$&tend
  meas tran refk find vref at=$&tend
  let wrong = wrong + (abs(dk - want[$k]) gt 0.5)
  let res[$k] = rk
  let vink = vin[$k]
  let ideal = 2 * vink - want[$k] * refk
  let worst = max(worst, abs(rk - ideal))
  echo "sample $k: vin = $&vink d = $&dk residue = $&rk ideal = $&ideal"
end

* The error is taken against the ideal residue 2 vin - d (vrefp - vrefn), so it holds the
* static gain error and charge injection as well as the settling error. The cell stands for
* stage 2, so its output error is divided by 4, the gain of stages 1 and 2, and given in input LSB
* of 3.125 mV. A wrong decision or a missed edge reads as 1000 LSB.
let error = worst / 4 / 3.125m + 1000 * (wrong gt 0)
let gain = (res[4] - res[5]) / 0.4
let dac_step = ((res[6] - res[1]) + (res[3] - res[7])) / 2
echo "error_lsb = $&error"
echo "gain = $&gain"
echo "dac_step_v = $&dac_step"
.endc
.end
