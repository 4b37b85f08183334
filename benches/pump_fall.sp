kudu-lift pump core settled at 250 mV with a falling harvester

.include benches/load_sink.spice

.param vin=0.25
.param vfall=0.1
.param iload=100n

* HARVESTER
* Voc falls from vin to vfall at 40 us with a 1 us time constant.
voc voc 0 exp({vin} {vfall} 40u 1u 1 1)
rharvest voc pin 5k
charvest pin 0 200p
vpin pin vin_ip 0

* CLOCKS
* The clock amplitude follows Voc, since the oscillator runs from the same harvester.
vphase1 phase1 0 pulse(0 1 0 10n 10n 490n 1u)
vphase2 phase2 0 pulse(0 1 500n 10n 10n 490n 1u)
bclk1 clk1_src 0 v=v(voc)*v(phase1)
bclk2 clk2_src 0 v=v(voc)*v(phase2)
rclk1 clk1_src clk1 10k
rclk2 clk2_src clk2 10k

* WIDTH CODE 3
vseg seg_src 0 0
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

* PRESET NEAR THE SETTLED STATE
.ic v(pin)={vin} v(vout)={3.8*vin} v(xpump.n1)={1.95*vin} v(xpump.n2)={2.9*vin}

.tran 2n 90u 0 10n

.control
save time v(pin)
save v(vin_ip) v(vout) v(xpump.a1) v(xpump.a2) v(xpump.a3) v(xpump.b1) v(xpump.b2) v(xpump.b3)
save v(xpump.dnw3) v(xpump.g4a) v(xpump.g4b) v(xpump.gna1_s0) v(xpump.gna1_s1) v(xpump.gna2_s0) v(xpump.gna2_s1) v(xpump.gna3_s0)
save v(xpump.gna3_s1) v(xpump.gnb1_s0) v(xpump.gnb1_s1) v(xpump.gnb2_s0) v(xpump.gnb2_s1) v(xpump.gnb3_s0) v(xpump.gnb3_s1) v(xpump.gpa1_s0)
save v(xpump.gpa1_s1) v(xpump.gpa2_s0) v(xpump.gpa2_s1) v(xpump.gpa3_s0) v(xpump.gpa3_s1) v(xpump.gpb1_s0) v(xpump.gpb1_s1) v(xpump.gpb2_s0)
save v(xpump.gpb2_s1) v(xpump.gpb3_s0) v(xpump.gpb3_s1) v(xpump.n1) v(xpump.n2) v(xpump.pwa1) v(xpump.pwa2) v(xpump.pwa3)
save v(xpump.pwb1) v(xpump.pwb2) v(xpump.pwb3)
run

* SETTLED STATE BEFORE THE FALL
meas tran vout_before avg v(vout) from=35u to=40u
meas tran pin_before avg v(pin) from=35u to=40u
meas tran vout_after avg v(vout) from=85u to=90u
meas tran pin_after avg v(pin) from=85u to=90u
let vout_before_mv = vout_before * 1000
let vin_before_mv = pin_before * 1000
let vout_after_mv = vout_after * 1000
let vin_after_mv = pin_after * 1000
echo "vin_before_mv = $&vin_before_mv"
echo "vout_before_mv = $&vout_before_mv"
echo "vin_after_mv = $&vin_after_mv"
echo "vout_after_mv = $&vout_after_mv"

* BODY FORWARD BIAS OF EVERY NMOS
* One vector per body and channel terminal pair, from 40 to 90 us. The p-wells of the
* twelve switch positions are also tracked on their own.
let worst = -1
let worst_vec = v(pin)
set worst_name = none
let switch_worst = -1
set switch_name = none
let fwd00 = v(xpump.pwa1) - v(xpump.a1)
meas tran peak00 max fwd00 from=40u to=90u
if peak00 gt worst
  let worst = peak00
  let worst_vec = fwd00
  set worst_name = "pwa1 over a1, xna1_u xna1_s0 xna1_s1 xbna1_f"
