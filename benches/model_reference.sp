kudu-lift whole circuit from preset nodes, transistor reference of the model

.include $ROOT/spice/pump.spice
.include $ROOT/spice/lift_analog.spice
.include $ROOT/spice/lift.spice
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
* clk18 during calibration only: 20 periods, where pgood rises within 8 of the release at 3.25 us
vclk18 clk18_src 0 pulse(0 {vdd} 1u 1n 1n 499n 1u 20)
rclk18 clk18_src clk18 1k

* With breakpoints around every clk18 edge of the calibration, as in the lift bench, the run
* takes a truncation tolerance of 3. With device bypass that cut the CPU time of the model bench at
* ff_hot by a third and raised vout by 0.09 to 0.23% (650.7 to 651.3 mV at tt, 608.5 to 609.9 mV
* at ss_cold, 636.9 to 638.0 mV at ff_hot).
.param steps_from=2.5u
.include $ROOT/benches/clk18_steps.spice

* RAIL AND REFERENCE
vdd vdd 0 {vdd}
vref vref_src 0 0.3
rref vref_src vref 100
vrst rst_src 0 pwl(0 0 3.25u 0 3.251u {vdd})
rrst rst_src rst_n 1k

* LOAD
iref 0 load_ref {iload}
vload vout load_in 0
xload load_in load_ref 0 load_sink

* DUT
xlift vin_ip vout clk1 clk2 clk18 rst_n vref code1 code0 strength1 strength0 pgood vdd 0 lift
cobs1 code1 0 10f
cobs0 code0 0 10f
cobsh strength1 0 10f
cobsl strength0 0 10f
cobsp pgood 0 10f

* PRESET
* The same fractions of Vin at every corner and load, near the settled levels of the lift run
* at tt, 200 mV and 100 nA.
.ic v(pin)={vin} v(vout)={3.1*vin} v(xlift.xanalog.xpump.n1)={1.55*vin} v(xlift.xanalog.xpump.n2)={2.3*vin}

.save v(pin) v(vout) v(vdd) v(clk1_src) v(clk2_src) v(pgood) v(code1) v(code0) v(strength1) v(strength0)
.save v(xlift.xanalog.xpump.n1) v(xlift.xanalog.xpump.n2) v(xlift.xanalog.phi1)
.save i(vpin) i(vload) i(vclk1) i(vclk2) i(vdd)
.option trtol=3 bypass=1
.tran 2n {stop} 0 20n

.control
run
set filetype=binary
write model_reference.raw
.endc
.end
