.subckt lift vin vout clk1 clk2 clk18 rst_n vref code1 code0 pgood vdd vss
xanalog vin vout clk1 clk2 vref strobe ladder_en tap_sel2 tap_sel1 tap_sel0 seg_dis1 seg_dis0 cmp_out vdd vss lift_analog
xctrl clk18 rst_n cmp_out strobe ladder_en tap_sel2 tap_sel1 tap_sel0 seg_dis1 seg_dis0 code1 code0 pgood vdd vss lift_ctrl
.ends