end
if peak00 gt switch_worst
  let switch_worst = peak00
  set switch_name = "pwa1 over a1, xna1_u xna1_s0 xna1_s1 xbna1_f"
end
let fwd01 = v(xpump.pwa1) - v(vin_ip)
meas tran peak01 max fwd01 from=40u to=90u
if peak01 gt worst
  let worst = peak01
  let worst_vec = fwd01
  set worst_name = "pwa1 over vin, xna1_u xna1_s0 xna1_s1 xbna1_v"
end
if peak01 gt switch_worst
  let switch_worst = peak01
  set switch_name = "pwa1 over vin, xna1_u xna1_s0 xna1_s1 xbna1_v"
end
let fwd02 = v(xpump.pwb1) - v(xpump.b1)
meas tran peak02 max fwd02 from=40u to=90u
if peak02 gt worst
  let worst = peak02
  let worst_vec = fwd02
  set worst_name = "pwb1 over b1, xnb1_u xnb1_s0 xnb1_s1 xbnb1_f"
end
if peak02 gt switch_worst
  let switch_worst = peak02
  set switch_name = "pwb1 over b1, xnb1_u xnb1_s0 xnb1_s1 xbnb1_f"
end
let fwd03 = v(xpump.pwb1) - v(vin_ip)
meas tran peak03 max fwd03 from=40u to=90u
if peak03 gt worst
  let worst = peak03
  let worst_vec = fwd03
  set worst_name = "pwb1 over vin, xnb1_u xnb1_s0 xnb1_s1 xbnb1_v"
end
if peak03 gt switch_worst
  let switch_worst = peak03
  set switch_name = "pwb1 over vin, xnb1_u xnb1_s0 xnb1_s1 xbnb1_v"
end
let fwd04 = v(xpump.pwa2) - v(xpump.a2)
meas tran peak04 max fwd04 from=40u to=90u
if peak04 gt worst
  let worst = peak04
  let worst_vec = fwd04
  set worst_name = "pwa2 over a2, xna2_u xna2_s0 xna2_s1"
end
if peak04 gt switch_worst
  let switch_worst = peak04
  set switch_name = "pwa2 over a2, xna2_u xna2_s0 xna2_s1"
end
let fwd05 = v(xpump.pwa2) - v(xpump.n1)
meas tran peak05 max fwd05 from=40u to=90u
if peak05 gt worst
  let worst = peak05
  let worst_vec = fwd05
  set worst_name = "pwa2 over n1, xna2_u xna2_s0 xna2_s1 xbc_na2"
end
if peak05 gt switch_worst
  let switch_worst = peak05
  set switch_name = "pwa2 over n1, xna2_u xna2_s0 xna2_s1 xbc_na2"
end
let fwd06 = v(xpump.pwb2) - v(xpump.b2)
meas tran peak06 max fwd06 from=40u to=90u
if peak06 gt worst
  let worst = peak06
  let worst_vec = fwd06
  set worst_name = "pwb2 over b2, xnb2_u xnb2_s0 xnb2_s1"
end
if peak06 gt switch_worst
  let switch_worst = peak06
  set switch_name = "pwb2 over b2, xnb2_u xnb2_s0 xnb2_s1"
end
let fwd07 = v(xpump.pwb2) - v(xpump.n1)
meas tran peak07 max fwd07 from=40u to=90u
if peak07 gt worst
  let worst = peak07
  let worst_vec = fwd07
  set worst_name = "pwb2 over n1, xnb2_u xnb2_s0 xnb2_s1 xbc_nb2"
end
if peak07 gt switch_worst
  let switch_worst = peak07
  set switch_name = "pwb2 over n1, xnb2_u xnb2_s0 xnb2_s1 xbc_nb2"
end
let fwd08 = v(xpump.pwa3) - v(xpump.a3)
meas tran peak08 max fwd08 from=40u to=90u
if peak08 gt worst
  let worst = peak08
  let worst_vec = fwd08
  set worst_name = "pwa3 over a3, xna3_u xna3_s0 xna3_s1"
