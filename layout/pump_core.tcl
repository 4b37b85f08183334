# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_core.tcl

set root [pwd]
set schematic $root/spice/pump_core.spice
set junctions $root/spice/pump.spice
set out $root/build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag] { file delete $old }

# GRID AND RULES (um)
set grid 0.005
set track_pitch 0.6
set track_width 0.3
set via_size 0.32
set device_gap 0.6
set native_gap 2.5
set island_gap 1.2
set ring_width 1.43
set dnw_margin 2.0
set nwell_to_dnw 4.6
set dnw_to_dnw 6.4
set cap_gap 2.0
set bus_pitch 1.2
set bus_width 0.6

proc on_grid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

set metal3_rects {}
proc rect {layer x1 y1 x2 y2} {
    set x1 [on_grid $x1]; set y1 [on_grid $y1]; set x2 [on_grid $x2]; set y2 [on_grid $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$layer eq "metal3"} { lappend ::metal3_rects [list $x1 $y1 $x2 $y2] }
}

# A via with metal pads wider than the cut's own surround, for the one-direction enclosure rules
proc via {layer x y} {
    global via_size
    set half [expr {$via_size / 2.0}]
    set pad [expr {$half + 0.06}]
    if {$layer eq "via1"} {
        # metal1 runs vertically and metal2 horizontally here, so each pad grows along its wire
        set half 0.13
        rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
        rect metal2 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    } else {
        foreach metal [dict get {via2 {metal2 metal3} via3 {metal3 metal4}} $layer] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# SCHEMATIC
# Every kit MOSFET and MIM unit of the core, with its nets and sizes.
proc read_schematic {path} {
    set lines {}
    set handle [open $path]
    foreach raw [split [read $handle] "\n"] {
        if {[regexp {^\s*\*} $raw]} { continue }
        regsub {\s[$;].*$} $raw {} raw
        if {[regexp {^\+(.*)$} $raw -> rest]} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {[string trim $raw] ne ""} {
            lappend lines [string trim $raw]
        }
    }
    close $handle
    set devices {}
    set ports {}
    set wells [dict create]
    foreach line $lines {
        set words [split [regsub -all {\s+} [string tolower $line] " "] " "]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
            continue
        }
        if {[string match d* [lindex $words 0]] && [string match *pw2dn [lindex $words 3]]} {
            dict lappend wells [lindex $words 1] [lindex $words 2]
            continue
        }
        if {![string match x* [lindex $words 0]]} { continue }
        set nets {}
        set params [dict create nf 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set cell [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend devices [dict create name [lindex $words 0] cell $cell nets $nets params $params]
    }
    return [list $ports $devices $wells]
}

# DEVICE GEOMETRY
# The terminals of a generated device are read back from its saved cell, in um from its
# lower-left corner: diffusion contact columns (source, drain, ...), the gate contact and
# the left guard-ring column, which is the body tap.
proc device_geometry {def} {
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set columns {}
    set gates {}
    set guards {}
    set box {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} { set box [list $a $b $c $d] }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        if {[regexp {^(mv)?[np]diffc$} $layer]} { lappend columns [list $x1 $y1 $x2 $y2] }
        if {$layer eq "polycont"} { lappend gates [list $x1 $y1 $x2 $y2] }
        if {[regexp {subdiffcont$} $layer] && $y2 - $y1 > $x2 - $x1} { lappend guards [list $x1 $y1 $x2 $y2] }
    }
    close $handle
    set columns [lsort -integer -index 0 $columns]
    set guards [lsort -integer -index 0 $guards]
    lassign $box bx by
    set shift {}
    foreach group [list $columns $gates [lrange $guards 0 0]] {
        set moved {}
        foreach item $group {
            lassign $item x1 y1 x2 y2
            lappend moved [list [expr {($x1 - $bx) / 200.0}] [expr {($y1 - $by) / 200.0}] \
                               [expr {($x2 - $bx) / 200.0}] [expr {($y2 - $by) / 200.0}]]
        }
        lappend shift $moved
    }
    lassign $box x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] {*}$shift]
}

