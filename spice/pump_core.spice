.subckt pump_core vin vout phi1 phi2 seg_en0 seg_en1 core_fast core_start n1 n2 mxp1 mxp2 mxp3 vss
* FLYING CAPACITORS
Xca1_1a a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_1b a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_2a a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_2b a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_3a a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_3b a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_4a a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca1_4b a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_1a b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_1b b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_2a b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_2b b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_3a b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_3b b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_4a b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb1_4b b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_1a a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_1b a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_2a a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_2b a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_3a a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_3b a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_4a a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca2_4b a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_1a b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_1b b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_2a b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_2b b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_3a b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_3b b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_4a b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb2_4b b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_1a a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_1b a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_2a a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_2b a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_3a a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_3b a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_4a a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xca3_4b a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_1a b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_1b b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_2a b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_2b b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_3a b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_3b b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_4a b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcb3_4b b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit

* OUTPUT CAPACITOR
Xcout_1a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_1b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_2a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_2b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_3a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_3b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_4a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_4b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_5a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_5b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_6a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_6b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_7a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_7b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_8a vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit
Xcout_8b vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ half of a 2.5 pF unit, inside the generator's 30 um limit

* Each stage's switches take their gates from a latch whose high level is the stage's own
* plate and whose low level is a rail Vin below ground (stage 1), the phase line (stage 2) or
* the stage-1 plate (stage 3). The charging natives then stand at least Vin below their DC
* node when off, and every delivering PMOS has 3 Vin of drive when on. No level depends on a
* later stage or on the DC node below, so the pump starts with its DC nodes bunched. Stage 3
* takes the stage-1 plate rather than the phase, for a 3 Vin swing in place of 4 Vin.

* STAGE 1 GATE LATCH
Xlua1 ga1 gb1 b1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ swings ga1 in about 50 ns at ss_cold on 2 Vin of drive
Xlda1 ga1 gb1 low2 low2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flips the latch within about 100 ns at ss_cold, 3 Vin of drive on and -Vin off
Xlub1 gb1 ga1 a1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ swings ga1 in about 50 ns at ss_cold on 2 Vin of drive
Xldb1 gb1 ga1 low1 low1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flips the latch within about 100 ns at ss_cold, 3 Vin of drive on and -Vin off

* STAGE 1 LOW RAILS
* The stage-1 latch pulls its low level to a node coupled from the phase and clamped with its
* top at ground, so the delivering PMOS sees 3 Vin when on.
Xclow1 low1 phi1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, several times the latch charge
Xclow2 low2 phi2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
Xklow1 low1 gb1 vss low1 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps the top while gb1 is high, long for little leak at ff_hot
Xklow2 low2 ga1 vss low2 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps the top while ga1 is high
Xslow1 low1 low1 vss low1 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps at wake, before the latch swings
Xslow2 low2 low2 vss low2 sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clamps at wake

* STAGE 1 CHARGING SWITCHES
Xna1_u a1 ga1 vin vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, Vgs = Vin on and -lo off
Xna1_s0 a1 ga1 l1_s0 vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xna1_s1 a1 ga1 l1_s1 vin sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xnb1_u b1 gb1 vin vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, Vgs = Vin on and -lo off
Xnb1_s0 b1 gb1 l1_s0 vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xnb1_s1 b1 gb1 l1_s1 vin sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xel1_s0 l1_s0 seg_en0 vin vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment enable, gate on the rail
Xel1_s1 l1_s1 seg_en1 vin vin sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ segment enable, gate on the rail

Xta1 a1 b1 ta1 vin sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch, Vgs = Vin from the opposite plate
Xtb1 b1 a1 tb1 vin sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch, Vgs = Vin from the opposite plate
Xeta1 ta1 core_start vin vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start enable, on until pgood, one a side so the pair never joins a to b
Xetb1 tb1 core_start vin vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start enable, on until pgood