end
if peak08 gt switch_worst
  let switch_worst = peak08
  set switch_name = "pwa3 over a3, xna3_u xna3_s0 xna3_s1"
end
let fwd09 = v(xpump.pwa3) - v(xpump.n2)
meas tran peak09 max fwd09 from=40u to=90u
if peak09 gt worst
  let worst = peak09
  let worst_vec = fwd09
  set worst_name = "pwa3 over n2, xna3_u xna3_s0 xna3_s1 xbc_na3"
end
if peak09 gt switch_worst
  let switch_worst = peak09
  set switch_name = "pwa3 over n2, xna3_u xna3_s0 xna3_s1 xbc_na3"
end
let fwd10 = v(xpump.pwb3) - v(xpump.b3)
meas tran peak10 max fwd10 from=40u to=90u
if peak10 gt worst
  let worst = peak10
  let worst_vec = fwd10
  set worst_name = "pwb3 over b3, xnb3_u xnb3_s0 xnb3_s1"
end
if peak10 gt switch_worst
  let switch_worst = peak10
  set switch_name = "pwb3 over b3, xnb3_u xnb3_s0 xnb3_s1"
end
let fwd11 = v(xpump.pwb3) - v(xpump.n2)
meas tran peak11 max fwd11 from=40u to=90u
if peak11 gt worst
  let worst = peak11
  let worst_vec = fwd11
  set worst_name = "pwb3 over n2, xnb3_u xnb3_s0 xnb3_s1 xbc_nb3"
end
if peak11 gt switch_worst
  let switch_worst = peak11
  set switch_name = "pwb3 over n2, xnb3_u xnb3_s0 xnb3_s1 xbc_nb3"
end
let fwd12 = -v(xpump.a1)
meas tran peak12 max fwd12 from=40u to=90u
if peak12 gt worst
  let worst = peak12
  let worst_vec = fwd12
  set worst_name = "vss over a1, xnva1"
end
let fwd13 = -v(vin_ip)
meas tran peak13 max fwd13 from=40u to=90u
if peak13 gt worst
  let worst = peak13
  let worst_vec = fwd13
  set worst_name = "vss over vin, xnva1 xnvb1"
end
let fwd14 = -v(xpump.b1)
meas tran peak14 max fwd14 from=40u to=90u
if peak14 gt worst
  let worst = peak14
  let worst_vec = fwd14
  set worst_name = "vss over b1, xnvb1"
end
let fwd15 = -v(xpump.a2)
meas tran peak15 max fwd15 from=40u to=90u
if peak15 gt worst
  let worst = peak15
  let worst_vec = fwd15
  set worst_name = "vss over a2, xnva2"
end
let fwd16 = -v(xpump.n1)
meas tran peak16 max fwd16 from=40u to=90u
if peak16 gt worst
  let worst = peak16
  let worst_vec = fwd16
  set worst_name = "vss over n1, xnva2 xnvb2"
end
let fwd17 = -v(xpump.b2)
meas tran peak17 max fwd17 from=40u to=90u
if peak17 gt worst
  let worst = peak17
  let worst_vec = fwd17
  set worst_name = "vss over b2, xnvb2"
end
let fwd18 = -v(xpump.a3)
meas tran peak18 max fwd18 from=40u to=90u
if peak18 gt worst
  let worst = peak18
  let worst_vec = fwd18
  set worst_name = "vss over a3, xnva3"
end
let fwd19 = -v(xpump.n2)
meas tran peak19 max fwd19 from=40u to=90u
if peak19 gt worst
  let worst = peak19
  let worst_vec = fwd19
  set worst_name = "vss over n2, xnva3 xnvb3"
end
let fwd20 = -v(xpump.b3)
meas tran peak20 max fwd20 from=40u to=90u
if peak20 gt worst
  let worst = peak20
  let worst_vec = fwd20
  set worst_name = "vss over b3, xnvb3"
