kudu-lift one pump stage under forced load current

.param vin=0.2
.param istage=100n

* HARVESTER AND CLOCKS
voc voc 0 {vin}
rharvest voc pin 5k
charvest pin 0 200p
vclk1 clk1_src 0 pulse(0 {vin} 0 10n 10n 490n 1u)
rclk1 clk1_src clk1 10k
vclk2 clk2_src 0 pulse(0 {vin} 500n 10n 10n 490n 1u)
rclk2 clk2_src clk2 10k
xdriver1 clk2 phi1 pin 0 phase_driver
xdriver2 clk1 phi2 pin 0 phase_driver
cw_phi1 phi1 0 30f
cw_phi2 phi2 0 30f

* WIDTH CODE 3
vseg seg_src 0 0
rseg0 seg_src seg_dis0 1k
rseg1 seg_src seg_dis1 1k

* STAGE INPUT AND FORCED LOAD
* n1 stands for the stage 1 output near its settled level at 200 mV.
vn1 n1_src 0 {1.95*vin}
rn1 n1_src n1 1k
cn1 n1 0 100p
chold n2 0 20p
isink n2 0 {istage}

* STAGE 3 GATE NODES
* The stage 2 NMOS gates and p-well resets come from A3 and B3, so the bench keeps the
* stage 3 flying caps, their native refill from n2 and the dnw3 selectors, and nothing
* is drawn from A3 or B3 but gate charge.
xca3_1 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xca3_2 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xca3_3 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xca3_4 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cbp_a3 phi1 0 84.4f
xcb3_1 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcb3_2 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcb3_3 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcb3_4 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cbp_b3 phi2 0 84.4f
xnva3 a3 b3 n2 0 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8
xnvb3 b3 a3 n2 0 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8
xsd3_a3 dnw3 b3 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3_b3 dnw3 a3 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3_n2a3 dnw3 a3 n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3_n2b3 dnw3 b3 n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
xstage n1 n2 phi1 phi2 a3 b3 dnw3 seg_dis0 seg_dis1 0 pump_stage_test

* CAPACITOR REPLICA
* A 1 V/us ramp on four units gives C at the corner from the source current.
vramp ramp 0 pwl(0 0 1u 1)
xcref_1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcref_2 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcref_3 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcref_4 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

.ic v(n2)={2.85*vin} v(a3)={2.85*vin} v(b3)={2.85*vin}

* STAGE 2 OF PUMP_CORE
* The lines below are the stage 2 lines of pump_core, unchanged but for the end-of-line
* comments. Keep them equal to the cell.

.subckt pump_stage_test n1 n2 phi1 phi2 a3 b3 dnw3 seg_dis0 seg_dis1 vss

* FLYING CAPACITORS
Xca2_1 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xca2_2 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xca2_3 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xca2_4 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Cbp_a2_1 phi1 vss 2.11e-14
Cbp_a2_2 phi1 vss 2.11e-14
Cbp_a2_3 phi1 vss 2.11e-14
Cbp_a2_4 phi1 vss 2.11e-14
Xcb2_1 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcb2_2 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcb2_3 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Xcb2_4 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
Cbp_b2_1 phi2 vss 2.11e-14
Cbp_b2_2 phi2 vss 2.11e-14
Cbp_b2_3 phi2 vss 2.11e-14
Cbp_b2_4 phi2 vss 2.11e-14

* SWITCHES
Xna2_u a2 b3 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xna2_s0 a2 gna2_s0 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xna2_s1 a2 gna2_s1 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87
Xnb2_u b2 a3 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xnb2_s0 b2 gnb2_s0 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xnb2_s1 b2 gnb2_s1 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87
Xpa2_u a2 b2 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpa2_s0 a2 gpa2_s0 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpa2_s1 a2 gpa2_s1 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
Xpb2_u b2 a2 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpb2_s0 b2 gpb2_s0 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpb2_s1 b2 gpb2_s1 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87

* NATIVE CHARGING SWITCHES
Xnva2 a2 b2 n1 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8
Xnvb2 b2 a2 n1 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8

