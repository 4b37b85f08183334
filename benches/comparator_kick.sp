Comparator kickback at the calibration strobes, Vin 142 and 185 mV

.include spice/ladder.spice
.include spice/comparator.spice
.include spice/sense_rc.spice

.param vina=0.142 vinb=0.185

* SUPPLIES
Vlad vdd_lad 0 {vdd}
Vcmpa vdd_cmpa 0 {vdd}
Vcmpb vdd_cmpb 0 {vdd}
Vref vref_src 0 0.3
Rref vref_src vref 100

* CONTROLLER OUTPUTS
* The first strobe is taken on the 160 mV tap and the second on 125 mV (case a) or 210 mV (case b).
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
Vs1 sel1_src 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Vs2nd sel2nd_src 0 pwl(0 0 4.02u 0 4.021u {vdd} 6u {vdd} 6.001u 0)
Vstb strobe_src 0 pwl(0 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0)
Ren en_src en 1k
Rs1 sel1_src sel1 1k
Rs2nd sel2nd_src sel2nd 1k
Rstb strobe_src strobe 1k
Rlow sel_low 0 1k

* CASE A
Vpina pina_src 0 {vina}
Rpina pina_src pina 5k
Cpina pina 0 200p
Xsensea pina inma 0 sense_rc
Xladdera vref en sel_low sel1 sel2nd tapa vdd_lad 0 ladder
Xcmpa tapa inma strobe outa vdd_cmpa 0 comparator
Couta outa 0 5f ; controller input and wire, estimated

* CASE B
Vpinb pinb_src 0 {vinb}
Rpinb pinb_src pinb 5k
Cpinb pinb 0 200p
Xsenseb pinb inmb 0 sense_rc
Xladderb vref en sel2nd sel1 sel_low tapb vdd_lad 0 ladder
Xcmpb tapb inmb strobe outb vdd_cmpb 0 comparator
Coutb outb 0 5f ; controller input and wire, estimated

.control
save v(tapa) v(inma) v(outa) v(pina) v(tapb) v(inmb) v(outb) v(pinb) v(strobe) v(xcmpa.x) v(xcmpa.y) v(xcmpb.x) v(xcmpb.y) i(Vcmpa) i(Vcmpb) v(vdd_cmpa)
tran 1n 20u 0 20n

let da = v(tapa)-v(inma)
let db = v(tapb)-v(inmb)
let sa = v(xcmpa.x)+v(xcmpa.y)
let sb = v(xcmpb.x)+v(xcmpb.y)

* FIRST STROBE
meas tran t1 when v(strobe)=0.9 rise=1
meas tran pa1_tap find v(tapa) at=2.998u
meas tran pa1_inm find v(inma) at=2.998u
meas tran pa1_d find da at=2.998u
meas tran pb1_tap find v(tapb) at=2.998u
meas tran pb1_inm find v(inmb) at=2.998u
meas tran pb1_d find db at=2.998u
meas tran ta1 when sa=0.9 rise=1 from=2.99u
meas tran tb1 when sb=0.9 rise=1 from=2.99u
meas tran da1 find da when sa=0.9 rise=1 from=2.99u
meas tran ea1 find da when sa=0.2 rise=1 from=2.99u
meas tran db1 find db when sb=0.9 rise=1 from=2.99u
meas tran eb1 find db when sb=0.2 rise=1 from=2.99u
meas tran ka1_tap max v(tapa) from=2.999u to=3.05u
meas tran ka1_inm max v(inma) from=2.999u to=3.05u
meas tran kb1_tap max v(tapb) from=2.999u to=3.05u
meas tran kb1_inm max v(inmb) from=2.999u to=3.05u
meas tran outa1 find v(outa) at=3.4u
meas tran outb1 find v(outb) at=3.4u

