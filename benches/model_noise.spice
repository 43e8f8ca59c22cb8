model_noise: both residue amplifiers in their closed amplify-phase loops, .noise at the output

* amplify-phase network of stage 1, Cs = Cf = 400 fF, Cs driven from drivep and driven
.subckt close1 vdd vss outp outn sump sumn cmfb vbcm vcm vcmi samp sampb amp ampb drivep driven
XCfp sump outn cap_cmim w=16.28u l=16.28u
XCfn sumn outp cap_cmim w=16.28u l=16.28u
XCsp sump drivep cap_cmim w=16.28u l=16.28u
XCsn sumn driven cap_cmim w=16.28u l=16.28u
Xcmfb vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb cmfb1
Xrest vss outp outn sump sumn cmfb vbcm vcm vcmi rest
.ends

* amplify-phase network of stages 2 to 6, Cs = Cf = 200 fF
.subckt close2 vdd vss outp outn sump sumn cmfb vbcm vcm vcmi samp sampb amp ampb drivep driven
XCfp sump outn cap_cmim w=11.5u l=11.5u
XCfn sumn outp cap_cmim w=11.5u l=11.5u
XCsp sump drivep cap_cmim w=11.5u l=11.5u
XCsn sumn driven cap_cmim w=11.5u l=11.5u
Xcmfb vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb cmfb2
Xrest vss outp outn sump sumn cmfb vbcm vcm vcmi rest
.ends

.subckt rest vss outp outn sump sumn cmfb vbcm vcm vcmi
* next stage input, 400 fF
XClp outp vcm cap_cmim w=16.28u l=16.28u
XCln outn vcm cap_cmim w=16.28u l=16.28u

* wire estimates
Cwsump sump vss 25f
Cwsumn sumn vss 25f
Cwoutp outp vss 20f
Cwoutn outn vss 20f

* operating point only
* The summing nodes float in the amplify phase, so DC servos hold them through 1 Mohm. The
* resistors are kept out of the noise (noisy=0): their own 4kTR would add about kT/C of the
* summing node below the servo corner near 160 kHz, which the real reset switches do not.
Esumpset sumpset vss vol='v(vcmi) + (v(outn) - v(outp))/2'
Esumnset sumnset vss vol='v(vcmi) + (v(outp) - v(outn))/2'
Rsump sumpset sump 1e6 noisy=0
Rsumn sumnset sumn 1e6 noisy=0
Ecmset cmset vss vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
Rcmset cmset cmfb 1e6 noisy=0
.ends

* bias from the macro's own generator at this corner; its other outputs feed diode loads as
* the other OTAs would
.subckt loaded1 vdd vss ib
Xbias vdd vss ib u2 u3 u4 u5 u6 uc bias
XMl2 u2 u2 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl3 u3 u3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 u4 u4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 u5 u5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 u6 u6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwuc uc vss 20f
.ends

.subckt loaded2 vdd vss ib
Xbias vdd vss u1 ib u3 u4 u5 u6 uc bias
XMl1 u1 u1 vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMl3 u3 u3 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 u4 u4 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 u5 u5 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 u6 u6 vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cwuc uc vss 20f
.ends

* supplies and levels
Vdd vdd 0 {vdd}
Vcm vcm 0 0.55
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

* Cs bottom plates at vcm, one side through the drive source of the noise analysis
* A single-ended drive is enough for the differential gain, because cmfb rejects its half in
* common mode, and .noise takes exactly one input source.
Vdrive1 drive1 vcm dc 0 ac 1
Vdrive2 drive2 vcm dc 0 ac 1

* stage 1
Xb1 vdd 0 ib1 loaded1
Xota1 vdd 0 s1p s1n o1p o1n cm1 vb1 ib1 ota1
Xnet1 vdd 0 o1p o1n s1p s1n cm1 vb1 vcm vcmi samp sampb amp ampb drive1 vcm close1

* stage cell
Xb2 vdd 0 ib2 loaded2
Xota2 vdd 0 s2p s2n o2p o2n cm2 vb2 ib2 ota2
Xnet2 vdd 0 o2p o2n s2p s2n cm2 vb2 vcm vcmi samp sampb amp ampb drive2 vcm close2

.control
set num_threads=1
op

* closed-loop response from a Cs bottom plate, as a table
ac dec 40 1k 10g
let gain1 = mag(v(o1p) - v(o1n))
let gain2 = mag(v(o2p) - v(o2n))
wrdata response1.txt gain1
wrdata response2.txt gain2

* output noise densities, printed as tables
noise v(o1p,o1n) vdrive1 dec 40 1k 10g
setplot noise1
wrdata spectrum1.txt onoise_spectrum
setplot noise2
echo "ngspice_total1_v = $&onoise_total"
noise v(o2p,o2n) vdrive2 dec 40 1k 10g
setplot noise3
wrdata spectrum2.txt onoise_spectrum
setplot noise4
echo "ngspice_total2_v = $&onoise_total"
.endc

.end
