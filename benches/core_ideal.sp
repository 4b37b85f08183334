kudu-lift pump core driven by ideal phase sources

.include spice/pump.spice
.include benches/load_sink.spice

.param iload=100n

* HARVESTER
voc voc 0 pwl(0 0 100n {vin})
rharvest voc pin 5k
charvest pin 0 200p
vpin pin vin_ip 0

* IDEAL PHASES
* Complementary, from 0 to the pin, 30 ns edges. They stand in for the drivers only in this
* bench, which separates the core's own losses from the drivers'.
vshape1 shape1 0 pulse(0 1 0 30n 30n 470n 1u)
vshape2 shape2 0 pulse(0 1 500n 30n 30n 470n 1u)
bphi1 phi1_src 0 v = v(pin) * v(shape1)
bphi2 phi2_src 0 v = v(pin) * v(shape2)
vphi1 phi1_src phi1 0
vphi2 phi2_src phi2 0

* RAIL AND STATIC LINES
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
xpump vin_ip vout phi1 phi2 seg_en0 seg_en1 core_fast core_start 0 pump

.save v(pin) v(vout) i(vpin) i(vload) i(vphi1) i(vphi2)
* KLU and device bypass took the run at tt from 107 to 56 s of CPU, and PCE from 21.35 to 21.38%.
.option klu bypass=1
.tran 2n 250u 0 10n

.control
run
set filetype=binary
write core_ideal.raw
.endc
.end