* SECOND STROBE
meas tran t2 when v(strobe)=0.9 rise=2
meas tran pa2_tap find v(tapa) at=4.998u
meas tran pa2_inm find v(inma) at=4.998u
meas tran pa2_d find da at=4.998u
meas tran pb2_tap find v(tapb) at=4.998u
meas tran pb2_inm find v(inmb) at=4.998u
meas tran pb2_d find db at=4.998u
meas tran ta2 when sa=0.9 rise=1 from=4.99u
meas tran tb2 when sb=0.9 rise=1 from=4.99u
meas tran da2 find da when sa=0.9 rise=1 from=4.99u
meas tran ea2 find da when sa=0.2 rise=1 from=4.99u
meas tran db2 find db when sb=0.9 rise=1 from=4.99u
meas tran eb2 find db when sb=0.2 rise=1 from=4.99u
meas tran ka2_tap max v(tapa) from=4.999u to=5.05u
meas tran ka2_inm max v(inma) from=4.999u to=5.05u
meas tran kb2_tap max v(tapb) from=4.999u to=5.05u
meas tran kb2_inm max v(inmb) from=4.999u to=5.05u
meas tran outa2 find v(outa) at=5.4u
meas tran outb2 find v(outb) at=5.4u

* IDLE
meas tran icmpa_idle avg i(Vcmpa) from=10u to=20u
meas tran icmpb_idle avg i(Vcmpb) from=10u to=20u
meas tran vdd_idle avg v(vdd_cmpa) from=10u to=20u

echo "FIGURES"
let a_tap1_mv = 1000*pa1_tap
let a_tap2_mv = 1000*pa2_tap
let b_tap1_mv = 1000*pb1_tap
let b_tap2_mv = 1000*pb2_tap
let a_kick_inp1_mv = 1000*(ka1_tap-pa1_tap)
let a_kick_inm1_mv = 1000*(ka1_inm-pa1_inm)
let a_kick_inp2_mv = 1000*(ka2_tap-pa2_tap)
let a_kick_inm2_mv = 1000*(ka2_inm-pa2_inm)
let b_kick_inp1_mv = 1000*(kb1_tap-pb1_tap)
let b_kick_inm1_mv = 1000*(kb1_inm-pb1_inm)
let b_kick_inp2_mv = 1000*(kb2_tap-pb2_tap)
let b_kick_inm2_mv = 1000*(kb2_inm-pb2_inm)
let a_kick_diff1_mv = 1000*(ea1-pa1_d)
let a_kick_late1_mv = 1000*(da1-pa1_d)
let a_kick_diff2_mv = 1000*(ea2-pa2_d)
let a_kick_late2_mv = 1000*(da2-pa2_d)
let b_kick_diff1_mv = 1000*(eb1-pb1_d)
let b_kick_late1_mv = 1000*(db1-pb1_d)
let b_kick_diff2_mv = 1000*(eb2-pb2_d)
let b_kick_late2_mv = 1000*(db2-pb2_d)
let a_delay1_ns = 1e9*(ta1-t1)
let a_delay2_ns = 1e9*(ta2-t2)
let b_delay1_ns = 1e9*(tb1-t1)
let b_delay2_ns = 1e9*(tb2-t2)
let a_out1 = outa1/vdd_idle
let a_out2 = outa2/vdd_idle
let b_out1 = outb1/vdd_idle
let b_out2 = outb2/vdd_idle
let p_cmp_idle_nw = -1e9*vdd_idle*(icmpa_idle+icmpb_idle)/2
print a_tap1_mv a_tap2_mv b_tap1_mv b_tap2_mv
print a_kick_inp1_mv a_kick_inm1_mv a_kick_diff1_mv a_kick_late1_mv a_kick_inp2_mv a_kick_inm2_mv a_kick_diff2_mv a_kick_late2_mv
print b_kick_inp1_mv b_kick_inm1_mv b_kick_diff1_mv b_kick_late1_mv b_kick_inp2_mv b_kick_inm2_mv b_kick_diff2_mv b_kick_late2_mv
print a_delay1_ns a_delay2_ns b_delay1_ns b_delay2_ns
print a_out1 a_out2 b_out1 b_out2
print p_cmp_idle_nw
.endc
.end
