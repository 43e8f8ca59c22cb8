* ota bench: both residue amplifiers in their amplify-phase loops, AC with the loops broken

* amplify-phase network of stage 1, Cs = Cf = 400 fF
.subckt loop1 vdd vss outp outn sump sumn cmfb vbcm vcm vcmi samp sampb amp ampb
XCfp sump outn cap_cmim w=16.28u l=16.28u
XCfn sumn outp cap_cmim w=16.28u l=16.28u
XCsp sump vcm cap_cmim w=16.28u l=16.28u
XCsn sumn vcm cap_cmim w=16.28u l=16.28u
Xcmfb vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb cmfb1
* preset timer at vdd, through the 20 fF step capacitor's switched-capacitor path at 10 MHz
* Held in the amplify phase the timer has no DC path, and at -40 C its leakage is too small for
* Newton to converge (the operating point then fell back to a transient). In the converter the
* step capacitor tops it up to vdd every cycle. The node is reached by its flattened name.
Rtimer vdd xcmfb.timer 5e6
Xrest vss outp outn sump sumn cmfb vbcm vcm vcmi rest
.ends

* amplify-phase network of stages 2 to 6, Cs = Cf = 200 fF
.subckt loop2 vdd vss outp outn sump sumn cmfb vbcm vcm vcmi samp sampb amp ampb
XCfp sump outn cap_cmim w=11.5u l=11.5u
XCfn sumn outp cap_cmim w=11.5u l=11.5u
XCsp sump vcm cap_cmim w=11.5u l=11.5u
XCsn sumn vcm cap_cmim w=11.5u l=11.5u
Xcmfb vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb cmfb2
* preset timer at vdd, through the 40 fF step capacitor at 10 MHz, as in loop1
Rtimer vdd xcmfb.timer 2.5e6
Xrest vss outp outn sump sumn cmfb vbcm vcm vcmi rest
.ends

.subckt rest vss outp outn sump sumn cmfb vbcm vcm vcmi
* next stage input, 400 fF
XClp outp vcm cap_cmim w=16.28u l=16.28u
XCln outn vcm cap_cmim w=16.28u l=16.28u

* wire estimates
* The summing node estimate holds the trim bridge and the reset switches, and the output one
* holds the bootstrapped input switches of the next stage.
Cwsump sump vss 25f
Cwsumn sumn vss 25f
Cwoutp outp vss 20f
Cwoutn outn vss 20f

* operating point only
* The reset switches and the refresh cycles hold these nodes in the converter. Here DC servos
* stand in for them through resistors that are negligible at the loop crossovers. The resistors
* must stay small enough that pair gate leakage (about 2 nA at slow) does not move the summing nodes.
Esumpset sumpset vss vol='v(vcmi) + (v(outn) - v(outp))/2'
Esumnset sumnset vss vol='v(vcmi) + (v(outp) - v(outn))/2'
Rsump sumpset sump 1e6
Rsumn sumnset sumn 1e6
Ecmset cmset vss vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
Rcmset cmset cmfb 1e6
.ends

