model_comparators: the comparators of stage 1, the stage cell and the flash, each on its own input ramp
.include ../spice/flash.spice
* gear at reltol 1e-3, as the stage-1 gain deck
.option reltol=1e-3 method=gear
.option klu

.param first=2
.param count=11

Vavdd avdd 0 pwl(0 0 1n 0 31n {vdd})
Vdvdd dvdd 0 pwl(0 0 1n 0 31n {dvdd})

* references through 5 ohm, decoupled on chip
Vvrefp vrefp_s 0 0.75
Rvrefp vrefp_s vrefp 5
XCdvrefp vrefp 0 cap_cmim w=36u l=36u
Vvrefn vrefn_s 0 0.35
Rvrefn vrefn_s vrefn 5
XCdvrefn vrefn 0 cap_cmim w=36u l=36u
Vvcm vcm_s 0 0.55
Rvcm vcm_s vcm 5
XCdvcm vcm 0 cap_cmim w=36u l=36u

* threshold sources at +-100 mV (stages) and +-200 mV (flash) from the pins
Vthigh thigh_s 0 0.60
Vtlow tlow_s 0 0.50
Vflp vflp_s 0 0.65
Vfln vfln_s 0 0.45

* The early phase comes from kit cells, not the clock generator, which took ten times the
* CPU time of the comparators themselves.
Vclk clk_s 0 pulse(0 {dvdd} 0 0.5n 0.5n 49.5n 100n)
Rclk clk_s clk 50
Xph1e ph1e clk dvdd 0 sg13g2_buf_4
Xph1eb ph1eb ph1e dvdd 0 sg13g2_inv_4
Cwph1e ph1e 0 20f
Cwph1eb ph1eb 0 20f

* input ramps (Vi<name>p, Vi<name>n) of every copy
.include stimulus.spice

* A stage pair (strobe inverter and both comparators) is placed once for each threshold, with
* pins of its own, because kickback on a shared pin moves the threshold of every comparator on
* it. Stage 1 has four pins a pair and the cell two, as in the macro.
Ris1_highp is1_highp_s is1_highp 50
Ris1_highn is1_highn_s is1_highn 50
Rs1_high_vt1hp thigh_s s1_high_vt1hp 1k
XCs1_high_vt1hp s1_high_vt1hp 0 cap_cmim w=11.5u l=11.5u
Rs1_high_vt1hn tlow_s s1_high_vt1hn 1k
XCs1_high_vt1hn s1_high_vt1hn 0 cap_cmim w=11.5u l=11.5u
Rs1_high_vt1lp tlow_s s1_high_vt1lp 1k
XCs1_high_vt1lp s1_high_vt1lp 0 cap_cmim w=11.5u l=11.5u
Rs1_high_vt1ln thigh_s s1_high_vt1ln 1k
XCs1_high_vt1ln s1_high_vt1ln 0 cap_cmim w=11.5u l=11.5u
Xs1_high_strobe s1_high_strobe ph1e avdd 0 sg13g2_inv_2
Xs1_high_ch avdd 0 is1_highp is1_highn s1_high_vt1hp s1_high_vt1hn s1_high_strobe s1_high_dh s1_high_dhb comparator
Xs1_high_cl avdd 0 is1_highp is1_highn s1_high_vt1lp s1_high_vt1ln s1_high_strobe s1_high_dl s1_high_dlb comparator
Xs1_high_bh s1_high_bh s1_high_dh dvdd 0 sg13g2_buf_1
Xs1_high_bl s1_high_bl s1_high_dl dvdd 0 sg13g2_buf_1
Cs1_high_dh s1_high_dh 0 10f
Cs1_high_dl s1_high_dl 0 10f
Cs1_high_dhb s1_high_dhb 0 10f
Cs1_high_dlb s1_high_dlb 0 10f

