kudu-lift pump stage 2 under a forced current, with both phase drivers

.include $ROOT/spice/pump.spice
.include $ROOT/benches/load_sink.spice

* HARVESTER
voc voc 0 {vin}
rharvest voc pin 5k
charvest pin 0 200p
vpin pin vin_ip 0

* CLOCKS
vclk1 clk1_src 0 pulse(0 {vin} 0 10n 10n 490n 1u)
rclk1 clk1_src clk1 10k
vclk2 clk2_src 0 pulse(0 {vin} 500n 10n 10n 490n 1u)
rclk2 clk2_src clk2 10k

* RAIL AND STATIC LINES
* No controller runs here.
vdd vdd 0 {vdd}
* Code 1 is the width code that calibration loads at 200 mV.
.param code=1
.include $ROOT/benches/static_lines.spice

* STAGE 1 HOLD
* n1 is held halfway between the pin and n2 through 1 kOhm, so that stage 2 charges from a
* node one equal step above the pin, as in a chain of like stages. A behavioural source here
* failed the operating point and left the preset unused, and the linear one does not.
ehold hold_src 0 poly(2) vin_ip 0 xpump.n2 0 0 0.5 0.5
rhold hold_src xpump.n1 1k

* FORCED CURRENT
* Stage 3 is left unloaded, so n2 carries the forced current alone.
iref 0 load_ref {iload}
vsink xpump.n2 sink_in 0
xsink sink_in load_ref 0 load_sink

* DUT
vdrive vin_ip drive_vin 0
xdriver1 clk2 phi1 drive_vin clk1 str_slow str_slow_n str_typ str_fast str_fast_n vdd 0 phase_driver
xdriver2 clk1 phi2 drive_vin clk2 str_slow str_slow_n str_typ str_fast str_fast_n vdd 0 phase_driver
vpump vin_ip pump_vin 0
xpump pump_vin vout phi1 phi2 seg_en0 seg_en1 core_fast core_start 0 pump

* ESTIMATED WIRE LOADS
cw_phi1 phi1 0 30f
cw_phi2 phi2 0 30f

* PRESET
.ic v(pin)={vin} v(vin_ip)={vin} v(xpump.n1)={1.5*vin} v(xpump.n2)={2*vin} v(vout)={2.9*vin}

.save v(pin) v(vin_ip) v(xpump.n1) v(xpump.n2) v(vout) v(phi1) v(phi2) v(vdd) v(clk1_src) v(clk2_src)
.save i(vpin) i(vdrive) i(vpump) i(vsink) i(vclk1) i(vclk2) i(vdd)
.tran 2n {stop} 0 10n

.control
run
set filetype=binary
write model_stage2.raw
.endc
.end
