thresh: stage-1 thresholds moved outward by dth, codes and residue peaks of every stage
.include ../spice/adc.spice

* codes and residue peaks in millivolts need no tighter tolerance; the trapezoidal rule takes
* about 30% fewer steps than gear here, with the same codes at every corner
* xmu 0.4 damps the rule's ringing on the logic nodes that sit at a rail
.option reltol=1e-3 method=trap xmu=0.4
.option klu
* XSPICE cuts trtol to 1 when bridges are present; the logic only reads the converter,
* so the analog step control stays at its usual value
.option xtrtol=7

.param dth=0.07
.param lsb=3.125m thr={0.1+dth}
* code centres next to the moved and the nominal decision points, and both ends
.param chigh={floor(thr/lsb)+128} clow={floor(-thr/lsb)+128}
.param c0={128} c1={128} c2={128} c3={128} c4={chigh-2} c5={clow+2} c6={chigh+2} c7={clow-2} c8={254} c9={1} c10={158} c11={98} c12={162} c13={94}
.param v0={(c0-127.5)*lsb/2} v1={(c1-127.5)*lsb/2} v2={(c2-127.5)*lsb/2} v3={(c3-127.5)*lsb/2} v4={(c4-127.5)*lsb/2} v5={(c5-127.5)*lsb/2} v6={(c6-127.5)*lsb/2} v7={(c7-127.5)*lsb/2} v8={(c8-127.5)*lsb/2} v9={(c9-127.5)*lsb/2} v10={(c10-127.5)*lsb/2} v11={(c11-127.5)*lsb/2} v12={(c12-127.5)*lsb/2} v13={(c13-127.5)*lsb/2}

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
Vrefp vrefp_s 0 0.75
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 0.35
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 5

* stage-1 thresholds at +-(100 mV + dth), moved by dth/2 on both pins of each pair
Vt1hp vt1hp_s 0 {0.60+dth/2}
Vt1hn vt1hn_s 0 {0.50-dth/2}
Vt1lp vt1lp_s 0 {0.50-dth/2}
Vt1ln vt1ln_s 0 {0.60+dth/2}
Vthp vthp_s 0 0.6
Vthn vthn_s 0 0.5
Vflp vflp_s 0 0.65
Vfln vfln_s 0 0.45
Rt1hp vt1hp_s vt1hp 1k
Rt1hn vt1hn_s vt1hn 1k
Rt1lp vt1lp_s vt1lp 1k
Rt1ln vt1ln_s vt1ln 1k
Rthp vthp_s vthp 1k
Rthn vthn_s vthn 1k
Rflp vflp_s vflp 1k
Rfln vfln_s vfln 1k

Vtrim4 trim4 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0

Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* one input a sample, changed 40 ns before its sample phase with 1 ns edges
Vinp inp_s 0 pwl(0 {0.55+v0} 60n {0.55+v0} 61n {0.55+v1} 160n {0.55+v1} 161n {0.55+v2} 260n
+ {0.55+v2} 261n {0.55+v3} 360n {0.55+v3} 361n {0.55+v4} 460n {0.55+v4} 461n {0.55+v5} 560n
+ {0.55+v5} 561n {0.55+v6} 660n {0.55+v6} 661n {0.55+v7} 760n {0.55+v7} 761n {0.55+v8} 860n
+ {0.55+v8} 861n {0.55+v9} 960n {0.55+v9} 961n {0.55+v10} 1060n {0.55+v10} 1061n {0.55+v11} 1160n
+ {0.55+v11} 1161n {0.55+v12} 1260n {0.55+v12} 1261n {0.55+v13})
Vinn inn_s 0 pwl(0 {0.55-v0} 60n {0.55-v0} 61n {0.55-v1} 160n {0.55-v1} 161n {0.55-v2} 260n
+ {0.55-v2} 261n {0.55-v3} 360n {0.55-v3} 361n {0.55-v4} 460n {0.55-v4} 461n {0.55-v5} 560n
+ {0.55-v5} 561n {0.55-v6} 660n {0.55-v6} 661n {0.55-v7} 760n {0.55-v7} 761n {0.55-v8} 860n
+ {0.55-v8} 861n {0.55-v9} 960n {0.55-v9} 961n {0.55-v10} 1060n {0.55-v10} 1061n {0.55-v11} 1160n
+ {0.55-v11} 1161n {0.55-v12} 1260n {0.55-v12} 1261n {0.55-v13})
Rinp inp_s vinp 50
Rinn inn_s vinn 50

Xadc avdd dvdd 0 vinp vinn vrefp vrefn vcm vt1hp vt1hn vt1lp vt1ln vthp vthn vflp vfln clk
+ trim4 trim3 trim2 trim1 trim0 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 adc
Cdec14 dec14 0 5f
Cdec13 dec13 0 5f
Cdec12 dec12 0 5f
Cdec11 dec11 0 5f
Cdec10 dec10 0 5f
Cdec9 dec9 0 5f
Cdec8 dec8 0 5f
Cdec7 dec7 0 5f
Cdec6 dec6 0 5f
Cdec5 dec5 0 5f
Cdec4 dec4 0 5f
Cdec3 dec3 0 5f
Cdec2 dec2 0 5f
Cdec1 dec1 0 5f
Cdec0 dec0 0 5f

