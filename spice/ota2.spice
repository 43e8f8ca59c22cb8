* ota2: gain-boosted folded-cascode residue amplifier of stages 2 to 6
* Every width, current and compensation capacitor is twice the first cut's, while ibias stays at
* 10 uA and the mirrors copy it at twice the ratio. At the first cut the residue slewed through the
* whole amplify phase at slow, where the bias gives 56% of its typical current.

.subckt ota2_boostn vdd vss in ref out vbp vbc
* tail, 15 uA, scaled with the lighter cascode gate load
XMt tail vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=2 ad=5.1p as=5.1p pd=31.36u ps=31.36u
* pair at 0.5 uA/um, L 1u: gm/gds 83 and |Vgs| 0.45 V (table) keep it saturated under the cascode gate
XMa m ref tail vdd sg13_lv_pmos w=15u l=1u ng=2 ad=5.1p as=5.1p pd=31.36u ps=31.36u
XMb out in tail vdd sg13_lv_pmos w=15u l=1u ng=2 ad=5.1p as=5.1p pd=31.36u ps=31.36u
* cascoded mirror, because a plain nmos load gives gm/gds of only 25 (table)
* L 2u at 0.5 uA/um keeps Vdsat at 0.13 V (table) with four times the area for mismatch.
XMna ma m vss vss sg13_lv_nmos w=15u l=2u ng=2 ad=5.1p as=5.1p pd=31.36u ps=31.36u
XMnb mb m vss vss sg13_lv_nmos w=15u l=2u ng=2 ad=5.1p as=5.1p pd=31.36u ps=31.36u
XMca m vbc ma vss sg13_lv_nmos w=7.5u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.36u ps=16.36u
XMcb out vbc mb vss sg13_lv_nmos w=7.5u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.36u ps=16.36u
* compensation, 100 fF beside the cascode gate
XCc out vss cap_cmim w=8.09u l=8.09u
.ends

.subckt ota2_boostp vdd vss in ref out vbn
* tail, 20 uA at 0.5 uA/um on the L 2u vbn mirror
XMt tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
* pair at 0.7 uA/um and L 1u, 20 um2 each for mismatch
* Its gates sit within 0.1 V of vdd and its drains one diode below, so it runs below saturation
* (Vds 0.04 V at tt). A denser pair buys no headroom: its Vdsat grows as fast as its Vgs.
XMa da in tail vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMb db ref tail vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
* diodes and mirrors at 0.35 uA/um, L 1u: |Vgs| 0.42 V (table) as at L 0.5u, with four times the area
XPa da da vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XPb db db vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XPao mid da vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XPbo out db vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
* output mirror at 0.75 uA/um, L 2u, four times the area for mismatch
XNa mid mid vss vss sg13_lv_nmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XNb out mid vss vss sg13_lv_nmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
* compensation, 200 fF, keeps the crossover under the two mirror poles
XCc out vss cap_cmim w=11.46u l=11.46u
.ends

.subckt ota2_core vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc
* Pmos fingers stay at 10 um or less, because the kit model gives a far higher threshold on wider ones.

* pmos mirrors at 1 uA/um, L 1u
* The diode takes the 10 uA of ibias, and every copy is twice as wide per uA of output as in ota1.
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMtail tail ibias vdd vdd sg13_lv_pmos w=152u l=1u ng=16 ad=51.68p as=51.68p pd=305.36u ps=305.36u
* vbn gets 100 uA, as in ota1, because the L 2u mirror loads it with over four times the gate area
XMbiasn vbn ibias vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ad=34p as=34p pd=201.36u ps=201.36u
XMrefn vbc ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMrefr vbr ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMbcm vbcm ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u

* top sources, 60 uA at 0.33 uA/um from their own diode
* The low density keeps Vdsat near 0.18 V at fast, where the bias gives 1.7 times its current.
XMtopd vtop vtop vdd vdd sg13_lv_pmos w=30u l=1u ng=3 ad=10.2p as=10.2p pd=61.36u ps=61.36u
XMtopp srcp vtop vdd vdd sg13_lv_pmos w=180u l=1u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMtopn srcn vtop vdd vdd sg13_lv_pmos w=180u l=1u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u

