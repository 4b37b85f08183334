kudu-lift pump core with its two drivers from a cold start

.include benches/load_sink.spice

.param vin=0.2
.param iload=100n
.param seg=0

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

* WIDTH CODE
vseg seg_src 0 {seg}
rseg0 seg_src seg_dis0 1k
rseg1 seg_src seg_dis1 1k
cw_seg0 seg_dis0 0 15f
cw_seg1 seg_dis1 0 15f

* LOAD
iref 0 load_ref {iload}
vload vout load_in 0
xload load_in load_ref 0 load_sink

* DUT
xdriver1 clk2 phi1 vin_ip 0 phase_driver
xdriver2 clk1 phi2 vin_ip 0 phase_driver
xpump vin_ip vout phi1 phi2 seg_dis0 seg_dis1 0 pump_core
cw_phi1 phi1 0 30f
cw_phi2 phi2 0 30f

.tran 2n 200u 0 10n

.control
save time v(pin) v(vout) v(phi1) v(phi2) v(clk1_src) v(clk2_src)
save i(vpin) i(vload) i(vclk1) i(vclk2) v(xpump.a1) v(xpump.a3)
save @m.xpump.xna1_u.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xna1_s0.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xna1_s1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xnva1.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xpump.xpa3_u.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpump.xpa3_s0.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpump.xpa3_s1.msky130_fd_pr__pfet_01v8_lvt[id]
run

* OUTPUT AND EFFICIENCY
meas tran vout_avg avg v(vout) from=190u to=200u
meas tran pin_avg avg v(pin) from=190u to=200u
meas tran iin_avg avg i(vpin) from=190u to=200u
meas tran iout_avg avg i(vload) from=190u to=200u
let p_out = v(vout) * i(vload)
let p_pin = v(pin) * i(vpin)
let p_clock = -v(clk1_src) * i(vclk1) - v(clk2_src) * i(vclk2)
meas tran pout_avg avg p_out from=190u to=200u
meas tran ppin_avg avg p_pin from=190u to=200u
meas tran pclock_avg avg p_clock from=190u to=200u
let vce = 100 * vout_avg / (4 * pin_avg)
let pce = 100 * pout_avg / (ppin_avg + pclock_avg)
let vout_mv = vout_avg * 1000
let vin_mv = pin_avg * 1000
let iin_na = iin_avg * 1e9
let iout_na = iout_avg * 1e9
let pout_nw = pout_avg * 1e9
let ppin_nw = ppin_avg * 1e9
let pclock_nw = pclock_avg * 1e9
echo "vout_mv = $&vout_mv"
echo "vin_pin_mv = $&vin_mv"
echo "vce_pct = $&vce"
echo "pce_pct = $&pce"
echo "pout_nw = $&pout_nw"
echo "pin_nw = $&ppin_nw"
echo "clock_power_nw = $&pclock_nw"
echo "vin_current_na = $&iin_na"
echo "load_current_na = $&iout_na"

* SETTLING
let v90 = 0.9 * vout_avg
meas tran t90 when v(vout)=$&v90 rise=1
let t90_us = t90 * 1e6
echo "t90_us = $&t90_us"