end
let fwd21 = v(vin_ip) - v(xpump.gna1_s0)
meas tran peak21 max fwd21 from=40u to=90u
if peak21 gt worst
  let worst = peak21
  let worst_vec = fwd21
  set worst_name = "vin over gna1_s0, xsn_na1_s0"
end
let fwd22 = v(vin_ip) - v(xpump.gna1_s1)
meas tran peak22 max fwd22 from=40u to=90u
if peak22 gt worst
  let worst = peak22
  let worst_vec = fwd22
  set worst_name = "vin over gna1_s1, xsn_na1_s1"
end
let fwd23 = v(vin_ip) - v(xpump.gnb1_s0)
meas tran peak23 max fwd23 from=40u to=90u
if peak23 gt worst
  let worst = peak23
  let worst_vec = fwd23
  set worst_name = "vin over gnb1_s0, xsn_nb1_s0"
end
let fwd24 = v(vin_ip) - v(xpump.gnb1_s1)
meas tran peak24 max fwd24 from=40u to=90u
if peak24 gt worst
  let worst = peak24
  let worst_vec = fwd24
  set worst_name = "vin over gnb1_s1, xsn_nb1_s1"
end
let fwd25 = v(vin_ip) - v(xpump.gpa1_s0)
meas tran peak25 max fwd25 from=40u to=90u
if peak25 gt worst
  let worst = peak25
  let worst_vec = fwd25
  set worst_name = "vin over gpa1_s0, xsn_pa1_s0"
end
let fwd26 = v(vin_ip) - v(xpump.n1)
meas tran peak26 max fwd26 from=40u to=90u
if peak26 gt worst
  let worst = peak26
  let worst_vec = fwd26
  set worst_name = "vin over n1, xsn_pa1_s0 xsn_pa1_s1 xsn_pb1_s0 xsn_pb1_s1"
end
let fwd27 = v(vin_ip) - v(xpump.gpa1_s1)
meas tran peak27 max fwd27 from=40u to=90u
if peak27 gt worst
  let worst = peak27
  let worst_vec = fwd27
  set worst_name = "vin over gpa1_s1, xsn_pa1_s1"
end
let fwd28 = v(vin_ip) - v(xpump.gpb1_s0)
meas tran peak28 max fwd28 from=40u to=90u
if peak28 gt worst
  let worst = peak28
  let worst_vec = fwd28
  set worst_name = "vin over gpb1_s0, xsn_pb1_s0"
end
let fwd29 = v(vin_ip) - v(xpump.gpb1_s1)
meas tran peak29 max fwd29 from=40u to=90u
if peak29 gt worst
  let worst = peak29
  let worst_vec = fwd29
  set worst_name = "vin over gpb1_s1, xsn_pb1_s1"
end
let fwd30 = v(xpump.n1) - v(xpump.gna2_s0)
meas tran peak30 max fwd30 from=40u to=90u
if peak30 gt worst
  let worst = peak30
  let worst_vec = fwd30
  set worst_name = "n1 over gna2_s0, xsn_na2_s0"
end
let fwd31 = v(xpump.n1) - v(xpump.gna2_s1)
meas tran peak31 max fwd31 from=40u to=90u
if peak31 gt worst
  let worst = peak31
  let worst_vec = fwd31
  set worst_name = "n1 over gna2_s1, xsn_na2_s1"
end
let fwd32 = v(xpump.n1) - v(xpump.gnb2_s0)
meas tran peak32 max fwd32 from=40u to=90u
if peak32 gt worst
  let worst = peak32
  let worst_vec = fwd32
  set worst_name = "n1 over gnb2_s0, xsn_nb2_s0"
end
let fwd33 = v(xpump.n1) - v(xpump.gnb2_s1)
meas tran peak33 max fwd33 from=40u to=90u
if peak33 gt worst
  let worst = peak33
  let worst_vec = fwd33
  set worst_name = "n1 over gnb2_s1, xsn_nb2_s1"
