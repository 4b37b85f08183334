.subckt pump_core vin vout phi1 phi2 seg_dis0 seg_dis1 vss

* FLYING CAPACITORS
Xca1_1 a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca1_2 a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca1_3 a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca1_4 a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Cbp_a1_1 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a1_2 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a1_3 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a1_4 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Xcb1_1 b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb1_2 b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb1_3 b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb1_4 b1 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Cbp_b1_1 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b1_2 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b1_3 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b1_4 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Xca2_1 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca2_2 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca2_3 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca2_4 a2 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Cbp_a2_1 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a2_2 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a2_3 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a2_4 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Xcb2_1 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb2_2 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb2_3 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb2_4 b2 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Cbp_b2_1 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b2_2 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b2_3 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b2_4 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Xca3_1 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca3_2 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca3_3 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xca3_4 a3 phi1 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Cbp_a3_1 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a3_2 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a3_3 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_a3_4 phi1 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Xcb3_1 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb3_2 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb3_3 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Xcb3_4 b3 phi2 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit for the common-centroid array
Cbp_b3_1 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b3_2 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b3_3 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_b3_4 phi2 vss 2.11e-14 $ estimated metal3 bottom-plate load, 0.85% of the unit

* OUTPUT CAPACITOR
Xcout_1 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_2 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_3 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_4 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_5 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_6 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_7 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap
Xcout_8 vout vss sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit of the output cap

* SWITCHES
Xna1_u a1 b2 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ GBB unit, gate 2 Vin above vin when on
Xna1_s0 a1 gna1_s0 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one-unit segment
Xna1_s1 a1 gna1_s1 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87 $ two-unit segment
Xnb1_u b1 a2 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ GBB unit, gate 2 Vin above vin when on
Xnb1_s0 b1 gnb1_s0 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one-unit segment
Xnb1_s1 b1 gnb1_s1 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87 $ two-unit segment
Xpa1_u a1 b1 n1 nwa1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, off leakage at Vsg = 0 stays near 2% of 100 nA
Xpa1_s0 a1 gpa1_s0 n1 nwa1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpa1_s1 a1 gpa1_s1 n1 nwa1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ two-unit segment
Xpb1_u b1 a1 n1 nwb1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, off leakage at Vsg = 0 stays near 2% of 100 nA
Xpb1_s0 b1 gpb1_s0 n1 nwb1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpb1_s1 b1 gpb1_s1 n1 nwb1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ two-unit segment
Xna2_u a2 b3 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ GBB unit, gate from stage 3
Xna2_s0 a2 gna2_s0 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one-unit segment
Xna2_s1 a2 gna2_s1 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87 $ two-unit segment
Xnb2_u b2 a3 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ GBB unit, gate from stage 3
Xnb2_s0 b2 gnb2_s0 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one-unit segment
Xnb2_s1 b2 gnb2_s1 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87 $ two-unit segment
Xpa2_u a2 b2 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, off leakage at Vsg = 0 stays near 2% of 100 nA
Xpa2_s0 a2 gpa2_s0 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpa2_s1 a2 gpa2_s1 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ two-unit segment
Xpb2_u b2 a2 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, off leakage at Vsg = 0 stays near 2% of 100 nA
Xpb2_s0 b2 gpb2_s0 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpb2_s1 b2 gpb2_s1 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ two-unit segment
Xna3_u a3 g4b n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ boosted unit, gate from g4a/g4b
Xna3_s0 a3 gna3_s0 n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one-unit segment
Xna3_s1 a3 gna3_s1 n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87 $ two-unit segment
Xnb3_u b3 g4a n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ boosted unit, gate from g4a/g4b
Xnb3_s0 b3 gnb3_s0 n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ one-unit segment
Xnb3_s1 b3 gnb3_s1 n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=2 ad=10.87 as=10.87 pd=75.87 ps=75.87 $ two-unit segment
Xpa3_u a3 b3 vout nwa3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, off leakage at Vsg = 0 stays near 2% of 100 nA
Xpa3_s0 a3 gpa3_s0 vout nwa3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpa3_s1 a3 gpa3_s1 vout nwa3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ two-unit segment
Xpb3_u b3 a3 vout nwb3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, off leakage at Vsg = 0 stays near 2% of 100 nA
Xpb3_s0 b3 gpb3_s0 vout nwb3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpb3_s1 b3 gpb3_s1 vout nwb3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ two-unit segment

* NATIVE CHARGING SWITCHES
* nfet_01v8_lvt passes 0.14 nA/um at Vgs = Vin, so the pump could not start on its
* GBB units alone. These native devices sit in the substrate, outside any deep n-well.
Xnva1 a1 b1 vin vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8 $ native, 8 um gave the shortest t90 of 2, 4 and 8 um at tt
Xnvb1 b1 a1 vin vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8 $ native, 8 um gave the shortest t90 of 2, 4 and 8 um at tt
Xnva2 a2 b2 n1 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8 $ native, 8 um gave the shortest t90 of 2, 4 and 8 um at tt
Xnvb2 b2 a2 n1 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8 $ native, 8 um gave the shortest t90 of 2, 4 and 8 um at tt
Xnva3 a3 b3 n2 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8 $ native, 8 um gave the shortest t90 of 2, 4 and 8 um at tt
Xnvb3 b3 a3 n2 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=4 ad=1.2 as=1.8 pd=9.2 ps=13.8 $ native, 8 um gave the shortest t90 of 2, 4 and 8 um at tt

