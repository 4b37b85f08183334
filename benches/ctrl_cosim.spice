.subckt ctrl_cosim clk rst_n cmp_out strobe ladder_en tap_sel2 tap_sel1 tap_sel0 seg_dis1 seg_dis0 code1 code0 pgood vdd vss

* INPUT BRIDGES
aread [%vd(clk vss) %vd(rst_n vss) %vd(cmp_out vss)] [clk_d rst_n_pin_d cmp_out_d] ctrl_read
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
artl [clk_d rst_n_d cmp_out_d]
+ [strobe_d ladder_en_d tap_sel2_d tap_sel1_d tap_sel0_d seg_dis1_d seg_dis0_d code1_d code0_d pgood_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/lift_ctrl.vvp"] delay=300p

* OUTPUT BRIDGES
* The bridges give 0 to 1 V, scaled to the rail nodes below so that the
* outputs follow vdd, also while it is down.
adrive [strobe_d ladder_en_d tap_sel2_d tap_sel1_d tap_sel0_d seg_dis1_d seg_dis0_d code1_d code0_d pgood_d]
+ [strobe_u ladder_en_u tap_sel2_u tap_sel1_u tap_sel0_u seg_dis1_u seg_dis0_u code1_u code0_u pgood_u] ctrl_drive
.model ctrl_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

bstrobe    strobe_a    vss v = v(strobe_u)*v(vdd, vss)
bladder_en ladder_en_a vss v = v(ladder_en_u)*v(vdd, vss)
btap_sel2  tap_sel2_a  vss v = v(tap_sel2_u)*v(vdd, vss)
btap_sel1  tap_sel1_a  vss v = v(tap_sel1_u)*v(vdd, vss)
btap_sel0  tap_sel0_a  vss v = v(tap_sel0_u)*v(vdd, vss)
bseg_dis1  seg_dis1_a  vss v = v(seg_dis1_u)*v(vdd, vss)
bseg_dis0  seg_dis0_a  vss v = v(seg_dis0_u)*v(vdd, vss)
bcode1     code1_a     vss v = v(code1_u)*v(vdd, vss)
bcode0     code0_a     vss v = v(code0_u)*v(vdd, vss)
bpgood     pgood_a     vss v = v(pgood_u)*v(vdd, vss)

* OUTPUT RESISTANCE
rstrobe    strobe_a    strobe    2k
rladder_en ladder_en_a ladder_en 2k
rtap_sel2  tap_sel2_a  tap_sel2  2k
rtap_sel1  tap_sel1_a  tap_sel1  2k
rtap_sel0  tap_sel0_a  tap_sel0  2k
rseg_dis1  seg_dis1_a  seg_dis1  2k
rseg_dis0  seg_dis0_a  seg_dis0  2k
rcode1     code1_a     code1     2k
rcode0     code0_a     code0     2k
rpgood     pgood_a     pgood     2k

.ends ctrl_cosim
