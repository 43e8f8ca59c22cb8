* pipeline stage 2 to 6: bootstrapped sampling, two comparators, DAC decode and the MDAC
.include mdac2.spice
.subckt stage vdd vss ibias vcmi vcm vrefp vrefn inp inn outp outn vthp vthn
+ ps psb pse pseb pa pab dh dl

* input sampling onto the Cs and Cf bottom plates
Xbsa vdd vss ps psb inp csa bootstrap_wired
Xbfa vdd vss ps psb inp cfa bootstrap_wired
Xbsb vdd vss ps psb inn csb bootstrap_wired
Xbfb vdd vss ps psb inn cfb bootstrap_wired

* Cf flip to the outputs
Xbxa vdd vss pa pab cfa outp bootstrap_wired
Xbxb vdd vss pa pab cfb outn bootstrap_wired

* DAC mid level; vcm at mid-rail needs the bootstrap
Xbma vdd vss mid midb csa vcm bootstrap_wired
Xbmb vdd vss mid midb csb vcm bootstrap_wired

* comparators strobed as the early sample phase falls
* The strobe is an inverter on pse, not the clock generator's pseb, so that the comparators
* kick back into the input only after the summing nodes are isolated.
Xstrobe strobe pse vdd vss sg13g2_inv_2
Xch vdd vss inp inn vthp vthn strobe dh dhb comparator
Xcl vdd vss inp inn vthn vthp strobe dl dlb comparator

* DAC decode, active only while amplifying
Xup upb dh pa vdd vss sg13g2_nand2_1
Xupi up upb vdd vss sg13g2_inv_1
Xdn dn dl pab vdd vss sg13g2_nor2_1
Xdni dnb dn vdd vss sg13g2_inv_1
Xmid midr dlb dh pab vdd vss sg13g2_nor3_1
Xmidb midb midr vdd vss sg13g2_inv_2
Xmidd mid midb vdd vss sg13g2_inv_2

Xcore vdd vss ibias vcmi vcm vrefp vrefn csa csb cfa cfb outp outn ps psb pse pa pab
+ up upb dn dnb mdac2

* wire estimates
Cwinp inp vss 15f
Cwinn inn vss 15f
Cwmid mid vss 5f
Cwmidb midb vss 5f
.ends stage

* a bootstrap of an undrawn stage with the estimated wiring of its boosted nodes
.subckt bootstrap_wired vdd vss clk clkb in out
Xsw vdd vss clk clkb in out gate top bottom bootstrap
Cwtop top vss 5f
Cwgate gate vss 3f
Cwbottom bottom vss 3f
.ends bootstrap_wired