Ris1_lowp is1_lowp_s is1_lowp 50
Ris1_lown is1_lown_s is1_lown 50
Rs1_low_vt1hp thigh_s s1_low_vt1hp 1k
XCs1_low_vt1hp s1_low_vt1hp 0 cap_cmim w=11.5u l=11.5u
Rs1_low_vt1hn tlow_s s1_low_vt1hn 1k
XCs1_low_vt1hn s1_low_vt1hn 0 cap_cmim w=11.5u l=11.5u
Rs1_low_vt1lp tlow_s s1_low_vt1lp 1k
XCs1_low_vt1lp s1_low_vt1lp 0 cap_cmim w=11.5u l=11.5u
Rs1_low_vt1ln thigh_s s1_low_vt1ln 1k
XCs1_low_vt1ln s1_low_vt1ln 0 cap_cmim w=11.5u l=11.5u
Xs1_low_strobe s1_low_strobe ph1e avdd 0 sg13g2_inv_2
Xs1_low_ch avdd 0 is1_lowp is1_lown s1_low_vt1hp s1_low_vt1hn s1_low_strobe s1_low_dh s1_low_dhb comparator
Xs1_low_cl avdd 0 is1_lowp is1_lown s1_low_vt1lp s1_low_vt1ln s1_low_strobe s1_low_dl s1_low_dlb comparator
Xs1_low_bh s1_low_bh s1_low_dh dvdd 0 sg13g2_buf_1
Xs1_low_bl s1_low_bl s1_low_dl dvdd 0 sg13g2_buf_1
Cs1_low_dh s1_low_dh 0 10f
Cs1_low_dl s1_low_dl 0 10f
Cs1_low_dhb s1_low_dhb 0 10f
Cs1_low_dlb s1_low_dlb 0 10f

Ricell_highp icell_highp_s icell_highp 50
Ricell_highn icell_highn_s icell_highn 50
Rcell_high_vthp thigh_s cell_high_vthp 1k
XCcell_high_vthp cell_high_vthp 0 cap_cmim w=11.5u l=11.5u
Rcell_high_vthn tlow_s cell_high_vthn 1k
XCcell_high_vthn cell_high_vthn 0 cap_cmim w=11.5u l=11.5u
Xcell_high_strobe cell_high_strobe ph1e avdd 0 sg13g2_inv_2
Xcell_high_ch avdd 0 icell_highp icell_highn cell_high_vthp cell_high_vthn cell_high_strobe cell_high_dh cell_high_dhb comparator
Xcell_high_cl avdd 0 icell_highp icell_highn cell_high_vthn cell_high_vthp cell_high_strobe cell_high_dl cell_high_dlb comparator
Xcell_high_bh cell_high_bh cell_high_dh dvdd 0 sg13g2_buf_1
Xcell_high_bl cell_high_bl cell_high_dl dvdd 0 sg13g2_buf_1
Ccell_high_dh cell_high_dh 0 10f
Ccell_high_dl cell_high_dl 0 10f
Ccell_high_dhb cell_high_dhb 0 10f
Ccell_high_dlb cell_high_dlb 0 10f

Ricell_lowp icell_lowp_s icell_lowp 50
Ricell_lown icell_lown_s icell_lown 50
Rcell_low_vthp thigh_s cell_low_vthp 1k
XCcell_low_vthp cell_low_vthp 0 cap_cmim w=11.5u l=11.5u
Rcell_low_vthn tlow_s cell_low_vthn 1k
XCcell_low_vthn cell_low_vthn 0 cap_cmim w=11.5u l=11.5u
Xcell_low_strobe cell_low_strobe ph1e avdd 0 sg13g2_inv_2
Xcell_low_ch avdd 0 icell_lowp icell_lown cell_low_vthp cell_low_vthn cell_low_strobe cell_low_dh cell_low_dhb comparator
Xcell_low_cl avdd 0 icell_lowp icell_lown cell_low_vthn cell_low_vthp cell_low_strobe cell_low_dl cell_low_dlb comparator
Xcell_low_bh cell_low_bh cell_low_dh dvdd 0 sg13g2_buf_1
Xcell_low_bl cell_low_bl cell_low_dl dvdd 0 sg13g2_buf_1
Ccell_low_dh cell_low_dh 0 10f
Ccell_low_dl cell_low_dl 0 10f
Ccell_low_dhb cell_low_dhb 0 10f
Ccell_low_dlb cell_low_dlb 0 10f

