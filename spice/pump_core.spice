.subckt pump_core vin vout phi1 phi2 seg_dis0 seg_dis1 str_typ str_fast str_fast_n pwa1 dnw1 pwb1 pws1 pwa2 dnw2 pwb2 n1 pws2 pwa3 dnw3 pwb3 n2 pws3 dnw4 nwp1 mxp1 nwp2 mxp2 nwp3 mxp3 vfast vss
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

* STAGE 1 CHARGING SWITCHES
Xna1_u a1 b2 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ GBB unit, carries the load at tt and ff_hot
Xna1_s0 a1 gna1_s0 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one-unit segment
Xna1_s1 a1 gna1_s1 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two-unit segment
Xnva1 a1 b1 vin pwa1 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on native for a dead rail, 56 nA at ss_cold and 9 nA off at ff_hot
Xnva1_slow a1 b1 nsa1 pwa1 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native segment for slow and typical, 2.4 uA at ss_cold
Xnea1_slow nsa1 str_fast_n vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable off at fast, where the native leaks 112 nA/um
Xpea1_nat nsa1 str_fast vin dnw1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the native on with a dead rail, when every line is at 0 V
Xnb1_u b1 a2 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ GBB unit, carries the load at tt and ff_hot
Xnb1_s0 b1 gnb1_s0 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one-unit segment
Xnb1_s1 b1 gnb1_s1 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two-unit segment
Xnvb1 b1 a1 vin pwb1 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on native for a dead rail, 56 nA at ss_cold and 9 nA off at ff_hot
Xnvb1_slow b1 a1 nsb1 pwb1 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native segment for slow and typical, 2.4 uA at ss_cold
Xneb1_slow nsb1 str_fast_n vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable off at fast, where the native leaks 112 nA/um
Xpeb1_nat nsb1 str_fast vin dnw1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the native on with a dead rail, when every line is at 0 V

* STAGE 1 SEGMENT STEERING
Xsp_na1_s0 gna1_s0 seg_dis0 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_na1_s0 gna1_s0 seg_dis0 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_na1_s1 gna1_s1 seg_dis1 b2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_na1_s1 gna1_s1 seg_dis1 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_nb1_s0 gnb1_s0 seg_dis0 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_nb1_s0 gnb1_s0 seg_dis0 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_nb1_s1 gnb1_s1 seg_dis1 a2 dnw2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_nb1_s1 gnb1_s1 seg_dis1 vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source

* STAGE 1 DELIVERING SWITCHES
Xpa1_u a1 b1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gate on the opposite node
Xpa1_s0 a1 b1 h1_s0 nwp1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpa1_s1 a1 b1 h1_s1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit segment
Xpea1_slow a1 str_typ pga1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ enable at slow, at fast and with a dead rail, source at the high flying node
Xpa1_slow pga1 phi2 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ GBB, 2 Vin of drive passes 49 nA/um at ss_cold and 327 at ff_hot with the well at vdd
Xpb1_u b1 a1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gate on the opposite node
Xpb1_s0 b1 a1 h1_s0 nwp1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpb1_s1 b1 a1 h1_s1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit segment
Xpeb1_slow b1 str_typ pgb1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ enable at slow, at fast and with a dead rail, source at the high flying node
Xpb1_slow pgb1 phi1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ GBB, 2 Vin of drive passes 49 nA/um at ss_cold and 327 at ff_hot with the well at vdd
Xpe1_s0 h1_s0 seg_dis0 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ static segment enable, shared by a and b
Xpe1_s1 h1_s1 seg_dis1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ static segment enable, shared by a and b
Xpf1_s0 h1_s0 str_fast_n n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ every segment at fast, where the well bias leaves 7.8 nA/um
Xpf1_s1 h1_s1 str_fast_n n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ every segment at fast

* STAGE 2 CHARGING SWITCHES
Xna2_u a2 b3 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ GBB unit, carries the load at tt and ff_hot
Xna2_s0 a2 gna2_s0 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one-unit segment
Xna2_s1 a2 gna2_s1 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two-unit segment
Xnva2 a2 b2 n1 pwa2 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on native for a dead rail, 56 nA at ss_cold and 9 nA off at ff_hot
Xnva2_slow a2 b2 nsa2 pwa2 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native segment for slow and typical, 2.4 uA at ss_cold
Xnea2_slow nsa2 str_fast_n n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable off at fast, where the native leaks 112 nA/um
Xpea2_nat nsa2 str_fast n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the native on with a dead rail, when every line is at 0 V
Xnb2_u b2 a3 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ GBB unit, carries the load at tt and ff_hot
Xnb2_s0 b2 gnb2_s0 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one-unit segment
Xnb2_s1 b2 gnb2_s1 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two-unit segment
Xnvb2 b2 a2 n1 pwb2 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on native for a dead rail, 56 nA at ss_cold and 9 nA off at ff_hot
Xnvb2_slow b2 a2 nsb2 pwb2 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native segment for slow and typical, 2.4 uA at ss_cold
Xneb2_slow nsb2 str_fast_n n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable off at fast, where the native leaks 112 nA/um
Xpeb2_nat nsb2 str_fast n1 dnw2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the native on with a dead rail, when every line is at 0 V

