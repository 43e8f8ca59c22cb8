convert: whole converter on transistors, 32 inputs at code centres that change every sample
.include ../spice/adc.spice

* codes need no tighter tolerance, and it runs 1.8 times faster; the trapezoidal rule takes
* about 30% fewer steps than gear here, with the same codes and power at every corner
* xmu 0.4 damps the rule's ringing on the logic nodes that sit at a rail
.option reltol=1e-3 method=trap xmu=0.4
.option klu
* XSPICE cuts trtol to 1 when bridges are present; the logic only reads the converter,
* so the analog step control stays at its usual value
.option xtrtol=7

* supplies and references from the bench through their source resistance
* the supplies ramp up in 30 ns and the transient starts from zero, because the
* operating point of the whole converter does not converge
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
* the references ramp with the supplies: held at full value over an unpowered macro, the
* slow converter stopped on a too-small timestep at vrefp 28 ns into the ramp
Vrefp vrefp_s 0 pwl(0 0 1n 0 31n 0.75)
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 pwl(0 0 1n 0 31n 0.35)
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 pwl(0 0 1n 0 31n 0.55)
Rcm vcm_s vcm 5

* thresholds: stage 1 at +-100 mV, stages 2 to 6 at +-100 mV, flash at +-200 mV
Vt1hp vt1hp_s 0 0.60
Rt1hp vt1hp_s vt1hp 1k
Vt1hn vt1hn_s 0 0.50
Rt1hn vt1hn_s vt1hn 1k
Vt1lp vt1lp_s 0 0.50
Rt1lp vt1lp_s vt1lp 1k
Vt1ln vt1ln_s 0 0.60
Rt1ln vt1ln_s vt1ln 1k
Vthp vthp_s 0 0.60
Rthp vthp_s vthp 1k
Vthn vthn_s 0 0.50
Rthn vthn_s vthn 1k
Vflp vflp_s 0 0.65
Rflp vflp_s vflp 1k
Vfln vfln_s 0 0.45
Rfln vfln_s vfln 1k

* trim word 16
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* 10 MHz clock, 0.5 ns edges, 50 ohm
Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50