end
let fwd34 = v(xpump.n1) - v(xpump.gpa2_s0)
meas tran peak34 max fwd34 from=40u to=90u
if peak34 gt worst
  let worst = peak34
  let worst_vec = fwd34
  set worst_name = "n1 over gpa2_s0, xsn_pa2_s0"
end
let fwd35 = v(xpump.n1) - v(xpump.n2)
meas tran peak35 max fwd35 from=40u to=90u
if peak35 gt worst
  let worst = peak35
  let worst_vec = fwd35
  set worst_name = "n1 over n2, xsn_pa2_s0 xsn_pa2_s1 xsn_pb2_s0 xsn_pb2_s1"
end
let fwd36 = v(xpump.n1) - v(xpump.gpa2_s1)
meas tran peak36 max fwd36 from=40u to=90u
if peak36 gt worst
  let worst = peak36
  let worst_vec = fwd36
  set worst_name = "n1 over gpa2_s1, xsn_pa2_s1"
end
let fwd37 = v(xpump.n1) - v(xpump.gpb2_s0)
meas tran peak37 max fwd37 from=40u to=90u
if peak37 gt worst
  let worst = peak37
  let worst_vec = fwd37
  set worst_name = "n1 over gpb2_s0, xsn_pb2_s0"
end
let fwd38 = v(xpump.n1) - v(xpump.gpb2_s1)
meas tran peak38 max fwd38 from=40u to=90u
if peak38 gt worst
  let worst = peak38
  let worst_vec = fwd38
  set worst_name = "n1 over gpb2_s1, xsn_pb2_s1"
end
let fwd39 = v(xpump.n2) - v(xpump.gna3_s0)
meas tran peak39 max fwd39 from=40u to=90u
if peak39 gt worst
  let worst = peak39
  let worst_vec = fwd39
  set worst_name = "n2 over gna3_s0, xsn_na3_s0"
end
let fwd40 = v(xpump.n2) - v(xpump.gna3_s1)
meas tran peak40 max fwd40 from=40u to=90u
if peak40 gt worst
  let worst = peak40
  let worst_vec = fwd40
  set worst_name = "n2 over gna3_s1, xsn_na3_s1"
end
let fwd41 = v(xpump.n2) - v(xpump.gnb3_s0)
meas tran peak41 max fwd41 from=40u to=90u
if peak41 gt worst
  let worst = peak41
  let worst_vec = fwd41
  set worst_name = "n2 over gnb3_s0, xsn_nb3_s0"
end
let fwd42 = v(xpump.n2) - v(xpump.gnb3_s1)
meas tran peak42 max fwd42 from=40u to=90u
if peak42 gt worst
  let worst = peak42
  let worst_vec = fwd42
  set worst_name = "n2 over gnb3_s1, xsn_nb3_s1"
end
let fwd43 = v(xpump.n2) - v(xpump.gpa3_s0)
meas tran peak43 max fwd43 from=40u to=90u
if peak43 gt worst
  let worst = peak43
  let worst_vec = fwd43
  set worst_name = "n2 over gpa3_s0, xsn_pa3_s0"
end
let fwd44 = v(xpump.n2) - v(vout)
meas tran peak44 max fwd44 from=40u to=90u
if peak44 gt worst
  let worst = peak44
  let worst_vec = fwd44
  set worst_name = "n2 over vout, xsn_pa3_s0 xsn_pa3_s1 xsn_pb3_s0 xsn_pb3_s1"
end
let fwd45 = v(xpump.n2) - v(xpump.gpa3_s1)
meas tran peak45 max fwd45 from=40u to=90u
if peak45 gt worst
  let worst = peak45
  let worst_vec = fwd45
  set worst_name = "n2 over gpa3_s1, xsn_pa3_s1"
