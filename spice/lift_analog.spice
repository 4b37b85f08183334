.subckt lift_analog vin vout clk1 clk2 vref strobe ladder_en tap_sel2 tap_sel1 tap_sel0
+ sense_en sense_charge sense_clear sense_strobe seg_en1 seg_en0 cmp_out on_pass off_pass
+ str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start vdd vss

* PUMP
* Each driver inverts the opposite clock phase and bootstraps on its own.
xdriver1 clk2 phi1 vin clk1 str_slow str_slow_n str_typ str_fast str_fast_n vdd vss phase_driver
xdriver2 clk1 phi2 vin clk2 str_slow str_slow_n str_typ str_fast str_fast_n vdd vss phase_driver
xpump vin vout phi1 phi2 seg_en0 seg_en1 core_fast core_start vss pump

* CALIBRATION
xladder vref ladder_en tap_sel2 tap_sel1 tap_sel0 tap vdd vss ladder
xsense vin vin_sense vss sense_rc
xcomparator tap vin_sense strobe cmp_out vdd vss comparator
xstrength vin sense_en sense_charge sense_clear rep_on rep_off half vss strength_sense
xcmp_on rep_on half sense_strobe on_pass vdd vss comparator
xcmp_off rep_off half sense_strobe off_pass vdd vss comparator

* ESTIMATED WIRE LOADS
cw_phi1 phi1 vss 30f  $ driver to three bottom plates, about 300 um of metal3
cw_phi2 phi2 vss 30f
cw_seg1 seg_en1 vss 15f  $ controller to the twelve switch positions
cw_seg0 seg_en0 vss 15f
cw_tap tap vss 5f
cw_sense vin_sense vss 5f
cw_strobe strobe vss 5f
cw_cmp cmp_out vss 5f
cw_sense_en sense_en vss 5f
cw_charge sense_charge vss 5f
cw_clear sense_clear vss 5f
cw_sense_strobe sense_strobe vss 10f  $ two comparators
cw_on on_pass vss 5f
cw_off off_pass vss 5f
cw_slow str_slow vss 20f  $ controller to both drivers
cw_slow_n str_slow_n vss 20f
cw_typ str_typ vss 20f
cw_typ_n str_typ_n vss 20f
cw_fast str_fast vss 20f
cw_fast_n str_fast_n vss 20f
cw_core_fast core_fast vss 15f  $ controller to the three stage wells
cw_core_start core_start vss 15f
.ends