* PHASE EDGES
* phi1 rises on the falling edge of clk2 (199.5 us) and phi2 on that of clk1 (199 us)
meas tran phi1_low min v(phi1) from=190u to=200u
meas tran phi1_high max v(phi1) from=190u to=200u
let p1_10 = phi1_low + 0.1 * (phi1_high - phi1_low)
let p1_90 = phi1_low + 0.9 * (phi1_high - phi1_low)
meas tran phi1_r0 when v(phi1)=$&p1_10 rise=1 from=198.4u
meas tran phi1_r1 when v(phi1)=$&p1_90 rise=1 from=198.4u
meas tran phi1_f0 when v(phi1)=$&p1_90 fall=1 from=198.9u
meas tran phi1_f1 when v(phi1)=$&p1_10 fall=1 from=198.9u
meas tran phi2_low min v(phi2) from=190u to=200u
meas tran phi2_high max v(phi2) from=190u to=200u
let p2_10 = phi2_low + 0.1 * (phi2_high - phi2_low)
let p2_90 = phi2_low + 0.9 * (phi2_high - phi2_low)
meas tran phi2_r0 when v(phi2)=$&p2_10 rise=1 from=198.9u
meas tran phi2_r1 when v(phi2)=$&p2_90 rise=1 from=198.9u
meas tran phi2_f0 when v(phi2)=$&p2_90 fall=1 from=198.4u
meas tran phi2_f1 when v(phi2)=$&p2_10 fall=1 from=198.4u
let phi1_rise_ns = (phi1_r1 - phi1_r0) * 1e9
let phi1_fall_ns = (phi1_f1 - phi1_f0) * 1e9
let phi2_rise_ns = (phi2_r1 - phi2_r0) * 1e9
let phi2_fall_ns = (phi2_f1 - phi2_f0) * 1e9
let phi1_high_mv = phi1_high * 1000
let phi2_high_mv = phi2_high * 1000
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "phi2_rise_ns = $&phi2_rise_ns"
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "phi1_high_mv = $&phi1_high_mv"
echo "phi2_high_mv = $&phi2_high_mv"

* SWITCH CHARGE PER CYCLE
* Channel currents come from the id vectors of the kit devices inside pump_core, so no
* sense source is needed. ngspice gives id as a magnitude in whichever direction the device
* conducts, so the direction is taken from the flying node against the DC terminal.
let na1 = @m.xpump.xna1_u.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpump.xna1_s0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpump.xna1_s1.msky130_fd_pr__nfet_01v8_lvt[id]
let nva1 = @m.xpump.xnva1.msky130_fd_pr__nfet_05v0_nvt[id]
let pa3 = @m.xpump.xpa3_u.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xpump.xpa3_s0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xpump.xpa3_s1.msky130_fd_pr__pfet_01v8_lvt[id]
let a1_high = v(xpump.a1) gt v(pin)
let a3_high = v(xpump.a3) gt v(vout)
let na1_rev = a1_high * abs(na1)
let na1_fwd = (1 - a1_high) * abs(na1)
let nva1_rev = a1_high * abs(nva1)
let nva1_fwd = (1 - a1_high) * abs(nva1)
let pa3_rev = (1 - a3_high) * abs(pa3)
let pa3_fwd = a3_high * abs(pa3)
meas tran q_na1_rev integ na1_rev from=190u to=200u
meas tran q_na1_fwd integ na1_fwd from=190u to=200u
meas tran q_nva1_rev integ nva1_rev from=190u to=200u
meas tran q_nva1_fwd integ nva1_fwd from=190u to=200u
meas tran q_pa3_rev integ pa3_rev from=190u to=200u
meas tran q_pa3_fwd integ pa3_fwd from=190u to=200u
let na1_rev_fc = q_na1_rev * 1e14
let na1_fwd_fc = q_na1_fwd * 1e14
let nva1_rev_fc = q_nva1_rev * 1e14
let nva1_fwd_fc = q_nva1_fwd * 1e14
let pa3_rev_fc = q_pa3_rev * 1e14
let pa3_fwd_fc = q_pa3_fwd * 1e14
let na1_rev_pct = 100 * (q_na1_rev + q_nva1_rev) / (q_na1_fwd + q_nva1_fwd)
let pa3_rev_pct = 100 * q_pa3_rev / q_pa3_fwd
echo "na1_rev_fc = $&na1_rev_fc"
echo "na1_fwd_fc = $&na1_fwd_fc"
echo "nva1_rev_fc = $&nva1_rev_fc"
echo "nva1_fwd_fc = $&nva1_fwd_fc"
echo "na1_rev_pct = $&na1_rev_pct"
echo "pa3_rev_fc = $&pa3_rev_fc"
echo "pa3_fwd_fc = $&pa3_fwd_fc"
echo "pa3_rev_pct = $&pa3_rev_pct"
.endc
.end