* STAGE 2 SEGMENT STEERING
Xsp_na2_s0 gna2_s0 seg_dis0 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_na2_s0 gna2_s0 seg_dis0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_na2_s1 gna2_s1 seg_dis1 b3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_na2_s1 gna2_s1 seg_dis1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_nb2_s0 gnb2_s0 seg_dis0 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_nb2_s0 gnb2_s0 seg_dis0 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_nb2_s1 gnb2_s1 seg_dis1 a3 dnw3 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_nb2_s1 gnb2_s1 seg_dis1 n1 n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source

* STAGE 2 DELIVERING SWITCHES
Xpa2_u a2 b2 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gate on the opposite node
Xpa2_s0 a2 b2 h2_s0 nwp2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpa2_s1 a2 b2 h2_s1 nwp2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit segment
Xpea2_slow a2 str_typ pga2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ enable at slow, at fast and with a dead rail, source at the high flying node
Xpa2_slow pga2 b1 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ GBB, 2 Vin of drive passes 49 nA/um at ss_cold and 327 at ff_hot with the well at vdd
Xpb2_u b2 a2 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gate on the opposite node
Xpb2_s0 b2 a2 h2_s0 nwp2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpb2_s1 b2 a2 h2_s1 nwp2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit segment
Xpeb2_slow b2 str_typ pgb2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ enable at slow, at fast and with a dead rail, source at the high flying node
Xpb2_slow pgb2 a1 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ GBB, 2 Vin of drive passes 49 nA/um at ss_cold and 327 at ff_hot with the well at vdd
Xpe2_s0 h2_s0 seg_dis0 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ static segment enable, shared by a and b
Xpe2_s1 h2_s1 seg_dis1 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ static segment enable, shared by a and b
Xpf2_s0 h2_s0 str_fast_n n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ every segment at fast, where the well bias leaves 7.8 nA/um
Xpf2_s1 h2_s1 str_fast_n n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ every segment at fast

* STAGE 3 CHARGING SWITCHES
Xna3_u a3 g4b n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ GBB unit, carries the load at tt and ff_hot
Xna3_s0 a3 gna3_s0 n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one-unit segment
Xna3_s1 a3 gna3_s1 n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two-unit segment
Xnva3 a3 b3 n2 pwa3 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on native for a dead rail, 56 nA at ss_cold and 9 nA off at ff_hot
Xnva3_slow a3 b3 nsa3 pwa3 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native segment for slow and typical, 2.4 uA at ss_cold
Xnea3_slow nsa3 str_fast_n n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable off at fast, where the native leaks 112 nA/um
Xpea3_nat nsa3 str_fast n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the native on with a dead rail, when every line is at 0 V
Xnb3_u b3 g4a n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ GBB unit, carries the load at tt and ff_hot
Xnb3_s0 b3 gnb3_s0 n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one-unit segment
Xnb3_s1 b3 gnb3_s1 n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two-unit segment
Xnvb3 b3 a3 n2 pwb3 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on native for a dead rail, 56 nA at ss_cold and 9 nA off at ff_hot
Xnvb3_slow b3 a3 nsb3 pwb3 sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native segment for slow and typical, 2.4 uA at ss_cold
Xneb3_slow nsb3 str_fast_n n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable off at fast, where the native leaks 112 nA/um
Xpeb3_nat nsb3 str_fast n2 dnw3 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the native on with a dead rail, when every line is at 0 V

* STAGE 3 SEGMENT STEERING
Xsp_na3_s0 gna3_s0 seg_dis0 g4b dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_na3_s0 gna3_s0 seg_dis0 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_na3_s1 gna3_s1 seg_dis1 g4b dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_na3_s1 gna3_s1 seg_dis1 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_nb3_s0 gnb3_s0 seg_dis0 g4a dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_nb3_s0 gnb3_s0 seg_dis0 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source
Xsp_nb3_s1 gnb3_s1 seg_dis1 g4a dnw4 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass from the GBB node, at least 2 Vin of drive
Xsn_nb3_s1 gnb3_s1 seg_dis1 n2 n2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, body on its own source