end
let fwd46 = v(xpump.n2) - v(xpump.gpb3_s0)
meas tran peak46 max fwd46 from=40u to=90u
if peak46 gt worst
  let worst = peak46
  let worst_vec = fwd46
  set worst_name = "n2 over gpb3_s0, xsn_pb3_s0"
end
let fwd47 = v(xpump.n2) - v(xpump.gpb3_s1)
meas tran peak47 max fwd47 from=40u to=90u
if peak47 gt worst
  let worst = peak47
  let worst_vec = fwd47
  set worst_name = "n2 over gpb3_s1, xsn_pb3_s1"
end
let fwd48 = v(xpump.dnw3) - v(xpump.g4a)
meas tran peak48 max fwd48 from=40u to=90u
if peak48 gt worst
  let worst = peak48
  let worst_vec = fwd48
  set worst_name = "dnw3 over g4a, xlg4a"
end
let fwd49 = v(xpump.dnw3) - v(xpump.g4b)
meas tran peak49 max fwd49 from=40u to=90u
if peak49 gt worst
  let worst = peak49
  let worst_vec = fwd49
  set worst_name = "dnw3 over g4b, xlg4b"
end

let fwd_fall_ratio = worst / pin_after
let fwd_fall_mv = worst * 1000
let near_peak = 0.999 * worst
meas tran fwd_fall_at when worst_vec=$&near_peak rise=1 from=40u to=90u
let fwd_fall_at_us = fwd_fall_at * 1e6
meas tran worst_before max worst_vec from=30u to=40u
let fwd_before_mv = worst_before * 1000
echo "fwd_before_mv = $&fwd_before_mv"
echo "fwd_fall_mv = $&fwd_fall_mv"
echo "fwd_fall_ratio = $&fwd_fall_ratio"
echo "fwd_fall_at_us = $&fwd_fall_at_us"
echo "fwd_fall_worst: $worst_name"
let switch_ratio = switch_worst / pin_after
let switch_mv = switch_worst * 1000
echo "fwd_switch_mv = $&switch_mv"
echo "fwd_switch_ratio = $&switch_ratio"
echo "fwd_switch_worst: $switch_name"

* P-WELLS AGAINST THEIR DC TERMINAL AT THE END
let lag_pwa1_vec = v(xpump.pwa1) - v(vin_ip)
meas tran lag_pwa1 avg lag_pwa1_vec from=85u to=90u
let lag_pwa1_mv = lag_pwa1 * 1000
echo "pwa1_lag_mv = $&lag_pwa1_mv"
let lag_pwb1_vec = v(xpump.pwb1) - v(vin_ip)
meas tran lag_pwb1 avg lag_pwb1_vec from=85u to=90u
let lag_pwb1_mv = lag_pwb1 * 1000
echo "pwb1_lag_mv = $&lag_pwb1_mv"
let lag_pwa2_vec = v(xpump.pwa2) - v(xpump.n1)
meas tran lag_pwa2 avg lag_pwa2_vec from=85u to=90u
let lag_pwa2_mv = lag_pwa2 * 1000
echo "pwa2_lag_mv = $&lag_pwa2_mv"
let lag_pwb2_vec = v(xpump.pwb2) - v(xpump.n1)
meas tran lag_pwb2 avg lag_pwb2_vec from=85u to=90u
let lag_pwb2_mv = lag_pwb2 * 1000
echo "pwb2_lag_mv = $&lag_pwb2_mv"
let lag_pwa3_vec = v(xpump.pwa3) - v(xpump.n2)
meas tran lag_pwa3 avg lag_pwa3_vec from=85u to=90u
let lag_pwa3_mv = lag_pwa3 * 1000
echo "pwa3_lag_mv = $&lag_pwa3_mv"
let lag_pwb3_vec = v(xpump.pwb3) - v(xpump.n2)
meas tran lag_pwb3 avg lag_pwb3_vec from=85u to=90u
let lag_pwb3_mv = lag_pwb3 * 1000
echo "pwb3_lag_mv = $&lag_pwb3_mv"
.endc
.end
