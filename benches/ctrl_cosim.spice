.subckt ctrl_cosim clk rst_n cmp_out on_pass off_pass strobe ladder_en tap_sel2 tap_sel1 tap_sel0 sense_en sense_charge sense_clear sense_strobe
+ seg_en1 seg_en0 code1 code0 strength1 strength0 str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start pgood vdd vss

* INPUT BRIDGES
aread [%vd(clk vss) %vd(rst_n vss) %vd(cmp_out vss) %vd(on_pass vss) %vd(off_pass vss)]
+ [clk_d rst_n_pin_d cmp_out_d on_pass_d off_pass_d] ctrl_read
.model ctrl_read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* POWER-UP RESET EDGE
* d_cosim sets the RTL inputs to 0 before the Verilog processes start, so a
* reset held low from t = 0 never reaches the flops. rst_n is held high for
* the first 1 ps to give them a falling edge.
vpowerup powerup 0 pwl(0 1 1p 0)
apowerup [powerup] [powerup_d] ctrl_powerup
.model ctrl_powerup adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
areset [rst_n_pin_d powerup_d] rst_n_d ctrl_reset
.model ctrl_reset d_or(rise_delay=1p fall_delay=1p)

* RTL IN ICARUS
* $ROOT is replaced by the repository root when the deck is read, because
* d_cosim opens sim_args from the folder that ngspice runs in.
* Both vectors follow the port order of the module, buses from their top bit.
artl [clk_d rst_n_d cmp_out_d on_pass_d off_pass_d]
+ [strobe_d ladder_en_d tap_sel2_d tap_sel1_d tap_sel0_d sense_en_d sense_charge_d sense_clear_d
+ sense_strobe_d seg_en1_d seg_en0_d code1_d code0_d strength1_d strength0_d str_slow_d
+ str_slow_n_d str_typ_d str_typ_n_d str_fast_d str_fast_n_d core_fast_d core_start_d pgood_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/lift_ctrl.vvp"] delay=300p

* OUTPUT BRIDGES
* The bridges give 0 to 1 V, scaled to the rail nodes below so that the
* outputs follow vdd, also while it is down.
adrive [strobe_d ladder_en_d tap_sel2_d tap_sel1_d tap_sel0_d sense_en_d sense_charge_d
+ sense_clear_d sense_strobe_d seg_en1_d seg_en0_d code1_d code0_d strength1_d strength0_d
+ str_slow_d str_slow_n_d str_typ_d str_typ_n_d str_fast_d str_fast_n_d core_fast_d core_start_d pgood_d]
+ [strobe_u ladder_en_u tap_sel2_u tap_sel1_u tap_sel0_u sense_en_u sense_charge_u sense_clear_u
+ sense_strobe_u seg_en1_u seg_en0_u code1_u code0_u strength1_u strength0_u str_slow_u
+ str_slow_n_u str_typ_u str_typ_n_u str_fast_u str_fast_n_u core_fast_u core_start_u pgood_u] ctrl_drive
.model ctrl_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

bstrobe       strobe_a       vss v = v(strobe_u)*v(vdd, vss)
bladder_en    ladder_en_a    vss v = v(ladder_en_u)*v(vdd, vss)
btap_sel2     tap_sel2_a     vss v = v(tap_sel2_u)*v(vdd, vss)
btap_sel1     tap_sel1_a     vss v = v(tap_sel1_u)*v(vdd, vss)
btap_sel0     tap_sel0_a     vss v = v(tap_sel0_u)*v(vdd, vss)
bsense_en     sense_en_a     vss v = v(sense_en_u)*v(vdd, vss)
bsense_charge sense_charge_a vss v = v(sense_charge_u)*v(vdd, vss)
bsense_clear  sense_clear_a  vss v = v(sense_clear_u)*v(vdd, vss)
bsense_strobe sense_strobe_a vss v = v(sense_strobe_u)*v(vdd, vss)
bseg_en1     seg_en1_a     vss v = v(seg_en1_u)*v(vdd, vss)
bseg_en0     seg_en0_a     vss v = v(seg_en0_u)*v(vdd, vss)
bcode1        code1_a        vss v = v(code1_u)*v(vdd, vss)
bcode0        code0_a        vss v = v(code0_u)*v(vdd, vss)
bstrength1    strength1_a    vss v = v(strength1_u)*v(vdd, vss)
bstrength0    strength0_a    vss v = v(strength0_u)*v(vdd, vss)
bstr_slow     str_slow_a     vss v = v(str_slow_u)*v(vdd, vss)
bstr_slow_n   str_slow_n_a   vss v = v(str_slow_n_u)*v(vdd, vss)
bstr_typ      str_typ_a      vss v = v(str_typ_u)*v(vdd, vss)
bstr_typ_n    str_typ_n_a    vss v = v(str_typ_n_u)*v(vdd, vss)
bstr_fast     str_fast_a     vss v = v(str_fast_u)*v(vdd, vss)
bstr_fast_n   str_fast_n_a   vss v = v(str_fast_n_u)*v(vdd, vss)
bcore_fast    core_fast_a    vss v = v(core_fast_u)*v(vdd, vss)
bcore_start   core_start_a   vss v = v(core_start_u)*v(vdd, vss)
bpgood        pgood_a        vss v = v(pgood_u)*v(vdd, vss)

* OUTPUT RESISTANCE
rstrobe       strobe_a       strobe       2k
rladder_en    ladder_en_a    ladder_en    2k
rtap_sel2     tap_sel2_a     tap_sel2     2k
rtap_sel1     tap_sel1_a     tap_sel1     2k
rtap_sel0     tap_sel0_a     tap_sel0     2k
rsense_en     sense_en_a     sense_en     2k
rsense_charge sense_charge_a sense_charge 2k
rsense_clear  sense_clear_a  sense_clear  2k
rsense_strobe sense_strobe_a sense_strobe 2k
rseg_en1     seg_en1_a     seg_en1     2k
rseg_en0     seg_en0_a     seg_en0     2k
rcode1        code1_a        code1        2k
rcode0        code0_a        code0        2k
rstrength1    strength1_a    strength1    2k
rstrength0    strength0_a    strength0    2k
rstr_slow     str_slow_a     str_slow     2k
rstr_slow_n   str_slow_n_a   str_slow_n   2k
rstr_typ      str_typ_a      str_typ      2k
rstr_typ_n    str_typ_n_a    str_typ_n    2k
rstr_fast     str_fast_a     str_fast     2k
rstr_fast_n   str_fast_n_a   str_fast_n   2k
rcore_fast    core_fast_a    core_fast    2k
rcore_start   core_start_a   core_start   2k
rpgood        pgood_a        pgood        2k

.ends ctrl_cosim
