* bootstrapped NMOS switch with constant gate drive
* The boosted nodes are ports, so that a stage that is not drawn yet can load them with its wire
* estimates (bootstrap_wired in stage.spice) while the drawn core holds no ideal capacitor.
.subckt bootstrap vdd vss clk clkb in out gate top bottom

* main switch
* 40u gives 72 ohm at 0.8 V in with the body effect, slow (bench), against 100 ohm allowed
XMsw out gate in vss sg13_lv_nmos w=40u l=0.13u ng=2 ad=6.8p as=13.6p pd=40.68u ps=81.36u

* boost capacitor, top plate on the boosted node
* 300 fF against the gate-side parasitics gives vgs 0.80 V at slow and 0.87 V at tt
XCb top bottom cap_cmim w=14u l=14u

* precharge while clk is low
* Mbot 8u pulls the bottom plate down faster than the gate discharge, so the gate follows the top plate
XMbot bottom clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMtop vdd gate top top sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* boost while clk is high
* Mgate 6u charges the 30 fF main gate in a few hundred ps at slow
XMin bottom gate in vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMgate gate ctl top top sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* control of the gate PMOS
* Mcdn alone would stop a threshold below clk and leave Mgate with more than vdd across its oxide,
* so Mcfol lets ctl follow the bottom plate once the gate is boosted
XMcup ctl gate top top sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Mcdn is held off until clkb has fallen (through the inverter on armed), because turning Mgate on
* while the discharge stack still holds the gate low drains the top plate and drives the bottom negative
XMcdn ctl clk series vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcarm series armed bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMap armed clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMan armed clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMcfol ctl gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Mcoff lifts ctl as soon as clk falls, before the gate discharge can drain the boost capacitor
* through Mgate; it is several times stronger than Mcfol, which still holds ctl low at that moment
XMcoff ctl clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gate discharge
* Mhold keeps the middle node at vdd while the gate is boosted, so neither stacked device
* sees more than vdd between its drain and source
XMdis1 gate vdd mid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdis2 mid clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMhold mid clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
