* StrongARM comparator with signal and threshold pairs, NOR SR latch
.subckt comparator vdd vss inp inn refp refn clk q qb

* clocked tail
* triode at vgs = vdd, 8u keeps the tail drop near 30 mV at the 60 uA peak of the slow corner
XMtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* signal and threshold pairs
* NMOS at vcm 0.55 V: 1.24 uA/um and gm/ID 27 at vgs 0.5 V, slow (table), five times a PMOS pair
* that only gets vdd - vcm; 12u x 0.13u gives 3.1 mV sigma a pair, 4.4 mV for both
XMsp xp inp tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMsn xn inn tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMrp xn refp tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMrn xp refn tail vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* regenerative pairs
* small, their offset is divided by the integration gain of the input pairs
XMlnp op on xp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlnn on op xn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlpp op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlpn on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset
* 1u recharges 30 fF in well under the 45 ns reset phase
XMsxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsop op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMson on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverters
* skewed low (weak PMOS) so that the common-mode dip of op and on never sets and resets together
XMip set op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=2.28u ps=2.28u
XMin set op vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMjp rst on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=2.28u ps=2.28u
XMjn rst on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NOR SR latch
* q = nor(rst, qb), qb = nor(set, q); sized to drive a buf_1 and 10 fF of decode
XMq1 qm rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMq2 q qb qm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMq3 q rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMq4 q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb1 qbm set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb2 qb q qbm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb3 qb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb4 qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates
Cwxp xp vss 2f
Cwxn xn vss 2f
Cwop op vss 2f
Cwon on vss 2f
Cwtail tail vss 2f

* The symmetric NOR latch has a metastable operating point, and a transient operating point
* would leave it there until the first strobe. Start it cleared.
.ic v(q)=0
.ends
