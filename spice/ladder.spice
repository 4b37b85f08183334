.subckt ladder vref en sel2 sel1 sel0 tap vdd vss

* STRING
Xr01 top s01 vss sky130_fd_pr__res_high_po w=1 l=6.5 ; 2.49 kOhm unit, 5 mV at 2 uA
Xr02 s01 s02 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr03 s02 s03 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr04 s03 s04 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr05 s04 s05 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr06 s05 s06 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr07 s06 s07 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr08 s07 s08 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr09 s08 s09 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr10 s09 s10 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr11 s10 s11 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr12 s11 s12 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr13 s12 s13 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr14 s13 s14 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr15 s14 s15 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr16 s15 s16 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr17 s16 s17 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr18 s17 t210 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr19 t210 s19 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr20 s19 s20 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr21 s20 s21 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr22 s21 s22 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr23 s22 s23 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr24 s23 s24 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr25 s24 s25 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr26 s25 s26 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr27 s26 s27 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr28 s27 t160 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr29 t160 s29 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr30 s29 s30 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr31 s30 s31 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr32 s31 s32 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr33 s32 s33 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr34 s33 s34 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr35 s34 t125 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr36 t125 s36 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr37 s36 s37 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr38 s37 s38 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr39 s38 s39 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr40 s39 s40 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr41 s40 s41 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr42 s41 s42 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr43 s42 s43 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr44 s43 s44 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr45 s44 s45 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr46 s45 s46 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr47 s46 s47 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr48 s47 s48 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr49 s48 s49 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr50 s49 s50 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr51 s50 s51 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr52 s51 s52 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr53 s52 s53 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr54 s53 s54 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr55 s54 s55 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr56 s55 s56 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr57 s56 s57 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr58 s57 s58 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr59 s58 s59 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01
Xr60 s59 vss vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as Xr01

* HEAD SWITCH
* The switch is at the top so that with en low the string drains to vss. At the foot it let the
* string float to vref, and with vdd dead the gate pfets' junctions then drew 11 nA from vref.
Xhead vref en top vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 as=1.45 ad=1.45 ps=12.9 pd=12.9 ; about 100 Ohm

* SELECT INVERTERS
Xinv0n sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives one transmission gate
Xinv0p sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; hvt for leakage
Xinv1n sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives one transmission gate
Xinv1p sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ hvt for leakage, as Xinv0p
Xinv2n sel2_b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives one transmission gate
Xinv2p sel2_b sel2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ hvt for leakage, as Xinv0p

* TAP MULTIPLEXER
Xtg0n t125 sel0 tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; under 1 kOhm at these levels
Xtg0p t125 sel0_b tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.15, on-resistance small against the 38 kOhm tap
Xtg1n t160 sel1 tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.15, on-resistance small against the 38 kOhm tap
Xtg1p t160 sel1_b tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.15, on-resistance small against the 38 kOhm tap
Xtg2n t210 sel2 tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.15, on-resistance small against the 38 kOhm tap
Xtg2p t210 sel2_b tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.15, on-resistance small against the 38 kOhm tap

* TAP CAPACITOR
Xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, holds the kickback to tens of mV

* WIRE LOADS
Cwtap tap vss 10f ; estimated wire load

.ends ladder
