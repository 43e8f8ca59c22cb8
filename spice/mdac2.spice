* MDAC core of stages 2 to 6: flip-around residue amplifier, half the stage-1 capacitance
.subckt mdac2 vdd vss ibias vcmi vcm vrefp vrefn csa csb cfa cfb outp outn ps psb pse pa pab
+ up upb dn dnb

* residue amplifier; summing node sa holds the vinp side and feeds back from outp
Xota vdd vss sb sa outp outn cmfb vbcm ibias ota2
Xcmfb vdd vss outp outn vcm vbcm cmfb ps psb pa pab cmfb2

* Cs and Cf, two 100 fF units each; kT/C of a stage-2 error counts half
XCsa0 sa csa cap_cmim w=8.11u l=8.11u
XCsa1 sa csa cap_cmim w=8.11u l=8.11u
XCfa0 sa cfa cap_cmim w=8.11u l=8.11u
XCfa1 sa cfa cap_cmim w=8.11u l=8.11u
XCsb0 sb csb cap_cmim w=8.11u l=8.11u
XCsb1 sb csb cap_cmim w=8.11u l=8.11u
XCfb0 sb cfb cap_cmim w=8.11u l=8.11u
XCfb1 sb cfb cap_cmim w=8.11u l=8.11u

* summing-node reset to vcmi, opened first by the early phase
XMra sa pse vcmi vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrb sb pse vcmi vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output short while sampling
XMsn outp ps outn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsp outp psb outn vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference switches, half of stage 1 for half the capacitance
XMpa csa upb vrefp vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMpb csb dnb vrefp vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMna csa dn vrefn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnb csb up vrefn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire estimates
Cwsa sa vss 8f
Cwsb sb vss 8f
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwcsa csa vss 5f
Cwcsb csb vss 5f
Cwcfa cfa vss 5f
Cwcfb cfb vss 5f
Cwcmfb cmfb vss 5f
.ends mdac2