* STAGE 1 DELIVERING SWITCHES
Xpa1_u a1 ga1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 3 Vin of drive from the low rail
Xpa1_s0 ha1_s0 ga1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one-unit segment
Xpa1_s1 ha1_s1 ga1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-unit segment
Xpb1_u b1 gb1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 3 Vin of drive from the low rail
Xpb1_s0 hb1_s0 gb1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one-unit segment
Xpb1_s1 hb1_s1 gb1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-unit segment
Xeha1_s0 a1 seg_en0 ha1_s0 vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment enable between the plate and its segment, so a cut segment leaves the plate; body on the plate's lower DC node, as its charging native
Xeha1_s1 a1 seg_en1 ha1_s1 vin sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xeha1_s0, for the two-unit segment
Xehb1_s0 b1 seg_en0 hb1_s0 vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xeha1_s0
Xehb1_s1 b1 seg_en1 hb1_s1 vin sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xeha1_s1

* STAGE 1 WELL
* The deep n-well, which is also the stage's PMOS n-well, follows the higher flying node
* through selectors gated from the latch, whose 2 to 3 Vin of drive charges it at a cold start
* on slow silicon. At fast the selectors are cut off and three diodes in series lift the well
* under the rail. Their drop grows by about 0.3 V from 70 to 0 C, so fast silicon that cools
* after a hot wake keeps the drive to start the pump.
Xsa1 s1 ga1 a1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the well at a cold start
Xsb1 s1 gb1 b1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the well at a cold start
Xwp1 mxp1 core_fast s1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the selectors off at fast
Xwn1_a core_fast core_fast lift1a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the well draws only leakage
Xwn1_b lift1a lift1a lift1b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xwn1_a
Xwn1_c lift1b lift1b mxp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xwn1_a

* STAGE 2 GATE LATCH
Xlua2 ga2 gb2 b2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 Vin of drive
Xlda2 ga2 gb2 phi2 phi2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flips the latch within about 100 ns at ss_cold, 3 Vin of drive on and -Vin off
Xlub2 gb2 ga2 a2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 Vin of drive
Xldb2 gb2 ga2 phi1 phi1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flips the latch within about 100 ns at ss_cold, 3 Vin of drive on and -Vin off

* STAGE 2 CHARGING SWITCHES
Xna2_u a2 ga2 n1 n1 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, Vgs = Vin on and -lo off
Xna2_s0 a2 ga2 l2_s0 n1 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xna2_s1 a2 ga2 l2_s1 n1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xnb2_u b2 gb2 n1 n1 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, Vgs = Vin on and -lo off
Xnb2_s0 b2 gb2 l2_s0 n1 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xnb2_s1 b2 gb2 l2_s1 n1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xel2_s0 l2_s0 seg_en0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment enable, gate on the rail
Xel2_s1 l2_s1 seg_en1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ segment enable, gate on the rail

Xta2 a2 b2 ta2 n1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch, Vgs = Vin from the opposite plate
Xtb2 b2 a2 tb2 n1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch, Vgs = Vin from the opposite plate
Xeta2 ta2 core_start n1 n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start enable, on until pgood, one a side so the pair never joins a to b
Xetb2 tb2 core_start n1 n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start enable, on until pgood

* STAGE 2 DELIVERING SWITCHES
Xpa2_u a2 ga2 n2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3 Vin of drive in steady state
Xpa2_s0 ha2_s0 ga2 n2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xpa2_s1 ha2_s1 ga2 n2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xpb2_u b2 gb2 n2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3 Vin of drive in steady state
Xpb2_s0 hb2_s0 gb2 n2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xpb2_s1 hb2_s1 gb2 n2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xeha2_s0 a2 seg_en0 ha2_s0 n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment enable between the plate and its segment, so a cut segment leaves the plate; body on the plate's lower DC node, as its charging native
Xeha2_s1 a2 seg_en1 ha2_s1 n1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xeha2_s0, for the two-unit segment
Xehb2_s0 b2 seg_en0 hb2_s0 n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xeha2_s0
Xehb2_s1 b2 seg_en1 hb2_s1 n1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xeha2_s1

