window: closed-loop gain sweep of the stage-1 and stage-2 cores, for the 1% gain window
.include ../spice/stage1.spice
.include ../spice/stage.spice
.include ../spice/stageload.spice

* gear at reltol 1e-3 gave the same windows as 1e-4 at slow (559.7 and 559.5 mV) in 55% of the time
.option reltol=1e-3 method=gear
.option klu

* the supplies ramp up in 30 ns and the transient starts from zero
Vavdd avdd 0 pwl(0 0 1n 0 31n {vdd})
Vrefp vrefp_s 0 0.75
Rrefp vrefp_s vrefp 5
Vrefn vrefn_s 0 0.35
Rrefn vrefn_s vrefn 5
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 5
XCdrefp vrefp 0 cap_cmim w=36u l=36u
XCdrefn vrefn 0 cap_cmim w=36u l=36u
XCdvcm vcm 0 cap_cmim w=36u l=36u

* closed-loop gain sweeps: each core runs 15 cycles of 20 ns, so that its switched-capacitor CMFB
* settles (a single reset left the output common mode of mdac1 at 0.87 V), then amplifies from
* 290 ns while its Cs plates ramp
Vsps sps 0 pwl(0n {vdd} 9n {vdd} 9.5n 0 20n 0 20.5n {vdd} 29n {vdd} 29.5n 0 40n 0 40.5n {vdd} 49n
+ {vdd} 49.5n 0 60n 0 60.5n {vdd} 69n {vdd} 69.5n 0 80n 0 80.5n {vdd} 89n {vdd} 89.5n 0 100n 0 100.5n
+ {vdd} 109n {vdd} 109.5n 0 120n 0 120.5n {vdd} 129n {vdd} 129.5n 0 140n 0 140.5n {vdd} 149n {vdd}
+ 149.5n 0 160n 0 160.5n {vdd} 169n {vdd} 169.5n 0 180n 0 180.5n {vdd} 189n {vdd} 189.5n 0 200n 0
+ 200.5n {vdd} 209n {vdd} 209.5n 0 220n 0 220.5n {vdd} 229n {vdd} 229.5n 0 240n 0 240.5n {vdd} 249n
+ {vdd} 249.5n 0 260n 0 260.5n {vdd} 269n {vdd} 269.5n 0 280n 0 280.5n {vdd} 289n {vdd} 289.5n 0)
Vspsb spsb 0 pwl(0n 0 9n 0 9.5n {vdd} 20n {vdd} 20.5n 0 29n 0 29.5n {vdd} 40n {vdd} 40.5n 0 49n 0
+ 49.5n {vdd} 60n {vdd} 60.5n 0 69n 0 69.5n {vdd} 80n {vdd} 80.5n 0 89n 0 89.5n {vdd} 100n {vdd}
+ 100.5n 0 109n 0 109.5n {vdd} 120n {vdd} 120.5n 0 129n 0 129.5n {vdd} 140n {vdd} 140.5n 0 149n 0
+ 149.5n {vdd} 160n {vdd} 160.5n 0 169n 0 169.5n {vdd} 180n {vdd} 180.5n 0 189n 0 189.5n {vdd} 200n
+ {vdd} 200.5n 0 209n 0 209.5n {vdd} 220n {vdd} 220.5n 0 229n 0 229.5n {vdd} 240n {vdd} 240.5n 0 249n
+ 0 249.5n {vdd} 260n {vdd} 260.5n 0 269n 0 269.5n {vdd} 280n {vdd} 280.5n 0 289n 0 289.5n {vdd})
Vspse spse 0 pwl(0n {vdd} 8.5n {vdd} 9n 0 20n 0 20.5n {vdd} 28.5n {vdd} 29n 0 40n 0 40.5n {vdd}
+ 48.5n {vdd} 49n 0 60n 0 60.5n {vdd} 68.5n {vdd} 69n 0 80n 0 80.5n {vdd} 88.5n {vdd} 89n 0 100n 0
+ 100.5n {vdd} 108.5n {vdd} 109n 0 120n 0 120.5n {vdd} 128.5n {vdd} 129n 0 140n 0 140.5n {vdd} 148.5n
+ {vdd} 149n 0 160n 0 160.5n {vdd} 168.5n {vdd} 169n 0 180n 0 180.5n {vdd} 188.5n {vdd} 189n 0 200n 0
+ 200.5n {vdd} 208.5n {vdd} 209n 0 220n 0 220.5n {vdd} 228.5n {vdd} 229n 0 240n 0 240.5n {vdd} 248.5n
+ {vdd} 249n 0 260n 0 260.5n {vdd} 268.5n {vdd} 269n 0 280n 0 280.5n {vdd} 288.5n {vdd} 289n 0)
Vspa spa 0 pwl(0n 0 10n 0 10.5n {vdd} 19n {vdd} 19.5n 0 30n 0 30.5n {vdd} 39n {vdd} 39.5n 0 50n 0
+ 50.5n {vdd} 59n {vdd} 59.5n 0 70n 0 70.5n {vdd} 79n {vdd} 79.5n 0 90n 0 90.5n {vdd} 99n {vdd} 99.5n
+ 0 110n 0 110.5n {vdd} 119n {vdd} 119.5n 0 130n 0 130.5n {vdd} 139n {vdd} 139.5n 0 150n 0 150.5n
+ {vdd} 159n {vdd} 159.5n 0 170n 0 170.5n {vdd} 179n {vdd} 179.5n 0 190n 0 190.5n {vdd} 199n {vdd}
+ 199.5n 0 210n 0 210.5n {vdd} 219n {vdd} 219.5n 0 230n 0 230.5n {vdd} 239n {vdd} 239.5n 0 250n 0
+ 250.5n {vdd} 259n {vdd} 259.5n 0 270n 0 270.5n {vdd} 279n {vdd} 279.5n 0 290n 0 290.5n {vdd})
Vspab spab 0 pwl(0n {vdd} 10n {vdd} 10.5n 0 19n 0 19.5n {vdd} 30n {vdd} 30.5n 0 39n 0 39.5n {vdd}
+ 50n {vdd} 50.5n 0 59n 0 59.5n {vdd} 70n {vdd} 70.5n 0 79n 0 79.5n {vdd} 90n {vdd} 90.5n 0 99n 0
+ 99.5n {vdd} 110n {vdd} 110.5n 0 119n 0 119.5n {vdd} 130n {vdd} 130.5n 0 139n 0 139.5n {vdd} 150n
+ {vdd} 150.5n 0 159n 0 159.5n {vdd} 170n {vdd} 170.5n 0 179n 0 179.5n {vdd} 190n {vdd} 190.5n 0 199n
+ 0 199.5n {vdd} 210n {vdd} 210.5n 0 219n 0 219.5n {vdd} 230n {vdd} 230.5n 0 239n 0 239.5n {vdd} 250n
+ {vdd} 250.5n 0 259n 0 259.5n {vdd} 270n {vdd} 270.5n 0 279n 0 279.5n {vdd} 290n {vdd} 290.5n 0)
Vsoff soff 0 0
Vson son 0 {vdd}
* Cs plates ramp to -0.6 V and then to +0.6 V differential, so the residue sweeps +-0.6 V
Vcsa csa_s 0 pwl(0 0.55 310n 0.55 610n 0.25 1610n 0.85)
Vcsb csb_s 0 pwl(0 0.55 310n 0.55 610n 0.85 1610n 0.25)
Rcs1a csa_s cs1a 50
Rcs1b csb_s cs1b 50
Xcore1 avdd 0 ibs1 vcmi vcm vrefp vrefn vcm vcm cs1a cs1b so1p so1n
+ sps spsb spse spa spab soff son soff son soff son son soff soff soff soff mdac1
Xnext1 avdd 0 vcmi so1p so1n spa spab spse stageload
Rcs2a csa_s cs2a 50
Rcs2b csb_s cs2b 50
Xbf2a avdd 0 sps spsb vcm cf2a bootstrap_wired
Xbf2b avdd 0 sps spsb vcm cf2b bootstrap_wired
Xbx2a avdd 0 spa spab cf2a so2p bootstrap_wired
Xbx2b avdd 0 spa spab cf2b so2n bootstrap_wired
Xcore2 avdd 0 ibs2 vcmi vcm vrefp vrefn cs2a cs2b cf2a cf2b so2p so2n
+ sps spsb spse spa spab soff son soff son mdac2
Xnext2 avdd 0 vcmi so2p so2n spa spab spse stageload
Xbias2 avdd 0 ibs1 ibs2 ibx3 ibx4 ibx5 ibx6 vcmi bias
XMl3 ibx3 ibx3 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl4 ibx4 ibx4 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl5 ibx5 ibx5 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMl6 ibx6 ibx6 avdd avdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
save cs1a cs1b so1p so1n cs2a cs2b so2p so2n
tran 1n 1.61u 0 1n uic

* residue against drive, read by valence.window_post
let drive1 = v(cs1a) - v(cs1b)
let out1 = v(so1p) - v(so1n)
let drive2 = v(cs2a) - v(cs2b)
let out2 = v(so2p) - v(so2n)
wrdata sweep1.txt drive1 out1
wrdata sweep2.txt drive2 out2
.endc
.end
