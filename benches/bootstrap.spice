bootstrap testbench: on-resistance over the signal range and device stress
.param rsrc=50

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks from kit drivers, 20 ns a level, switch on from 1 ns to 11 ns
* clkb is taken from clk, so it rises after clk falls as in the stage drivers
Vck ckin 0 PULSE(0 {dvdd} 1n 100p 100p 9.9n 20n)
Xck clk ckin vdd vss sg13g2_buf_4
Xckb clkb clk vdd vss sg13g2_inv_4

* source: settle at level - 40 mV, then ramp to the level at 100 mV/ns
Vsrc src 0 PWL(0 0.26 8n 0.26 8.4n 0.30 20n 0.36 28n 0.36 28.4n 0.40 40n 0.46 48n 0.46 48.4n 0.50
+ 60n 0.56 68n 0.56 68.4n 0.60 80n 0.66 88n 0.66 88.4n 0.70 100n 0.76 108n 0.76 108.4n 0.80)
Rsrc src in {rsrc}

Xsw vdd vss clk clkb in out gate top bottom bootstrap

* sampling capacitor, current sensed on its top plate
Vsense out hold 0
XCs hold vss cap_cmim w=16.3u l=16.3u

* supply for the control section
.csparam supply = {vdd}

.control
set num_threads=1
save v(in) v(out) v(clk) v(clkb) i(Vsense) v(vdd) v(gate) v(top) v(bottom) v(xsw.ctl) v(xsw.mid)
tran 5p 112n

* on-resistance at the end of each ramp
let ron = vector(6)
let k = 0
repeat 6
  let tm = 8.4e-9 + k * 20e-9
  meas tran vin find v(in) at=$&tm
  meas tran vout find v(out) at=$&tm
  meas tran isw find i(Vsense) at=$&tm
  let ron[k] = (vin - vout) / isw
  let k = k + 1
end
print ron
let ron_max_ohm = vecmax(ron)
let ron_ratio = vecmax(ron) / vecmin(ron)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_ratio = $&ron_ratio"

* turn-on at 0.8 V: clk 50% to gate-source drive at 90% of its settled value
let half = v(vdd)[0] / 2
meas tran tclk when v(clk)=$&half rise=6
let drive = v(gate) - v(in)
meas tran vgs_on find drive at=107n
let vgs90 = 0.9 * vgs_on
meas tran tgate when drive=$&vgs90 rise=1 from=100n
let ton_ns = (tgate - tclk) * 1e9
echo "ton_ns = $&ton_ns"
echo "vgs_on_v = $&vgs_on"

* largest terminal-to-terminal voltage of any device in the switch
let g = v(gate)
let t = v(top)
let b = v(bottom)
let c = v(xsw.ctl)
let m = v(xsw.mid)
let s = vector(22)
let s[0] = vecmax(abs(v(out) - g))
let s[1] = vecmax(abs(g - v(in)))
let s[2] = vecmax(abs(v(out) - v(in)))
let s[3] = vecmax(abs(b - v(clkb)))
let s[4] = vecmax(abs(v(clkb)))
let s[5] = vecmax(abs(b))
let s[6] = vecmax(abs(v(vdd) - g))
let s[7] = vecmax(abs(g - t))
let s[8] = vecmax(abs(v(vdd) - t))
let s[9] = vecmax(abs(b - g))
let s[10] = vecmax(abs(b - v(in)))
let s[11] = vecmax(abs(g - c))
let s[12] = vecmax(abs(c - t))
let s[13] = vecmax(abs(c - v(clk)))
let s[14] = vecmax(abs(v(clk) - b))
let s[15] = vecmax(abs(c - b))
let s[16] = vecmax(abs(v(vdd) - m))
let s[17] = vecmax(abs(g - m))
let s[18] = vecmax(abs(m - v(clkb)))
let s[19] = vecmax(abs(m))
let s[20] = vecmax(abs(v(vdd) - v(clkb)))
let s[21] = vecmax(abs(v(clk)))

let stress_max_v = vecmax(s)
echo "stress_max_v = $&stress_max_v"

* forward bias of any junction (PMOS wells on top, NMOS on vss)
let fw = vector(7)
let fw[0] = vecmax(v(vdd) - t)
let fw[1] = vecmax(g - t)
let fw[2] = vecmax(c - t)
let fw[3] = -1 * vecmin(b)
let fw[4] = -1 * vecmin(c)
let fw[5] = -1 * vecmin(g)
let fw[6] = -1 * vecmin(m)

let forward_max_v = vecmax(fw)
echo "forward_max_v = $&forward_max_v"

* margins against the device-voltage rule, negative when broken
let stress_margin_v = supply - stress_max_v
let junction_margin_v = -1 * forward_max_v
echo "stress_margin_v = $&stress_margin_v"
echo "junction_margin_v = $&junction_margin_v"
.endc
.end