* START-UP DIODES
Xsu_na1 a1 a1 vin dnw1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ start-up diode, refills a flying node held below its DC node
Xsu_nb1 b1 b1 vin dnw1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ start-up diode, refills a flying node held below its DC node
Xsu_na2 a2 a2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ start-up diode, refills a flying node held below its DC node
Xsu_nb2 b2 b2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ start-up diode, refills a flying node held below its DC node
Xsu_na3 a3 a3 n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ start-up diode, refills a flying node held below its DC node
Xsu_nb3 b3 b3 n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ start-up diode, refills a flying node held below its DC node

* SEGMENT GATE STEERING
Xsp_na1_s0 gna1_s0 seg_dis0 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_na1_s0 gna1_s0 seg_dis0 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_na1_s1 gna1_s1 seg_dis1 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_na1_s1 gna1_s1 seg_dis1 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_nb1_s0 gnb1_s0 seg_dis0 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_nb1_s0 gnb1_s0 seg_dis0 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_nb1_s1 gnb1_s1 seg_dis1 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_nb1_s1 gnb1_s1 seg_dis1 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pa1_s0 gpa1_s0 seg_dis0 b1 dnw1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pa1_s0 gpa1_s0 seg_dis0 n1 vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pa1_s1 gpa1_s1 seg_dis1 b1 dnw1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pa1_s1 gpa1_s1 seg_dis1 n1 vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pb1_s0 gpb1_s0 seg_dis0 a1 dnw1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pb1_s0 gpb1_s0 seg_dis0 n1 vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pb1_s1 gpb1_s1 seg_dis1 a1 dnw1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pb1_s1 gpb1_s1 seg_dis1 n1 vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_na2_s0 gna2_s0 seg_dis0 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_na2_s0 gna2_s0 seg_dis0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_na2_s1 gna2_s1 seg_dis1 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_na2_s1 gna2_s1 seg_dis1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_nb2_s0 gnb2_s0 seg_dis0 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_nb2_s0 gnb2_s0 seg_dis0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_nb2_s1 gnb2_s1 seg_dis1 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_nb2_s1 gnb2_s1 seg_dis1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pa2_s0 gpa2_s0 seg_dis0 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pa2_s0 gpa2_s0 seg_dis0 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pa2_s1 gpa2_s1 seg_dis1 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pa2_s1 gpa2_s1 seg_dis1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pb2_s0 gpb2_s0 seg_dis0 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pb2_s0 gpb2_s0 seg_dis0 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pb2_s1 gpb2_s1 seg_dis1 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pb2_s1 gpb2_s1 seg_dis1 n2 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_na3_s0 gna3_s0 seg_dis0 g4b dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_na3_s0 gna3_s0 seg_dis0 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_na3_s1 gna3_s1 seg_dis1 g4b dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_na3_s1 gna3_s1 seg_dis1 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_nb3_s0 gnb3_s0 seg_dis0 g4a dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_nb3_s0 gnb3_s0 seg_dis0 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_nb3_s1 gnb3_s1 seg_dis1 g4a dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_nb3_s1 gnb3_s1 seg_dis1 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pa3_s0 gpa3_s0 seg_dis0 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pa3_s0 gpa3_s0 seg_dis0 vout n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pa3_s1 gpa3_s1 seg_dis1 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pa3_s1 gpa3_s1 seg_dis1 vout n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pb3_s0 gpb3_s0 seg_dis0 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pb3_s0 gpb3_s0 seg_dis0 vout n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off
Xsp_pb3_s1 gpb3_s1 seg_dis1 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pass, carries one segment gate charge
Xsn_pb3_s1 gpb3_s1 seg_dis1 vout n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clamp, holds a disabled gate off

