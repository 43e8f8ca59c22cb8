* stage-1 MDAC core: flip-around residue amplifier with its switches and the trimmed feedback capacitor
.subckt mdac1 vdd vss ibias vcmi vcm vrefp vrefn inp inn csa csb outp outn ps psb pse pa pab
+ mid midb up upb dn dnb trim4 trim3 trim2 trim1 trim0

* residue amplifier; summing node sa holds the vinp side and feeds back from outp
Xota vdd vss sb sa outp outn cmfb vbcm ibias ota1
Xcmfb vdd vss outp outn vcm vbcm cmfb ps psb pa pab cmfb1

* Cs and Cf, four 100 fF units each (1.5 fF/um2, 8.11 um square); matched to 0.12% a unit
XCsa0 sa csa cap_cmim w=8.11u l=8.11u
XCsa1 sa csa cap_cmim w=8.11u l=8.11u
XCsa2 sa csa cap_cmim w=8.11u l=8.11u
XCsa3 sa csa cap_cmim w=8.11u l=8.11u
XCfa0 sa cfa cap_cmim w=8.11u l=8.11u
XCfa1 sa cfa cap_cmim w=8.11u l=8.11u
XCfa2 sa cfa cap_cmim w=8.11u l=8.11u
XCfa3 sa cfa cap_cmim w=8.11u l=8.11u
XCsb0 sb csb cap_cmim w=8.11u l=8.11u
XCsb1 sb csb cap_cmim w=8.11u l=8.11u
XCsb2 sb csb cap_cmim w=8.11u l=8.11u
XCsb3 sb csb cap_cmim w=8.11u l=8.11u
XCfb0 sb cfb cap_cmim w=8.11u l=8.11u
XCfb1 sb cfb cap_cmim w=8.11u l=8.11u
XCfb2 sb cfb cap_cmim w=8.11u l=8.11u
XCfb3 sb cfb cap_cmim w=8.11u l=8.11u

* input sampling onto the Cs and Cf bottom plates
Xbsa vdd vss ps psb inp csa bsa_gate bsa_top bsa_bottom bootstrap
Xbfa vdd vss ps psb inp cfa bfa_gate bfa_top bfa_bottom bootstrap
Xbsb vdd vss ps psb inn csb bsb_gate bsb_top bsb_bottom bootstrap
Xbfb vdd vss ps psb inn cfb bfb_gate bfb_top bfb_bottom bootstrap

* Cf flip to the outputs
Xbxa vdd vss pa pab cfa outp bxa_gate bxa_top bxa_bottom bootstrap
Xbxb vdd vss pa pab cfb outn bxb_gate bxb_top bxb_bottom bootstrap

* DAC mid level; vcm at mid-rail needs the bootstrap
Xbma vdd vss mid midb csa vcm bma_gate bma_top bma_bottom bootstrap
Xbmb vdd vss mid midb csb vcm bmb_gate bmb_top bmb_bottom bootstrap

* summing-node reset to vcmi, opened first by the early phase
* 4 um: 0.4 kohm at slow into 0.9 pF gives 0.36 ns, against 50 ns of sampling
XMra sa pse vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrb sb pse vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output short while sampling, keeps the amplifier out of the rails
XMsn outp ps outn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsp outp psb outn vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reference switches of the DAC; PMOS to vrefp, NMOS to vrefn
* 10 um PMOS: 0.75 V source, 1 kohm at slow, 0.4 ns into Cs
XMpa csa upb vrefp vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMpb csb dnb vrefp vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 4 um NMOS: 0.35 V source, 0.5 kohm at slow
XMna csa dn vrefn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMnb csb up vrefn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* trim word complements
Xtinv0 trimb0 trim0 vdd vss sg13g2_inv_1
Xtinv1 trimb1 trim1 vdd vss sg13g2_inv_1
Xtinv2 trimb2 trim2 vdd vss sg13g2_inv_1
Xtinv3 trimb3 trim3 vdd vss sg13g2_inv_1
Xtinv4 trimb4 trim4 vdd vss sg13g2_inv_1

