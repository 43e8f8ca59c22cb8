* ota1: gain-boosted folded-cascode residue amplifier of stage 1
* Every width, current and compensation capacitor is twice the first cut's, with ibias at 20 uA:
* at 10 uA the residue slewed for 20 ns and rang out with 6.7 ns at slow, where the bias gives
* 56% of its typical current.

.subckt ota1_boostn vdd vss in ref out vbp vbc
* tail, 20 uA at 1 uA/um and L 1u
XMt tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
* pair at 0.5 uA/um, L 1u: gm/gds 83 and |Vgs| 0.45 V (table) keep it saturated under the cascode gate
XMa m ref tail vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMb out in tail vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
* cascoded mirror, because a plain nmos load gives gm/gds of only 25 (table)
* L 2u at 0.5 uA/um keeps Vdsat at 0.13 V (table) with four times the area for mismatch.
XMna ma m vss vss sg13_lv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMnb mb m vss vss sg13_lv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMca m vbc ma vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMcb out vbc mb vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* compensation, 100 fF beside the cascode gate
XCc out vss cap_cmim w=8.09u l=8.09u
.ends

.subckt ota1_boostp vdd vss in ref out vbn
* tail, 40 uA at 0.5 uA/um on the L 2u vbn mirror
* At 20 uA this booster crossed at 11 MHz at slow, a quarter of the main loop's 43 MHz, and left
* a 7 ns tail on srcp and the residue. Twice the width at the same densities keeps every voltage.
XMt tail vbn vss vss sg13_lv_nmos w=80u l=2u ng=4 ad=27.2p as=27.2p pd=161.36u ps=161.36u
* pair at 0.7 uA/um and L 1u, 40 um2 each for mismatch
* Its gates sit within 0.1 V of vdd and its drains one diode below, so it runs below saturation
* (Vds 0.04 V at tt). A denser pair buys no headroom: its Vdsat grows as fast as its Vgs.
XMa da in tail vss sg13_lv_nmos w=40u l=1u ng=2 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XMb db ref tail vss sg13_lv_nmos w=40u l=1u ng=2 ad=13.6p as=13.6p pd=81.36u ps=81.36u
* diodes and mirrors at 0.35 uA/um, L 1u: |Vgs| 0.42 V (table) as at L 0.5u, with eight times the area
XPa da da vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=161.36u ps=161.36u
XPb db db vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=161.36u ps=161.36u
XPao mid da vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=161.36u ps=161.36u
XPbo out db vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=161.36u ps=161.36u
* output mirror at 0.75 uA/um, L 2u, eight times the area for mismatch
XNa mid mid vss vss sg13_lv_nmos w=40u l=2u ng=2 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XNb out mid vss vss sg13_lv_nmos w=40u l=2u ng=2 ad=13.6p as=13.6p pd=81.36u ps=81.36u
* compensation, 200 fF, keeps the crossover under the two mirror poles
XCc out vss cap_cmim w=11.46u l=11.46u
.ends

.subckt ota1_core vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc
* Pmos fingers stay at 12.5 um or less, because the kit model gives wider ones far less current
* per um (3% less at 15 um and 30% less at 20 um, L 0.5u). Nmos fingers go to 20 um.

* pmos mirrors at 1 uA/um, L 1u
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMtail tail ibias vdd vdd sg13_lv_pmos w=200u l=1u ng=16 ad=68p as=68p pd=401.36u ps=401.36u
* vbn gets 100 uA, five times the first cut's, because the L 2u mirror loads it with over four
* times the gate area. At 20 uA the slow window sweep started with both outputs near 0.9 V, and
* at 60 uA the common mode of the first judged sample at slow was 30 mV off (15 mV at 100 uA).
XMbiasn vbn ibias vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ad=34p as=34p pd=201.36u ps=201.36u
XMrefn vbc ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMrefr vbr ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMbcm vbcm ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u

* top sources, 80 uA at 0.33 uA/um from their own diode
* The low density keeps Vdsat near 0.18 V at fast, where the bias gives 1.7 times its current,
* against 0.24 V for a copy of the 1 uA/um mirror.
XMtopd vtop vtop vdd vdd sg13_lv_pmos w=30u l=1u ng=3 ad=10.2p as=10.2p pd=61.36u ps=61.36u
XMtopp srcp vtop vdd vdd sg13_lv_pmos w=240u l=1u ng=20 ad=81.6p as=81.6p pd=481.36u ps=481.36u
XMtopn srcn vtop vdd vdd sg13_lv_pmos w=240u l=1u ng=20 ad=81.6p as=81.6p pd=481.36u ps=481.36u

* input pair, 100 uA at 1 uA/um and L 0.5u: gm/ID 16.4 at slow (table), 1.6 mS
* Twice the first width lowers every other device's share of the offset by a quarter, for about
* 140 fF more on each summing node.
XMinp foldn inp tail vdd sg13_lv_pmos w=100u l=0.5u ng=8 ad=34p as=34p pd=201.36u ps=201.36u
XMinn foldp inn tail vdd sg13_lv_pmos w=100u l=0.5u ng=8 ad=34p as=34p pd=201.36u ps=201.36u

