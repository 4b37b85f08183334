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
save time v(pin) v(phi) v(clk) v(clk_src) v(clk_same_src) v(vin_driver) v(vdd_driver)
save i(vsupply) i(vclk) i(vclk_same) i(vrail)
save v(xdriver.nwell) v(xdriver.follow_drain) v(xdriver.typ_source) v(xdriver.slow_source)
save v(xdriver.up_source) v(xdriver.slow_up_source) v(xdriver.slow_gate) v(xdriver.slow_clamp) v(xdriver.slow_drive) v(xdriver.follow_gate) v(xdriver.down_gate) v(xdriver.down_clamp) v(xdriver.fast_down_source) v(xdriver.dead_gate) v(xdriver.dead_pump) v(xdriver.dead_well)
save @m.xdriver.xup.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdriver.xup_slow.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdriver.xfollow.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdriver.xdn_unit.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdriver.xdn_typ.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdriver.xdn_slow.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdriver.xdn_fast.msky130_fd_pr__nfet_05v0_nvt[id]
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

* SUPPLY, CLOCK AND RAIL POWER
meas tran supply_avg avg i(vsupply) from=20u to=30u
meas tran pin_avg avg v(pin) from=20u to=30u
let clock_power = -v(clk_src) * i(vclk) - v(clk_same_src) * i(vclk_same)
let same_power = -v(clk_same_src) * i(vclk_same)
meas tran clock_avg avg clock_power from=20u to=30u
meas tran same_avg avg same_power from=20u to=30u
let rail_power = -v(vdd_driver) * i(vrail)
meas tran rail_avg avg rail_power from=20u to=30u
let supply_na = supply_avg * 1e9
let supply_nw = supply_avg * pin_avg * 1e9
let clock_nw = clock_avg * 1e9
let rail_nw = rail_avg * 1e9
echo "vin_current_na = $&supply_na"
echo "vin_power_nw = $&supply_nw"
let same_nw = same_avg * 1e9
echo "clock_power_nw = $&clock_nw"
echo "clk_same_power_nw = $&same_nw"
echo "rail_power_nw = $&rail_nw"

* CROWBAR
* Through current is the smaller of the pull-up and pull-down totals at each instant. Within
* 100 ns of a clock edge it counts as crowbar, elsewhere as off leakage. Every id vector is
* positive in normal conduction (the PMOS one flows out of its drain).
let up = @m.xdriver.xup.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdriver.xup_slow.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdriver.xfollow.msky130_fd_pr__nfet_05v0_nvt[id]
let down = @m.xdriver.xdn_unit.msky130_fd_pr__nfet_05v0_nvt[id] + @m.xdriver.xdn_typ.msky130_fd_pr__nfet_05v0_nvt[id] + @m.xdriver.xdn_slow.msky130_fd_pr__nfet_05v0_nvt[id] + @m.xdriver.xdn_fast.msky130_fd_pr__nfet_05v0_nvt[id]
let through = (up lt down) * up + (up ge down) * down
let phase = time * 1e6 - floor(time * 1e6)
let edge = (phase lt 0.1) + (phase ge 0.5) * (phase lt 0.6)
let edge_through = through * edge
meas tran through_avg avg through from=20u to=30u
meas tran edge_avg avg edge_through from=20u to=30u
let crowbar_nw = edge_avg * pin_avg * 1e9
let leakage_nw = (through_avg - edge_avg) * pin_avg * 1e9
let load_nw = (supply_avg - through_avg) * pin_avg * 1e9
let driver_loss_nw = clock_nw + crowbar_nw + leakage_nw
echo "crowbar_nw = $&crowbar_nw"
echo "off_leakage_nw = $&leakage_nw"
echo "load_charge_nw = $&load_nw"
echo "driver_loss_nw = $&driver_loss_nw"