* STAGE 3 DELIVERING SWITCHES
Xpa3_u a3 b3 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gate on the opposite node
Xpa3_s0 a3 b3 h3_s0 nwp3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpa3_s1 a3 b3 h3_s1 nwp3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit segment
Xpea3_slow a3 str_typ pga3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ enable at slow, at fast and with a dead rail, source at the high flying node
Xpa3_slow pga3 b2 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ GBB, 2 Vin of drive passes 49 nA/um at ss_cold and 327 at ff_hot with the well at vdd
Xpb3_u b3 a3 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit, gate on the opposite node
Xpb3_s0 b3 a3 h3_s0 nwp3 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one-unit segment
Xpb3_s1 b3 a3 h3_s1 nwp3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit segment
Xpeb3_slow b3 str_typ pgb3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ enable at slow, at fast and with a dead rail, source at the high flying node
Xpb3_slow pgb3 a2 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ GBB, 2 Vin of drive passes 49 nA/um at ss_cold and 327 at ff_hot with the well at vdd
Xpe3_s0 h3_s0 seg_dis0 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ static segment enable, shared by a and b
Xpe3_s1 h3_s1 seg_dis1 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ static segment enable, shared by a and b
Xpf3_s0 h3_s0 str_fast_n vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ every segment at fast, where the well bias leaves 7.8 nA/um
Xpf3_s1 h3_s1 str_fast_n vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ every segment at fast

* START PATH
* Natives carry vin up the DC nodes before the pump delivers. The second and third
* are gated one node lower, so they sit at Vgs = -Vin once the pump runs.
Xst1 vin vin n1 pws1 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, 9 nA back from n1 at ff_hot
Xst2 n1 vin n2 pws2 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel
Xst3 n2 n1 vout pws3 sky130_fd_pr__nfet_05v0_nvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel
Xss1_x pws1 n1 vin pws1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ selects the lower terminal, wide enough to follow a falling pin
Xss1_y pws1 vin n1 pws1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ selects the lower terminal
Xss2_x pws2 n2 n1 pws2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ selects the lower terminal
Xss2_y pws2 n1 n2 pws2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ selects the lower terminal
Xss3_x pws3 vout n2 pws3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ selects the lower terminal
Xss3_y pws3 n2 vout pws3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ selects the lower terminal

* P-WELL DRIVE
* Stage 1 wells take the lower of vin and their node. Stage 2 and 3 wells are coupled
* from the opposite node and reset once a cycle to the DC terminal.
Xbna1_v pwa1 a2 vin pwa1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ selects the lower of vin and a1
Xbna1_f pwa1 vin a1 pwa1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ selects the lower of vin and a1
Xbnb1_v pwb1 b2 vin pwb1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ selects the lower of vin and b1
Xbnb1_f pwb1 vin b1 pwb1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ selects the lower of vin and b1
Xcb_na2 b2 pwa2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF coupling
Xbc_na2 pwa2 a3 n1 pwa2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset to the DC terminal
Xcb_nb2 a2 pwb2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF coupling
Xbc_nb2 pwb2 b3 n1 pwb2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset to the DC terminal
Xcb_na3 b3 pwa3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF coupling
Xbc_na3 pwa3 g4a n2 pwa3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset to the DC terminal
Xcb_nb3 a3 pwb3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF coupling
Xbc_nb3 pwb3 g4b n2 pwb3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset to the DC terminal

* STAGE 3 NMOS GATE BOOST
* No pump node lies 2 Vin above n2, so g4a and g4b are coupled from the phases and
* clamped to dnw3. The clamps sit in the p-well of n2, which lies below both boost nodes at
* every Vin, because a selector of the lower boost node has only the boost swing of gate drive
* and left its well 0.13 V above that node.
Xcg4a g4a phi1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF boost
Xcg4b g4b phi2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF boost
Xlg4a g4a g4b dnw3 n2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled clamp to dnw3, body on n2 below both boost nodes
Xlg4b g4b g4a dnw3 n2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled clamp to dnw3, body on n2 below both boost nodes
Xdg4a g4a g4a dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ start diode for the boost node
Xdg4b g4b g4b dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ start diode for the boost node

