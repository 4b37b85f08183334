.subckt sense_rc in out vss

* RESISTOR
Xr01 in s01 vss sky130_fd_pr__res_high_po w=1 l=6.5 ; ladder unit, so the match holds over corners
Xr02 s01 s02 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr03 s02 s03 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr04 s03 s04 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr05 s04 s05 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr06 s05 s06 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr07 s06 s07 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr08 s07 s08 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr09 s08 s09 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr10 s09 s10 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr11 s10 s11 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr12 s11 s12 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr13 s12 s13 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr14 s13 s14 vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all
Xr15 s14 out vss sky130_fd_pr__res_high_po w=1 l=6.5 $ same unit as the first, 15 ladder units in all

* CAPACITOR
Xcout out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; same as the tap capacitor

* WIRE LOADS
Cwout out vss 10f ; estimated wire load

.ends sense_rc
