* ota1: gain-boosted folded-cascode residue amplifier of stage 1

.subckt ota1_boostn vdd vss in ref out vbp vbc
* tail, 10 uA at 1 uA/um and L 1u
XMt tail vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* pair at 0.5 uA/um, L 1u: gm/gds 83 and |Vgs| 0.45 V (table) keep it saturated under the cascode gate
XMa m ref tail vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMb out in tail vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* cascoded mirror, because a plain nmos load gives gm/gds of only 25 (table)
XMna ma m vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMnb mb m vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMca m vbc ma vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMcb out vbc mb vss sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* compensation, 50 fF beside the cascode gate
XCc out vss cap_cmim w=5.72u l=5.72u
.ends

.subckt ota1_boostp vdd vss in ref out vbn
* tail, 10 uA at 1 uA/um and L 1u
XMt tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* pair at 2 uA/um, L 0.5u, gm/ID 17.5 (table)
XMa da in tail vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMb db ref tail vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
* diodes at 0.5 uA/um, L 0.5u: |Vgs| 0.42 V (table) leaves the pair about 0.2 V
XPa da da vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XPb db db vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XPao mid da vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XPbo out db vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* output mirror at 1 uA/um, L 1u
XNa mid mid vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNb out mid vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* compensation, 100 fF, keeps the crossover under the two mirror poles
XCc out vss cap_cmim w=8.1u l=8.1u
.ends

.subckt ota1_core vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc
* Pmos fingers stay at 10 um or less, because the kit model gives a far higher threshold on wider ones.

* pmos mirrors at 1 uA/um, L 1u: Vdsat 0.14 V at slow (table) under the 0.2 V the boosters leave
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMtail tail ibias vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ad=34p as=34p pd=200.7u ps=200.7u
XMtopp srcp ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMtopn srcn ibias vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMbiasn vbn ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMrefn vbc ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMrefr vbr ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMbcm vbcm ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* input pair, 50 uA at 2 uA/um and L 0.5u: gm/ID 12.3 at slow (table), 0.61 mS
XMinp foldn inp tail vdd sg13_lv_pmos w=25u l=0.5u ng=3 ad=8.5p as=8.5p pd=50.68u ps=50.68u
XMinn foldp inn tail vdd sg13_lv_pmos w=25u l=0.5u ng=3 ad=8.5p as=8.5p pd=50.68u ps=50.68u

* nmos mirrors at 1 uA/um, L 1u: Vdsat 0.13 V (table)
* The diodes are cascoded so that they copy at the 0.2 V of the fold nodes.
XMnref nd vbn vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMnrefc vbn vbr nd vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMrefp vrp vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* sinks, half fixed and half on cmfb
XMsinkp foldp vbn vss vss sg13_lv_nmos w=45u l=1u ng=5 ad=15.3p as=15.3p pd=90.68u ps=90.68u
XMsinkn foldn vbn vss vss sg13_lv_nmos w=45u l=1u ng=5 ad=15.3p as=15.3p pd=90.68u ps=90.68u
XMcmp foldp cmfb vss vss sg13_lv_nmos w=45u l=1u ng=5 ad=15.3p as=15.3p pd=90.68u ps=90.68u
XMcmn foldn cmfb vss vss sg13_lv_nmos w=45u l=1u ng=5 ad=15.3p as=15.3p pd=90.68u ps=90.68u

* replica of the cmfb sinks for the refresh level
XMvbcm vd vbcm vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMvbcmc vbcm vbr vd vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* cascodes, 40 uA at 1 uA/um and L 0.5u: Vdsat 0.12 V nmos and 0.15 V pmos (table) for the swing
XMncp outp gnp foldp vss sg13_lv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMncn outn gnn foldn vss sg13_lv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMpcp outp gpp srcp vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMpcn outn gpn srcn vdd sg13_lv_pmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* booster references, 40 kohm at 5 uA
XRrefn vrn vss vss rppd w=0.5u l=76u b=0
XRrefp vdd vrp vss rppd w=0.5u l=76u b=0

* cascode biases, one diode above 0.2 V
* The replica diodes get their own bias, because their gate load on vbc costs the nmos boosters 5 degrees.
XMvbc vbc vbc vrn vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMvbr vbr vbr vrr vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XRrefr vrr vss vss rppd w=0.5u l=76u b=0
.ends

.subckt ota1 vdd vss inp inn outp outn cmfb vbcm ibias
Xcore vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc ota1_core
Xbnp vdd vss foldp vrn gnp ibias vbc ota1_boostn
Xbnn vdd vss foldn vrn gnn ibias vbc ota1_boostn
Xbpp vdd vss srcp vrp gpp vbn ota1_boostp
Xbpn vdd vss srcn vrp gpn vbn ota1_boostp
.ends
