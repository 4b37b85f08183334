kudu-lift whole circuit in steady state from preset nodes

.include spice/pump.spice
.include spice/lift_analog.spice
.include spice/lift.spice
.include benches/load_sink.spice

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

* PRESET NEAR THE SETTLED STATE
.ic v(pin)={vin} v(vout)={3.8*vin} v(xlift.xanalog.xpump.n1)={1.95*vin} v(xlift.xanalog.xpump.n2)={2.9*vin}

.include build/probes/lift_save.spice
* Device bypass and the 50 ns step limit took the run at tt from 8.1 to 6.0 CPU-minutes, VCE from
* 64.96 to 64.91% and PCE from 4.936 to 4.937%.
.option bypass=1
.tran 2n 150u 0 50n

.control
run
set filetype=binary
write steady.raw
.endc
.end