* one flash a flash threshold, each on pins of its own
Riflash_lowp iflash_lowp_s iflash_lowp 50
Riflash_lown iflash_lown_s iflash_lown 50
Rflash_low_vflp vflp_s flash_low_vflp 1k
XCflash_low_vflp flash_low_vflp 0 cap_cmim w=11.5u l=11.5u
Rflash_low_vfln vfln_s flash_low_vfln 1k
XCflash_low_vfln flash_low_vfln 0 cap_cmim w=11.5u l=11.5u
Xflash_low avdd 0 iflash_lowp iflash_lown flash_low_vflp flash_low_vfln vcm ph1eb flash_low_d2 flash_low_d1 flash_low_d0 flash
Xflash_low_d2 flash_low_d2b flash_low_d2 dvdd 0 sg13g2_buf_1
Xflash_low_d1 flash_low_d1b flash_low_d1 dvdd 0 sg13g2_buf_1
Xflash_low_d0 flash_low_d0b flash_low_d0 dvdd 0 sg13g2_buf_1

Riflash_midp iflash_midp_s iflash_midp 50
Riflash_midn iflash_midn_s iflash_midn 50
Rflash_mid_vflp vflp_s flash_mid_vflp 1k
XCflash_mid_vflp flash_mid_vflp 0 cap_cmim w=11.5u l=11.5u
Rflash_mid_vfln vfln_s flash_mid_vfln 1k
XCflash_mid_vfln flash_mid_vfln 0 cap_cmim w=11.5u l=11.5u
Xflash_mid avdd 0 iflash_midp iflash_midn flash_mid_vflp flash_mid_vfln vcm ph1eb flash_mid_d2 flash_mid_d1 flash_mid_d0 flash
Xflash_mid_d2 flash_mid_d2b flash_mid_d2 dvdd 0 sg13g2_buf_1
Xflash_mid_d1 flash_mid_d1b flash_mid_d1 dvdd 0 sg13g2_buf_1
Xflash_mid_d0 flash_mid_d0b flash_mid_d0 dvdd 0 sg13g2_buf_1

Riflash_highp iflash_highp_s iflash_highp 50
Riflash_highn iflash_highn_s iflash_highn 50
Rflash_high_vflp vflp_s flash_high_vflp 1k
XCflash_high_vflp flash_high_vflp 0 cap_cmim w=11.5u l=11.5u
Rflash_high_vfln vfln_s flash_high_vfln 1k
XCflash_high_vfln flash_high_vfln 0 cap_cmim w=11.5u l=11.5u
Xflash_high avdd 0 iflash_highp iflash_highn flash_high_vflp flash_high_vfln vcm ph1eb flash_high_d2 flash_high_d1 flash_high_d0 flash
Xflash_high_d2 flash_high_d2b flash_high_d2 dvdd 0 sg13g2_buf_1
Xflash_high_d1 flash_high_d1b flash_high_d1 dvdd 0 sg13g2_buf_1
Xflash_high_d0 flash_high_d0b flash_high_d0 dvdd 0 sg13g2_buf_1

.csparam first = {first}
.csparam count = {count}
.csparam stop = {count*100e-9}

.control
set num_threads=1
save s1_high_dh s1_low_dl cell_high_dh cell_low_dl flash_low_d0 flash_mid_d1 flash_high_d2
tran 0.5n $&stop 0 1n uic
rusage time

* every copy is strobed where ph1e falls and read 45 ns later
let index = first
while index < count
  let when = index * 100e-9 + 95e-9
  meas tran q0 find v(s1_high_dh) at=$&when
  meas tran q1 find v(s1_low_dl) at=$&when
  meas tran q2 find v(cell_high_dh) at=$&when
  meas tran q3 find v(cell_low_dl) at=$&when
  meas tran q4 find v(flash_low_d0) at=$&when
  meas tran q5 find v(flash_mid_d1) at=$&when
  meas tran q6 find v(flash_high_d2) at=$&when
  let number = index - first
  echo "strobe $&number $&q0 $&q1 $&q2 $&q3 $&q4 $&q5 $&q6"
  let index = index + 1
end
.endc

.end
