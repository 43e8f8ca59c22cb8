* vcmi: loop gain and phase margin of the vcmi buffer on its decoupling and reset-switch load

* The buffer's feedback gate is tied to its output inside the bias cell, so the loop has no net
* of its own to break. We drive a current into its other input (vt), read the closed-loop gain
* H = vcmi/vt, and take T = H/(1 - H) as the loop gain of this unity-gain loop. Against Tian's
* method on a copy of the cell with the feedback gate on a net of its own, T reads 5 to 7 degrees
* more margin and up to 0.9 dB less gain (design notes, Bias generator).

Vdd vdd 0 {vdd}

* one generator with the summing-node switches closed (c) and one with them open (o)
.subckt vcmiloop vdd vss vcmi swon
* OTA ibias pins
XL1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XL2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL3 ib3 ib3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL4 ib4 ib4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL5 ib5 ib5 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XL6 ib6 ib6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xbias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias

* summing-node reset switches, each onto a 100 fF summing node, as in the startup bench
XS1 vcmi swon sn1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS2 vcmi swon sn2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS3 vcmi swon sn3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS4 vcmi swon sn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS5 vcmi swon sn5 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS6 vcmi swon sn6 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS7 vcmi swon sn7 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS8 vcmi swon sn8 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS9 vcmi swon sn9 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS10 vcmi swon sn10 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS11 vcmi swon sn11 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS12 vcmi swon sn12 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XC1 sn1 vss cap_cmim w=8u l=8u
XC2 sn2 vss cap_cmim w=8u l=8u
XC3 sn3 vss cap_cmim w=8u l=8u
XC4 sn4 vss cap_cmim w=8u l=8u
XC5 sn5 vss cap_cmim w=8u l=8u
XC6 sn6 vss cap_cmim w=8u l=8u
XC7 sn7 vss cap_cmim w=8u l=8u
XC8 sn8 vss cap_cmim w=8u l=8u
XC9 sn9 vss cap_cmim w=8u l=8u
XC10 sn10 vss cap_cmim w=8u l=8u
XC11 sn11 vss cap_cmim w=8u l=8u
XC12 sn12 vss cap_cmim w=8u l=8u
XCL vcmi vss cap_cmim w=25.5u l=25.5u

* injection into the buffer's input, reached by its flattened name
Iinj vss xbias.vt dc 0 ac 1
.ends

Xc vdd 0 vcmic vdd vcmiloop
Xo vdd 0 vcmio 0 vcmiloop

.control
set num_threads=1
save vcmic vcmio xc.xbias.vt xo.xbias.vt
op
let vcmi_v = v(vcmic)
print vcmi_v
ac dec 40 1 1g

* loop gains
let h = v(vcmic)/v(xc.xbias.vt)
let t = h/(1 - h)
let loopc = mag(t)
let phasec = 180/pi*cph(t)
let h = v(vcmio)/v(xo.xbias.vt)
let t = h/(1 - h)
let loopo = mag(t)
let phaseo = 180/pi*cph(t)

* crossovers and phases there
meas ac gainc find loopc at=1
meas ac fc when loopc=1 fall=1
meas ac pc find phasec at=fc
meas ac fo when loopo=1 fall=1
meas ac po find phaseo at=fo

* figures
let gain_db = 20*log10(gainc)
let margin_closed_deg = 180 + pc
let margin_open_deg = 180 + po
let margin_deg = (margin_closed_deg + margin_open_deg - abs(margin_closed_deg - margin_open_deg))/2
let ugf_closed_mhz = fc/1e6
let ugf_open_mhz = fo/1e6
print gain_db margin_deg margin_closed_deg margin_open_deg ugf_closed_mhz ugf_open_mhz
.endc

.end
