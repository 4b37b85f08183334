lift_ctrl gates: four calibrations and the rail draw after pgood

.include build/ctrl/lift_ctrl.spice

* SUPPLY
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLOCK, RESET AND VIN
* Four 12 us calibrations, each released at 3.25 us into its slot, then
* 20 more clocks with the gate closed and the clock stopped from 68 us.
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u 68)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 3.25u 0 3.251u {vdd} 12u {vdd} 12.001u 0 15.25u 0 15.251u {vdd}
+ 24u {vdd} 24.001u 0 27.25u 0 27.251u {vdd} 36u {vdd} 36.001u 0 39.25u 0 39.251u {vdd})
rrst rst_src rst_n 1k
vvin vin 0 pwl(0 0.105 13u 0.105 13.001u 0.142 25u 0.142 25.001u 0.185 37u 0.185 37.001u 0.235)

* COMPARATOR MODEL
* Decision vin < selected tap, latched 20 ns after the strobe's rising edge.
bdecide decide 0 v = v(vin) < 0.125*u(v(tap_sel0)-{vdd/2}) + 0.160*u(v(tap_sel1)-{vdd/2})
+ + 0.210*u(v(tap_sel2)-{vdd/2}) ? {vdd} : 0
aread [decide strobe] [decide_d strobe_d] reader
.model reader adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
alatch decide_d strobe_d null null latched null latch
.model latch d_dff(clk_delay=20n set_delay=1n reset_delay=1n ic=0)
adrive [latched] [cmp_src] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rcmp cmp_src cmp_out 1k

* REPLICA MODEL
* Answers of the two strength comparators for each calibration, latched 20 ns
* after the strength strobe: slow at 105 mV, typical at 142 and 235 mV, fast at 185 mV.
von on_src 0 pwl(0 0 13u 0 13.001u {vdd})
voff off_src 0 pwl(0 0 25u 0 25.001u {vdd} 37u {vdd} 37.001u 0)
asense [on_src off_src sense_strobe] [on_d off_d sense_strobe_d] reader
alatchon on_d sense_strobe_d null null on_latched null latch
alatchoff off_d sense_strobe_d null null off_latched null latch
adriveon [on_latched off_latched] [on_drv off_drv] driver
ron on_drv on_pass 1k
roff off_drv off_pass 1k

* CONTROLLER AND ITS LOADS
xdut clk rst_n cmp_out on_pass off_pass strobe ladder_en tap_sel2 tap_sel1 tap_sel0
+ sense_en sense_charge sense_clear sense_strobe seg_en1 seg_en0 code1 code0 strength1 strength0
+ str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start pgood vdd vss lift_ctrl
cstrobe strobe 0 5f
cladder ladder_en 0 5f
csel2 tap_sel2 0 5f
csel1 tap_sel1 0 5f
csel0 tap_sel0 0 5f
csense_en sense_en 0 5f
ccharge sense_charge 0 5f
cclear sense_clear 0 5f
csense_strobe sense_strobe 0 10f
cdis1 seg_en1 0 5f
cdis0 seg_en0 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cstrength1 strength1 0 5f
cstrength0 strength0 0 5f
cslow str_slow 0 20f
cslow_n str_slow_n 0 20f
ctyp str_typ 0 20f
ctyp_n str_typ_n 0 20f
cfast str_fast 0 20f
cfast_n str_fast_n 0 20f
cpgood pgood 0 5f

.control
set num_threads=1
save vdd clk rst_n strobe pgood code1 code0 strength1 strength0 str_slow str_typ str_fast sense_strobe on_pass off_pass ladder_en tap_sel2 tap_sel1 tap_sel0 cmp_out vvdd#branch
tran 2n 100u 0 50n
let half = v(vdd)/2
let p_rail = -v(vdd)*vvdd#branch

meas tran high_105 find v(code1) at=11.5u
meas tran low_105 find v(code0) at=11.5u
meas tran fast_105 find v(strength1) at=11.5u
meas tran typ_105 find v(strength0) at=11.5u
meas tran high_142 find v(code1) at=23.5u
meas tran low_142 find v(code0) at=23.5u
meas tran fast_142 find v(strength1) at=23.5u
meas tran typ_142 find v(strength0) at=23.5u
meas tran high_185 find v(code1) at=35.5u
meas tran low_185 find v(code0) at=35.5u
meas tran fast_185 find v(strength1) at=35.5u
meas tran typ_185 find v(strength0) at=35.5u
meas tran high_235 find v(code1) at=47.5u
meas tran low_235 find v(code0) at=47.5u
meas tran fast_235 find v(strength1) at=47.5u
meas tran typ_235 find v(strength0) at=47.5u
meas tran release_105 when v(rst_n)=0.9 rise=1
meas tran release_142 when v(rst_n)=0.9 rise=2
meas tran release_185 when v(rst_n)=0.9 rise=3
meas tran release_235 when v(rst_n)=0.9 rise=4
meas tran pgood_105 when v(pgood)=0.9 rise=1
meas tran pgood_142 when v(pgood)=0.9 rise=2
meas tran pgood_185 when v(pgood)=0.9 rise=3
meas tran pgood_235 when v(pgood)=0.9 rise=4
meas tran p_clocked avg p_rail from=50u to=66u
meas tran p_leak avg p_rail from=80u to=100u
meas tran strobe_after_max max v(strobe) from=50u to=100u
meas tran ladder_after_max max v(ladder_en) from=50u to=100u

let code_105 = 2*(high_105 gt half[0]) + (low_105 gt half[0])
let strength_105 = 2*(fast_105 gt half[0]) + (typ_105 gt half[0])
let code_142 = 2*(high_142 gt half[0]) + (low_142 gt half[0])
let strength_142 = 2*(fast_142 gt half[0]) + (typ_142 gt half[0])
let code_185 = 2*(high_185 gt half[0]) + (low_185 gt half[0])
let strength_185 = 2*(fast_185 gt half[0]) + (typ_185 gt half[0])
let code_235 = 2*(high_235 gt half[0]) + (low_235 gt half[0])
let strength_235 = 2*(fast_235 gt half[0]) + (typ_235 gt half[0])
let clocks_105 = (pgood_105 - release_105)/1u
let clocks_142 = (pgood_142 - release_142)/1u
let clocks_185 = (pgood_185 - release_185)/1u
let clocks_235 = (pgood_235 - release_235)/1u
let p_clocked_nw = p_clocked*1e9
let p_leak_nw = p_leak*1e9
print code_105 code_142 code_185 code_235
print strength_105 strength_142 strength_185 strength_235
print clocks_105 clocks_142 clocks_185 clocks_235
print p_clocked_nw p_leak_nw strobe_after_max ladder_after_max
wrdata ctrl_gates.dat v(clk) v(rst_n) v(strobe) v(pgood) v(code1) v(code0) v(tap_sel1) v(cmp_out)
.endc
.end
