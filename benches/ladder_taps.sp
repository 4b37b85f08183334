Ladder taps, Thevenin resistance, vref current and leakage

.include spice/ladder.spice
.include spice/comparator.spice
.include spice/sense_rc.spice

* SUPPLIES
* The rail is dropped at 24 us to show that vref sees no path with vdd dead.
Vlad vdd_lad 0 pwl(0 {vdd} 24u {vdd} 25u 0)
Vcmp vdd_cmp 0 pwl(0 {vdd} 24u {vdd} 25u 0)
Vref vref_src 0 0.3
Rref vref_src vref 100

* CONTROLLER OUTPUTS
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0)
Vs1 sel1_src 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Vs0 sel0_src 0 pwl(0 0 3.02u 0 3.021u {vdd} 5u {vdd} 5.001u 0)
Vs2 sel2_src 0 pwl(0 0 5.02u 0 5.021u {vdd} 7u {vdd} 7.001u 0)
Ren en_src en 1k
Rs0 sel0_src sel0 1k
Rs1 sel1_src sel1 1k
Rs2 sel2_src sel2 1k

* DUT
Xladder vref en sel2 sel1 sel0 tap vdd_lad 0 ladder

* PROBE CURRENT
* A 100 nA step in the second half of each tap window gives R and C of the tap node.
Iprobe 0 tap pwl(0 0 2u 0 2.001u 100n 3u 100n 3.001u 0 4u 0 4.001u 100n 5u 100n 5.001u 0 6u 0 6.001u 100n 7u 100n 7.001u 0)

* COMPARATOR LOAD
Vpin pin_src 0 0.16
Rpin pin_src pin 5k
Cpin pin 0 200p
Xsense pin inm 0 sense_rc
Vstb strobe 0 0
Xcmp tap inm strobe out vdd_cmp 0 comparator
Cout out 0 5f ; controller input and wire, estimated

.tran 2n 30u
.control
tran 2n 30u
meas tran tap160 find v(tap) at=1.99u
meas tran tap160_i find v(tap) at=2.99u
meas tran tap125 find v(tap) at=3.99u
meas tran tap125_i find v(tap) at=4.99u
meas tran tap210 find v(tap) at=5.99u
meas tran tap210_i find v(tap) at=6.99u
meas tran tau160 when v(tap)=0.632*tap160_i+0.368*tap160 rise=1 from=2u to=3u
meas tran tau125 when v(tap)=0.632*tap125_i+0.368*tap125 rise=1 from=4u to=5u
meas tran tau210 when v(tap)=0.632*tap210_i+0.368*tap210 rise=1 from=6u to=7u
meas tran iref_cal avg i(Vref) from=1.5u to=2u
meas tran iref_off avg i(Vref) from=14u to=22u
meas tran iref_dead avg i(Vref) from=27u to=30u
meas tran ilad_idle avg i(Vlad) from=14u to=22u
let tap160_mv = 1000*tap160
let tap125_mv = 1000*tap125
let tap210_mv = 1000*tap210
let rth160_kohm = (tap160_i-tap160)/100n/1000
let rth125_kohm = (tap125_i-tap125)/100n/1000
let rth210_kohm = (tap210_i-tap210)/100n/1000
let ctap160_ff = (tau160-2.001u)/(rth160_kohm*1000)*1e15
let ctap125_ff = (tau125-4.001u)/(rth125_kohm*1000)*1e15
let ctap210_ff = (tau210-6.001u)/(rth210_kohm*1000)*1e15
let iref_cal_ua = -1e6*iref_cal
let iref_off_pa = -1e12*iref_off
let iref_dead_pa = -1e12*iref_dead
meas tran vdd_idle avg v(vdd_lad) from=14u to=22u
let p_ladder_idle_nw = -1e9*ilad_idle*vdd_idle
print tap125_mv tap160_mv tap210_mv
print rth125_kohm rth160_kohm rth210_kohm
print ctap125_ff ctap160_ff ctap210_ff
print iref_cal_ua iref_off_pa iref_dead_pa p_ladder_idle_nw
.endc
.end
