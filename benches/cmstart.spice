cmstart: output common mode of every stage after power-up, inputs at mid-scale
.include ../spice/adc.spice

* the same step control as the convert bench
.option reltol=1e-3 method=trap xmu=0.4
.option klu
.option xtrtol=7

* supplies and references ramp from a zero start as in the convert bench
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
Vrefp vrefp_s 0 pwl(0 0 1n 0 31n 0.75)
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 pwl(0 0 1n 0 31n 0.35)
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 pwl(0 0 1n 0 31n 0.55)
Rcm vcm_s vcm 5

* thresholds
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

* mid-scale input, ramped with the references, 50 ohm a side
Vinp inp_s 0 pwl(0 0 1n 0 31n 0.55)
Vinn inn_s 0 pwl(0 0 1n 0 31n 0.55)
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

.control
set num_threads=1
save xadc.r1p xadc.r1n xadc.r2p xadc.r2n xadc.r3p xadc.r3n xadc.r4p xadc.r4n xadc.r5p xadc.r5n
+ xadc.r6p xadc.r6n
tran 1n 0.8u 0 1n uic

* a transient that stopped early has no common mode to judge, so it reads as a huge error
let tend = time[length(time) - 1]
if tend < 0.8e-6 - 1e-9
  echo "note: the transient stopped at $&tend"
  echo "cm_error_mv = 1000"
  quit
end

let cm1 = (v(xadc.r1p) + v(xadc.r1n)) / 2
let cm2 = (v(xadc.r2p) + v(xadc.r2n)) / 2
let cm3 = (v(xadc.r3p) + v(xadc.r3n)) / 2
let cm4 = (v(xadc.r4p) + v(xadc.r4n)) / 2
let cm5 = (v(xadc.r5p) + v(xadc.r5n)) / 2
let cm6 = (v(xadc.r6p) + v(xadc.r6n)) / 2

* Each stage is read 1 ns before its amplify phase ends: the odd stages amplify on ph2, which
* ends as clk rises, and the even stages on ph1, which ends as clk falls. The first judged
* cycle is cycle 5 (0.4 to 0.5 us), after four warm-up cycles. The settled value is the same
* stage's common mode at the end of its amplify phase in cycle 8, the last one simulated.
let worst = 0
let stage = 1
while stage < 7
  let odd = stage - 2 * floor(stage / 2)
  let offset = 49e-9 + odd * 50e-9
  let cycle = 1
  while cycle < 9
    let when = (cycle - 1) * 100e-9 + offset
    meas tran cm_at find cm$&stage at=$&when
    echo "stage $&stage cycle $&cycle common mode $&cm_at V"
    if cycle = 5
      let judged = cm_at
    end
    let cycle = cycle + 1
  end
  let error = abs(judged - cm_at) * 1000
  echo "stage $&stage error $&error mV"
  if error > worst
    let worst = error
  end
  let stage = stage + 1
end
echo "cm_error_mv = $&worst"
.endc
.end