# GENERATED DEVICES
# Every device is drawn with one finger, its gate contact at the bottom and its body tap on
# the left side of its guard ring, so that source and drain leave upwards and gate and body
# downwards without crossing on metal1.
set shapes [dict create]
proc make_device {device x y} {
    global shapes
    set params [dict get $device params]
    if {[dict get $params nf] != 1} { error "[dict get $device name] has nf=[dict get $params nf]; the core is drawn with one finger" }
    set width [dict get $params w]
    set cell [dict get $device cell]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$cell [dict get $device name] w $width l [dict get $params l] nf 1 \
        topc 0 botc 1 viagl 100 guard 1 full_metal 1
    select cell [dict get $device name]
    set def [instance list celldef]
    select clear
    if {![dict exists $shapes $def]} { dict set shapes $def [device_geometry $def] }
    return [dict get $shapes $def]
}

# READ
lassign [read_schematic $schematic] ports devices
lassign [read_schematic $junctions] outer_ports outer_devices wells
load pump_core
box 0 0 0 0

set mos {}
set caps {}
set ramp {}
foreach device $devices {
    set cell [dict get $device cell]
    if {[string match *cap_mim* $cell]} {
        lappend caps $device
    } elseif {[string match *res_high_po* $cell]} {
        lappend ramp $device
    } else {
        lappend mos $device
    }
}

# GROUPS
# NMOS by p-well, p-wells by deep n-well, PMOS whose n-well is a deep n-well inside that
# region, and every other PMOS in an n-well island of its own body. A p-well net with an
# island in several deep n-wells (the phase lines under each stage's latch) is drawn in the
# deep n-well that ends in the stage digit of the device's name.
set regions [dict create]
set islands [dict create]
set dnw_names [lsort -unique [concat {*}[dict values $wells]]]
foreach device $mos {
    set body [lindex [dict get $device nets] 3]
    set cell [dict get $device cell]
    if {[string match *nfet* $cell]} {
        if {![dict exists $wells $body]} { error "p-well $body of [dict get $device name] sits in no deep n-well" }
        set choices [dict get $wells $body]
        set dnw [lindex $choices 0]
        if {[llength $choices] > 1} {
            if {![regexp {(\d)} [dict get $device name] -> stage]} { error "[dict get $device name] names no stage for p-well $body" }
            set dnw [lsearch -inline -glob $choices *$stage]
            if {$dnw eq ""} { error "p-well $body has no island in a deep n-well of stage $stage" }
        }
        dict lappend regions $dnw [list nmos $body $device]
    } elseif {[lsearch -exact $dnw_names $body] >= 0} {
        dict lappend regions $body [list pmos $body $device]
    } else {
        dict lappend islands $body $device
    }
}

# PLACEMENT
set row_height 0.0
foreach device $mos {
    set params [dict get $device params]
    set row_height [expr {max($row_height, [dict get $params w] + 2.0)}]
}
set upper {}
set lower {}
set placed {}
set cursor 0.0

proc add_terminal {channel net x} {
    upvar #0 $channel terminals
    dict lappend terminals $net $x
}

proc place_device {device x} {
    global placed upper lower
    lassign [make_device $device $x 0] width height columns gates guards
    set nets [dict get $device nets]
    lassign $nets drain gate source body
    set index 0
    foreach column $columns {
        lassign $column x1 y1 x2 y2
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        lappend placed [list up $net [expr {$x + $x1 - 0.03}] [expr {$x + $x2 + 0.03}] $y2]
        incr index
    }
    foreach column $gates {
        lassign $column x1 y1 x2 y2
        # a long gate's contact is wide, so only a narrow wire leaves it (met1.3b)
        set middle [expr {$x + ($x1 + $x2) / 2.0}]
        set half [expr {min(0.2, ($x2 - $x1) / 2.0 + 0.06)}]
        lappend placed [list down $gate [expr {$middle - $half}] [expr {$middle + $half}] $y1]
    }
    foreach column $guards {
        lassign $column x1 y1 x2 y2
        lappend placed [list down $body [expr {$x + $x1 - 0.03}] [expr {$x + $x2 + 0.03}] $y1]
    }
    return $width
}

proc place_group {items gap_of} {
    global cursor
    foreach item $items {
        set gap [{*}$gap_of $item]
        set cursor [expr {$cursor + $gap}]
        set cursor [expr {$cursor + [place_device $item $cursor] + $gap}]
    }
}

proc gap_of {device} {
    global device_gap native_gap
    return [expr {[string match *nvt* [dict get $device cell]] ? $native_gap : $device_gap / 2.0}]
}

