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
XMna ma m vss vss sg13_lv_nmos w=7.5u l=1u ng=2 ad=2.55p as=2.55p pd=16.36u ps=16.36u
XMnb mb m vss vss sg13_lv_nmos w=7.5u l=1u ng=2 ad=2.55p as=2.55p pd=16.36u ps=16.36u
XMca m vbc ma vss sg13_lv_nmos w=7.5u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.36u ps=16.36u
XMcb out vbc mb vss sg13_lv_nmos w=7.5u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.36u ps=16.36u
* compensation, 100 fF beside the cascode gate
XCc out vss cap_cmim w=8.09u l=8.09u
.ends

.subckt ota2_boostp vdd vss in ref out vbn
* tail, 20 uA at 1 uA/um and L 1u
XMt tail vbn vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
* pair at 2 uA/um, L 0.5u, gm/ID 17.5 (table)
XMa da in tail vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
XMb db ref tail vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
* diodes at 0.5 uA/um, L 0.5u: |Vgs| 0.42 V (table) leaves the pair about 0.2 V
XPa da da vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XPb db db vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XPao mid da vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XPbo out db vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
* output mirror at 1 uA/um, L 1u
XNa mid mid vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XNb out mid vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
* compensation, 200 fF, keeps the crossover under the two mirror poles
XCc out vss cap_cmim w=11.46u l=11.46u
.ends

.subckt ota2_core vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc
* Pmos fingers stay at 10 um or less, because the kit model gives a far higher threshold on wider ones.

* pmos mirrors at 1 uA/um, L 1u
* The diode takes the 10 uA of ibias, and every copy is twice as wide per uA of output as in ota1.
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMtail tail ibias vdd vdd sg13_lv_pmos w=152u l=1u ng=16 ad=51.68p as=51.68p pd=305.36u ps=305.36u
XMbiasn vbn ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMrefn vbc ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMrefr vbr ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMbcm vbcm ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u

* top sources, 60 uA at 0.33 uA/um from their own diode
* The low density keeps Vdsat near 0.18 V at fast, where the bias gives 1.7 times its current.
XMtopd vtop vtop vdd vdd sg13_lv_pmos w=30u l=1u ng=3 ad=10.2p as=10.2p pd=61.36u ps=61.36u
XMtopp srcp vtop vdd vdd sg13_lv_pmos w=180u l=1u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMtopn srcn vtop vdd vdd sg13_lv_pmos w=180u l=1u ng=18 ad=61.2p as=61.2p pd=361.36u ps=361.36u

* input pair, 76 uA at 2 uA/um and L 0.5u: gm/ID 12.3 at slow (table), 0.93 mS
XMinp foldn inp tail vdd sg13_lv_pmos w=38u l=0.5u ng=4 ad=12.92p as=12.92p pd=77.36u ps=77.36u
XMinn foldp inn tail vdd sg13_lv_pmos w=38u l=0.5u ng=4 ad=12.92p as=12.92p pd=77.36u ps=77.36u

* nmos mirrors at 1 uA/um, L 1u: Vdsat 0.13 V (table)
* The diodes are cascoded down to vrn so that they copy at the fold-node voltage.
XMnref nd vbn vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMnrefc vbn vbr nd vss sg13_lv_nmos w=80u l=0.5u ng=8 ad=27.2p as=27.2p pd=161.36u ps=161.36u
XMtopr vtop vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMrefp vgp vbn vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u

* sinks, half fixed and half on cmfb
XMsinkp foldp vbn vss vss sg13_lv_nmos w=68u l=1u ng=8 ad=23.12p as=23.12p pd=137.36u ps=137.36u
XMsinkn foldn vbn vss vss sg13_lv_nmos w=68u l=1u ng=8 ad=23.12p as=23.12p pd=137.36u ps=137.36u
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