* input pair, 76 uA at 1.33 uA/um and L 0.5u: gm/ID 14.6 at slow (table), 1.1 mS
XMinp foldn inp tail vdd sg13_lv_pmos w=57u l=0.5u ng=6 ad=19.38p as=19.38p pd=115.36u ps=115.36u
XMinn foldp inn tail vdd sg13_lv_pmos w=57u l=0.5u ng=6 ad=19.38p as=19.38p pd=115.36u ps=115.36u

* nmos mirrors at 0.5 uA/um, L 2u: Vdsat 0.13 V (table) as at L 1u, with a quarter of the mismatch
* The diodes are cascoded down to vrn so that they copy at the fold-node voltage.
XMnref nd vbn vss vss sg13_lv_nmos w=200u l=2u ng=20 ad=68p as=68p pd=401.36u ps=401.36u
XMnrefc vbn vbr nd vss sg13_lv_nmos w=400u l=0.5u ng=40 ad=136p as=136p pd=801.36u ps=801.36u
* L 2u copies give 1.2 times their width ratio at the top and replica drain voltages
XMtopr vtop vbn vss vss sg13_lv_nmos w=16.5u l=2u ng=2 ad=5.61p as=5.61p pd=34.36u ps=34.36u
XMrefp vgp vbn vss vss sg13_lv_nmos w=16.5u l=2u ng=2 ad=5.61p as=5.61p pd=34.36u ps=34.36u

* sinks, half fixed and half on cmfb, the cmfb half at L 1u for its gate capacitance (ota1)
XMsinkp foldp vbn vss vss sg13_lv_nmos w=136u l=2u ng=14 ad=46.24p as=46.24p pd=273.36u ps=273.36u
XMsinkn foldn vbn vss vss sg13_lv_nmos w=136u l=2u ng=14 ad=46.24p as=46.24p pd=273.36u ps=273.36u
XMcmp foldp cmfb vss vss sg13_lv_nmos w=68u l=1u ng=8 ad=23.12p as=23.12p pd=137.36u ps=137.36u
XMcmn foldn cmfb vss vss sg13_lv_nmos w=68u l=1u ng=8 ad=23.12p as=23.12p pd=137.36u ps=137.36u

* replica of the cmfb sinks for the refresh level
XMvbcm vd vbcm vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMvbcmc vbcm vbr vd vss sg13_lv_nmos w=80u l=0.5u ng=8 ad=27.2p as=27.2p pd=161.36u ps=161.36u

* cascodes, 60 uA at 0.33 uA/um and L 0.5u
* The nmos cascodes run at two thirds of ota1's density, because the low output binds the window at fast.
XMncp outp gnp foldp vss sg13_lv_nmos w=180u l=0.5u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMncn outn gnn foldn vss sg13_lv_nmos w=180u l=0.5u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMpcp outp gpp srcp vdd sg13_lv_pmos w=180u l=0.5u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMpcn outn gpn srcn vdd sg13_lv_pmos w=180u l=0.5u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u

* fold-node reference
* A sink replica at three times the sinks' current per square sits under a wide diode on the same
* gate, so its drain settles where it just saturates and follows the sinks' saturation voltage.
XMgn vgn ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMrnt vgn vgn vrn vss sg13_lv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XMrnb vrn vgn vss vss sg13_lv_nmos w=5u l=1.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* top-source reference, the same replica at 0.6 times the top sources' density
XMrpt vgp vgp vrp vdd sg13_lv_pmos w=120u l=0.5u ng=12 ad=40.8p as=40.8p pd=241.36u ps=241.36u
XMrpb vrp vgp vdd vdd sg13_lv_pmos w=50u l=1u ng=5 ad=17p as=17p pd=101.36u ps=101.36u

* booster mirror cascode bias, one diode above 0.2 V
XRrefc vrc vss vss rppd w=0.5u l=38u b=0
XMvbc vbc vbc vrc vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u

* replica cascode bias, a copy of the fold-node reference
* The replica diodes get their own bias, because their gate load on vbc costs the nmos boosters 5 degrees.
XMvbr vbr vbr vrr vss sg13_lv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XMrrb vrr vbr vss vss sg13_lv_nmos w=5u l=1.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends

.subckt ota2 vdd vss inp inn outp outn cmfb vbcm ibias
Xcore vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc ota2_core
Xbnp vdd vss foldp vrn gnp ibias vbc ota2_boostn
Xbnn vdd vss foldn vrn gnn ibias vbc ota2_boostn
Xbpp vdd vss srcp vrp gpp vbn ota2_boostp
Xbpn vdd vss srcn vrp gpn vbn ota2_boostp
.ends
