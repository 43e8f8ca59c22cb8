* cmfb2: switched-capacitor common-mode feedback of ota2

.subckt cmfb2 vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb
* sense capacitors, 50 fF each, bottom plate on the driven output
XCsp cmfb outp cap_cmim w=5.72u l=5.72u
XCsn cmfb outn cap_cmim w=5.72u l=5.72u

* refresh capacitors, 50 fF each, equal to the sense capacitors so a refresh moves half the error
XCrp refp_top refp_bot cap_cmim w=5.72u l=5.72u
XCrn refn_top refn_bot cap_cmim w=5.72u l=5.72u

* sample phase: refresh capacitors between vbcm and vcm
* Minimum-length gates are enough, because each switch only moves 50 fF within a phase.
XNs1 refp_top samp vbcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs1 refp_top sampb vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNs2 refp_bot samp vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs2 refp_bot sampb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNs3 refn_top samp vbcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs3 refn_top sampb vbcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNs4 refn_bot samp vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs4 refn_bot sampb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* amplify phase: refresh capacitors across the sense capacitors
XNa1 refp_top amp cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPa1 refp_top ampb cmfb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNa2 refp_bot amp outp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPa2 refp_bot ampb outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNa3 refn_top amp cmfb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPa3 refn_top ampb cmfb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNa4 refn_bot amp outn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPa4 refn_bot ampb outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire estimates
Cwcmfb cmfb vss 5f
.ends
