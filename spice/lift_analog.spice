.subckt lift_analog vin vout clk1 clk2 vref strobe ladder_en tap_sel2 tap_sel1 tap_sel0 seg_dis1 seg_dis0 cmp_out vdd vss

* PUMP
* Each driver inverts the opposite clock phase.
xdriver1 clk2 phi1 vin vss phase_driver
xdriver2 clk1 phi2 vin vss phase_driver
xpump vin vout phi1 phi2 seg_dis0 seg_dis1 vss pump_core

* CALIBRATION
xladder vref ladder_en tap_sel2 tap_sel1 tap_sel0 tap vdd vss ladder
xsense vin vin_sense vss sense_rc
xcomparator tap vin_sense strobe cmp_out vdd vss comparator

* ESTIMATED WIRE LOADS
cw_phi1 phi1 vss 30f  $ driver to three bottom plates, about 300 um of metal3
cw_phi2 phi2 vss 30f
cw_seg1 seg_dis1 vss 15f  $ controller to the twelve switch positions
cw_seg0 seg_dis0 vss 15f
cw_tap tap vss 5f
cw_sense vin_sense vss 5f
cw_strobe strobe vss 5f
cw_cmp cmp_out vss 5f
.ends
