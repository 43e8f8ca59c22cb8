* dummy stage input behind stage 6, so that stage 6 drives the load of stages 1 to 5
.subckt stageload vdd vss vcmi inp inn ps psb pse

Xbsa vdd vss ps psb inp csa bootstrap_wired
Xbfa vdd vss ps psb inp cfa bootstrap_wired
Xbsb vdd vss ps psb inn csb bootstrap_wired
Xbfb vdd vss ps psb inn cfb bootstrap_wired

* the sampling capacitors of a stage cell
XCsa0 sa csa cap_cmim w=8.11u l=8.11u
XCsa1 sa csa cap_cmim w=8.11u l=8.11u
XCfa0 sa cfa cap_cmim w=8.11u l=8.11u
XCfa1 sa cfa cap_cmim w=8.11u l=8.11u
XCsb0 sb csb cap_cmim w=8.11u l=8.11u
XCsb1 sb csb cap_cmim w=8.11u l=8.11u
XCfb0 sb cfb cap_cmim w=8.11u l=8.11u
XCfb1 sb cfb cap_cmim w=8.11u l=8.11u

XMra sa pse vcmi vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrb sb pse vcmi vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire estimates
Cwinp inp vss 15f
Cwinn inn vss 15f
Cwsa sa vss 8f
Cwsb sb vss 8f
.ends stageload
