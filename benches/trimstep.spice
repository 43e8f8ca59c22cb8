trimstep testbench: stage-1 feedback capacitor against the trim word
.param vcm=0.55 vcmi=0.3 t0=0 t1=0 t2=0 t3=0 t4=0

* supplies and levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 5

* Cf bottom plate driven through 50 ohm; the summing node held at vcmi as the amplifier holds it
Vdrive drive 0 DC {vcm} AC 1
Rdrive drive cfa 50
Vsense sa_s 0 {vcmi}
Rsense sa_s sa 5

* trim word
Vtrim0 trim0 0 {t0*vdd}
Vtrim1 trim1 0 {t1*vdd}
Vtrim2 trim2 0 {t2*vdd}
Vtrim3 trim3 0 {t3*vdd}
Vtrim4 trim4 0 {t4*vdd}
Xtinv0 trimb0 trim0 vdd vss sg13g2_inv_1
Xtinv1 trimb1 trim1 vdd vss sg13g2_inv_1
Xtinv2 trimb2 trim2 vdd vss sg13g2_inv_1
Xtinv3 trimb3 trim3 vdd vss sg13g2_inv_1
Xtinv4 trimb4 trim4 vdd vss sg13g2_inv_1

* Cf, four 100 fF units, as in mdac1
XCf0 sa cfa cap_cmim w=8.11u l=8.11u
XCf1 sa cfa cap_cmim w=8.11u l=8.11u
XCf2 sa cfa cap_cmim w=8.11u l=8.11u
XCf3 sa cfa cap_cmim w=8.11u l=8.11u

* bridge and binary trim groups, as in mdac1
XCb sa tfa cap_cmim w=4.42u l=4.42u
XCu0_0 tfa x0 cap_cmim w=1.15u l=1.15u
XMn0 x0 trim0 cfa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp0 x0 trimb0 cfa vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcn0 x0 trimb0 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcp0 x0 trim0 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCu1_0 tfa x1 cap_cmim w=1.15u l=1.15u
XCu1_1 tfa x1 cap_cmim w=1.15u l=1.15u
XMn1 x1 trim1 cfa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp1 x1 trimb1 cfa vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcn1 x1 trimb1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcp1 x1 trim1 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCu2_0 tfa x2 cap_cmim w=1.15u l=1.15u
XCu2_1 tfa x2 cap_cmim w=1.15u l=1.15u
XCu2_2 tfa x2 cap_cmim w=1.15u l=1.15u
XCu2_3 tfa x2 cap_cmim w=1.15u l=1.15u
XMn2 x2 trim2 cfa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp2 x2 trimb2 cfa vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcn2 x2 trimb2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcp2 x2 trim2 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCu3_0 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_1 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_2 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_3 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_4 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_5 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_6 tfa x3 cap_cmim w=1.15u l=1.15u
XCu3_7 tfa x3 cap_cmim w=1.15u l=1.15u
XMn3 x3 trim3 cfa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp3 x3 trimb3 cfa vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcn3 x3 trimb3 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcp3 x3 trim3 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCu4_0 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_1 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_2 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_3 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_4 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_5 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_6 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_7 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_8 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_9 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_10 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_11 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_12 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_13 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_14 tfa x4 cap_cmim w=1.15u l=1.15u
XCu4_15 tfa x4 cap_cmim w=1.15u l=1.15u
XMn4 x4 trim4 cfa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp4 x4 trimb4 cfa vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcn4 x4 trimb4 vcm vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcp4 x4 trim4 vcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates of mdac1
Cwsa sa vss 10f
Cwcfa cfa vss 8f
Cwtfa tfa vss 3f

.control
set num_threads=1

* effective Cf at every word, from the charge into the held summing node at 1 MHz
let cf = vector(32)
let w = 0
repeat 32
  let rest = w
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  ac lin 1 1meg 1meg
  let cf[w] = abs(imag(i(Vsense))) / (2 * pi * 1e6)
  destroy all
  let w = w + 1
end

* steps on either side of word 16, in percent of Cf at 16
let step_low = (cf[16] - cf[15]) / cf[16] * 100
let step_high = (cf[17] - cf[16]) / cf[16] * 100
echo "step_pct = $&step_low"
echo "step_pct = $&step_high"

* every unit step against the mean step from word 0 to 31
let mean_step = (cf[31] - cf[0]) / 31
let mean_step_pct = mean_step / cf[16] * 100
let worst = 0
let w = 0
repeat 31
  let dev = abs((cf[w + 1] - cf[w]) / mean_step - 1)
  if dev > worst
    let worst = dev
  end
  let w = w + 1
end
let step_error_pct = worst * 100
let cf16_ff = cf[16] * 1e15
let range_pct = (cf[31] - cf[0]) / cf[16] * 100
echo "cf16_ff = $&cf16_ff"
echo "mean_step_pct = $&mean_step_pct"
echo "range_pct = $&range_pct"
echo "step_error_pct = $&step_error_pct"
.endc
.end