Vrst rst_s 0 pwl(0 0 20n 0 21n {dvdd})
Abridge [clk rst_s dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0]
+ [clk_d rst_d d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] logic_in
.model logic_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p)
Alogic [clk_d rst_d d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [c7 c6 c5 c4 c3 c2 c1 c0] correction
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/correction.vvp"]
Acode [c7 c6 c5 c4 c3 c2 c1 c0] [a7 a6 a5 a4 a3 a2 a1 a0] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
Bcode code 0 V=v(a7)*128+v(a6)*64+v(a5)*32+v(a4)*16+v(a3)*8+v(a2)*4+v(a1)*2+v(a0)

.csparam e0={c4} e1={c5} e2={c6} e3={c7} e4={c8} e5={c9} e6={c10} e7={c11} e8={c12} e9={c13}

.control
set num_threads=1
save code xadc.r1p xadc.r1n xadc.r2p xadc.r2n xadc.r3p xadc.r3n xadc.r4p xadc.r4n xadc.r5p xadc.r5n xadc.r6p xadc.r6n
tran 1n 1.85u 0 1n uic

* codes of samples 4 to 13, after four warm-up samples
compose expected values 0 0 0 0 0 0 0 0 0 0
let expected[0] = e0
let expected[1] = e1
let expected[2] = e2
let expected[3] = e3
let expected[4] = e4
let expected[5] = e5
let expected[6] = e6
let expected[7] = e7
let expected[8] = e8
let expected[9] = e9
* a transient that stopped early has no codes to judge, so it reads as a huge error
let tend = time[length(time) - 1]
let worst = 0
if tend < 1.85e-6 - 1e-9
  let worst = 1000
  echo "note: the transient stopped at $&tend"
end
let index = 0
while index < 10
  let when = 850e-9 + index * 100e-9
  meas tran got find v(code) at=$&when
  let want = expected[index]
  let miss = abs(got - want)
  echo "sample $&index code $&got expected $&want"
  if miss > worst
    let worst = miss
  end
  let index = index + 1
end
echo "code_error_lsb = $&worst"

* settled residue of each stage at the end of its amplify phase, samples 4 to 13
let res1 = v(xadc.r1p) - v(xadc.r1n)
let res2 = v(xadc.r2p) - v(xadc.r2n)
let res3 = v(xadc.r3p) - v(xadc.r3n)
let res4 = v(xadc.r4p) - v(xadc.r4n)
let res5 = v(xadc.r5p) - v(xadc.r5n)
let res6 = v(xadc.r6p) - v(xadc.r6n)
let peak = 0
let sample = 4
while sample < 14
  let when = sample * 100e-9 + 97e-9
  meas tran value find res1 at=$&when
  if abs(value) > peak
    let peak = abs(value)
  end
  let sample = sample + 1
end
let peak_mv = peak * 1000
echo "peak1_mv = $&peak_mv"

let peak = 0
let sample = 4
while sample < 14
  let when = sample * 100e-9 + 147e-9
  meas tran value find res2 at=$&when
  if abs(value) > peak
    let peak = abs(value)
  end
  let sample = sample + 1
end
let peak_mv = peak * 1000
echo "peak2_mv = $&peak_mv"

let peak = 0
let sample = 4
while sample < 14
  let when = sample * 100e-9 + 197e-9
  meas tran value find res3 at=$&when
  if abs(value) > peak
    let peak = abs(value)
  end
  let sample = sample + 1
end
let peak_mv = peak * 1000
echo "peak3_mv = $&peak_mv"

let peak = 0
let sample = 4
while sample < 14
  let when = sample * 100e-9 + 247e-9
  meas tran value find res4 at=$&when
  if abs(value) > peak
    let peak = abs(value)
  end
  let sample = sample + 1
end
let peak_mv = peak * 1000
echo "peak4_mv = $&peak_mv"

let peak = 0
let sample = 4
while sample < 14
  let when = sample * 100e-9 + 297e-9
  meas tran value find res5 at=$&when
  if abs(value) > peak
    let peak = abs(value)
  end
  let sample = sample + 1
end
let peak_mv = peak * 1000
echo "peak5_mv = $&peak_mv"

let peak = 0
let sample = 4
while sample < 14
  let when = sample * 100e-9 + 347e-9
  meas tran value find res6 at=$&when
  if abs(value) > peak
    let peak = abs(value)
  end
  let sample = sample + 1
end
let peak_mv = peak * 1000
echo "peak6_mv = $&peak_mv"

.endc
.end
