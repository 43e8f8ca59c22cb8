* bias: constant-gm bias generator with vcmi replica buffer
.subckt bias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 vcmi

* constant-gm core
* K = 4, gm/ID 14.3 at 2 uA/um and L 1u (table), 10 uA per branch at tt
XMN1 nb nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMN2 pb nb sr vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u
* 18u of rppd (about 18 kOhm) sets 10 uA at tt
XRS sr vss vss rppd w=0.5u l=18u b=0
* gm/ID 11.1 at 1 uA/um and L 1u (table). Every mirror device is drawn in 5u fingers,
* because the current per um in the models depends on the finger width (a single 20u
* PMOS finger gives 19% less than four of 5u).
XMP1 nb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMP2 pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* start-up
* long pull-up, well under 1 uA
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* holds su low once nb is up, also at slow where nb is 0.37 V
XMS2 su nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* L 1u to keep its off-state leakage into pb near 0.2% at fast
XMS3 pb su vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OTA bias outputs
* copies of XMN1, 10 uA each, and two for ota1 of stage 1, 20 uA
XMO1 ib1 nb vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMO2 ib2 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMO3 ib3 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMO4 ib4 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMO5 ib5 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMO6 ib6 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* input pair replica
* OTA pair device at 2 uA/um and L 0.5u, |Vgs| 0.52 V at tt (table). Its source sits at vdd,
* so it lacks the body effect of the OTA pair, and the mix weights below allow for that.
XMR1 yr yr vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMR2 yr nb vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* NMOS level for the mix
* copy of XMN1 at half current
XMP3 nc pb vdd vdd sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMN3 nc nc vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* vcmi mix
* Weights 0.37 on yr and 0.16 on nc. The replica level alone moves 0.3 V over the
* corners, and the NMOS level moves the other way, which keeps vcmi within 0.26 to 0.35 V.
XRD1 yr vt vss rppd w=0.5u l=500u b=0
XRD2 vt vss vss rppd w=0.5u l=384u b=0
XRD3 nc vt vss rppd w=0.5u l=1180u b=0

* vcmi buffer
* unity-gain PMOS-input OTA, pair at the OTA density so its tail has the same headroom
* tail at 1 uA/um, Vdsat 0.17 V at L 1u (table)
XMB1 ts pb vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ad=10.2p as=11.9p pd=64.08u ps=74.76u
XMB2 bd vt ts ts sg13_lv_pmos w=15u l=0.5u ng=4 ad=2.55p as=3.825p pd=16.36u ps=24.54u
XMB3 vcmi vcmi ts ts sg13_lv_pmos w=15u l=0.5u ng=4 ad=2.55p as=3.825p pd=16.36u ps=24.54u
XMB4 bd bd vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMB5 vcmi bd vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* wire estimates
Cwnb nb vss 10f
Cwpb pb vss 10f
Cwsr sr vss 2f
Cwsu su vss 2f
Cwyr yr vss 5f
Cwnc nc vss 5f
Cwvt vt vss 5f
Cwts ts vss 3f
Cwbd bd vss 3f

* vcmi decoupling
* 4 pF, also the dominant pole of the buffer
XCD1 vcmi vss cap_cmim w=36.5u l=36.5u
XCD2 vcmi vss cap_cmim w=36.5u l=36.5u
.ends

