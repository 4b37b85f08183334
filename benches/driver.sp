kudu-lift phase driver into three bottom plates

.param vin=0.2
.param ct=0.4p

* HARVESTER
voc voc 0 {vin}
rharvest voc pin 5k
charvest pin 0 200p
vsupply pin vin_driver 0

* CLOCK
vclk clk_src 0 pulse(0 {vin} 0 10n 10n 490n 1u)
rclk clk_src clk 10k

* DUT
xdriver clk phi vin_driver 0 phase_driver
cwire phi 0 30f

* BOTTOM PLATES
* Each top plate sits on Ct with 1 GOhm to ground, so it settles at no DC level of its own.
xcap1_1 top1 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap1_2 top1 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap1_3 top1 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap1_4 top1 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cbp1 phi 0 84.4f
ctop1 top1 0 {ct}
rtop1 top1 0 1g
xcap2_1 top2 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap2_2 top2 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap2_3 top2 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap2_4 top2 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cbp2 phi 0 84.4f
ctop2 top2 0 {ct}
rtop2 top2 0 1g
xcap3_1 top3 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap3_2 top3 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap3_3 top3 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcap3_4 top3 phi sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cbp3 phi 0 84.4f
ctop3 top3 0 {ct}
rtop3 top3 0 1g

.tran 1n 30u 0 5n

.control
save time v(pin) v(phi) v(clk) v(clk_src) i(vsupply) i(vclk)
save @m.xdriver.xdn.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdriver.xup.msky130_fd_pr__pfet_01v8_lvt[id]
run

* LEVELS
meas tran phi_low min v(phi) from=20u to=30u
meas tran phi_high max v(phi) from=20u to=30u
let swing = phi_high - phi_low
let v10 = phi_low + 0.1 * swing
let v90 = phi_low + 0.9 * swing
let low_mv = phi_low * 1000
let high_mv = phi_high * 1000
echo "phi_low_mv = $&low_mv"
echo "phi_high_mv = $&high_mv"

* EDGES
* phi rises on the falling clock edge at 20.5 us and falls on the rising one at 21 us
meas tran rise_start when v(phi)=$&v10 rise=1 from=20.4u
meas tran rise_end when v(phi)=$&v90 rise=1 from=20.4u
meas tran fall_start when v(phi)=$&v90 fall=1 from=20.9u
meas tran fall_end when v(phi)=$&v10 fall=1 from=20.9u
let rise_ns = (rise_end - rise_start) * 1e9
let fall_ns = (fall_end - fall_start) * 1e9
echo "phi_rise_ns = $&rise_ns"
echo "phi_fall_ns = $&fall_ns"

* SUPPLY AND CLOCK POWER
meas tran supply_avg avg i(vsupply) from=20u to=30u
meas tran pin_avg avg v(pin) from=20u to=30u
let clock_power = -v(clk_src) * i(vclk)
meas tran clock_avg avg clock_power from=20u to=30u
let supply_na = supply_avg * 1e9
let supply_nw = supply_avg * pin_avg * 1e9
let clock_nw = clock_avg * 1e9
echo "vin_current_na = $&supply_na"
echo "vin_power_nw = $&supply_nw"
echo "clock_power_nw = $&clock_nw"

* CROWBAR
* Through current is the smaller of the two channel currents at each instant. Within
* 100 ns of a clock edge it counts as crowbar, elsewhere as off leakage. Both id vectors
* are positive in normal conduction (the PMOS one flows out of its drain).
let up = @m.xdriver.xup.msky130_fd_pr__pfet_01v8_lvt[id]
let down = @m.xdriver.xdn.msky130_fd_pr__nfet_05v0_nvt[id]
let through = (up lt down) * up + (up ge down) * down
let phase = time * 1e6 - floor(time * 1e6)
let edge = (phase lt 0.1) + (phase ge 0.5) * (phase lt 0.6)
let edge_through = through * edge
meas tran through_avg avg through from=20u to=30u
meas tran edge_avg avg edge_through from=20u to=30u
let crowbar_nw = edge_avg * pin_avg * 1e9
let leakage_nw = (through_avg - edge_avg) * pin_avg * 1e9
let load_nw = (supply_avg - through_avg) * pin_avg * 1e9
echo "crowbar_nw = $&crowbar_nw"
echo "off_leakage_nw = $&leakage_nw"
echo "load_charge_nw = $&load_nw"
.endc
.end
