* clockgen: phase timing, edges and power of the clock generator
.include ../spice/clockgen.spice

* The supply ramps up from zero because the operating point of the cross-coupled gates
* fails at slow. Measures start two cycles later.
Vdd dvdd 0 pwl(0 0 2n {dvdd})
Vclk clks 0 pulse(0 {dvdd} 10n 0.5n 0.5n 49.5n 100n)
Rclk clks clk 50

Xclk dvdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen

* switch gates of six stages
* 2 pF on each phase, 1 pF on each complement
XC1 ph1 0 cap_cmim w=36.5u l=36.5u
XC2 ph1e 0 cap_cmim w=36.5u l=36.5u
XC3 ph2 0 cap_cmim w=36.5u l=36.5u
XC4 ph2e 0 cap_cmim w=36.5u l=36.5u
XC5 ph1b 0 cap_cmim w=25.8u l=25.8u
XC6 ph1eb 0 cap_cmim w=25.8u l=25.8u
XC7 ph2b 0 cap_cmim w=25.8u l=25.8u
XC8 ph2eb 0 cap_cmim w=25.8u l=25.8u

.option reltol=1e-4 method=gear
.tran 10p 330n uic

.control
set num_threads=1
save dvdd ph1 ph1e ph2 ph2e ph1b ph2b i(vdd)
run
let supply = v(dvdd)[length(time)-1]
let half = supply/2
let lo = supply*0.1
let hi = supply*0.9

* clk falls at 160 ns and rises at 210 ns
meas tran f1 when v(ph1)=$&half fall=1 td=150n
meas tran f1e when v(ph1e)=$&half fall=1 td=150n
meas tran r2 when v(ph2)=$&half rise=1 td=150n
meas tran r2e when v(ph2e)=$&half rise=1 td=150n
meas tran f2 when v(ph2)=$&half fall=1 td=200n
meas tran f2e when v(ph2e)=$&half fall=1 td=200n
meas tran r1 when v(ph1)=$&half rise=1 td=200n
meas tran r1e when v(ph1e)=$&half rise=1 td=200n

let nov_a = min(vecmin(r2), vecmin(r2e)) - max(vecmax(f1), vecmax(f1e))
let nov_b = min(vecmin(r1), vecmin(r1e)) - max(vecmax(f2), vecmax(f2e))
let nonoverlap_ns = min(nov_a, nov_b)*1e9
let lead_ns = min(f1 - f1e, f2 - f2e)*1e9
let amplify_ns = (f2e - r2)*1e9

* 10-90 edges of the phase outputs
meas tran tr1a when v(ph1)=$&lo rise=1 td=200n
meas tran tr1b when v(ph1)=$&hi rise=1 td=200n
meas tran tf1a when v(ph1)=$&hi fall=1 td=150n
meas tran tf1b when v(ph1)=$&lo fall=1 td=150n
meas tran tr2a when v(ph2e)=$&lo rise=1 td=150n
meas tran tr2b when v(ph2e)=$&hi rise=1 td=150n
meas tran tf2a when v(ph2e)=$&hi fall=1 td=200n
meas tran tf2b when v(ph2e)=$&lo fall=1 td=200n
let edge_ns = max(max(tr1b - tr1a, tf1b - tf1a), max(tr2b - tr2a, tf2b - tf2a))*1e9

meas tran idd avg i(vdd) from=110n to=310n
let power_mw = -idd*supply*1e3

echo nonoverlap_ns = $&nonoverlap_ns
echo lead_ns = $&lead_ns
echo amplify_ns = $&amplify_ns
echo edge_ns = $&edge_ns
echo power_mw = $&power_mw
.endc
.end