* Every loop is broken in two copies of the circuit, once with voltage and once with current
* injection (Tian's method), because no break point has a source impedance far below its load.

* differential and common-mode loops, broken at the inputs and at the cmfb pin
.subckt amp1 vdd vss vcm vcmi samp sampb amp ampb vd=0 jd=0 vc=0 jc=0
Xota vdd vss gp gn outp outn cy vbcm ib ota1
Xloop vdd vss outp outn sp sn cx vbcm vcm vcmi samp sampb amp ampb loop1
* bias from the macro's own generator at this corner; its other outputs feed diode loads as
* the other OTAs would
Xbias vdd vss ib u2 u3 u4 u5 u6 uc bias
XMl2 u2 u2 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl3 u3 u3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 u4 u4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 u5 u5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 u6 u6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwuc uc vss 20f
Vdp sp gp dc 0 ac {vd}
Idp vss sp dc 0 ac {jd}
Vdn sn gn dc 0 ac {-vd}
Idn vss sn dc 0 ac {-jd}
Vc cx cy dc 0 ac {vc}
Ic vss cx dc 0 ac {jc}
.ends

.subckt amp2 vdd vss vcm vcmi samp sampb amp ampb vd=0 jd=0 vc=0 jc=0
Xota vdd vss gp gn outp outn cy vbcm ib ota2
Xloop vdd vss outp outn sp sn cx vbcm vcm vcmi samp sampb amp ampb loop2
* bias from the macro's own generator at this corner; its other outputs feed diode loads as
* the other OTAs would
Xbias vdd vss u1 ib u3 u4 u5 u6 uc bias
XMl1 u1 u1 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl3 u3 u3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 u4 u4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 u5 u5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 u6 u6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwuc uc vss 20f
Vdp sp gp dc 0 ac {vd}
Idp vss sp dc 0 ac {jd}
Vdn sn gn dc 0 ac {-vd}
Idn vss sn dc 0 ac {-jd}
Vc cx cy dc 0 ac {vc}
Ic vss cx dc 0 ac {jc}
.ends

* booster loops, broken at the outputs of the two boosters on the outp side
* These copies must match the ota1 and ota2 wrappers except for the two broken nets.
.subckt boost1 vdd vss vcm vcmi samp sampb amp ampb vn=0 jn=0 vp=0 jp=0
Xcore vdd vss gp gn outp outn cmfb vbcm ib foldp foldn srcp srcn ny gnn py gpn vrn vrp vbn vbc ota1_core
Xbnp vdd vss foldp vrn nx ib vbc ota1_boostn
Xbnn vdd vss foldn vrn gnn ib vbc ota1_boostn
Xbpp vdd vss srcp vrp px vbn ota1_boostp
Xbpn vdd vss srcn vrp gpn vbn ota1_boostp
Xloop vdd vss outp outn gp gn cmfb vbcm vcm vcmi samp sampb amp ampb loop1
* bias from the macro's own generator at this corner; its other outputs feed diode loads as
* the other OTAs would
Xbias vdd vss ib u2 u3 u4 u5 u6 uc bias
XMl2 u2 u2 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl3 u3 u3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 u4 u4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 u5 u5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 u6 u6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwuc uc vss 20f
Vn nx ny dc 0 ac {vn}
In vss nx dc 0 ac {jn}
Vp px py dc 0 ac {vp}
Ip vss px dc 0 ac {jp}
.ends

.subckt boost2 vdd vss vcm vcmi samp sampb amp ampb vn=0 jn=0 vp=0 jp=0
Xcore vdd vss gp gn outp outn cmfb vbcm ib foldp foldn srcp srcn ny gnn py gpn vrn vrp vbn vbc ota2_core
Xbnp vdd vss foldp vrn nx ib vbc ota2_boostn
Xbnn vdd vss foldn vrn gnn ib vbc ota2_boostn
Xbpp vdd vss srcp vrp px vbn ota2_boostp
Xbpn vdd vss srcn vrp gpn vbn ota2_boostp
Xloop vdd vss outp outn gp gn cmfb vbcm vcm vcmi samp sampb amp ampb loop2
* bias from the macro's own generator at this corner; its other outputs feed diode loads as
* the other OTAs would
Xbias vdd vss u1 ib u3 u4 u5 u6 uc bias
XMl1 u1 u1 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl3 u3 u3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 u4 u4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 u5 u5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 u6 u6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwuc uc vss 20f
Vn nx ny dc 0 ac {vn}
In vss nx dc 0 ac {jn}
Vp px py dc 0 ac {vp}
Ip vss px dc 0 ac {jp}
.ends

* supplies and levels
* Each power copy has its own supply, so that the other copies stay out of its current.
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
* vcm stays ideal: a source resistance shared by every copy couples their injections
Vcm vcm 0 0.55
* summing-node level from a generator of its own
Xbiascm vdd 0 t1 t2 t3 t4 t5 t6 vcmi bias
XMt1 t1 t1 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMt2 t2 t2 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMt3 t3 t3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMt4 t4 t4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMt5 t5 t5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMt6 t6 t6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* phases held in the amplify state
Vamp amp 0 {vdd}
Vampb ampb 0 0
Vsamp samp 0 0
Vsampb sampb 0 {vdd}

* copies, u for voltage and i for current injection
Xd1u vdd1 0 vcm vcmi samp sampb amp ampb amp1 vd=1
Xd1i vdd 0 vcm vcmi samp sampb amp ampb amp1 jd=1
Xc1u vdd 0 vcm vcmi samp sampb amp ampb amp1 vc=1
Xc1i vdd 0 vcm vcmi samp sampb amp ampb amp1 jc=1
Xn1u vdd 0 vcm vcmi samp sampb amp ampb boost1 vn=1
Xn1i vdd 0 vcm vcmi samp sampb amp ampb boost1 jn=1
Xp1u vdd 0 vcm vcmi samp sampb amp ampb boost1 vp=1
Xp1i vdd 0 vcm vcmi samp sampb amp ampb boost1 jp=1

Xd2u vdd2 0 vcm vcmi samp sampb amp ampb amp2 vd=1
Xd2i vdd 0 vcm vcmi samp sampb amp ampb amp2 jd=1
Xc2u vdd 0 vcm vcmi samp sampb amp ampb amp2 vc=1
Xc2i vdd 0 vcm vcmi samp sampb amp ampb amp2 jc=1
Xn2u vdd 0 vcm vcmi samp sampb amp ampb boost2 vn=1
Xn2i vdd 0 vcm vcmi samp sampb amp ampb boost2 jn=1
Xp2u vdd 0 vcm vcmi samp sampb amp ampb boost2 vp=1
Xp2i vdd 0 vcm vcmi samp sampb amp ampb boost2 jp=1

.control
set num_threads=1
op
let power1_mw = -i(vdd1) * v(vdd1) * 1e3
let power2_mw = -i(vdd2) * v(vdd2) * 1e3
print power1_mw power2_mw

ac dec 40 1 10g

* open-loop gain at the pins, and its unity-gain frequency with the real load
let amag1 = mag((v(xd1u.outp) - v(xd1u.outn)) / (v(xd1u.gp) - v(xd1u.gn)))
let amag2 = mag((v(xd2u.outp) - v(xd2u.outn)) / (v(xd2u.gp) - v(xd2u.gn)))
meas ac adc1 find amag1 at=1
meas ac adc2 find amag2 at=1
meas ac funity1 when amag1=1 fall=1
meas ac funity2 when amag2=1 fall=1

* loop gains, x at the driving side of each break
let t = -1/(1 - 1/(2*(i(v.xd1u.vdp)*v(xd1i.sp) - v(xd1u.sp)*i(v.xd1i.vdp)) + v(xd1u.sp) + i(v.xd1i.vdp)))
let loopd1 = mag(t)
let phased1 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xd2u.vdp)*v(xd2i.sp) - v(xd2u.sp)*i(v.xd2i.vdp)) + v(xd2u.sp) + i(v.xd2i.vdp)))
let loopd2 = mag(t)
let phased2 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xc1u.vc)*v(xc1i.cx) - v(xc1u.cx)*i(v.xc1i.vc)) + v(xc1u.cx) + i(v.xc1i.vc)))
let loopc1 = mag(t)
let phasec1 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xc2u.vc)*v(xc2i.cx) - v(xc2u.cx)*i(v.xc2i.vc)) + v(xc2u.cx) + i(v.xc2i.vc)))
let loopc2 = mag(t)
let phasec2 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xn1u.vn)*v(xn1i.nx) - v(xn1u.nx)*i(v.xn1i.vn)) + v(xn1u.nx) + i(v.xn1i.vn)))
let loopn1 = mag(t)
let phasen1 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xn2u.vn)*v(xn2i.nx) - v(xn2u.nx)*i(v.xn2i.vn)) + v(xn2u.nx) + i(v.xn2i.vn)))
let loopn2 = mag(t)
let phasen2 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xp1u.vp)*v(xp1i.px) - v(xp1u.px)*i(v.xp1i.vp)) + v(xp1u.px) + i(v.xp1i.vp)))
let loopp1 = mag(t)
let phasep1 = 180/pi*cph(t)
let t = -1/(1 - 1/(2*(i(v.xp2u.vp)*v(xp2i.px) - v(xp2u.px)*i(v.xp2i.vp)) + v(xp2u.px) + i(v.xp2i.vp)))
let loopp2 = mag(t)
let phasep2 = 180/pi*cph(t)

