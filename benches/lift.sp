kudu-lift whole circuit from a cold start

.include spice/pump.spice
.include spice/lift_analog.spice
.include spice/lift.spice
.include benches/load_sink.spice

.param rail=1
* wake_at=T holds the rail at 0 V until T and ramps it in 10 us, starts clk18 5 us later and
* releases rst_n 5.25 us after that, the order of a tag's wake on a dead rail (rail, pump, clock, reset).
.param wake_at=0

* HARVESTER
voc voc 0 pwl(0 0 100n {vin})
rharvest voc pin 5k
charvest pin 0 200p
vpin pin vin_ip 0

* CLOCKS
* the Vin-level clocks stand for an oscillator on the pin, so their power counts as input power
vclk1 clk1_src 0 pulse(0 {vin} 0 10n 10n 490n 1u)
rclk1 clk1_src clk1 10k
vclk2 clk2_src 0 pulse(0 {vin} 500n 10n 10n 490n 1u)
rclk2 clk2_src clk2 10k
* clk18 is given during calibration only, as the specification's bench gives it: 20 periods
* from 4.25 us before release, where pgood rises within 8 periods of release. The controller's
* clock gate is closed after pgood, so a running clk18 would add only its input buffers' rail
* power and the simulator's steps at its 1 ns edges.
vclk18 clk18_src 0 pulse(0 {vdd*rail} {wake_at > 0 ? wake_at+15u : 36u} 1n 1n 499n 1u 20)
rclk18 clk18_src clk18 1k

* With breakpoints around every clk18 edge of the calibration the bench runs at a truncation
* tolerance of 3: at tt, 200 mV and 100 nA, with clk18 stopped in both runs, that moved VCE by
* +0.20 and PCE by +0.31 points (85.45 to 85.65%, 20.28 to 20.59%), with the same codes and
* clocks, for about a fifth fewer steps; at ff_hot, against the earlier run with clk18 running to
* the end, +0.14 and +0.32. A tolerance of 7 moved them by about +0.5 and +0.6, and was not taken.
.param steps_from={wake_at > 0 ? wake_at+19.5u : 39.5u}
.include benches/clk18_steps.spice

* RAIL AND REFERENCE
* rail=0 holds the rail and every line from it at 0 V, the first wake of a tag.
* Without a late wake the rail is flat, and its corners fall at and after the stop time.
vdd vdd 0 pwl(0 {wake_at > 0 ? 0 : vdd*rail} {wake_at > 0 ? wake_at : 250u} {wake_at > 0 ? 0 : vdd*rail}
+ {wake_at > 0 ? wake_at+10u : 260u} {vdd*rail})
vref vref_src 0 0.3
rref vref_src vref 100

* Release a quarter clock after a clk18 edge, so that the clock count of this run is fixed.
* The first corners keep their written times, because 40.25u differs from its value in an expression.
vrst rst_src 0 pwl(0 0 40.25u 0 40.251u {wake_at > 0 ? 0 : vdd*rail}
+ {wake_at > 0 ? wake_at+20.25u : 250u} {wake_at > 0 ? 0 : vdd*rail} {wake_at > 0 ? wake_at+20.251u : 251u} {vdd*rail})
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

* KLU solves this bench's matrix, which the controller's kit cells make large, about 30% faster
* than the default solver with the same figures, and a relative tolerance of 3e-3 halves the
* time again. At tt the pair moved VCE by 0.17 and PCE by 0.09 points (79.25 to 79.43%, 16.46 to
* 16.55%). Both are set here alone, because KLU cannot take the .ic lines of the preset benches.
* Device bypass leaves out a device's evaluation while its terminals stand still, as the
* controller's do once its clock is gated, and the 50 ns step limit lets the flat half-periods
* pass in fewer steps. Together they took the run at tt, 200 mV and 100 nA from 672 to 411 s of
* CPU and moved VCE by +0.01 and PCE by +0.03 points there (85.65 to 85.66%, 20.59 to 20.62%),
* and by -0.31 and -0.12 points at ss_cold (69.49 to 69.19%, 17.87 to 17.75%).
.option klu reltol=3e-3 trtol=3 bypass=1
.include build/probes/lift_save.spice
* A late wake runs 200 us past the ramp, so that the pump settles on its calibrated code. Only the
* runs at 200 mV and 100 nA, which carry the settling and efficiency rows, take 250 us. The 250 mV
* runs serve the forward-bias row alone, whose worst junction falls within 20 us of the Voc step
* at every corner (0.35 Vin at most after 110 us), and stop at 110 us; the 10 nA runs stop at
* 200 us, where the one at ss_cold has just settled.
.tran 2n {wake_at > 0 ? wake_at+200u : (vin > 0.225 ? 110u : (iload < 5e-8 ? 200u : 250u))} 0 50n

.control
run
set filetype=binary
write lift.raw
.endc
.end