* START-UP DIODES
Xsu_na2 a2 a2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xsu_nb2 b2 b2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SEGMENT GATE STEERING
Xsp_na2_s0 gna2_s0 seg_dis0 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_na2_s0 gna2_s0 seg_dis0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_na2_s1 gna2_s1 seg_dis1 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_na2_s1 gna2_s1 seg_dis1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_nb2_s0 gnb2_s0 seg_dis0 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nb2_s0 gnb2_s0 seg_dis0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_nb2_s1 gnb2_s1 seg_dis1 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_nb2_s1 gnb2_s1 seg_dis1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_pa2_s0 gpa2_s0 seg_dis0 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_pa2_s0 gpa2_s0 seg_dis0 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_pa2_s1 gpa2_s1 seg_dis1 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_pa2_s1 gpa2_s1 seg_dis1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_pb2_s0 gpb2_s0 seg_dis0 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_pb2_s0 gpb2_s0 seg_dis0 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsp_pb2_s1 gpb2_s1 seg_dis1 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsn_pb2_s1 gpb2_s1 seg_dis1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BODY DRIVE
Xcb_na2 b2 pwa2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbc_na2 pwa2 a3 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcb_nb2 a2 pwb2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbc_nb2 pwb2 b3 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcb_pa2 b2 nwa2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbc_pa2 nwa2 a2 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb_pb2 a2 nwb2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xbc_pb2 nwb2 b2 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEEP N-WELL SELECTORS
Xsd2_a2 dnw2 b2 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd2_b2 dnw2 a2 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd2_n1a2 dnw2 a2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd2_n1b2 dnw2 b2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WELL JUNCTIONS
Ddpw_pwa2 pwa2 dnw2 dj_pw2dn area=275 pj=225
Ddpw_pwb2 pwb2 dnw2 dj_pw2dn area=275 pj=225
Ddpw_n1 n1 dnw2 dj_pw2dn area=48.4 pj=43.72
Dddnw_dnw2 vss dnw2 dj_ps2dn area=1327 pj=145.7
Ddnw_nwa2 vss nwa2 dj_pd2nw area=171 pj=120
Ddnw_nwb2 vss nwb2 dj_pd2nw area=171 pj=120

