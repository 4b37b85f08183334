.subckt phase_driver clk phi vin vss

* OUTPUT INVERTER
* The input is the opposite clock phase, so one inverter gives phi with no weak
* first stage in between.
Xup phi clk vin vin sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=120 ad=87 as=90 pd=720 ps=730 $ 600 um, from a sweep of 150 to 1200 um at tt on the cold start
Xdn phi clk vss vss sky130_fd_pr__nfet_05v0_nvt w=16 l=0.9 nf=4 ad=2.3 as=3.5 pd=21 ps=27 $ native, the LVT NMOS is 10000 times weaker at Vgs = Vin

* ESTIMATED WIRE LOADS
Cw_clk clk vss 20f
Cw_phi phi vss 20f
.ends
