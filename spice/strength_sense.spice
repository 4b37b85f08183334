.subckt strength_sense vin en charge clear rep_on rep_off half vss

* REPLICAS
* Both copy the driver PMOS with source and n-well on the pin. Each drain floats up to the pin
* between calibrations, so neither draws current while its charge switch is open.
Xon don vss vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ driver device and width, Vsg = Vin
Xoff doff vin vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ same device at Vsg = 0

* CHARGE SWITCHES
Xchon don charge rep_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, vdd gate drive on a node below 0.25 V, least injected charge
Xchoff doff charge rep_off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to Xchon

* CLEAR SWITCHES
Xclon rep_on clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, empties 1 pF in well under a clock
Xcloff rep_off clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to Xclon

* REPLICA CAPACITORS
Xcon rep_on vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, one clock at 10 nA/um on 10 um gives 100 mV
Xcoff rep_off vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched to Xcon

* DIVIDER
* The switch is at the top so that with en low the string drains half to vss.
Xhead vin en top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kOhm at vdd gate drive, under 0.5% of the string
Xr01 top s01 vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 51 kOhm unit, 1 MOhm in all draws 0.2 uA at 200 mV
Xr02 s01 s02 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr03 s02 s03 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr04 s03 s04 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr05 s04 s05 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr06 s05 s06 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr07 s06 s07 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr08 s07 s08 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr09 s08 s09 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr10 s09 half vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr11 half s11 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr12 s11 s12 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr13 s12 s13 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr14 s13 s14 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr15 s14 s15 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr16 s15 s16 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr17 s16 s17 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr18 s17 s18 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr19 s18 s19 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01
Xr20 s19 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same unit as Xr01

* THRESHOLD CAPACITORS
* half feeds both comparators, so it carries twice the replica capacitance and
* sees the same kickback step as each replica node at the common strobe.
Xch1 half vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched to Xcon
Xch2 half vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched to Xcon

* WIRE LOADS
Cwon rep_on vss 5f ; estimated wire load
Cwoff rep_off vss 5f ; estimated wire load
Cwhalf half vss 10f ; estimated wire load, two comparator inputs
Cwdon don vss 2f ; estimated wire load
Cwdoff doff vss 2f ; estimated wire load

.ends strength_sense
