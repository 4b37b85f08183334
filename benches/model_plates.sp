kudu-lift plate factors and plate input capacitance of the pump core, small signal at 10 MHz

.include $ROOT/spice/pump.spice

* SUPPLY, PIN AND LINES
* Code 1 and the strength that the sense reads on each corner's silicon, both plates low.
vdd vdd 0 {vdd}
vvin pin 0 {vin}
rpin pin vin_ip 5k
cpin vin_ip 0 200p
* Code 1 is the width code that calibration loads at 200 mV.
.param code=1
.include $ROOT/benches/static_lines.spice

* PLATE DRIVES
* Each set of bottom plates goes through about a driver's output resistance. The sense
* sources read the current into each set.
vphi1 phi1_src 0 dc 0 ac 1
vphi2 phi2_src 0 dc 0 ac 0
rphi1 phi1_src phi1_in 1k
rphi2 phi2_src phi2_in 1k
vsense1 phi1_in phi1 0
vsense2 phi2_in phi2 0
cw_phi1 phi1 0 30f
cw_phi2 phi2 0 30f

* LOAD
rload vout 0 80meg

* DUT
xpump vin_ip vout phi1 phi2 seg_en0 seg_en1 core_fast core_start 0 pump

* REFERENCE CAPACITOR
* One flying capacitor's eight MIMs on their own give C at this corner.
vref_drive ref_bottom 0 dc 0 ac 1
vref_sense ref_top 0 0
xref1 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref2 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref3 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref4 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref5 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref6 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref7 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xref8 ref_top ref_bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.control
* PHI1 ALONE
ac lin 1 10meg 10meg
let c_fly_pf = 1e12*mag(i(vref_sense))/(2*pi*10e6)
let k_a1 = mag(v(xpump.xcore.a1)/v(phi1))
let k_a2 = mag(v(xpump.xcore.a2)/v(phi1))
let k_a3 = mag(v(xpump.xcore.a3)/v(phi1))

* PHI2 ALONE
* Each analysis makes a new plot, so the earlier figures are read by its name.
alter vphi1 acmag = 0
alter vphi2 acmag = 1
ac lin 1 10meg 10meg
let k_b1 = mag(v(xpump.xcore.b1)/v(phi2))
let k_b2 = mag(v(xpump.xcore.b2)/v(phi2))
let k_b3 = mag(v(xpump.xcore.b3)/v(phi2))

* BOTH IN ANTIPHASE
* As in operation, so the phase-to-phase coupling counts with twice the swing.
alter vphi1 acmag = 1
alter vphi2 acmag = 1
alter vphi2 acphase = 180
ac lin 1 10meg 10meg
let cin_phi1_pf = 1e12*imag(i(vsense1)/v(phi1))/(2*pi*10e6)
let cin_phi2_pf = 1e12*imag(i(vsense2)/v(phi2))/(2*pi*10e6)

let c_fly_pf = ac1.c_fly_pf
let k_a1 = ac1.k_a1
let k_a2 = ac1.k_a2
let k_a3 = ac1.k_a3
let k_b1 = ac2.k_b1
let k_b2 = ac2.k_b2
let k_b3 = ac2.k_b3
print c_fly_pf k_a1 k_a2 k_a3 k_b1 k_b2 k_b3 cin_phi1_pf cin_phi2_pf
.endc
.end
