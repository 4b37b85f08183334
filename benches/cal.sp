kudu-lift calibration from a cold start in reset, controller in d_cosim

.include spice/pump.spice
.include spice/lift_analog.spice
.include benches/ctrl_cosim.spice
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
vclk18 clk18_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk18 clk18_src clk18 1k

* RAIL AND REFERENCE
vdd vdd 0 {vdd}
vref vref_src 0 0.3
rref vref_src vref 100
* Release a quarter clock after a clk18 edge, once the pump has run for 20 us in reset.
vrst rst_src 0 pwl(0 0 20.25u 0 20.251u {vdd})
rrst rst_src rst_n 1k

* LOAD
iref 0 load_ref 100n
vload vout load_in 0
xload load_in load_ref 0 load_sink

* DUT
xanalog vin_ip vout clk1 clk2 vref strobe ladder_en tap_sel2 tap_sel1 tap_sel0
+ sense_en sense_charge sense_clear sense_strobe seg_en1 seg_en0 cmp_out on_pass off_pass
+ str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start vdd 0 lift_analog
xctrl clk18 rst_n cmp_out on_pass off_pass strobe ladder_en tap_sel2 tap_sel1 tap_sel0
+ sense_en sense_charge sense_clear sense_strobe seg_en1 seg_en0 code1 code0 strength1 strength0
+ str_slow str_slow_n str_typ str_typ_n str_fast str_fast_n core_fast core_start pgood vdd 0 ctrl_cosim
cobs1 code1 0 10f
cobs0 code0 0 10f
cobsh strength1 0 10f
cobsl strength0 0 10f
cobsp pgood 0 10f

* COLD START
* The pump starts empty with the pin at Voc. cold=0 presets it settled at code 3 instead.
.param cold=1
.ic v(pin)={vin-3m*(1-cold)} v(vout)={3.6*vin*(1-cold)} v(xanalog.xpump.n1)={1.95*vin*(1-cold)}
+ v(xanalog.xpump.n2)={2.85*vin*(1-cold)}

* Device bypass took eleven runs at tt and 142 mV (nominal and ten mismatch samples) from 545 to
* 475 s of CPU, with the same codes and clocks and the pin at each strobe within 0.02 mV.
.option bypass=1
.tran 2n 32u 0 10n

.control
run
set filetype=binary
write cal.raw time v(pin) v(vout) v(clk18) v(rst_n) v(strobe) v(pgood) v(code1) v(code0) v(vdd) v(cmp_out) v(xanalog.tap) v(xanalog.vin_sense) v(strength1) v(strength0) v(sense_strobe) v(on_pass) v(off_pass) v(xanalog.rep_on) v(xanalog.rep_off) v(xanalog.half)
let level = 0.5*vecmax(v(vdd))

* STROBES
meas tran first_at when v(strobe)=level rise=1
meas tran second_at when v(strobe)=level rise=2
meas tran sense_at when v(sense_strobe)=level rise=1
meas tran pin_first find v(pin) when v(strobe)=level rise=1
meas tran pin_second find v(pin) when v(strobe)=level rise=2
meas tran rep_on_sense find v(xanalog.rep_on) when v(sense_strobe)=level rise=1
meas tran rep_off_sense find v(xanalog.rep_off) when v(sense_strobe)=level rise=1
meas tran half_sense find v(xanalog.half) when v(sense_strobe)=level rise=1

* RESULT
meas tran release when v(rst_n)=level rise=1
meas tran pgood_at when v(pgood)=level rise=1
meas tran code_high find v(code1) at=31.9u
meas tran code_low find v(code0) at=31.9u
meas tran strength_high find v(strength1) at=31.9u
meas tran strength_low find v(strength0) at=31.9u
let code = 2*(code_high gt level) + (code_low gt level)
let strength = 2*(strength_high gt level) + (strength_low gt level)
let clocks = (pgood_at - release)/1u
let pin_first_mv = 1e3*pin_first
let pin_second_mv = 1e3*pin_second
let rep_on_mv = 1e3*rep_on_sense
let rep_off_mv = 1e3*rep_off_sense
let half_mv = 1e3*half_sense
print code strength clocks pin_first_mv pin_second_mv rep_on_mv rep_off_mv half_mv
.endc
.end