* nmos mirrors at 0.5 uA/um, L 2u: Vdsat 0.13 V (table) as at L 1u, with a quarter of the mismatch
* The diodes are cascoded down to vrn so that they copy at the fold-node voltage.
XMnref nd vbn vss vss sg13_lv_nmos w=200u l=2u ng=10 ad=68p as=68p pd=401.36u ps=401.36u
XMnrefc vbn vbr nd vss sg13_lv_nmos w=400u l=0.5u ng=20 ad=136p as=136p pd=801.36u ps=801.36u
* The top and replica copies are 16.5u, not 20u, because at their drain voltage an L 2u copy gives
* 1.2 times its width ratio.
XMtopr vtop vbn vss vss sg13_lv_nmos w=16.5u l=2u ng=1 ad=5.61p as=5.61p pd=33.68u ps=33.68u
XMrefp vgp vbn vss vss sg13_lv_nmos w=16.5u l=2u ng=1 ad=5.61p as=5.61p pd=33.68u ps=33.68u

* sinks, half fixed and half on cmfb
* The cmfb half stays at L 1u, because its gate capacitance against the sense capacitors sets the
* common-mode error that the power-up preset leaves. Smaller cmfb shares stalled the slow start-up.
XMsinkp foldp vbn vss vss sg13_lv_nmos w=180u l=2u ng=9 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMsinkn foldn vbn vss vss sg13_lv_nmos w=180u l=2u ng=9 ad=61.2p as=61.2p pd=361.36u ps=361.36u
XMcmp foldp cmfb vss vss sg13_lv_nmos w=90u l=1u ng=5 ad=30.6p as=30.6p pd=181.36u ps=181.36u
XMcmn foldn cmfb vss vss sg13_lv_nmos w=90u l=1u ng=5 ad=30.6p as=30.6p pd=181.36u ps=181.36u

* replica of the cmfb sinks for the refresh level
XMvbcm vd vbcm vss vss sg13_lv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMvbcmc vbcm vbr vd vss sg13_lv_nmos w=80u l=0.5u ng=4 ad=27.2p as=27.2p pd=161.36u ps=161.36u

* cascodes, 80 uA at L 0.5u, nmos at 0.5 uA/um and pmos at 0.33 uA/um
* Vdsat 0.16 and 0.17 V at fast (table), which leaves the +-500 mV window at 1.08 V.
XMncp outp gnp foldp vss sg13_lv_nmos w=160u l=0.5u ng=8 ad=54.4p as=54.4p pd=321.36u ps=321.36u
XMncn outn gnn foldn vss sg13_lv_nmos w=160u l=0.5u ng=8 ad=54.4p as=54.4p pd=321.36u ps=321.36u
XMpcp outp gpp srcp vdd sg13_lv_pmos w=240u l=0.5u ng=20 ad=81.6p as=81.6p pd=481.36u ps=481.36u
XMpcn outn gpn srcn vdd sg13_lv_pmos w=240u l=0.5u ng=20 ad=81.6p as=81.6p pd=481.36u ps=481.36u

* fold-node reference
* A sink replica at three times the sinks' current per square sits under a wide diode on the same
* gate, so its drain settles where it just saturates. vrn then follows the sinks' saturation voltage
* over process, current and temperature (0.08, 0.13 and 0.20 V at slow, tt and fast), where I*R of
* the constant-gm bias put the fold nodes at 0.33 V at fast.
XMgn vgn ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMrnt vgn vgn vrn vss sg13_lv_nmos w=40u l=0.5u ng=2 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XMrnb vrn vgn vss vss sg13_lv_nmos w=5u l=1.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* top-source reference
* The same replica for the top sources, at 0.6 times their density, puts vrp 0.11 V under a
* 1.08 V supply at fast. A denser replica costs window there, and a sparser one costs gain.
XMrpt vgp vgp vrp vdd sg13_lv_pmos w=120u l=0.5u ng=10 ad=40.8p as=40.8p pd=241.36u ps=241.36u
XMrpb vrp vgp vdd vdd sg13_lv_pmos w=50u l=1u ng=5 ad=17p as=17p pd=101.36u ps=101.36u

* booster mirror cascode bias, one diode above 0.2 V
XRrefc vrc vss vss rppd w=0.5u l=38u b=0
XMvbc vbc vbc vrc vss sg13_lv_nmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=41.36u ps=41.36u

* replica cascode bias, a copy of the fold-node reference
* The replica diodes get their own bias, because their gate load on vbc costs the nmos boosters 5 degrees.
XMvbr vbr vbr vrr vss sg13_lv_nmos w=40u l=0.5u ng=2 ad=13.6p as=13.6p pd=81.36u ps=81.36u
XMrrb vrr vbr vss vss sg13_lv_nmos w=5u l=1.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends

.subckt ota1 vdd vss inp inn outp outn cmfb vbcm ibias
Xcore vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn srcp srcn gnp gnn gpp gpn vrn vrp vbn vbc ota1_core
Xbnp vdd vss foldp vrn gnp ibias vbc ota1_boostn
Xbnn vdd vss foldn vrn gnn ibias vbc ota1_boostn
Xbpp vdd vss srcp vrp gpp vbn ota1_boostp
Xbpn vdd vss srcn vrp gpn vbn ota1_boostp
.ends
