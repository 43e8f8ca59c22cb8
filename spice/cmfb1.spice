* cmfb1: switched-capacitor common-mode feedback of ota1

.subckt cmfb1 vdd vss outp outn vcm vbcm cmfb samp sampb amp ampb
* sense capacitors, 50 fF each, bottom plate on the driven output
XCsp cmfb outp cap_cmim w=5.72u l=5.72u
XCsn cmfb outn cap_cmim w=5.72u l=5.72u

* refresh capacitors, 100 fF each, twice the sense capacitors, so a refresh leaves a third
XCrp refp_top refp_bot cap_cmim w=8.11u l=8.11u
XCrn refn_top refn_bot cap_cmim w=8.11u l=8.11u

* sample phase: refresh capacitors between vbcm and vcm
* Minimum-length gates are enough, because each switch only moves 100 fF within a phase.
XNs1 refp_top samp vbcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPs1 refp_top sampb vbcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNs2 refp_bot samp vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPs2 refp_bot sampb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNs3 refn_top samp vbcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPs3 refn_top sampb vbcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNs4 refn_bot samp vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPs4 refn_bot sampb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* amplify phase: refresh capacitors across the sense capacitors
XNa1 refp_top amp cmfb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPa1 refp_top ampb cmfb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNa2 refp_bot amp outp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPa2 refp_bot ampb outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNa3 refn_top amp cmfb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPa3 refn_top ampb cmfb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNa4 refn_bot amp outn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPa4 refn_bot ampb outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* power-up preset
* While the timer is low, every sample phase ties cmfb to vbcm and both outputs to vcm, so the
* sense capacitors start near the voltage that a refresh holds. Without it the output common
* mode starts hundreds of mV off at power-up.
Xpre pre sampb timer vdd vss sg13g2_nor2_1
Xpreb preb pre vdd vss sg13g2_inv_1
* 4 um brings the cmfb sink gates to vbcm within one sample phase at slow
XNp1 cmfb pre vbcm vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPp1 cmfb preb vbcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The outputs are shorted while sampling, so these carry only the amplifier's common-mode
* imbalance. They are wide because that current through them shifts the preset level at slow.
XNp2 outp pre vcm vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XPp2 outp preb vcm vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=24.68u ps=37.02u
XNp3 outn pre vcm vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XPp3 outn preb vcm vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=24.68u ps=37.02u

* preset timer
* A 20 fF step capacitor charged to vdd while sampling is shared with a 30 fF hold capacitor
* while amplifying, so the timer rises to 0.4, 0.64 and 0.78 of vdd in the first three cycles
* and passes the NOR threshold (about half of vdd) after the second. We end the preset early
* because it leaves the amplifier's own common-mode offset, multiplied by the ratio of the
* cmfb gate capacitance to the sense capacitors, and the normal refreshes after it remove that.
* The timer only starts empty when the supply comes up from zero.
XCstep step vss cap_cmim w=3.64u l=3.64u
XCtimer timer vss cap_cmim w=4.42u l=4.42u
* smallest switches, they move 20 fF
XPst step sampb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNsh step amp timer vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPsh step ampb timer vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends
