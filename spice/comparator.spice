.subckt comparator inp inm strobe out vdd vss

* STROBE BUFFERS
* The resets let go one inverter ahead of the tail. Released together, the reset devices'
* threshold spread (about 55 mV at 0.42/0.15) sets when each side starts and adds about 5 mV of offset.
Xrdrn reset strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xrdrp reset strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdlyn reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xdlyp reset_b reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; hvt, a 0.15 um pfet_01v8 leaks 0.3 nA/um
Xtdrn tail_g reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xtdrp tail_g reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* TAIL AND INPUT PAIR
Xtail tail tail_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; weak, so the input pair runs near threshold
Xinp p inp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 as=2.32 ad=2.32 ps=20.6 pd=20.6 ; 16 um2, sigma(Vt) 1.5 mV
Xinm q inm tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 as=2.32 ad=2.32 ps=20.6 pd=20.6

* LATCH
Xlatp x y p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16 ; lvt, so it starts before the input pair leaves saturation
Xlatq y x q vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16
Xlatnx x y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlatny y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RESET
Xrstp p reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, least injected charge
Xrstq q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xrstx x reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xrsty y reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* OUTPUT INVERTERS
Xinvxn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; threshold 0.9 V, above the common rise of x and y
Xinvxp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
Xinvyn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinvyp yb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* SR LATCH
Xsetp out yb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; hvt for leakage
Xsetpb out outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xsetn out yb setm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xsetnb setm outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrstlp outb xb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrstlpb outb out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrstln outb xb rstm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrstlnb rstm out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* WIRE AND WELL LOADS
Cwtail tail vss 5f ; estimated wire load
Cwp p vss 5f ; estimated wire and n-well load
Cwq q vss 5f ; estimated wire and n-well load
Cwx x vss 2f ; estimated wire load
Cwy y vss 2f ; estimated wire load

.ends comparator
