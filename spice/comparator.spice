.subckt comparator inp inm strobe out vdd vss

* STROBE BUFFERS
* The resets let go one inverter ahead of the tail. Released together, the reset devices'
* threshold spread (about 55 mV at 0.42/0.15) sets when each side starts and adds about 5 mV of offset.
Xrdrn reset strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the four reset gates and the delay stage
Xrdrp reset strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for equal edges
Xdlyn reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, one gate delay before the tail turns on
Xdlyp reset_b reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; hvt, a 0.15 um pfet_01v8 leaks 0.3 nA/um
Xtdrn tail_g reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives only the tail gate
Xtdrp tail_g reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the nfet for equal edges

* TAIL AND INPUT PAIR
Xtail tail tail_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; weak, so the input pair runs near threshold
Xinp p inp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 as=2.32 ad=2.32 ps=20.6 pd=20.6 ; 16 um2, sigma(Vt) 1.5 mV
Xinm q inm tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 as=2.32 ad=2.32 ps=20.6 pd=20.6 $ matched to Xinp

* LATCH
Xlatp x y p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16 ; lvt, so it starts before the input pair leaves saturation
Xlatq y x q vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 as=0.58 ad=1.16 ps=4.58 pd=9.16 $ matched to Xlatp
Xlatnx x y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1/0.5, enters late so its mismatch counts little
Xlatny y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to Xlatnx

* RESET
Xrstp p reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum, least injected charge
Xrstq q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to Xrstp
Xrstx x reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to Xrstp
Xrsty y reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to Xrstp

* OUTPUT INVERTERS
Xinvxn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; threshold 0.9 V, above the common rise of x and y
Xinvxp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ 1.5 um sets the 0.91 V threshold
Xinvyn yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to Xinvxn
Xinvyp yb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ matched to Xinvxp

* SR LATCH
Xsetp out yb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; hvt for leakage
Xsetpb out outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups
Xsetn out yb setm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups
Xsetnb setm outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups
Xrstlp outb xb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups
Xrstlpb outb out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups
Xrstln outb xb rstm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups
Xrstlnb rstm out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NAND latch, 0.84 um to match its hvt pull-ups

* WIRE AND WELL LOADS
Cwtail tail vss 5f ; estimated wire load
Cwp p vss 5f ; estimated wire and n-well load
Cwq q vss 5f ; estimated wire and n-well load
Cwx x vss 2f ; estimated wire load
Cwy y vss 2f ; estimated wire load

.ends comparator