* input: code centres (c - 127.5) x 3.125 mV after four warm-up samples: first
* -0.45 V, +0.45 V, 1, 254, 95, 160, 96, 159, 127, 128, 32, 223, 64, 191, 10, 245,
* then 16 codes drawn with seed 11
* each held from 40 ns before its sample phase, changed with 1 ns edges, 50 ohm a side
* The two sources below are written by tools/convert_inputs.py --seed 11.
Vinp inp_s 0 pwl(0 0.550781 60.000n 0.550781 61.000n 0.550781 160.000n 0.550781 161.000n 0.550781
+ 260.000n 0.550781 261.000n 0.550781 360.000n 0.550781 361.000n 0.325000 460.000n 0.325000
+ 461.000n 0.775000 560.000n 0.775000 561.000n 0.352344 660.000n 0.352344 661.000n 0.747656
+ 760.000n 0.747656 761.000n 0.499219 860.000n 0.499219 861.000n 0.600781 960.000n 0.600781
+ 961.000n 0.500781 1060.000n 0.500781 1061.000n 0.599219 1160.000n 0.599219 1161.000n 0.549219
+ 1260.000n 0.549219 1261.000n 0.550781 1360.000n 0.550781 1361.000n 0.400781 1460.000n 0.400781
+ 1461.000n 0.699219 1560.000n 0.699219 1561.000n 0.450781 1660.000n 0.450781 1661.000n 0.649219
+ 1760.000n 0.649219 1761.000n 0.366406 1860.000n 0.366406 1861.000n 0.733594 1960.000n 0.733594
+ 1961.000n 0.403906 2060.000n 0.403906 2061.000n 0.400781 2160.000n 0.400781 2161.000n 0.669531
+ 2260.000n 0.669531 2261.000n 0.549219 2360.000n 0.549219 2361.000n 0.586719 2460.000n 0.586719
+ 2461.000n 0.589844 2560.000n 0.589844 2561.000n 0.635156 2660.000n 0.635156 2661.000n 0.361719
+ 2760.000n 0.361719 2761.000n 0.544531 2860.000n 0.544531 2861.000n 0.408594 2960.000n 0.408594
+ 2961.000n 0.510156 3060.000n 0.510156 3061.000n 0.721094 3160.000n 0.721094 3161.000n 0.569531
+ 3260.000n 0.569531 3261.000n 0.378906 3360.000n 0.378906 3361.000n 0.566406 3460.000n 0.566406
+ 3461.000n 0.402344)
Vinn inn_s 0 pwl(0 0.549219 60.000n 0.549219 61.000n 0.549219 160.000n 0.549219 161.000n 0.549219
+ 260.000n 0.549219 261.000n 0.549219 360.000n 0.549219 361.000n 0.775000 460.000n 0.775000
+ 461.000n 0.325000 560.000n 0.325000 561.000n 0.747656 660.000n 0.747656 661.000n 0.352344
+ 760.000n 0.352344 761.000n 0.600781 860.000n 0.600781 861.000n 0.499219 960.000n 0.499219
+ 961.000n 0.599219 1060.000n 0.599219 1061.000n 0.500781 1160.000n 0.500781 1161.000n 0.550781
+ 1260.000n 0.550781 1261.000n 0.549219 1360.000n 0.549219 1361.000n 0.699219 1460.000n 0.699219
+ 1461.000n 0.400781 1560.000n 0.400781 1561.000n 0.649219 1660.000n 0.649219 1661.000n 0.450781
+ 1760.000n 0.450781 1761.000n 0.733594 1860.000n 0.733594 1861.000n 0.366406 1960.000n 0.366406
+ 1961.000n 0.696094 2060.000n 0.696094 2061.000n 0.699219 2160.000n 0.699219 2161.000n 0.430469
+ 2260.000n 0.430469 2261.000n 0.550781 2360.000n 0.550781 2361.000n 0.513281 2460.000n 0.513281
+ 2461.000n 0.510156 2560.000n 0.510156 2561.000n 0.464844 2660.000n 0.464844 2661.000n 0.738281
+ 2760.000n 0.738281 2761.000n 0.555469 2860.000n 0.555469 2861.000n 0.691406 2960.000n 0.691406
+ 2961.000n 0.589844 3060.000n 0.589844 3061.000n 0.378906 3160.000n 0.378906 3161.000n 0.530469
+ 3260.000n 0.530469 3261.000n 0.721094 3360.000n 0.721094 3361.000n 0.533594 3460.000n 0.533594
+ 3461.000n 0.697656)
Rinp inp_s vinp 50
Rinn inn_s vinn 50

Xadc avdd dvdd 0 vinp vinn vrefp vrefn vcm vt1hp vt1hn vt1lp vt1ln vthp vthn vflp vfln clk
+ trim4 trim3 trim2 trim1 trim0 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4
+ dec3 dec2 dec1 dec0 adc

* pad and logic input load of each decision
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

* correction logic in Icarus; the bridges are the logic's own input thresholds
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

* supply power in mW
Bpower power 0 V=-(i(Vavdd)*{vdd}+i(Vdvdd)*{dvdd})*1000

.control
set num_threads=1
save code power
tran 1n 4.0u 0 1n uic
* elapsed seconds of the analysis (ngspice has no CPU-time reading); on a loaded machine
* they exceed the CPU time
rusage time trantime

* codes of samples 4 to 35 come out 4 cycles after their sample phase
compose expected values 0 255 1 254 95 160 96 159 127 128 32 223 64 191 10 245 34 32 204 127 151 153 182 7 124 37 102 237 140 18 138 33
* a transient that stopped early has no codes to judge, so it reads as a huge error
let tend = time[length(time) - 1]
let worst = 0
if tend < 4.0e-6 - 1e-9
  let worst = 1000
  echo "note: the transient stopped at $&tend"
end
let index = 0
while index < 32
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
echo "worst_lsb = $&worst"

meas tran power_mw avg v(power) from=1.2u to=2.2u
.endc
.end
