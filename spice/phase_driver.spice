.subckt phase_driver clk phi vin clk_same str_slow str_slow_n str_typ str_fast str_fast_n vdd vss
* str_typ is unused, since the typical n-well shares the slow setting's switch on str_fast_n.

* PULL-UP
Xup phi clk up_source nwell sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=64 ad=46 as=48 pd=384 ps=390 $ tt rise against clock power and off leakage, and the whole fast pull-up
Xup_en vin vdd up_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.2 ps=10.4 $ cuts the main PMOS off with the rail dead, where it would leak 23 nA/um at ff_hot

* SLOW PULL-UP
* The slow segment gate is coupled from the clock and clamped with its top near 0 V, so the
* PMOS sees about 2 Vin when on. Outside the slow setting both plates of the coupling cap sit on
* vin, so the clock charges neither. The gate group sits in a p-well on slow_gate, since that
* node goes about Vin below ground.
Xup_slow phi slow_gate slow_up_source nwell sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17 as=18 pd=144 ps=148 $ 20 to 49 nA/um at ss_cold with the shifted gate
Xup_slow_en vin str_slow slow_up_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.2 ps=10.4 $ slow only, since the shifted gate would leak 529 nA/um at ff_hot
Xslow_couple slow_gate slow_drive sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, several times the segment gate
Xslow_drive_pass clk str_slow slow_drive vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ passes the clock to the coupling cap, carries only its charge
Xslow_drive_park vin str_slow_n slow_drive vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum, parks the cap plate on vin outside the slow setting
Xslow_drive_hold slow_drive vdd vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ DC path with the rail dead
Xslow_clamp slow_gate slow_gate slow_clamp slow_gate sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ short, at L = 4 um the top sat 64 mV above ground
Xslow_clamp_en slow_clamp str_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum, the clamp carries only the cap leakage
Xslow_park vin str_slow_n slow_gate slow_gate sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum, holds the slow gate on vin outside the slow setting
Xslow_hold slow_gate vdd vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ DC path with the rail dead

* FOLLOWER
* The follower gate is charged from clk_same through a native with its gate on vin, then lifted
* above vin by the follower's own gate-source charge as phi rises, so the follower still conducts
* near the top of the swing at ss_cold.
Xfollow follow_drain follow_gate phi phi sky130_fd_pr__nfet_05v0_nvt w=12 l=0.9 nf=12 ad=1.7 as=2.6 pd=15.6 ps=20.6 $ slow and dead-rail rise, body on its source in its own p-well
Xfollow_iso clk_same vin follow_gate vss sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=2 ad=0.29 as=0.44 pd=2.6 ps=3.4 $ turns off once the gate rises above vin
Xfollow_en vin str_slow follow_drain vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.2 as=1.2 pd=10.4 ps=10.4 $ a few mV of drop at 7 uA
Xfollow_dead follow_drain dead_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=12.6 pd=96 ps=100 $ dead_gate reaches only about -130 mV at ss_cold, so it is wide

* DEAD-RAIL ENABLE
* dead_pump is coupled from the clock and clamped with its top at vdd, and dead_gate rectifies its
* low level. With the rail dead dead_gate sits about Vin below ground and opens Xfollow_dead. With
* the rail up both sit near vdd. The p-well of this group is on dead_well over a deep n-well on
* vdd. Two natives hold dead_well at the lower of dead_gate and dead_pump, because dead_gate
* stands a rectifier drop above the low level of dead_pump (0.11 V at ff_hot).
Xdead_couple dead_pump clk sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF against about 10 fF of junctions
Xdead_clamp dead_pump dead_pump vdd dead_well sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ short, since at L = 4 um the top sat 80 mV above vdd at ss_cold
Xdead_rectify dead_gate dead_gate dead_pump dead_well sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ short, for a small drop at ss_cold
Xdead_well_gate dead_well dead_pump dead_gate dead_well sky130_fd_pr__nfet_05v0_nvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ well on dead_gate while dead_pump is high
Xdead_well_pump dead_well dead_gate dead_pump dead_well sky130_fd_pr__nfet_05v0_nvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ well on dead_pump at its low, 60 mV behind it at ff_hot, L = 0.9 um leaked dead_gate up
Xdead_decouple dead_gate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the level through the half period

