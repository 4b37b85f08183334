kudu-lift phase driver into three bottom plates

.param vin=0.2
.param ct=0.4p
.param str=1
* The rail is named through live, so that {vdd} stands in the deck as written and --at vdd reaches it.
.param live={vdd}
.param rail={str == 3 ? 0 : live}

* HARVESTER
voc voc 0 {vin}
rharvest voc pin 5k
charvest pin 0 200p
vsupply pin vin_driver 0

* CLOCKS
* clk is the opposite phase that the inverter takes, clk_same the follower's phase.
vclk clk_src 0 pulse(0 {vin} 0 10n 10n 490n 1u)
rclk clk_src clk 10k
vclk_same clk_same_src 0 pulse(0 {vin} 500n 10n 10n 490n 1u)
rclk_same clk_same_src clk_same 10k

* RAIL AND STRENGTH LINES
* str 0, 1 and 2 are slow, typical and fast on a live rail, and str 3 is the dead rail.
vrail vdd_driver 0 {rail}
vslow slow_src 0 {str == 0 ? rail : 0}
vslow_n slow_n_src 0 {str == 0 ? 0 : rail}
vtyp typ_src 0 {str == 1 ? rail : 0}
vfast fast_src 0 {str == 2 ? rail : 0}
vfast_n fast_n_src 0 {str == 2 ? 0 : rail}
rslow slow_src str_slow 1k
rslow_n slow_n_src str_slow_n 1k
rtyp typ_src str_typ 1k
rfast fast_src str_fast 1k
rfast_n fast_n_src str_fast_n 1k
cw_slow str_slow 0 15f
cw_slow_n str_slow_n 0 15f
cw_typ str_typ 0 15f
cw_fast str_fast 0 15f
cw_fast_n str_fast_n 0 15f

* DUT
xdriver clk phi vin_driver clk_same str_slow str_slow_n str_typ str_fast str_fast_n vdd_driver 0 phase_driver
cwire phi 0 30f

* PUMP DRAW
* rdraw from phi to half the pin stands in for the stage current of a pump that has not
* separated its stages (166k draws about 0.5 uA each way). It is open by default.
.param rdraw=1t
rdraw phi half_pin {rdraw}
vhalf_pin half_pin 0 {vin / 2}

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
save time v(pin) v(phi) v(clk) v(clk_same) v(clk_src) v(clk_same_src) v(vin_driver) v(vdd_driver)
save i(vsupply) i(vclk) i(vclk_same) i(vrail)
save v(xdriver.up_gate) v(xdriver.down_gate) v(xdriver.boost_clk) v(xdriver.boost_same) v(xdriver.neg_clk) v(xdriver.neg_same)
save @m.xdriver.xup.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdriver.xdown.msky130_fd_pr__nfet_05v0_nvt[id]
run

* LEVELS
meas tran phi_low min v(phi) from=20u to=30u
meas tran phi_high max v(phi) from=20u to=30u
meas tran pin_avg avg v(pin) from=20u to=30u
let swing = phi_high - phi_low
let v10 = phi_low + 0.1 * swing
let v90 = phi_low + 0.9 * swing
let low_mv = phi_low * 1000
let high_mv = phi_high * 1000
let high_pct = 100 * phi_high / pin_avg
echo "phi_low_mv = $&low_mv"
echo "phi_high_mv = $&high_mv"
echo "phi_high_pct = $&high_pct"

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

* SUPPLY, CLOCK AND RAIL POWER
meas tran supply_avg avg i(vsupply) from=20u to=30u
let clock_power = -v(clk_src) * i(vclk) - v(clk_same_src) * i(vclk_same)
let same_power = -v(clk_same_src) * i(vclk_same)
meas tran clock_avg avg clock_power from=20u to=30u
meas tran same_avg avg same_power from=20u to=30u
let rail_power = -v(vdd_driver) * i(vrail)
meas tran rail_avg avg rail_power from=20u to=30u
let supply_na = supply_avg * 1e9
let supply_nw = supply_avg * pin_avg * 1e9
let clock_nw = clock_avg * 1e9
let same_nw = same_avg * 1e9
let rail_nw = rail_avg * 1e9
echo "vin_current_na = $&supply_na"
echo "vin_power_nw = $&supply_nw"
echo "clock_power_nw = $&clock_nw"
echo "clk_same_power_nw = $&same_nw"
echo "rail_power_nw = $&rail_nw"