* BODY DRIVE
* Each DBB well is coupled from its opposite flying node by 100 fF and reset once a
* cycle to its DC terminal. nA1 and pA3 take the lower of vin and A1 and the higher
* of vout and A3 through their selector pairs.
Xbna1_v pwa1 a2 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, selects the lower of vin and the flying node
Xbna1_f pwa1 vin a1 pwa1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, selects the lower of vin and the flying node
Xbnb1_v pwb1 b2 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, selects the lower of vin and the flying node
Xbnb1_f pwb1 vin b1 pwb1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, selects the lower of vin and the flying node
Xcb_pa1 b1 nwa1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_pa1 nwa1 a1 n1 nwa1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small reset, restores the well once a cycle
Xcb_pb1 a1 nwb1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_pb1 nwb1 b1 n1 nwb1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small reset, restores the well once a cycle
Xcb_na2 b2 pwa2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_na2 pwa2 a3 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small reset, restores the well once a cycle
Xcb_nb2 a2 pwb2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_nb2 pwb2 b3 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small reset, restores the well once a cycle
Xcb_pa2 b2 nwa2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_pa2 nwa2 a2 n2 nwa2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small reset, restores the well once a cycle
Xcb_pb2 a2 nwb2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_pb2 nwb2 b2 n2 nwb2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small reset, restores the well once a cycle
Xcb_na3 b3 pwa3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_na3 pwa3 g4a n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small reset, restores the well once a cycle
Xcb_nb3 a3 pwb3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, couples the well to its opposite flying node
Xbc_nb3 pwb3 g4b n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small reset, restores the well once a cycle
Xbpa3_o nwa3 a3 vout nwa3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, selects the higher of vout and the flying node
Xbpa3_f nwa3 vout a3 nwa3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, selects the higher of vout and the flying node
Xbpb3_o nwb3 b3 vout nwb3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, selects the higher of vout and the flying node
Xbpb3_f nwb3 vout b3 nwb3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, selects the higher of vout and the flying node

* STAGE 3 NMOS GATE BOOST
* No pump node lies 2 Vin above n2, so g4a and g4b are coupled from the phases by
* 0.8 pF and clamped to dnw3.
Xcg4a g4a phi1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF boost, about six times the gates it drives
Xcg4b g4b phi2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF boost, about six times the gates it drives
Cbp_g4a phi1 vss 8.227e-15 $ estimated metal3 bottom-plate load, 0.85% of the unit
Cbp_g4b phi2 vss 8.227e-15 $ estimated metal3 bottom-plate load, 0.85% of the unit
Xlg4a g4a g4b dnw3 dnw3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um cross-coupled clamp to dnw3
Xlg4b g4b g4a dnw3 dnw3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um cross-coupled clamp to dnw3
Xdg4a g4a g4a dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um start-up diode for the boost node
Xdg4b g4b g4b dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um start-up diode for the boost node

* DEEP N-WELL SELECTORS
Xsd1_a1 dnw1 b1 a1 dnw1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd1_b1 dnw1 a1 b1 dnw1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd2_a2 dnw2 b2 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd2_b2 dnw2 a2 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd3_a3 dnw3 b3 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd3_b3 dnw3 a3 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd4_g4a dnw4 g4b g4a dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd4_g4b dnw4 g4a g4b dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd1_vina1 dnw1 a1 vin dnw1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd1_vinb1 dnw1 b1 vin dnw1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd2_n1a2 dnw2 a2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd2_n1b2 dnw2 b2 n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd3_n2a3 dnw3 a3 n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd3_n2b3 dnw3 b3 n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd3_vouta3 dnw3 a3 vout dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd3_voutb3 dnw3 b3 vout dnw3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd4_dnw3g4a dnw4 g4a dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge
Xsd4_dnw3g4b dnw4 g4b dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, carries only well charge

* WELL JUNCTIONS
* Kit junction parameters without the kit's series resistance, which comes out near
* 9 pOhm with areas in um^2 and stops the transient once a well conducts.
Ddpw_pwa1 pwa1 dnw1 dj_pw2dn area=285 pj=233
Ddpw_pwb1 pwb1 dnw1 dj_pw2dn area=285 pj=233
Ddpw_vin vin dnw1 dj_pw2dn area=48.4 pj=43.72
Ddpw_pwa2 pwa2 dnw2 dj_pw2dn area=275 pj=225
Ddpw_pwb2 pwb2 dnw2 dj_pw2dn area=275 pj=225
Ddpw_n1 n1 dnw2 dj_pw2dn area=48.4 pj=43.72
Ddpw_pwa3 pwa3 dnw3 dj_pw2dn area=275 pj=225
Ddpw_pwb3 pwb3 dnw3 dj_pw2dn area=275 pj=225
Ddpw_n2 n2 dnw3 dj_pw2dn area=48.4 pj=43.72
Ddpw_dnw3 dnw3 dnw4 dj_pw2dn area=30 pj=29
Dddnw_dnw1 vss dnw1 dj_ps2dn area=1329 pj=145.8
Dddnw_dnw2 vss dnw2 dj_ps2dn area=1327 pj=145.7
Dddnw_dnw3 vss dnw3 dj_ps2dn area=1357 pj=147.4
Dddnw_dnw4 vss dnw4 dj_ps2dn area=208 pj=57.69
Ddnw_nwa1 vss nwa1 dj_pd2nw area=171 pj=120
Ddnw_nwb1 vss nwb1 dj_pd2nw area=171 pj=120
Ddnw_nwa2 vss nwa2 dj_pd2nw area=171 pj=120
Ddnw_nwb2 vss nwb2 dj_pd2nw area=171 pj=120
Ddnw_nwa3 vss nwa3 dj_pd2nw area=198 pj=138
Ddnw_nwb3 vss nwb3 dj_pd2nw area=198 pj=138

* Well junctions use the kit's parameters without its series resistance. The
* kit's value comes out near 9 pOhm with areas in um^2, which leaves ngspice
* unable to resolve the forward current or to converge once a well conducts.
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
.ends pump_core