* PULL-DOWN
* Every segment gate is coupled from the clock. In the fast setting it is clamped with its top
* near 0 V, so the always-on unit leaks 1 nA/um rather than 112 nA/um at ff_hot. Otherwise it is
* tied to the clock.
* Xdown_hold has its own n-well on clk. At wake the clock reaches full swing before the pin has
* charged, and with the n-well on vin its source stood 0.2 V forward.
Xdn_unit phi down_gate vss vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 nf=4 ad=0.58 as=0.87 pd=5.2 ps=7.8 $ always on, sized for the dead-rail fall at ss_cold
Xdn_typ phi down_gate typ_source vss sky130_fd_pr__nfet_05v0_nvt w=3 l=0.9 nf=3 ad=0.43 as=0.66 pd=3.9 ps=5.1 $ with the unit, 7 um at tt
Xdn_typ_en typ_source str_fast_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ on at slow and typical
Xdn_slow phi down_gate slow_source vss sky130_fd_pr__nfet_05v0_nvt w=11 l=0.9 nf=11 ad=1.6 as=2.4 pd=14.4 ps=18.6 $ 18 um in all at ss_cold
Xdn_slow_en slow_source str_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.2 ps=10.4 $ a few mV of drop at 4.8 uA
Xdn_fast phi down_gate fast_down_source vss sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=20 ad=2.9 as=4.4 pd=26 ps=34 $ with the unit, a 73 ns fall at ff_hot with the gate top near 0 V
Xdn_fast_en fast_down_source str_fast vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.6 as=1.2 pd=5.2 ps=10.4 $ series enable, its drop stays a few mV at the fall current
Xdown_couple down_gate clk sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF against about 120 fF of gates
Xdown_clamp down_gate down_gate down_clamp down_gate sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ long, little clock charge at ff_hot
Xdown_clamp_en down_clamp str_fast vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum, the clamp carries only the cap leakage
Xdown_pass clk str_fast_n down_gate down_gate sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gate on the clock at slow and typical
Xdown_hold down_gate vdd clk clk sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ DC path with the rail dead

* N-WELL LEVELS
* With the rail dead, Xwell_dead holds the n-well on vin from dead_gate, since an HVT device on
* vdd left it near ground. Xwell_mid then sits in its own well, switched from stack1 to the n-well,
* because the stack is near ground and its drain on the n-well would stand Vin forward.
Xwell_vin nwell str_fast_n vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ slow and typical, passes vin at Vgs = vdd - vin
Xwell_mid nwell str_fast_n stack1 mid_well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ fast, about 1.25 V of reverse bias, half the vdd-well width for the same rise at ff_hot
Xstack1 vdd stack1 stack1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ four equal diodes in subthreshold, tapped at 3/4 of vdd
Xstack2 stack1 well_mid well_mid stack1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long HVT diode, sets the fast n-well level with little current
Xstack3 well_mid stack3 stack3 well_mid sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long HVT diode, sets the fast n-well level with little current
Xstack4 stack3 vss vss stack3 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long HVT diode, sets the fast n-well level with little current
Xwell_dead nwell dead_gate vin nwell sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.5 as=2.9 pd=11 ps=21 $ wide, since at wake the pin rises before dead_gate falls
Xmid_well_up mid_well vin stack1 mid_well sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ well of Xwell_mid on stack1 with the rail up
Xmid_well_dead mid_well dead_gate nwell mid_well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ well of Xwell_mid on the n-well with the rail dead, no drop across it at fast
Xmid_couple mid_well stack1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF against about 8 fF of well, so the well follows stack1 when the rail ramps
Xwell_decouple nwell vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the phi kick through the drain junctions

* WELL JUNCTIONS
* Every NMOS but the follower, the pull-down gate group and the dead-rail group sits in one
* isolated p-well tapped to vss. The others have p-wells on their own nodes, over a deep n-well
* tapped to vin, or to vdd for the dead-rail group.
Dpwell vss vin dj_pw2dn area=300 pj=70
Dfollow_well phi vin dj_pw2dn area=60 pj=32
Ddead_well dead_well vdd dj_pw2dn area=30 pj=22
Dslow_well slow_gate vin dj_pw2dn area=20 pj=18
Ddead_dnw vss vdd dj_ps2dn area=52 pj=30
Ddown_well down_gate vin dj_pw2dn area=20 pj=18
Ddnw vss vin dj_ps2dn area=560 pj=96
Dnwell vss nwell dj_pd2nw area=1300 pj=390
Dnwell_vdd vss vdd dj_pd2nw area=8 pj=12
Dnwell_vin vss vin dj_pd2nw area=12 pj=14
Dmid_well vss mid_well dj_pd2nw area=8 pj=12
Dhold_nwell vss clk dj_pd2nw area=8 pj=12

* ESTIMATED WIRE LOADS
Cw_clk clk vss 30f
Cw_clk_same clk_same vss 10f
Cw_phi phi vss 25f
Cw_nwell nwell vss 10f
Cw_mid_plate stack1 vss 0.6f $ bottom plate, 0.85% of C
Cw_dead_plate clk vss 1.1f $ bottom plate, 0.85% of C
Cw_slow_plate slow_drive vss 6.8f $ bottom plate, 0.85% of C
Cw_down_plate clk vss 10.6f $ bottom plate, 0.85% of C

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
