comparator testbench: decision time, threshold and common-mode sensitivity
.param vcm=0.55 vth=0.05 vshift=0 vd1=0 vd2=0 vd3=0 rsrc=150

* supplies and levels
Vdd vdd 0 {vdd}
Vss vss 0 0

* signal through 50 ohm and the sampling switch estimate
Vsp sp 0 PWL(0 {vcm+vd1/2} 10.4n {vcm+vd1/2} 10.6n {vcm+vd2/2} 20.4n {vcm+vd2/2} 20.6n {vcm+vd3/2})
Vsn sn 0 PWL(0 {vcm-vd1/2} 10.4n {vcm-vd1/2} 10.6n {vcm-vd2/2} 20.4n {vcm-vd2/2} 20.6n {vcm-vd3/2})
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}

* threshold pins, moved together by vshift
Vtp tp 0 {vcm+vshift+vth}
Vtn tn 0 {vcm+vshift-vth}
Rtp tp refp 50
Rtn tn refn 50

* clock from a kit buffer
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

* threshold search, pins at vcm +- vth and then shifted by +-10 mV
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = 0.01
let shifts[2] = -0.01
let found = vector(3)
let k = 0
repeat 3
  let lo = -0.05
  let hi = 0.25
  let shift = shifts[k]
  alterparam vshift = $&shift
  repeat 16
    let mid = (lo + hi) / 2
    alterparam vd1 = $&mid
    alterparam vd2 = $&mid
    alterparam vd3 = $&mid
    reset
    tran 10p 8n
    let qend = v(q)[length(v(q)) - 1]
    let half = v(vdd)[0] / 2
    if qend > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let found[k] = (lo + hi) / 2
  let k = k + 1
end
let threshold_mv = found[0] * 1000
let cm_shift_mv_per_mv = (found[1] - found[2]) / 0.02
echo "threshold_mv = $&threshold_mv"
echo "cm_shift_mv_per_mv = $&cm_shift_mv_per_mv"

* three strobes at +1, -1, +1 mV about the threshold
alterparam vshift = 0
let above = found[0] + 0.001
let below = found[0] - 0.001
alterparam vd1 = $&above
alterparam vd2 = $&below
alterparam vd3 = $&above
reset
tran 5p 30n
let half = v(vdd)[0] / 2
meas tran tclk2 when v(clk)=$&half rise=2
meas tran tclk3 when v(clk)=$&half rise=3
meas tran tfall when v(qb)=$&half rise=1 from=11n
meas tran trise when v(q)=$&half rise=1 from=21n
let down_ns = (tfall - tclk2) * 1e9
let up_ns = (trise - tclk3) * 1e9
let decide_ns = max(down_ns, up_ns)
echo "decide_ns = $&decide_ns"
let kick = abs(v(inp) - v(inn) - below)
meas tran kickmax max kick from=12n to=19n
let kickback_mv = kickmax * 1000
echo "kickback_mv = $&kickback_mv"
.endc
.end
