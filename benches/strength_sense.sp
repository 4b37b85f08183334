Strength sense and its comparators from the harvester pin, one calibration

.include spice/strength_sense.spice
.include spice/comparator.spice

* HARVESTER
voc voc 0 {vin}
rharvest voc pin 5k
charvest pin 0 200p

* SUPPLY
vvdd vdd 0 {vdd}

* CONTROLLER LINES
* Release at 0.25 us, clk edges every 1 us from 1 us. The replicas charge from e3 to e4,
* both comparators strobe at e4 and the controller reads them at e5, pgood at e7.
ven en_src 0 pwl(0 0 0.25u 0 0.251u {vdd} 7u {vdd} 7.001u 0)
vcharge charge_src 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
vclear clear_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
vstrobe strobe_src 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
ren en_src en 1k
rcharge charge_src charge 1k
rclear clear_src clear 1k
rstrobe strobe_src strobe 1k
cen en 0 5f ; controller output wire, estimated
ccharge charge 0 5f ; controller output wire, estimated
cclear clear 0 5f ; controller output wire, estimated
cstrobe strobe 0 5f ; controller output wire, estimated

* SENSE AND COMPARATORS
xsense pin en charge clear rep_on rep_off half 0 strength_sense
xcmpon rep_on half strobe on_pass vdd 0 comparator
xcmpoff rep_off half strobe off_pass vdd 0 comparator
con on_pass 0 5f ; controller input and wire, estimated
coff off_pass 0 5f ; controller input and wire, estimated

.control
save v(vdd) v(pin) v(rep_on) v(rep_off) v(half) v(on_pass) v(off_pass) v(strobe) v(charge) i(vvdd)
tran 2n 20u 0 10n
let level = 0.5*vecmax(v(vdd))

meas tran pin_mv find v(pin) at=3.999u
meas tran on_mv find v(rep_on) at=3.999u
meas tran off_mv find v(rep_off) at=3.999u
meas tran half_mv find v(half) at=3.999u
meas tran on_out find v(on_pass) at=4.9u
meas tran off_out find v(off_pass) at=4.9u
meas tran rail_end avg i(vvdd) from=15u to=20u
meas tran rail_mid avg i(vvdd) from=8u to=10u

let on_pass = on_out gt level
let off_pass = off_out gt level
let strength = on_pass*(1 + off_pass)
let pin_strobe_mv = 1e3*pin_mv
let on_strobe_mv = 1e3*on_mv
let off_strobe_mv = 1e3*off_mv
let half_strobe_mv = 1e3*half_mv
let on_margin = on_mv/half_mv
let off_margin = half_mv/off_mv
let rail_after_nw = -1e9*rail_end*vecmax(v(vdd))
let rail_early_nw = -1e9*rail_mid*vecmax(v(vdd))
print pin_strobe_mv on_strobe_mv off_strobe_mv half_strobe_mv
print on_pass off_pass strength on_margin off_margin rail_early_nw rail_after_nw
.endc
.end
