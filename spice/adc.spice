* valence-pipe: 8-bit 10 MS/s pipelined ADC macro
.include stage1.spice
.include stage.spice
.include stageload.spice
.include flash.spice
.include clockgen.spice
.subckt adc avdd dvdd vss vinp vinn vrefp vrefn vcm vt1hp vt1hn vt1lp vt1ln vthp vthn vflp vfln clk
+ trim4 trim3 trim2 trim1 trim0 dec14 dec13 dec12 dec11 dec10 dec9 dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0

Xclock dvdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clockgen
Xbias avdd vss ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias

* odd stages sample on ph1, even stages on ph2
Xs1 avdd vss ib1 vcmi vcm vrefp vrefn vinp vinn r1p r1n vt1hp vt1hn vt1lp vt1ln
+ ph1 ph1b ph1e ph1eb ph2 ph2b trim4 trim3 trim2 trim1 trim0 d1h d1l stage1
Xs2 avdd vss ib2 vcmi vcm vrefp vrefn r1p r1n r2p r2n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d2h d2l stage
Xs3 avdd vss ib3 vcmi vcm vrefp vrefn r2p r2n r3p r3n vthp vthn
+ ph1 ph1b ph1e ph1eb ph2 ph2b d3h d3l stage
Xs4 avdd vss ib4 vcmi vcm vrefp vrefn r3p r3n r4p r4n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d4h d4l stage
Xs5 avdd vss ib5 vcmi vcm vrefp vrefn r4p r4n r5p r5n vthp vthn
+ ph1 ph1b ph1e ph1eb ph2 ph2b d5h d5l stage
Xs6 avdd vss ib6 vcmi vcm vrefp vrefn r5p r5n r6p r6n vthp vthn
+ ph2 ph2b ph2e ph2eb ph1 ph1b d6h d6l stage
Xload avdd vss vcmi r6p r6n ph1 ph1b ph1e stageload
Xflash avdd vss r6p r6n vflp vfln vcm ph1eb f2 f1 f0 flash

* decisions into the logic through kit buffers
Xdl1 dec0 d1l dvdd vss sg13g2_buf_1
Xdh1 dec1 d1h dvdd vss sg13g2_buf_1
Xdl2 dec2 d2l dvdd vss sg13g2_buf_1
Xdh2 dec3 d2h dvdd vss sg13g2_buf_1
Xdl3 dec4 d3l dvdd vss sg13g2_buf_1
Xdh3 dec5 d3h dvdd vss sg13g2_buf_1
Xdl4 dec6 d4l dvdd vss sg13g2_buf_1
Xdh4 dec7 d4h dvdd vss sg13g2_buf_1
Xdl5 dec8 d5l dvdd vss sg13g2_buf_1
Xdh5 dec9 d5h dvdd vss sg13g2_buf_1
Xdl6 dec10 d6l dvdd vss sg13g2_buf_1
Xdh6 dec11 d6h dvdd vss sg13g2_buf_1
Xdf0 dec12 f0 dvdd vss sg13g2_buf_1
Xdf1 dec13 f1 dvdd vss sg13g2_buf_1
Xdf2 dec14 f2 dvdd vss sg13g2_buf_1

* reference decoupling, 2 pF each
XCdvrefp vrefp vss cap_cmim w=36u l=36u
XCdvrefn vrefn vss cap_cmim w=36u l=36u
XCdvcm vcm vss cap_cmim w=36u l=36u
* threshold pin decoupling, 0.2 pF each
XCdvt1hp vt1hp vss cap_cmim w=11.5u l=11.5u
XCdvt1hn vt1hn vss cap_cmim w=11.5u l=11.5u
XCdvt1lp vt1lp vss cap_cmim w=11.5u l=11.5u
XCdvt1ln vt1ln vss cap_cmim w=11.5u l=11.5u
XCdvthp vthp vss cap_cmim w=11.5u l=11.5u
XCdvthn vthn vss cap_cmim w=11.5u l=11.5u
XCdvflp vflp vss cap_cmim w=11.5u l=11.5u
XCdvfln vfln vss cap_cmim w=11.5u l=11.5u

* wire estimates of the inter-stage nets
Cwr1p r1p vss 20f
Cwr1n r1n vss 20f
Cwr2p r2p vss 20f
Cwr2n r2n vss 20f
Cwr3p r3p vss 20f
Cwr3n r3n vss 20f
Cwr4p r4p vss 20f
Cwr4n r4n vss 20f
Cwr5p r5p vss 20f
Cwr5n r5n vss 20f
Cwr6p r6p vss 20f
Cwr6n r6n vss 20f
.ends adc
