* clockgen: two-phase non-overlapping clock with early phases
.subckt clockgen dvdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb

* input buffer
* smallest cells, a light load on the 50 ohm clock line
XIN1 ckb clk dvdd vss sg13g2_inv_1
XIN2 ck ckb dvdd vss sg13g2_inv_1

* cross-coupled phase gates
* Each side waits for the other main phase, taken at the driven output, plus two delay
* cells (0.37 ns each at fast, table), so the non-overlap holds 0.8 ns at fast.
XNR1 p1 ckb f2 dvdd vss sg13g2_nor2_1
XNR2 p2 ck f1 dvdd vss sg13g2_nor2_1
XDF1 f1a ph1 dvdd vss sg13g2_dlygate4sd3_1
XDF2 f1 f1a dvdd vss sg13g2_dlygate4sd3_1
XDF3 f2a ph2 dvdd vss sg13g2_dlygate4sd3_1
XDF4 f2 f2a dvdd vss sg13g2_dlygate4sd3_1

* ph1 early
* The same four stages as the main path, a NOR first, so ph1e rises with ph1.
* Drivers as on the main path.
XE11 e1a p1 vss dvdd vss sg13g2_nor2_1
XE12 e1b e1a dvdd vss sg13g2_inv_2
XE13 e1c e1b dvdd vss sg13g2_inv_4
XE14 ph1eb e1b dvdd vss sg13g2_inv_16
XE15 ph1e e1c dvdd vss sg13g2_inv_16
XE16 ph1e e1c dvdd vss sg13g2_inv_16

* ph1 main
* Held high for two delay cells past p1, which gives the early lead (0.67 ns at fast).
* Two inv_16 in parallel drive the 2 pF phase line (0.61 ns edges at slow), one the 1 pF complement.
XL11 l1a p1 dvdd vss sg13g2_dlygate4sd3_1
XL12 l1b l1a dvdd vss sg13g2_dlygate4sd3_1
XM11 m1a p1 l1b dvdd vss sg13g2_nor2_1
XM12 m1b m1a dvdd vss sg13g2_inv_2
XM13 m1c m1b dvdd vss sg13g2_inv_4
XM14 ph1b m1b dvdd vss sg13g2_inv_16
XM15 ph1 m1c dvdd vss sg13g2_inv_16
XM16 ph1 m1c dvdd vss sg13g2_inv_16

* ph2 early
* as ph1 early
XE21 e2a p2 vss dvdd vss sg13g2_nor2_1
XE22 e2b e2a dvdd vss sg13g2_inv_2
XE23 e2c e2b dvdd vss sg13g2_inv_4
XE24 ph2eb e2b dvdd vss sg13g2_inv_16
XE25 ph2e e2c dvdd vss sg13g2_inv_16
XE26 ph2e e2c dvdd vss sg13g2_inv_16

* ph2 main
* as ph1 main
XL21 l2a p2 dvdd vss sg13g2_dlygate4sd3_1
XL22 l2b l2a dvdd vss sg13g2_dlygate4sd3_1
XM21 m2a p2 l2b dvdd vss sg13g2_nor2_1
XM22 m2b m2a dvdd vss sg13g2_inv_2
XM23 m2c m2b dvdd vss sg13g2_inv_4
XM24 ph2b m2b dvdd vss sg13g2_inv_16
XM25 ph2 m2c dvdd vss sg13g2_inv_16
XM26 ph2 m2c dvdd vss sg13g2_inv_16

* wire estimates
Cwck ck vss 3f
Cwckb ckb vss 3f
Cwp1 p1 vss 5f
Cwp2 p2 vss 5f
Cwf1 f1 vss 5f
Cwf2 f2 vss 5f
Cwl1 l1b vss 2f
Cwl2 l2b vss 2f
Cwe1 e1c vss 5f
Cwe2 e2c vss 5f
Cwm1 m1c vss 5f
Cwm2 m2c vss 5f
.ends
