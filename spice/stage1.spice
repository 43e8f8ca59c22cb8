* pipeline stage 1: two comparators, DAC decode and the MDAC core with its switches
.subckt stage1 vdd vss ibias vcmi vcm vrefp vrefn inp inn outp outn vt1hp vt1hn vt1lp vt1ln
+ ps psb pse pseb pa pab trim4 trim3 trim2 trim1 trim0 dh dl

* comparators strobed as the early sample phase falls
* The strobe is an inverter on pse, not the clock generator's pseb, so that the comparators
* kick back into the input only after the summing nodes are isolated.
Xstrobe strobe pse vdd vss sg13g2_inv_2
Xch vdd vss inp inn vt1hp vt1hn strobe dh dhb comparator
Xcl vdd vss inp inn vt1lp vt1ln strobe dl dlb comparator

* DAC decode, active only while amplifying
Xup upb dh pa vdd vss sg13g2_nand2_1
Xupi up upb vdd vss sg13g2_inv_1
Xdn dn dl pab vdd vss sg13g2_nor2_1
Xdni dnb dn vdd vss sg13g2_inv_1
Xmid midr dlb dh pab vdd vss sg13g2_nor3_1
Xmidb midb midr vdd vss sg13g2_inv_2
Xmidd mid midb vdd vss sg13g2_inv_2

Xcore vdd vss ibias vcmi vcm vrefp vrefn inp inn csa csb outp outn ps psb pse pa pab
+ mid midb up upb dn dnb trim4 trim3 trim2 trim1 trim0 mdac1

* wire estimates
Cwinp inp vss 15f
Cwinn inn vss 15f
Cwmid mid vss 5f
Cwmidb midb vss 5f
.ends stage1