* FORWARD BIAS
* PMOS source, drain and n-well junctions, the vdd switch drain, every n+ node in the vss
* p-well, and the n+ nodes in the p-wells of the two clamped gates. The deep n-well sits on vin,
* so its junctions never conduct.
let nwell = v(xdriver.nwell)
let fwd = v(vin_driver) - nwell
let fwd = (fwd gt (v(phi) - nwell)) * fwd + (fwd le (v(phi) - nwell)) * (v(phi) - nwell)
let fwd = (fwd gt -nwell) * fwd + (fwd le -nwell) * (-nwell)
let fwd = (fwd gt (nwell - v(vdd_driver))) * fwd + (fwd le (nwell - v(vdd_driver))) * (nwell - v(vdd_driver))
let fwd = (fwd gt (v(xdriver.up_source) - nwell)) * fwd + (fwd le (v(xdriver.up_source) - nwell)) * (v(xdriver.up_source) - nwell)
let fwd = (fwd gt -v(phi)) * fwd + (fwd le -v(phi)) * (-v(phi))
let fwd = (fwd gt -v(xdriver.typ_source)) * fwd + (fwd le -v(xdriver.typ_source)) * (-v(xdriver.typ_source))
let fwd = (fwd gt -v(xdriver.slow_source)) * fwd + (fwd le -v(xdriver.slow_source)) * (-v(xdriver.slow_source))
let fwd = (fwd gt -v(xdriver.fast_down_source)) * fwd + (fwd le -v(xdriver.fast_down_source)) * (-v(xdriver.fast_down_source))
let fwd = (fwd gt -v(xdriver.up_source)) * fwd + (fwd le -v(xdriver.up_source)) * (-v(xdriver.up_source))
let fwd = (fwd gt -v(xdriver.follow_drain)) * fwd + (fwd le -v(xdriver.follow_drain)) * (-v(xdriver.follow_drain))
let fwd = (fwd gt -v(xdriver.down_clamp)) * fwd + (fwd le -v(xdriver.down_clamp)) * (-v(xdriver.down_clamp))
let fwd = (fwd gt -v(xdriver.follow_gate)) * fwd + (fwd le -v(xdriver.follow_gate)) * (-v(xdriver.follow_gate))
let fwd = (fwd gt (v(phi) - v(xdriver.follow_drain))) * fwd + (fwd le (v(phi) - v(xdriver.follow_drain))) * (v(phi) - v(xdriver.follow_drain))
let fwd = (fwd gt (v(xdriver.follow_drain) - v(vin_driver))) * fwd + (fwd le (v(xdriver.follow_drain) - v(vin_driver))) * (v(xdriver.follow_drain) - v(vin_driver))
let dead_well = v(xdriver.dead_well)
let fwd = (fwd gt (dead_well - v(xdriver.dead_gate))) * fwd + (fwd le (dead_well - v(xdriver.dead_gate))) * (dead_well - v(xdriver.dead_gate))
let fwd = (fwd gt (dead_well - v(xdriver.dead_pump))) * fwd + (fwd le (dead_well - v(xdriver.dead_pump))) * (dead_well - v(xdriver.dead_pump))
let fwd = (fwd gt (dead_well - v(vdd_driver))) * fwd + (fwd le (dead_well - v(vdd_driver))) * (dead_well - v(vdd_driver))
let fwd = (fwd gt (v(xdriver.slow_up_source) - nwell)) * fwd + (fwd le (v(xdriver.slow_up_source) - nwell)) * (v(xdriver.slow_up_source) - nwell)
let fwd = (fwd gt -v(xdriver.slow_up_source)) * fwd + (fwd le -v(xdriver.slow_up_source)) * (-v(xdriver.slow_up_source))
let fwd = (fwd gt -v(xdriver.slow_drive)) * fwd + (fwd le -v(xdriver.slow_drive)) * (-v(xdriver.slow_drive))
let fwd = (fwd gt -v(xdriver.slow_clamp)) * fwd + (fwd le -v(xdriver.slow_clamp)) * (-v(xdriver.slow_clamp))
let slow_well = v(xdriver.slow_gate)
let fwd = (fwd gt (slow_well - v(vin_driver))) * fwd + (fwd le (slow_well - v(vin_driver))) * (slow_well - v(vin_driver))
let fwd = (fwd gt (slow_well - v(xdriver.slow_clamp))) * fwd + (fwd le (slow_well - v(xdriver.slow_clamp))) * (slow_well - v(xdriver.slow_clamp))
let down_well = v(xdriver.down_gate)
let fwd = (fwd gt (down_well - v(clk))) * fwd + (fwd le (down_well - v(clk))) * (down_well - v(clk))
let fwd = (fwd gt (down_well - v(xdriver.down_clamp))) * fwd + (fwd le (down_well - v(xdriver.down_clamp))) * (down_well - v(xdriver.down_clamp))
meas tran fwd_max max fwd from=1u to=30u
meas tran nwell_avg avg v(xdriver.nwell) from=20u to=30u
meas tran nwell_min min v(xdriver.nwell) from=20u to=30u
meas tran nwell_max max v(xdriver.nwell) from=20u to=30u
let fwd_ratio = fwd_max / pin_avg
let nwell_mv = nwell_avg * 1000
let nwell_ripple_mv = (nwell_max - nwell_min) * 1000
echo "fwd_ratio = $&fwd_ratio"
echo "nwell_mv = $&nwell_mv"
echo "nwell_ripple_mv = $&nwell_ripple_mv"
meas tran down_gate_min min v(xdriver.down_gate) from=20u to=30u
meas tran down_gate_max max v(xdriver.down_gate) from=20u to=30u
meas tran slow_gate_min min v(xdriver.slow_gate) from=20u to=30u
let slow_gate_low_mv = slow_gate_min * 1000
echo "slow_gate_low_mv = $&slow_gate_low_mv"
meas tran follow_gate_max max v(xdriver.follow_gate) from=20u to=30u
meas tran dead_gate_avg avg v(xdriver.dead_gate) from=20u to=30u
let down_gate_low_mv = down_gate_min * 1000
let down_gate_high_mv = down_gate_max * 1000
let follow_gate_high_mv = follow_gate_max * 1000
let dead_gate_mv = dead_gate_avg * 1000
echo "down_gate_low_mv = $&down_gate_low_mv"
echo "down_gate_high_mv = $&down_gate_high_mv"
echo "follow_gate_high_mv = $&follow_gate_high_mv"
echo "dead_gate_mv = $&dead_gate_mv"

* WAVEFORMS
wrdata driver_waves.txt v(phi) v(clk) v(xdriver.down_gate) v(xdriver.follow_gate) v(xdriver.nwell) v(xdriver.follow_drain) v(xdriver.dead_gate) v(xdriver.dead_pump)
.endc
.end