* DEEP N-WELL SELECTORS
Xsdnw1_a1 dnw1 b1 a1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw1_b1 dnw1 a1 b1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw1_vina1 dnw1 a1 vin nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw1_vinb1 dnw1 b1 vin nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw1_n1a1 dnw1 a1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw1_n1b1 dnw1 b1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw2_a2 dnw2 b2 a2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw2_b2 dnw2 a2 b2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw2_n1a2 dnw2 a2 n1 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw2_n1b2 dnw2 b2 n1 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw2_n2a2 dnw2 a2 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw2_n2b2 dnw2 b2 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw3_a3 dnw3 b3 a3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw3_b3 dnw3 a3 b3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw3_n2a3 dnw3 a3 n2 nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw3_n2b3 dnw3 b3 n2 nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw3_vouta3 dnw3 a3 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw3_voutb3 dnw3 b3 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw4_g4a dnw4 g4b g4a dnw4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw4_g4b dnw4 g4a g4b dnw4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw4_dnw3g4a dnw4 g4a dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsdnw4_dnw3g4b dnw4 g4b dnw3 dnw4 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp1_a1 mxp1 b1 a1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp1_b1 mxp1 a1 b1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp1_n1a1 mxp1 a1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp1_n1b1 mxp1 b1 n1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp2_a2 mxp2 b2 a2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp2_b2 mxp2 a2 b2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp2_n2a2 mxp2 a2 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp2_n2b2 mxp2 b2 n2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp3_a3 mxp3 b3 a3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp3_b3 mxp3 a3 b3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp3_vouta3 mxp3 a3 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast
Xsmxp3_voutb3 mxp3 b3 vout nwp3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body on the delivering well, so vdd cuts its leak at fast

* DELIVERING N-WELLS
* Each stage's PMOS n-well is the higher of mxp, the maximum of its delivering
* nodes, and vfast. mxp has a selector of its own, apart from the deep n-well that
* the stage 3 boost clamps load every cycle. vfast follows the controller's str_fast
* line through the 1 MOhm ramp below: vdd at fast, which cuts the ff_hot off
* current 490 times, and vss otherwise. On the rise to the fast setting Xwx*_f, gated
* from mxp, conducts only once vfast is a threshold above mxp, and until then its vfast
* diffusion stands up to that far forward of the well (2.0 to 3.6 Vin, row body_bias).
Xwx1_d nwp1 str_fast wm1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the well to mxp except at fast
Xwx1_e wm1 str_fast mxp1 nwp1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked to cut the vdd leak at fast
Xwx1_f nwp1 mxp1 vfast nwp1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vfast at fast
Xwx2_d nwp2 str_fast wm2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the well to mxp except at fast
Xwx2_e wm2 str_fast mxp2 nwp2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked to cut the vdd leak at fast
Xwx2_f nwp2 mxp2 vfast nwp2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vfast at fast
Xwx3_d nwp3 str_fast wm3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the well to mxp except at fast
Xwx3_e wm3 str_fast mxp3 nwp3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked to cut the vdd leak at fast
Xwx3_f nwp3 mxp3 vfast nwp3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vfast at fast

* FAST-WELL RAMP
* vfast follows str_fast through about 1 MOhm, so that the three delivering n-wells
* (about 1 pF with the selectors) rise over about 1 us when the controller switches to
* the fast setting. With the line wired straight to vfast, the source junctions of
* Xwx*_f charged the wells within nanoseconds and the ss_cold run stopped at release;
* with 410 kOhm it still stopped there once. The resistor is the linear res_high_po:
* the res_xhigh_po model overflowed in its voltage coefficient during the operating point
* at ff_hot with a dead rail.
Xrfast1 str_fast rfast1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm unit, 20 in series
Xrfast2 rfast1 rfast2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast3 rfast2 rfast3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast4 rfast3 rfast4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast5 rfast4 rfast5 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast6 rfast5 rfast6 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast7 rfast6 rfast7 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast8 rfast7 rfast8 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast9 rfast8 rfast9 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast10 rfast9 rfast10 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast11 rfast10 rfast11 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast12 rfast11 rfast12 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast13 rfast12 rfast13 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast14 rfast13 rfast14 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast15 rfast14 rfast15 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast16 rfast15 rfast16 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast17 rfast16 rfast17 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast18 rfast17 rfast18 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast19 rfast18 rfast19 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1
Xrfast20 rfast19 vfast vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xrfast1

* WELL JUNCTIONS

* Well junctions use the kit's parameters without its series resistance. The
* kit's value comes out near 9 pOhm with areas in um^2, which leaves ngspice
* unable to resolve the forward current or to converge once a well conducts.
.ends pump_core
