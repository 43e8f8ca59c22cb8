* startup: bias generator start-up from a core held at zero current through a supply ramp of trise
.param trise=1e-6
.param tstop={trise+40u}

Vdd vdd 0 pwl(0 0 {trise} {vdd})
* release and stop times for the measures
Vrel trel 0 {trise}
Vstop tstop 0 {tstop}

Xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias

* core held at zero current
* A ramp couples into the PMOS gates and starts the core on its own, which would hide a dead
* start-up device. Two bench clamps hold nb at ground and pb at vdd through the ramp and let go
* in 10 ns at its end, so the core must leave its zero-current state on its own.
* The clamps are tied to the core by its flattened net names.
Vhold holds 0 pwl(0 0 {trise} {vdd} {trise+10n} 0)
Rhold holds hold 1k
Vholdb holdbs 0 pwl(0 0 {trise} 0 {trise+10n} {vdd})
Rholdb holdbs holdb 1k
XHn xbias.nb hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHp xbias.pb holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* OTA ibias pins
Vsense ld1 ib1 0
XL1 ld1 ld1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3 ib3 ib3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL4 ib4 ib4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL5 ib5 ib5 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL6 ib6 ib6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* summing-node reset switches on vcmi
* Closed, each onto a 100 fF summing node, so vcmi sees their channel, gate overlap and junctions.
XS1 vcmi vdd sn1 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2 vcmi vdd sn2 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS3 vcmi vdd sn3 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS4 vcmi vdd sn4 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS5 vcmi vdd sn5 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS6 vcmi vdd sn6 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS7 vcmi vdd sn7 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS8 vcmi vdd sn8 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS9 vcmi vdd sn9 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS10 vcmi vdd sn10 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS11 vcmi vdd sn11 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS12 vcmi vdd sn12 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XC1 sn1 0 cap_cmim w=8u l=8u
XC2 sn2 0 cap_cmim w=8u l=8u
XC3 sn3 0 cap_cmim w=8u l=8u
XC4 sn4 0 cap_cmim w=8u l=8u
XC5 sn5 0 cap_cmim w=8u l=8u
XC6 sn6 0 cap_cmim w=8u l=8u
XC7 sn7 0 cap_cmim w=8u l=8u
XC8 sn8 0 cap_cmim w=8u l=8u
XC9 sn9 0 cap_cmim w=8u l=8u
XC10 sn10 0 cap_cmim w=8u l=8u
XC11 sn11 0 cap_cmim w=8u l=8u
XC12 sn12 0 cap_cmim w=8u l=8u
XCL vcmi 0 cap_cmim w=25.5u l=25.5u

.option reltol=1e-4 method=gear
.tran 20n {tstop} uic

.control
set num_threads=1
save vdd vcmi trel tstop i(vsense) i(vdd)
run

* final values over the last 2 us
let trel = v(trel)[0]
let tstop = v(tstop)[0]
let tend = time[length(time)-1]
let tfrom = tend - 2u
meas tran ib_final avg i(vsense) from=$&tfrom to=$&tend
meas tran ib_low min i(vsense) from=$&tfrom to=$&tend
meas tran ib_high max i(vsense) from=$&tfrom to=$&tend
meas tran vcmi_v avg v(vcmi) from=$&tfrom to=$&tend
let ib_ua = ib_final*1e6
meas tran idd avg i(vdd) from=$&tfrom to=$&tend
let power_mw = -idd*v(vdd)[length(time)-1]*1e3

* current left by the clamps at the release
meas tran ib_held find i(vsense) at=$&trel
let held_na = ib_held*1e9

* A core that never leaves zero, one still moving at the end, one that the clamps did not hold,
* or a transient that stopped early has no settling time to give, so it reads 1 ms. At fast the
* output mirror leaks about 0.5 uA with nb held at ground, which the held current allows for.
let band = 0.02*abs(ib_final)
let err = abs(i(vsense) - ib_final) - band
let settle_us = 1e3
let started = (ib_final gt 2e-6) and (ib_high - ib_low lt band) and (abs(ib_held) lt 0.25*ib_final) and (tend gt tstop - 1n)
if started
  let tlast = 1
  meas tran tlast when err=0 cross=last
  if tlast > trel
    let settle_us = (tlast - trel)*1e6
  end
end
echo settle_us = $&settle_us
echo held_na = $&held_na
echo ib_ua = $&ib_ua
echo vcmi_v = $&vcmi_v
echo power_mw = $&power_mw
.endc
.end
