compoffset testbench: input-referred comparator offset, thresholds at zero
.param vcm=0.55 rsrc=150 vstart=-0.045 vstop=0.045

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* signal through 50 ohm and the sampling switch estimate, ramped 1 mV a strobe
Vsp sp 0 PWL(0 {vcm+vstart/2} 2n {vcm+vstart/2} 902n {vcm+vstop/2})
Vsn sn 0 PWL(0 {vcm-vstart/2} 2n {vcm-vstart/2} 902n {vcm-vstop/2})
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}

* threshold pins both at vcm, 1 kohm from the source and 0.2 pF on chip as in the macro
Vt tp 0 {vcm}
Rtp tp refp 1k
Rtn tp refn 1k
XCtp refp vss cap_cmim w=11.5u l=11.5u
XCtn refn vss cap_cmim w=11.5u l=11.5u

* clock from a kit buffer, 10 ns a strobe
Vck ckin 0 PULSE(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xck clk ckin vdd vss sg13g2_buf_4

Xdut vdd vss inp inn refp refn clk q qb comparator

* loads
Xbq qbuf q vdd vss sg13g2_buf_1
Xbqb qbbuf qb vdd vss sg13g2_buf_1
Cdq q vss 10f
Cdqb qb vss 10f
Cwclk clk vss 10f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(inp) v(inn) v(vdd)
tran 0.2n 905n

* first strobe that decides high, read 4 ns after each rising clock
let half = v(vdd)[0] / 2
let flip = -1
let k = 0
repeat 90
  let tread = 6.1e-9 + k * 10e-9
  meas tran qk find v(q) at=$&tread
  if flip < 0
    if qk > half
      let flip = k
    end
  end
  let k = k + 1
end

* the input at the flipping strobe, less half a step
let tflip = 2.1e-9 + flip * 10e-9
let vd = v(inp) - v(inn)
meas tran vflip find vd at=$&tflip
let offset_mv = (vflip - 0.0005) * 1000
echo "flip_strobe = $&flip"
echo "offset_mv = $&offset_mv"
.endc
.end