* LOSS SPLIT
* Through current is the smaller of the two output currents at each instant. Within 100 ns of a
* clock edge it counts as crowbar, elsewhere as off leakage. The pin current that does not pass
* the pull-up charges the boosted gate nodes.
let up = @m.xdriver.xup.msky130_fd_pr__nfet_05v0_nvt[id]
let down = @m.xdriver.xdown.msky130_fd_pr__nfet_05v0_nvt[id]
let up = (up gt 0) * up
let down = (down gt 0) * down
let through = (up lt down) * up + (up ge down) * down
let phase = time * 1e6 - floor(time * 1e6)
let edge = (phase lt 0.1) + (phase ge 0.5) * (phase lt 0.6)
let edge_through = through * edge
meas tran through_avg avg through from=20u to=30u
meas tran edge_avg avg edge_through from=20u to=30u
meas tran up_avg avg up from=20u to=30u
let crowbar_nw = edge_avg * pin_avg * 1e9
let leakage_nw = (through_avg - edge_avg) * pin_avg * 1e9
let gate_drive_nw = (supply_avg - up_avg) * pin_avg * 1e9
let load_nw = (up_avg - through_avg) * pin_avg * 1e9
let own_nw = crowbar_nw + leakage_nw + gate_drive_nw
let driver_loss_nw = clock_nw + own_nw
echo "crowbar_nw = $&crowbar_nw"
echo "off_leakage_nw = $&leakage_nw"
echo "gate_drive_nw = $&gate_drive_nw"
echo "load_charge_nw = $&load_nw"
echo "own_loss_nw = $&own_nw"
echo "driver_loss_nw = $&driver_loss_nw"

* GATE LEVELS
meas tran up_gate_min min v(xdriver.up_gate) from=20u to=30u
meas tran up_gate_max max v(xdriver.up_gate) from=20u to=30u
meas tran down_gate_min min v(xdriver.down_gate) from=20u to=30u
meas tran down_gate_max max v(xdriver.down_gate) from=20u to=30u
meas tran boost_min min v(xdriver.boost_same) from=20u to=30u
meas tran boost_max max v(xdriver.boost_same) from=20u to=30u
meas tran neg_min min v(xdriver.neg_same) from=20u to=30u
meas tran neg_max max v(xdriver.neg_same) from=20u to=30u
let up_gate_low_mv = up_gate_min * 1000
let up_gate_high_mv = up_gate_max * 1000
let down_gate_low_mv = down_gate_min * 1000
let down_gate_high_mv = down_gate_max * 1000
let boost_low_mv = boost_min * 1000
let boost_high_mv = boost_max * 1000
let neg_low_mv = neg_min * 1000
let neg_high_mv = neg_max * 1000
echo "up_gate_low_mv = $&up_gate_low_mv"
echo "up_gate_high_mv = $&up_gate_high_mv"
echo "down_gate_low_mv = $&down_gate_low_mv"
echo "down_gate_high_mv = $&down_gate_high_mv"
echo "boost_low_mv = $&boost_low_mv"
echo "boost_high_mv = $&boost_high_mv"
echo "neg_low_mv = $&neg_low_mv"
echo "neg_high_mv = $&neg_high_mv"

* FORWARD BIAS
* Every MOSFET source and drain against its body, and every well junction. The p-wells sit
* on vss, phi and the two negative nodes over a deep n-well on vin, and the PMOS n-wells on
* the boosted nodes. The first microsecond is left out, because the bench starts from an
* operating point with the coupling caps uncharged. The core bench covers the wake.
let vin = v(vin_driver)
let up_gate = v(xdriver.up_gate)
let down_gate = v(xdriver.down_gate)
let boost_clk = v(xdriver.boost_clk)
let boost_same = v(xdriver.boost_same)
let neg_clk = v(xdriver.neg_clk)
let neg_same = v(xdriver.neg_same)
let fwd = v(phi) - vin
let fwd = (fwd gt -v(phi)) * fwd + (fwd le -v(phi)) * (-v(phi))
let fwd = (fwd gt -vin) * fwd + (fwd le -vin) * (-vin)
let fwd = (fwd gt -boost_clk) * fwd + (fwd le -boost_clk) * (-boost_clk)
let fwd = (fwd gt -boost_same) * fwd + (fwd le -boost_same) * (-boost_same)
let fwd = (fwd gt (down_gate - boost_clk)) * fwd + (fwd le (down_gate - boost_clk)) * (down_gate - boost_clk)
let fwd = (fwd gt (up_gate - boost_same)) * fwd + (fwd le (up_gate - boost_same)) * (up_gate - boost_same)
let fwd = (fwd gt (neg_clk - down_gate)) * fwd + (fwd le (neg_clk - down_gate)) * (neg_clk - down_gate)
let fwd = (fwd gt (neg_same - up_gate)) * fwd + (fwd le (neg_same - up_gate)) * (neg_same - up_gate)
let fwd = (fwd gt neg_clk) * fwd + (fwd le neg_clk) * neg_clk
let fwd = (fwd gt neg_same) * fwd + (fwd le neg_same) * neg_same
let fwd = (fwd gt (neg_clk - vin)) * fwd + (fwd le (neg_clk - vin)) * (neg_clk - vin)
let fwd = (fwd gt (neg_same - vin)) * fwd + (fwd le (neg_same - vin)) * (neg_same - vin)
meas tran fwd_max max fwd from=1u to=30u
let fwd_ratio = fwd_max / pin_avg
echo "fwd_ratio = $&fwd_ratio"

* WAVEFORMS
wrdata driver_waves.txt v(phi) v(clk) v(xdriver.up_gate) v(xdriver.down_gate) v(xdriver.boost_clk) v(xdriver.boost_same) v(xdriver.neg_clk) v(xdriver.neg_same)
.endc
.end
