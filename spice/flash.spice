* 2-bit flash: three comparators at +Vref/2, 0 and -Vref/2
.subckt flash vdd vss inp inn vflp vfln vcm clk d2 d1 d0

* thresholds
* the lower comparator takes the threshold pins swapped, the middle one has both at vcm
Xhigh vdd vss inp inn vflp vfln clk d2 d2b comparator
Xmid vdd vss inp inn vcm vcm clk d1 d1b comparator
Xlow vdd vss inp inn vfln vflp clk d0 d0b comparator

* unused complements carry the same load as the outputs, so both latch sides stay balanced
Xd2b d2bl d2b vdd vss sg13g2_buf_1
Xd1b d1bl d1b vdd vss sg13g2_buf_1
Xd0b d0bl d0b vdd vss sg13g2_buf_1

* wire estimates
Cwclk clk vss 15f
Cwinp inp vss 10f
Cwinn inn vss 10f
.ends
