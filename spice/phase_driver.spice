.subckt phase_driver clk phi vin clk_same str_slow str_slow_n str_typ str_fast str_fast_n vdd vss
* Both output devices are natives whose gates swing from -Vin to 2 Vin, taken from nodes that
* the clocks couple above vin and below ground. The strength lines and vdd are left unconnected,
* because the same drive meets every corner and the dead rail.

* OUTPUT
Xup vin up_gate phi phi sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9 $ top within 3% of the pin at ss_cold against a stalled pump's stage current
Xdown phi down_gate vss vss sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 45 ns fall at ss_cold on 2 Vin of gate drive

* GATE SWITCHES
* Each high-side switch is gated from the other output gate, so an output turns on only after
* the other has turned off.
Xdown_high down_gate up_gate boost_clk boost_clk sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 Vin of drive when on; at 0.42 um its gate lagged the falling boosted node by 115 mV at ss_cold and 250 mV
Xdown_low down_gate neg_same neg_clk neg_clk sky130_fd_pr__nfet_05v0_nvt w=0.7 l=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ outruns Xdown_high at the crossing
Xup_high up_gate down_gate boost_same boost_same sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xdown_high
Xup_low up_gate neg_clk neg_same neg_same sky130_fd_pr__nfet_05v0_nvt w=0.7 l=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ outruns Xup_high at the crossing
* Each follower holds its output gate on its negative node while the other output gate stands
* high. When the clock edge lifts the negative node, the gate is carried up with it through the
* channel until the other gate falls; without them the gate lagged the node and its p-well by
* 159 mV at tt and 210 mV at ss_cold at 250 mV, every cycle.
Xup_follow up_gate down_gate neg_same neg_same sky130_fd_pr__nfet_05v0_nvt w=0.7 l=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as Xup_low, so it adds no more leakage than Xup_low when off
Xdown_follow down_gate up_gate neg_clk neg_clk sky130_fd_pr__nfet_05v0_nvt w=0.7 l=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as Xdown_low

* BOOSTED CLOCKS
Xboost_clk_couple boost_clk clk sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, about 20 times the down_gate load
Xboost_same_couple boost_same clk_same sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.51 pF, keeps the up_gate top near 2 Vin
Xboost_clk_fill vin up_gate boost_clk vss sky130_fd_pr__nfet_05v0_nvt w=0.7 l=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ refills in the low half, -2 Vin of gate drive when high
Xboost_same_fill vin down_gate boost_same vss sky130_fd_pr__nfet_05v0_nvt w=0.7 l=0.9 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ refills in the low half, -2 Vin of gate drive when high
* The fills above depend on output gates that the boosted nodes charge, so the clock-gated pair
* below starts them. Without it the phases took about 30 us to reach full swing at ss_cold.
Xboost_clk_start vin clk_same boost_clk vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off once the node is boosted
Xboost_same_start vin clk boost_same vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off once the node is boosted

* NEGATIVE CLOCKS
Xneg_clk_couple neg_clk clk sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the low of down_gate
Xneg_same_couple neg_same clk_same sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, the low of up_gate
* Each clamp is gated from the output gate of its own phase, which stands at 2 Vin while the
* clamp holds the node's top at ground and at the node's own level otherwise. A diode-connected
* clamp at L = 0.9 um leaked at Vgs = 0 at ff_hot and lifted the low level to +30 mV.
Xneg_clk_clamp neg_clk down_gate vss neg_clk sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, little leakage at ff_hot
Xneg_same_clamp neg_same up_gate vss neg_same sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, little leakage at ff_hot
Xneg_clk_start neg_clk neg_clk vss neg_clk sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps at wake, and holds the top where the gates stop swinging (ss_cold at 100 mV): at L = 4 um the node stood 107 mV above ground there, and at 0.84/2 um it cost 2.5 nW a driver at ff_hot
Xneg_same_start neg_same neg_same vss neg_same sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Xneg_clk_start

* WELL JUNCTIONS
* The p-wells sit on vss, phi and the two negative nodes over one deep n-well on vin. Each PMOS
* has its own n-well on its boosted source.
Dpwell vss vin dj_pw2dn area=40 pj=26
Dup_well phi vin dj_pw2dn area=30 pj=22
Dneg_clk_well neg_clk vin dj_pw2dn area=15 pj=16
Dneg_same_well neg_same vin dj_pw2dn area=15 pj=16
Ddnw vss vin dj_ps2dn area=200 pj=60
Dboost_clk_well vss boost_clk dj_pd2nw area=8 pj=12
Dboost_same_well vss boost_same dj_pd2nw area=8 pj=12

* ESTIMATED WIRE LOADS
Cw_clk clk vss 5f
Cw_clk_same clk_same vss 5f
Cw_phi phi vss 15f
Cw_up_gate up_gate vss 3f
Cw_down_gate down_gate vss 3f
Cw_boost_clk_plate clk vss 2.4f $ bottom plate, 0.85% of C
Cw_boost_same_plate clk_same vss 4.4f $ bottom plate, 0.85% of C
Cw_neg_clk_plate clk vss 1.7f $ bottom plate, 0.85% of C
Cw_neg_same_plate clk_same vss 2.4f $ bottom plate, 0.85% of C

* Well junctions use the kit's parameters without its series resistance, as in pump_core.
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
.ends