.model dj_pw2dn d level=3 tlevc=1 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 gap1=0.000473 gap2=1110 xti=3.0 tref=30
.model dj_ps2dn d level=3 tlevc=1 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 eg=1.17 gap1=0.000473 gap2=1110 xti=1.0 tref=30
.model dj_pd2nw d level=3 tlevc=1 area=1e12 cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348
+ cjsw={5.822e-010*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348 cta=0.00165 ctp=0.0008
+ tpb=0.0022563 tphp=0.00165 js=4.21e-018 jsw=4.94e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106 eg=1.17 gap1=0.000473 gap2=1110 xti=5.2 tref=30
.ends pump_stage_test


.control
save time v(phi2) v(n1) v(n2) i(vramp)
save v(xstage.a2) v(xstage.b2) v(xstage.pwa2) v(xstage.pwb2) v(xstage.nwa2) v(xstage.nwb2)
foreach current 1e-7 4e-7 1e-6
  alter isink dc = $current
  tran 2n 40u 0 10n
  let na = $current * 1e9

  * FORCED CURRENT AND SWING
  meas tran isink_avg avg i(vramp) from=0.2u to=0.8u
  let c_flying = -isink_avg / 1e6
  meas tran phi_low min v(phi2) from=30u to=40u
  meas tran phi_high max v(phi2) from=30u to=40u
  let vphi = phi_high - phi_low

  * PLATE FACTORS
  * phi2 rises at 35.5 us, kicking B2 and the p-well pwa2 up, and falls at 36 us,
  * kicking the n-well nwa2 down.
  meas tran b2_before find v(xstage.b2) at=35.49u
  meas tran b2_peak max v(xstage.b2) from=35.49u to=35.99u
  meas tran pwa2_before find v(xstage.pwa2) at=35.49u
  meas tran pwa2_peak max v(xstage.pwa2) from=35.49u to=35.99u
  meas tran b2_top find v(xstage.b2) at=35.99u
  meas tran b2_bottom min v(xstage.b2) from=35.99u to=36.49u
  meas tran nwa2_top find v(xstage.nwa2) at=35.99u
  meas tran nwa2_bottom min v(xstage.nwa2) from=35.99u to=36.49u
  let k = (b2_peak - b2_before) / vphi
  let kb_n = (pwa2_peak - pwa2_before) / (b2_peak - b2_before)
  let kb_p = (nwa2_top - nwa2_bottom) / (b2_top - b2_bottom)
  let droop = $current * k / (2e6 * c_flying)
  let formula_n = kb_n * k * vphi + droop
  let formula_p = kb_p * k * vphi + droop

  * PEAK FORWARD BIAS
  let fwd_a2 = v(xstage.pwa2) - v(xstage.a2)
  let fwd_an = v(xstage.pwa2) - v(n1)
  let fwd_b2 = v(xstage.pwb2) - v(xstage.b2)
  let fwd_bn = v(xstage.pwb2) - v(n1)
  let fwp_a2 = v(xstage.a2) - v(xstage.nwa2)
  let fwp_an = v(n2) - v(xstage.nwa2)
  let fwp_b2 = v(xstage.b2) - v(xstage.nwb2)
  let fwp_bn = v(n2) - v(xstage.nwb2)
  meas tran pk_a2 max fwd_a2 from=30u to=40u
  meas tran pk_an max fwd_an from=30u to=40u
  meas tran pk_b2 max fwd_b2 from=30u to=40u
  meas tran pk_bn max fwd_bn from=30u to=40u
  meas tran pkp_a2 max fwp_a2 from=30u to=40u
  meas tran pkp_an max fwp_an from=30u to=40u
  meas tran pkp_b2 max fwp_b2 from=30u to=40u
  meas tran pkp_bn max fwp_bn from=30u to=40u
  let peak_n = pk_a2
  if pk_an gt peak_n
    let peak_n = pk_an
  end
  if pk_b2 gt peak_n
    let peak_n = pk_b2
  end
  if pk_bn gt peak_n
    let peak_n = pk_bn
  end
  let peak_p = pkp_a2
  if pkp_an gt peak_p
    let peak_p = pkp_an
  end
  if pkp_b2 gt peak_p
    let peak_p = pkp_b2
  end
  if pkp_bn gt peak_p
    let peak_p = pkp_bn
  end
  meas tran n2_avg avg v(n2) from=30u to=40u
  meas tran n2_start avg v(n2) from=29u to=30u
  meas tran n1_avg avg v(n1) from=30u to=40u
  meas tran a2_min min v(xstage.a2) from=30u to=40u
  meas tran pwa2_max max v(xstage.pwa2) from=30u to=40u

  * REPORT
  let c_pf = c_flying * 1e12
  let vphi_mv = vphi * 1000
  let n2_mv = n2_avg * 1000
  let fwd_n_mv = peak_n * 1000
  let fwd_p_mv = peak_p * 1000
  let formula_n_mv = formula_n * 1000
  let formula_p_mv = formula_p * 1000
  let error_n_mv = fwd_n_mv - formula_n_mv
  let error_p_mv = fwd_p_mv - formula_p_mv
  let droop_mv = droop * 1000
  let settle_mv = (n2_avg - n2_start) * 1000
  let undershoot_mv = (n1_avg - a2_min) * 1000
  let kick_mv = (pwa2_max - n1_avg) * 1000
  echo "c_flying_pf_{$&na}na = $&c_pf"
  echo "vphi_mv_{$&na}na = $&vphi_mv"
  echo "n2_mv_{$&na}na = $&n2_mv"
  echo "k_{$&na}na = $&k"
  echo "kb_n_{$&na}na = $&kb_n"
  echo "kb_p_{$&na}na = $&kb_p"
  echo "n2_drift_mv_{$&na}na = $&settle_mv"
  echo "droop_mv_{$&na}na = $&droop_mv"
  echo "a2_undershoot_mv_{$&na}na = $&undershoot_mv"
  echo "pwa2_kick_mv_{$&na}na = $&kick_mv"
  echo "fwd_n_mv_{$&na}na = $&fwd_n_mv"
  echo "formula_n_mv_{$&na}na = $&formula_n_mv"
  echo "error_n_mv_{$&na}na = $&error_n_mv"
  echo "fwd_p_mv_{$&na}na = $&fwd_p_mv"
  echo "formula_p_mv_{$&na}na = $&formula_p_mv"
  echo "error_p_mv_{$&na}na = $&error_p_mv"
end
.endc
.end