* crossovers and phases there
meas ac fd1 when loopd1=1 fall=1
meas ac fd2 when loopd2=1 fall=1
meas ac fc1 when loopc1=1 fall=1
meas ac fc2 when loopc2=1 fall=1
meas ac fn1 when loopn1=1 fall=1
meas ac fn2 when loopn2=1 fall=1
meas ac fp1 when loopp1=1 fall=1
meas ac fp2 when loopp2=1 fall=1
meas ac pd1 find phased1 at=fd1
meas ac pd2 find phased2 at=fd2
meas ac pc1 find phasec1 at=fc1
meas ac pc2 find phasec2 at=fc2
meas ac pn1 find phasen1 at=fn1
meas ac pn2 find phasen2 at=fn2
meas ac pp1 find phasep1 at=fp1
meas ac pp2 find phasep2 at=fp2

* figures
let gain1_db = 20*log10(adc1)
let gain2_db = 20*log10(adc2)
let ugf1_mhz = funity1/1e6
let ugf2_mhz = funity2/1e6
let margin1_deg = 180 + pd1
let margin2_deg = 180 + pd2
let cm_margin1_deg = 180 + pc1
let cm_margin2_deg = 180 + pc2
let booster_margin1_deg = 180 + (pn1 + pp1 - abs(pn1 - pp1))/2
let booster_margin2_deg = 180 + (pn2 + pp2 - abs(pn2 - pp2))/2
print gain1_db gain2_db margin1_deg margin2_deg cm_margin1_deg cm_margin2_deg
print booster_margin1_deg booster_margin2_deg ugf1_mhz ugf2_mhz
.endc

.end