* trim banks: 28.2 fF bridge, binary units of 2.17 fF (1.15 um, the smallest square that the kit's MIM.f area rule allows)
* a set bit ties its far plate to the Cf bottom plate, a clear bit to vcm; step about 0.54 fF
* the Cs bank is the same bank wired to word 16, so word 16 balances Cs and Cf
* Every trim switch passes mid-rail, where 0.5 um NMOS and 1 um PMOS gave 250 kohm at slow and
* left the far plates settling with about 9 ns. The 5 um and 10 um gates give a tenth of that.
XCbfa tfa sa cap_cmim w=4.28u l=4.28u
XCfa0u0 tfa xfa0 cap_cmim w=1.15u l=1.15u
XMfa0n xfa0 trim0 cfa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa0p xfa0 trimb0 cfa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfa0cn xfa0 trimb0 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa0cp xfa0 trim0 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfa1u0 tfa xfa1 cap_cmim w=1.15u l=1.15u
XCfa1u1 tfa xfa1 cap_cmim w=1.15u l=1.15u
XMfa1n xfa1 trim1 cfa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa1p xfa1 trimb1 cfa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfa1cn xfa1 trimb1 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa1cp xfa1 trim1 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfa2u0 tfa xfa2 cap_cmim w=1.15u l=1.15u
XCfa2u1 tfa xfa2 cap_cmim w=1.15u l=1.15u
XCfa2u2 tfa xfa2 cap_cmim w=1.15u l=1.15u
XCfa2u3 tfa xfa2 cap_cmim w=1.15u l=1.15u
XMfa2n xfa2 trim2 cfa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa2p xfa2 trimb2 cfa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfa2cn xfa2 trimb2 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa2cp xfa2 trim2 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfa3u0 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u1 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u2 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u3 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u4 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u5 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u6 tfa xfa3 cap_cmim w=1.15u l=1.15u
XCfa3u7 tfa xfa3 cap_cmim w=1.15u l=1.15u
XMfa3n xfa3 trim3 cfa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa3p xfa3 trimb3 cfa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfa3cn xfa3 trimb3 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa3cp xfa3 trim3 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfa4u0 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u1 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u2 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u3 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u4 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u5 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u6 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u7 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u8 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u9 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u10 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u11 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u12 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u13 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u14 tfa xfa4 cap_cmim w=1.15u l=1.15u
XCfa4u15 tfa xfa4 cap_cmim w=1.15u l=1.15u
XMfa4n xfa4 trim4 cfa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa4p xfa4 trimb4 cfa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfa4cn xfa4 trimb4 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfa4cp xfa4 trim4 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCbsa tsa sa cap_cmim w=4.28u l=4.28u
XCsa0u0 tsa xsa0 cap_cmim w=1.15u l=1.15u
XMsa0n xsa0 vss csa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa0p xsa0 vdd csa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsa0cn xsa0 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa0cp xsa0 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsa1u0 tsa xsa1 cap_cmim w=1.15u l=1.15u
XCsa1u1 tsa xsa1 cap_cmim w=1.15u l=1.15u
XMsa1n xsa1 vss csa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa1p xsa1 vdd csa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsa1cn xsa1 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa1cp xsa1 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsa2u0 tsa xsa2 cap_cmim w=1.15u l=1.15u
XCsa2u1 tsa xsa2 cap_cmim w=1.15u l=1.15u
XCsa2u2 tsa xsa2 cap_cmim w=1.15u l=1.15u
XCsa2u3 tsa xsa2 cap_cmim w=1.15u l=1.15u
XMsa2n xsa2 vss csa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa2p xsa2 vdd csa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsa2cn xsa2 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa2cp xsa2 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsa3u0 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u1 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u2 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u3 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u4 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u5 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u6 tsa xsa3 cap_cmim w=1.15u l=1.15u
XCsa3u7 tsa xsa3 cap_cmim w=1.15u l=1.15u
XMsa3n xsa3 vss csa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa3p xsa3 vdd csa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsa3cn xsa3 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa3cp xsa3 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsa4u0 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u1 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u2 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u3 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u4 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u5 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u6 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u7 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u8 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u9 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u10 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u11 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u12 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u13 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u14 tsa xsa4 cap_cmim w=1.15u l=1.15u
XCsa4u15 tsa xsa4 cap_cmim w=1.15u l=1.15u
XMsa4n xsa4 vdd csa vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa4p xsa4 vss csa vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsa4cn xsa4 vss vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsa4cp xsa4 vdd vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCbfb tfb sb cap_cmim w=4.28u l=4.28u
XCfb0u0 tfb xfb0 cap_cmim w=1.15u l=1.15u
XMfb0n xfb0 trim0 cfb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb0p xfb0 trimb0 cfb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfb0cn xfb0 trimb0 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb0cp xfb0 trim0 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfb1u0 tfb xfb1 cap_cmim w=1.15u l=1.15u
XCfb1u1 tfb xfb1 cap_cmim w=1.15u l=1.15u
XMfb1n xfb1 trim1 cfb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb1p xfb1 trimb1 cfb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfb1cn xfb1 trimb1 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb1cp xfb1 trim1 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfb2u0 tfb xfb2 cap_cmim w=1.15u l=1.15u
XCfb2u1 tfb xfb2 cap_cmim w=1.15u l=1.15u
XCfb2u2 tfb xfb2 cap_cmim w=1.15u l=1.15u
XCfb2u3 tfb xfb2 cap_cmim w=1.15u l=1.15u
XMfb2n xfb2 trim2 cfb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb2p xfb2 trimb2 cfb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfb2cn xfb2 trimb2 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb2cp xfb2 trim2 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfb3u0 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u1 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u2 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u3 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u4 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u5 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u6 tfb xfb3 cap_cmim w=1.15u l=1.15u
XCfb3u7 tfb xfb3 cap_cmim w=1.15u l=1.15u
XMfb3n xfb3 trim3 cfb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb3p xfb3 trimb3 cfb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfb3cn xfb3 trimb3 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb3cp xfb3 trim3 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCfb4u0 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u1 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u2 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u3 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u4 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u5 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u6 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u7 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u8 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u9 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u10 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u11 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u12 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u13 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u14 tfb xfb4 cap_cmim w=1.15u l=1.15u
XCfb4u15 tfb xfb4 cap_cmim w=1.15u l=1.15u
XMfb4n xfb4 trim4 cfb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb4p xfb4 trimb4 cfb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfb4cn xfb4 trimb4 vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMfb4cp xfb4 trim4 vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCbsb tsb sb cap_cmim w=4.28u l=4.28u
XCsb0u0 tsb xsb0 cap_cmim w=1.15u l=1.15u
XMsb0n xsb0 vss csb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb0p xsb0 vdd csb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsb0cn xsb0 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb0cp xsb0 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsb1u0 tsb xsb1 cap_cmim w=1.15u l=1.15u
XCsb1u1 tsb xsb1 cap_cmim w=1.15u l=1.15u
XMsb1n xsb1 vss csb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb1p xsb1 vdd csb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsb1cn xsb1 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb1cp xsb1 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsb2u0 tsb xsb2 cap_cmim w=1.15u l=1.15u
XCsb2u1 tsb xsb2 cap_cmim w=1.15u l=1.15u
XCsb2u2 tsb xsb2 cap_cmim w=1.15u l=1.15u
XCsb2u3 tsb xsb2 cap_cmim w=1.15u l=1.15u
XMsb2n xsb2 vss csb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb2p xsb2 vdd csb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsb2cn xsb2 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb2cp xsb2 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsb3u0 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u1 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u2 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u3 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u4 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u5 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u6 tsb xsb3 cap_cmim w=1.15u l=1.15u
XCsb3u7 tsb xsb3 cap_cmim w=1.15u l=1.15u
XMsb3n xsb3 vss csb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb3p xsb3 vdd csb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsb3cn xsb3 vdd vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb3cp xsb3 vss vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XCsb4u0 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u1 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u2 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u3 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u4 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u5 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u6 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u7 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u8 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u9 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u10 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u11 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u12 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u13 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u14 tsb xsb4 cap_cmim w=1.15u l=1.15u
XCsb4u15 tsb xsb4 cap_cmim w=1.15u l=1.15u
XMsb4n xsb4 vdd csb vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb4p xsb4 vss csb vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMsb4cn xsb4 vss vcm vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMsb4cp xsb4 vdd vcm vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends mdac1
