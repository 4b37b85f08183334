kudu-lift pump core and drivers settled at 250 mV, then a falling harvester

.include spice/phase_driver.spice
.include spice/pump.spice
.include benches/load_sink.spice

.param vin=0.25
.param vfall=0.1
.param iload=100n

* HARVESTER
* Voc falls from vin to vfall at 40 us with a 1 us time constant.
voc voc 0 exp({vin} {vfall} 40u 1u 1 1)
rharvest voc pin 5k
charvest pin 0 200p
vpin pin vin_ip 0

* CLOCKS
* The clock amplitude follows Voc, since the oscillator runs from the same harvester.
vphase1 phase1 0 pulse(0 1 0 10n 10n 490n 1u)
vphase2 phase2 0 pulse(0 1 500n 10n 10n 490n 1u)
bclk1 clk1_src 0 v = v(voc) * v(phase1)
bclk2 clk2_src 0 v = v(voc) * v(phase2)
rclk1 clk1_src clk1 10k
rclk2 clk2_src clk2 10k

* RAIL AND STATIC LINES
* The lines hold what a wake at 250 mV loads, with no controller in the bench: width code 0
* (both segments off) and the strength that the sense reads.
.param code=0
vdd vdd 0 {vdd}
.include benches/static_lines.spice

* LOAD
iref 0 load_ref {iload}
vload vout load_in 0
xload load_in load_ref 0 load_sink

* DUT
xdriver1 clk2 phi1 vin_ip clk1 str_slow str_slow_n str_typ str_fast str_fast_n vdd 0 phase_driver
xdriver2 clk1 phi2 vin_ip clk2 str_slow str_slow_n str_typ str_fast str_fast_n vdd 0 phase_driver
xpump vin_ip vout phi1 phi2 seg_en0 seg_en1 core_fast core_start 0 pump

* ESTIMATED WIRE LOADS
cw_phi1 phi1 0 30f
cw_phi2 phi2 0 30f

* PRESET NEAR THE SETTLED STATE
.ic v(pin)={vin} v(vout)={3.4*vin} v(xpump.n1)={1.8*vin} v(xpump.n2)={2.6*vin}

.include build/probes/fall_save.spice
.tran 2n 90u 0 10n

.control
run
set filetype=binary
write pump_fall.raw
.endc
.end