proc place_island {body} {
    global cursor islands island_gap row_height
    set zone $cursor
    set cursor [expr {$cursor + $island_gap}]
    place_group [dict get $islands $body] gap_of
    set cursor [expr {$cursor + $island_gap}]
    rect nwell $zone -1.0 $cursor [expr {$row_height + 1.0}]
    set cursor [expr {$cursor + 1.4}]
}

# WELLS
set dnw_bottom [expr {-$dnw_margin - 1.0}]
set dnw_top [expr {$row_height + $dnw_margin}]
set rings {}

# substrate tap for vss
rect psubdiff 0 $dnw_bottom 0.6 $dnw_top
rect psubdiffcont 0.215 [expr {$dnw_bottom + 0.3}] 0.385 [expr {$dnw_top - 0.3}]
rect li 0.215 $dnw_bottom 0.385 $dnw_top
rect viali 0.215 [expr {$dnw_bottom + 0.3}] 0.385 [expr {$dnw_top - 0.3}]
rect metal1 0.185 $dnw_bottom 0.415 $dnw_top
lappend placed [list down vss 0.185 0.415 [expr {$dnw_bottom + 0.3}]]
set cursor [expr {0.6 + $nwell_to_dnw}]

foreach dnw [lsort [dict keys $regions]] {
    set start $cursor
    set cursor [expr {$cursor + 1.03 + $island_gap}]

    # p-well islands, then the PMOS that share the deep n-well
    set wells_here {}
    set pmos_here {}
    foreach item [dict get $regions $dnw] {
        lassign $item kind body device
        if {$kind eq "nmos"} { dict lappend wells_here $body $device } else { lappend pmos_here $device }
    }
    set first 1
    foreach body [lsort [dict keys $wells_here]] {
        if {!$first} {
            rect nwell $cursor $dnw_bottom [expr {$cursor + 1.0}] $dnw_top
            set cursor [expr {$cursor + 1.0}]
        }
        set first 0
        set island $cursor
        set cursor [expr {$cursor + 0.3}]
        place_group [dict get $wells_here $body] gap_of
        set cursor [expr {$cursor + 0.3}]
        rect pwell $island -0.3 $cursor [expr {$row_height + 0.3}]
    }
    if {[llength $pmos_here]} {
        # a zone straight after the ring needs the n-well spacing from it
        if {[dict size $wells_here] == 0} { set cursor [expr {$cursor + 0.1}] }
        set zone $cursor
        set cursor [expr {$cursor + $island_gap}]
        place_group $pmos_here gap_of
        set cursor [expr {$cursor + $island_gap}]
        rect nwell $zone $dnw_bottom [expr {$cursor + $island_gap + 0.1}] $dnw_top
    }
    set cursor [expr {$cursor + $island_gap + 1.03}]

    # deep n-well and its ring, tapped on the left side
    rect dnwell $start [expr {$dnw_bottom - 1.03}] $cursor [expr {$dnw_top + 1.03}]
    set outer_x1 [expr {$start - 0.4}]
    set outer_x2 [expr {$cursor + 0.4}]
    set outer_y1 [expr {$dnw_bottom - 1.43}]
    set outer_y2 [expr {$dnw_top + 1.43}]
    rect nwell $outer_x1 $outer_y1 [expr {$outer_x1 + $ring_width}] $outer_y2
    rect nwell [expr {$outer_x2 - $ring_width}] $outer_y1 $outer_x2 $outer_y2
    rect nwell $outer_x1 $outer_y1 $outer_x2 [expr {$outer_y1 + $ring_width}]
    rect nwell $outer_x1 [expr {$outer_y2 - $ring_width}] $outer_x2 $outer_y2
    set tap_x [expr {$outer_x1 + $ring_width / 2.0}]
    rect nsubdiff [expr {$tap_x - 0.2}] [expr {$outer_y1 + 0.6}] [expr {$tap_x + 0.2}] [expr {$outer_y2 - 0.6}]
    rect nsubdiffcont [expr {$tap_x - 0.085}] [expr {$outer_y1 + 0.8}] [expr {$tap_x + 0.085}] [expr {$outer_y2 - 0.8}]
    rect li [expr {$tap_x - 0.085}] [expr {$outer_y1 + 0.6}] [expr {$tap_x + 0.085}] [expr {$outer_y2 - 0.6}]
    rect viali [expr {$tap_x - 0.085}] [expr {$outer_y1 + 0.8}] [expr {$tap_x + 0.085}] [expr {$outer_y2 - 0.8}]
    rect metal1 [expr {$tap_x - 0.115}] [expr {$outer_y1 + 0.6}] [expr {$tap_x + 0.115}] [expr {$outer_y2 - 0.6}]
    lappend placed [list down $dnw [expr {$tap_x - 0.115}] [expr {$tap_x + 0.115}] [expr {$outer_y1 + 0.8}]]

    # the stage's delivering PMOS island follows its deep n-well, to keep the flying tracks short
    set island_body nwp[string index $dnw end]
    if {[dict exists $islands $island_body]} {
        set cursor [expr {$cursor + $nwell_to_dnw}]
        place_island $island_body
        set cursor [expr {$cursor + $nwell_to_dnw - 1.4}]
        set islands [dict remove $islands $island_body]
    } else {
        set cursor [expr {$cursor + $dnw_to_dnw}]
    }
}

