.subckt lift vin vout clk1 clk2 clk18 rst_n vref code1 code0 strength1 strength0 pgood vdd vss
xanalog vin vout clk1 clk2 vref strobe ladder_en tap_sel2 tap_sel1 tap_sel0
+ sense_en sense_charge sense_clear sense_strobe seg_en1 seg_en0 cmp_out on_pass off_pass
+ str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start vdd vss lift_analog
xctrl clk18 rst_n cmp_out on_pass off_pass strobe ladder_en tap_sel2 tap_sel1 tap_sel0
+ sense_en sense_charge sense_clear sense_strobe seg_en1 seg_en0 code1 code0 strength1 strength0
+ str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start pgood vdd vss lift_ctrl
.ends
