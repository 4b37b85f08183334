kudu-lift pump core with the phase drivers from a cold start

.include spice/phase_driver.spice
.include spice/pump.spice
.include benches/load_sink.spice

.param iload=10n

* HARVESTER
voc voc 0 pwl(0 0 100n {vin})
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
.include benches/static_lines.spice
* The lines hold the reset state until 47 us, where pgood rises in the whole circuit.
.param wake=47u

* LOAD
iref 0 load_ref {iload}
vload vout load_in 0
xload load_in load_ref 0 load_sink

* DUT
xdriver1 clk2 phi1 vin_ip clk1 str_slow str_slow_n str_typ str_fast str_fast_n vdd 0 phase_driver
xdriver2 clk1 phi2 vin_ip clk2 str_slow str_slow_n str_typ str_fast str_fast_n vdd 0 phase_driver
vpump vin_ip pump_vin 0
xpump pump_vin vout phi1 phi2 seg_en0 seg_en1 core_fast core_start 0 pump

* ESTIMATED WIRE LOADS
cw_phi1 phi1 0 30f
cw_phi2 phi2 0 30f

.include build/probes/core_save.spice
* tstop lengthens the run for a slow start; the figures read its last 50 us.
.param tstop=250u
* KLU and device bypass took three core runs at tt from 559 to 409 s of CPU. The
* figures moved by 0.01 points of VCE or less, except a run in the fast setting at 0 C on typical
* silicon, whose VCE moved by -0.09 points and t90 from 172.0 to 173.3 us.
.option klu bypass=1
.tran 2n {tstop} 0 10n

.control
run
set filetype=binary
write core.raw
.endc
.end