# PMOS islands outside the deep n-wells
set cursor [expr {$cursor - $dnw_to_dnw + $nwell_to_dnw}]
foreach body [lsort [dict keys $islands]] { place_island $body }

# FAST-WELL RAMP
# The units stand in one generated array after the row, strapped in series on metal1,
# alternately at their top and bottom heads. Both free ends are bottom heads, so the
# str_fast and vfast ends drop to the lower channel.
proc ramp_heads {def} {
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set heads {}
    set box {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} { set box [list $a $b $c $d] }
        if {$layer eq "xpolycontact" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend heads [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    lassign $box bx by bx2 by2
    set moved {}
    foreach head [lsort -integer -index 0 [lsort -integer -index 1 $heads]] {
        lassign $head x1 y1 x2 y2
        lappend moved [list [expr {($x1 - $bx) / 200.0}] [expr {($y1 - $by) / 200.0}] \
                            [expr {($x2 - $bx) / 200.0}] [expr {($y2 - $by) / 200.0}]]
    }
    return [list [expr {($bx2 - $bx) / 200.0}] [expr {($by2 - $by) / 200.0}] $moved]
}

if {[llength $ramp]} {
    set first [lindex $ramp 0]
    set params [dict get $first params]
    set ramp_x [expr {$cursor + 1.0}]
    set ramp_y -2.8  ;# body inside the row, clear of both channels
    box ${ramp_x}um ${ramp_y}um ${ramp_x}um ${ramp_y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Xrfast w 0.35 \
        l [dict get $params l] nx [llength $ramp] guard 1
    select cell Xrfast
    set def [instance list celldef]
    select clear
    lassign [ramp_heads $def] ramp_width ramp_height heads

    # heads sorted by x, each unit's bottom head before its top head
    set units {}
    foreach {bottom top} $heads { lappend units [list $bottom $top] }
    set count [llength $units]
    for {set index 0} {$index < $count - 1} {incr index} {
        set side [expr {$index % 2 == 0 ? 1 : 0}]
        lassign [lindex $units $index $side] x1 y1 x2 y2
        lassign [lindex $units [expr {$index + 1}] $side] u1 v1 u2 v2
        rect metal1 [expr {$ramp_x + $x1 - 0.03}] [expr {$ramp_y + $y1}] \
            [expr {$ramp_x + $u2 + 0.03}] [expr {$ramp_y + $y2}]
    }
    set ends [list [dict get $first nets] [dict get [lindex $ramp end] nets]]
    foreach unit [list 0 [expr {$count - 1}]] net [list [lindex $ends 0 0] [lindex $ends 1 1]] {
        lassign [lindex $units $unit 0] x1 y1 x2 y2
        lappend placed [list down $net [expr {$ramp_x + $x1 - 0.03}] [expr {$ramp_x + $x2 + 0.03}] \
                            [expr {$ramp_y + $y1 + 0.4}]]
    }
    set cursor [expr {$ramp_x + $ramp_width + 1.0}]
}
set row_end $cursor

# CHANNELS
# Each net has one metal2 track above the devices for sources and drains, and one below for
# gates and bodies. Terminals drop to their own track on metal1, and the two tracks of a net
# are joined by a metal3 link across the row.
set up_base [expr {$dnw_top + 1.43 + 1.5}]
set low_base [expr {$dnw_bottom - 1.43 - 1.5}]
set up_nets {}
set low_nets {}
foreach terminal $placed {
    lassign $terminal direction net
    if {$direction eq "up"} {
        if {[lsearch -exact $up_nets $net] < 0} { lappend up_nets $net }
    } elseif {[lsearch -exact $low_nets $net] < 0} { lappend low_nets $net }
}
foreach port $ports {
    if {[lsearch -exact $up_nets $port] < 0 && [lsearch -exact $low_nets $port] < 0} { lappend up_nets $port }
}

# The switch gates, which swing up to 3 Vin, and then the flying nodes take the tracks nearest
# the row, grouped by phase with an empty track after each group, so that a switching track
# runs beside tracks that swing with it and not beside a static line.
proc flying_first {nets gap} {
    set order {}
    foreach group {{ga1 ga2 ga3 b1 b2 b3} {gb1 gb2 gb3 a1 a2 a3}} {
        foreach net $group {
            if {[lsearch -exact $nets $net] >= 0} { lappend order $net }
        }
        lappend order $gap[llength $order]
    }
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0} { lappend order $net }
    }
    return $order
}
set up_nets [flying_first $up_nets up_gap]
set low_nets [flying_first $low_nets low_gap]

proc track_y {net} {
    global up_nets low_nets up_base low_base track_pitch
    set index [lsearch -exact $up_nets $net]
    if {$index >= 0} { return [expr {$up_base + $index * $track_pitch}] }
    return [expr {$low_base - [lsearch -exact $low_nets $net] * $track_pitch}]
}

proc low_track_y {net} {
    global low_nets low_base track_pitch
    return [expr {$low_base - [lsearch -exact $low_nets $net] * $track_pitch}]
}

set spans [dict create]
proc extend {net channel x} {
    global spans
    set key "$channel $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

foreach terminal $placed {
    lassign $terminal direction net x1 x2 y
    set center [expr {($x1 + $x2) / 2.0}]
    if {$direction eq "up"} {
        set target [track_y $net]
        rect metal1 $x1 $y $x2 [expr {$target + 0.16}]
        extend $net up $center
    } else {
        set target [low_track_y $net]
        rect metal1 $x1 [expr {$target - 0.16}] $x2 $y
        extend $net low $center
    }
    via via1 $center $target
}

# CAPACITORS
# A MIM unit's bottom plate is its metal3 and its top plate is reached on metal4 above the
# contact area. Both are read back from the generated cell, in um from its lower-left corner.
proc cap_geometry {def} {
    writeall force $def
    set handle [open $def.mag]
    set layer ""
    set plate {1e9 1e9 -1e9 -1e9}
    set top {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        if {$layer eq "metal3"} {
            lassign $plate a b c d
            set plate [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
        if {$layer eq "mimcapcontact"} { set top [list $x1 $y1 $x2 $y2] }
    }
    close $handle
    lassign $plate px py
    set result {}
    foreach item [list $plate $top] {
        lassign $item x1 y1 x2 y2
        lappend result [list [expr {($x1 - $px) / 200.0}] [expr {($y1 - $py) / 200.0}] \
                             [expr {($x2 - $px) / 200.0}] [expr {($y2 - $py) / 200.0}]]
    }
    return $result
}

set cap_shapes [dict create]
proc make_cap {device x y} {
    global cap_shapes
    set params [dict get $device params]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [dict get $device name] \
        w [dict get $params w] l [dict get $params l] nx 1 ny 1
    select cell [dict get $device name]
    set def [instance list celldef]
    select clear
    if {![dict exists $cap_shapes $def]} { dict set cap_shapes $def [cap_geometry $def] }
    lassign [dict get $cap_shapes $def] plate top
    lassign $plate x1 y1 x2 y2
    # the instance is placed by its fixed box, which is the metal3 plate less nothing
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $top]
}

proc stub {layer x1 y1 x2 y2} {
    global bus_width
    rect $layer $x1 $y1 $x2 $y2
}

proc land {net x from_layer} {
    # a spine that reaches its metal2 track: metal4 steps to metal3 above the track
    global via_size
    set y [track_y $net]
    if {$from_layer eq "metal4"} {
        via via3 $x [expr {$y + 1.0}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 1.2}]
    }
    via via2 $x $y
    global up_nets
    extend $net [expr {[lsearch -exact $up_nets $net] >= 0 ? "up" : "low"}] $x
}

# CAPACITOR ARRAY
# Stage rows in common-centroid order (A B B A A B B A, each letter a 2.5 pF unit of two
# devices), between output rows above and below. A plates connect below their row (phi1 on
# metal3, a_k on metal4) and B plates above it (phi2, b_k). The buses leave the array in a
# staircase, upper rows outermost, so that no spine crosses another bus on its own layer.
set flying [dict create]
set output {}
set small {}
foreach device $caps {
    lassign [dict get $device nets] top bottom
    set width [dict get [dict get $device params] w]
    if {$top eq "vout" && $bottom eq "vss"} {
        lappend output $device
    } elseif {$width >= 20 && [regexp {^[ab][123]$} $top]} {
        dict lappend flying $top $device
    } else {
        lappend small $device
    }
}

set array_y [expr {$up_base + [llength $up_nets] * $track_pitch + 4.0}]
set array_x [expr {8 * $bus_pitch + 6.0}]
set x_step 0.0
set cap_height 0.0

proc unit_row {devices y direction} {
    # places a row of devices from array_x, returns the plates as {device x1 y1 x2 y2 tx1 ty1 tx2 ty2}
    global array_x cap_gap x_step cap_height
    set x $array_x
    set plates {}
    foreach device $devices {
        lassign [make_cap $device $x $y] width height top
        lassign $top tx1 ty1 tx2 ty2
        lappend plates [list $device $x $y [expr {$x + $width}] [expr {$y + $height}] \
                            [expr {$x + $tx1}] [expr {$y + $ty1}] [expr {$x + $tx2}] [expr {$y + $ty2}]]
        set x [expr {$x + $width + $cap_gap}]
        set cap_height $height
    }
    set x_step [expr {max($x_step, $x)}]
    return $plates
}

proc plate_stubs {plate bus3 bus4} {
    # metal3 from the bottom plate and metal4 from the top plate to their buses (y of each)
    global bus_width
    lassign $plate device x1 y1 x2 y2 tx1 ty1 tx2 ty2
    set m3x [expr {$x1 + 1.0}]
    set m4x [expr {($tx1 + $tx2) / 2.0}]
    if {$bus3 ne ""} {
        if {$bus3 < $y1} { rect metal3 $m3x $bus3 [expr {$m3x + $bus_width}] [expr {$y1 + 0.1}] } \
        else { rect metal3 $m3x [expr {$y2 - 0.1}] [expr {$m3x + $bus_width}] [expr {$bus3 + $bus_width}] }
    }
    if {$bus4 ne ""} {
        if {$bus4 < $ty1} { rect metal4 $m4x $bus4 [expr {$m4x + $bus_width}] [expr {$ty1 + 0.5}] } \
        else { rect metal4 $m4x [expr {$ty2 - 0.5}] [expr {$m4x + $bus_width}] [expr {$bus4 + $bus_width}] }
    }
    return [list $m3x $m4x]
}

proc centroid_order {a b} {
    set per [expr {[llength $a] / 4}]
    set order {}
    foreach letter {A B B A A B B A} {
        if {$letter eq "A"} {
            lappend order {*}[lrange $a 0 [expr {$per - 1}]]
            set a [lrange $a $per end]
        } else {
            lappend order {*}[lrange $b 0 [expr {$per - 1}]]
            set b [lrange $b $per end]
        }
    }
    return $order
}

# bottom output row: plates straight down to the vss bus, top plates straight down to vout
set half [expr {[llength $output] / 2}]
set y [expr {$array_y + 3.0}]
set vss_bus [expr {$array_y}]
set plates [unit_row [lrange $output 0 [expr {$half - 1}]] $y up]
set row_low $array_x
foreach plate $plates {
    lassign [plate_stubs $plate $vss_bus ""] m3x m4x
    lassign $plate device x1 y1 x2 y2 tx1 ty1 tx2 ty2
    rect metal4 $m4x [expr {[track_y vout] + 0.8}] [expr {$m4x + $bus_width}] [expr {$ty1 + 0.5}]
    land vout [expr {$m4x + $bus_width / 2.0}] metal4
}
rect metal3 $array_x $vss_bus [expr {$x_step - $cap_gap}] [expr {$vss_bus + $bus_width}]
rect metal3 $array_x [expr {[track_y vss] - 0.2}] [expr {$array_x + $bus_width}] [expr {$vss_bus + $bus_width}]
land vss [expr {$array_x + $bus_width / 2.0}] metal3
set y [expr {$y + $cap_height}]

# stage rows
set spine_left [expr {$array_x - 2.0}]
set rows {}
foreach stage {1 2 3} {
    set low [expr {$y + 2.0}]
    set high [expr {$low + 1.2}]
    set y [expr {$high + $bus_width + 2.0}]
    set a [dict get $flying a$stage]
    set b [dict get $flying b$stage]
    set plates [unit_row [centroid_order $a $b] $y up]
    set y [expr {$y + $cap_height}]
    set above [expr {$y + 2.0}]
    lappend rows [list $stage $high $above $plates]
    set y $above
}
set row_high [expr {$x_step - $cap_gap}]

# buses of each stage row and their spines
# spines stay 1.34 um from every MIM edge (capm.11)
set left_edge [expr {$array_x - 1.5}]
set right_edge [expr {$row_high + 1.5}]
set left_spines [dict create phi1 [expr {$left_edge - 1.0 * $bus_pitch}]]
set right_spines [dict create phi2 [expr {$right_edge + 1.0 * $bus_pitch}]]
foreach row $rows {
    lassign $row stage high above plates
    dict set left_spines a$stage [expr {$left_edge - (1 + $stage) * $bus_pitch}]
    dict set right_spines b$stage [expr {$right_edge + (1 + $stage) * $bus_pitch}]
}
dict set left_spines vss [expr {$left_edge - 5.0 * $bus_pitch}]
dict set right_spines vout [expr {$right_edge + 5.0 * $bus_pitch}]

foreach row $rows {
    lassign $row stage high above plates
    foreach plate $plates {
        lassign $plate device
        set bottom [lindex [dict get $device nets] 1]
        if {$bottom eq "phi1"} { plate_stubs $plate $high $high } else { plate_stubs $plate $above $above }
    }
    set phi1_x [dict get $left_spines phi1]
    set a_x [dict get $left_spines a$stage]
    set phi2_x [dict get $right_spines phi2]
    set b_x [dict get $right_spines b$stage]
    rect metal3 $phi1_x $high $row_high [expr {$high + $bus_width}]
    rect metal4 $a_x $high $row_high [expr {$high + $bus_width}]
    rect metal3 $array_x $above [expr {$phi2_x + $bus_width}] [expr {$above + $bus_width}]
    rect metal4 $array_x $above [expr {$b_x + $bus_width}] [expr {$above + $bus_width}]
    rect metal4 $a_x [expr {[track_y a$stage] + 0.8}] [expr {$a_x + $bus_width}] [expr {$high + $bus_width}]
    land a$stage [expr {$a_x + $bus_width / 2.0}] metal4
    rect metal4 $b_x [expr {[track_y b$stage] + 0.8}] [expr {$b_x + $bus_width}] [expr {$above + $bus_width}]
    land b$stage [expr {$b_x + $bus_width / 2.0}] metal4
    set phi1_top $high
    set phi2_top $above
}
set phi1_x [dict get $left_spines phi1]
set phi2_x [dict get $right_spines phi2]
rect metal3 $phi1_x [expr {[track_y phi1] - 0.2}] [expr {$phi1_x + $bus_width}] [expr {$phi1_top + $bus_width}]
land phi1 [expr {$phi1_x + $bus_width / 2.0}] metal3
rect metal3 $phi2_x [expr {[track_y phi2] - 0.2}] [expr {$phi2_x + $bus_width}] [expr {$phi2_top + $bus_width}]
land phi2 [expr {$phi2_x + $bus_width / 2.0}] metal3

# top output row: both plates up to buses that leave by the outermost spines
set y [expr {$y + 2.0}]
set plates [unit_row [lrange $output $half end] $y up]
set y [expr {$y + $cap_height}]
set top_bus [expr {$y + 2.0}]
foreach plate $plates { plate_stubs $plate $top_bus $top_bus }
set vss_x [dict get $left_spines vss]
set vout_x [dict get $right_spines vout]
rect metal3 $vss_x $top_bus $row_high [expr {$top_bus + $bus_width}]
rect metal4 $array_x $top_bus [expr {$vout_x + $bus_width}] [expr {$top_bus + $bus_width}]
rect metal3 $vss_x [expr {[track_y vss] - 0.2}] [expr {$vss_x + $bus_width}] [expr {$top_bus + $bus_width}]
land vss [expr {$vss_x + $bus_width / 2.0}] metal3
rect metal4 $vout_x [expr {[track_y vout] + 0.8}] [expr {$vout_x + $bus_width}] [expr {$top_bus + $bus_width}]
land vout [expr {$vout_x + $bus_width / 2.0}] metal4

# small capacitors beside the array, both plates straight down to their tracks
set x_step [expr {$vout_x + 4.0}]
foreach device $small {
    lassign [dict get $device nets] top bottom
    lassign [make_cap $device $x_step $array_y] width height plate_top
    lassign $plate_top tx1 ty1 tx2 ty2
    set m3x [expr {$x_step + 0.5}]
    rect metal3 $m3x [expr {[track_y $bottom] - 0.2}] [expr {$m3x + $bus_width}] [expr {$array_y + 0.1}]
    land $bottom [expr {$m3x + $bus_width / 2.0}] metal3
    set m4x [expr {$x_step + ($tx1 + $tx2) / 2.0}]
    rect metal4 $m4x [expr {[track_y $top] + 0.8}] [expr {$m4x + $bus_width}] [expr {$array_y + $ty1 + 0.5}]
    land $top [expr {$m4x + $bus_width / 2.0}] metal4
    set x_step [expr {$x_step + $width + $cap_gap + 1.0}]
}

# links between the two tracks of a net
# Each link stands inside its net's own span, at the first place clear of every metal3 shape
# drawn so far, so that no track runs to a shared link field.
proc metal3_clear {x1 y1 x2 y2} {
    foreach shape $::metal3_rects {
        lassign $shape sx1 sy1 sx2 sy2
        if {$x1 < $sx2 && $sx1 < $x2 && $y1 < $sy2 && $sy1 < $y2} { return 0 }
    }
    return 1
}

set link_x [expr {max($row_end, $x_step) + 2.0}]
foreach net $up_nets {
    if {[lsearch -exact $low_nets $net] < 0} { continue }
    set top [track_y $net]
    set bottom [low_track_y $net]
    lassign [dict get $spans "up $net"] up_low up_high
    lassign [dict get $spans "low $net"] low_low low_high
    set from [expr {max($up_low, $low_low)}]
    set to [expr {min($up_high, $low_high)}]
    if {$to < $from} { set from [expr {($up_low + $low_high) / 2.0}]; set to $from }
    set x [on_grid [expr {($from + $to) / 2.0}]]
    set found 0
    for {set step 0} {$step < 4000} {incr step} {
        set trial [on_grid [expr {$x + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        if {[metal3_clear [expr {$trial - 0.8}] [expr {$bottom - 0.8}] [expr {$trial + 0.8}] [expr {$top + 0.8}]]} {
            set found 1
            break
        }
    }
    if {!$found} {
        set trial $link_x
        set link_x [expr {$link_x + 1.2}]
    }
    rect metal3 [expr {$trial - 0.2}] [expr {$bottom - 0.2}] [expr {$trial + 0.2}] [expr {$top + 0.2}]
    via via2 $trial $top
    via via2 $trial $bottom
    extend $net up $trial
    extend $net low $trial
}


# TRACKS AND LABELS
# Every net is labelled on its track, ports with their schematic order.
set half_track [expr {$track_width / 2.0}]
dict for {key span} $spans {
    lassign $key channel net
    lassign $span low high
    set y [expr {$channel eq "up" ? [track_y $net] : [low_track_y $net]}]
    rect metal2 [expr {$low - 0.3}] [expr {$y - $half_track}] [expr {$high + 0.3}] [expr {$y + $half_track}]
}
set labelled {}
dict for {key span} $spans {
    lassign $key channel net
    if {[lsearch -exact $labelled $net] >= 0} { continue }
    lappend labelled $net
    lassign $span low high
    set y [expr {$channel eq "up" ? [track_y $net] : [low_track_y $net]}]
    set x [on_grid [expr {$low - 0.15}]]
    set y [on_grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal2
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        select area label
        port make [expr {$index + 1}]
        select clear
    }
}

# WRITE
select top cell
save pump_core
gds write pump_core.gds
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
quit -noprompt
