kudu-lift top-plate parasitic of the six flying nodes, small signal at 10 MHz

.include spice/pump.spice

.param vin=0.2

* SUPPLY, PIN AND LINES
* Code 1 and the strength that the sense reads on each corner's silicon, both plates low.
vdd vdd 0 {vdd}
vvin pin 0 {vin}
rpin pin vin_ip 5k
cpin vin_ip 0 200p
* Code 1 is the width code that calibration loads at 200 mV.
.param code=1
.include benches/static_lines.spice

* PLATE DRIVES
* Each set of bottom plates is driven through about a driver's output resistance, and the
* top plate's swing is read against the bottom plate's own, k = C/(C + Ct), with the other
* set held low through the same resistance.
vphi1 phi1_src 0 dc 0 ac 1
vphi2 phi2_src 0 dc 0 ac 0
rphi1 phi1_src phi1 1k
rphi2 phi2_src phi2 1k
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
ac lin 1 10meg 10meg
let c_fly = mag(i(vref_sense))/(2*pi*10e6)
let k_a1 = mag(v(xpump.xcore.a1)/v(phi1))
let ct_a1_ff = 1e15*c_fly*(1 - k_a1)/k_a1
let k_a2 = mag(v(xpump.xcore.a2)/v(phi1))
let ct_a2_ff = 1e15*c_fly*(1 - k_a2)/k_a2
let k_a3 = mag(v(xpump.xcore.a3)/v(phi1))
let ct_a3_ff = 1e15*c_fly*(1 - k_a3)/k_a3

* The second analysis makes a new plot, so the first one's figures are read by its name.
alter vphi1 acmag = 0
alter vphi2 acmag = 1
ac lin 1 10meg 10meg
let c_fly_pf = 1e12*ac1.c_fly
let ct_a1_ff = ac1.ct_a1_ff
let ct_a2_ff = ac1.ct_a2_ff
let ct_a3_ff = ac1.ct_a3_ff
let k_b1 = mag(v(xpump.xcore.b1)/v(phi2))
let ct_b1_ff = 1e3*c_fly_pf*(1 - k_b1)/k_b1
let k_b2 = mag(v(xpump.xcore.b2)/v(phi2))
let ct_b2_ff = 1e3*c_fly_pf*(1 - k_b2)/k_b2
let k_b3 = mag(v(xpump.xcore.b3)/v(phi2))
let ct_b3_ff = 1e3*c_fly_pf*(1 - k_b3)/k_b3

* LARGEST
let ct_max_ff = ct_a1_ff
let ct_max_ff = (ct_max_ff + ct_a2_ff + abs(ct_max_ff - ct_a2_ff))/2
let ct_max_ff = (ct_max_ff + ct_a3_ff + abs(ct_max_ff - ct_a3_ff))/2
let ct_max_ff = (ct_max_ff + ct_b1_ff + abs(ct_max_ff - ct_b1_ff))/2
let ct_max_ff = (ct_max_ff + ct_b2_ff + abs(ct_max_ff - ct_b2_ff))/2
let ct_max_ff = (ct_max_ff + ct_b3_ff + abs(ct_max_ff - ct_b3_ff))/2
print c_fly_pf ct_a1_ff ct_a2_ff ct_a3_ff ct_b1_ff ct_b2_ff ct_b3_ff ct_max_ff
.endc
.end