* STAGE 2 WELL
* The deep n-well, which is also the stage's PMOS n-well, follows the higher flying node
* through selectors gated from the latch, whose 2 to 3 Vin of drive charges it at a cold start
* on slow silicon. At fast the selectors are cut off and three diodes in series lift the well
* under the rail. Their drop grows by about 0.3 V from 70 to 0 C, so fast silicon that cools
* after a hot wake keeps the drive to start the pump.
Xsa2 s2 ga2 a2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the well at a cold start
Xsb2 s2 gb2 b2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the well at a cold start
Xwp2 mxp2 core_fast s2 mxp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the selectors off at fast
Xwn2_a core_fast core_fast lift2a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the well draws only leakage
Xwn2_b lift2a lift2a lift2b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xwn2_a
Xwn2_c lift2b lift2b mxp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xwn2_a

* STAGE 3 GATE LATCH
Xlua3 ga3 gb3 b3 mxp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 Vin of drive
Xlda3 ga3 gb3 b1 phi2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flips the latch within about 100 ns at ss_cold, 3 Vin of drive on and -Vin off
Xlub3 gb3 ga3 a3 mxp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 Vin of drive
Xldb3 gb3 ga3 a1 phi1 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flips the latch within about 100 ns at ss_cold, 3 Vin of drive on and -Vin off

* STAGE 3 CHARGING SWITCHES
Xna3_u a3 ga3 n2 n2 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, Vgs = Vin on and -lo off
Xna3_s0 a3 ga3 l3_s0 n2 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xna3_s1 a3 ga3 l3_s1 n2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xnb3_u b3 gb3 n2 n2 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, Vgs = Vin on and -lo off
Xnb3_s0 b3 gb3 l3_s0 n2 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one-unit segment
Xnb3_s1 b3 gb3 l3_s1 n2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-unit segment
Xel3_s0 l3_s0 seg_en0 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment enable, gate on the rail
Xel3_s1 l3_s1 seg_en1 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ segment enable, gate on the rail

Xta3 a3 b3 ta3 n2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch, Vgs = Vin from the opposite plate
Xtb3 b3 a3 tb3 n2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start switch, Vgs = Vin from the opposite plate
Xeta3 ta3 core_start n2 n2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start enable, on until pgood, one a side so the pair never joins a to b
Xetb3 tb3 core_start n2 n2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start enable, on until pgood

* STAGE 3 DELIVERING SWITCHES
Xpa3_u a3 ga3 vout mxp3 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, 3 Vin of drive in steady state, about 2 Vin at a cold start on slow silicon
Xpa3_s0 ha3_s0 ga3 vout mxp3 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one-unit segment
Xpa3_s1 ha3_s1 ga3 vout mxp3 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two-unit segment
Xpb3_u b3 gb3 vout mxp3 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, 3 Vin of drive in steady state, about 2 Vin at a cold start on slow silicon
Xpb3_s0 hb3_s0 gb3 vout mxp3 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one-unit segment
Xpb3_s1 hb3_s1 gb3 vout mxp3 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two-unit segment
Xeha3_s0 a3 seg_en0 ha3_s0 n2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment enable between the plate and its segment, so a cut segment leaves the plate; body on the plate's lower DC node, as its charging native
Xeha3_s1 a3 seg_en1 ha3_s1 n2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xeha3_s0, for the two-unit segment
Xehb3_s0 b3 seg_en0 hb3_s0 n2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xeha3_s0
Xehb3_s1 b3 seg_en1 hb3_s1 n2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xeha3_s1

* STAGE 3 WELL
* The deep n-well, which is also the stage's PMOS n-well, follows the higher flying node
* through selectors gated from the latch, whose 2 to 3 Vin of drive charges it at a cold start
* on slow silicon. At fast the selectors are cut off and three diodes in series lift the well
* under the rail. Their drop grows by about 0.3 V from 70 to 0 C, so fast silicon that cools
* after a hot wake keeps the drive to start the pump.
Xsa3 s3 ga3 a3 mxp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the well at a cold start
Xsb3 s3 gb3 b3 mxp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the well at a cold start
Xwp3 mxp3 core_fast s3 mxp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the selectors off at fast
Xwn3_a core_fast core_fast lift3a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the well draws only leakage
Xwn3_b lift3a lift3a lift3b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xwn3_a
Xwn3_c lift3b lift3b mxp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xwn3_a
.ends pump_core
