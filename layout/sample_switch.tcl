# Sampling switch cells (sample_switch and sample_switch_range) from the kit's device generators.
# From the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sample_switch.tcl

set out build/layout
file mkdir $out/cells
addpath $out/cells

source layout/geometry.tcl

# Row, left to right: the delay chain that releases the second bottom-plate pull-down, kept
# together so that late stays short and clear of sample_b, the PMOS on vdda in one well, the main
# pair at the in and out pins, the cluster on the boosted gate with the PMOS on boost in their own
# well, then the other bottom-plate devices and the gate inverter's NMOS.
set order {XM19 XM18 XM16 XM17 XM15 XM1 XM4 XM3 XM7 XM11 XM12 XM10 XM8 XM5 XM9 XM6 XM13 XM2}
set cluster {XM3 XM7 XM11 XM12 XM10 XM8 XM5}
set ports {in out sample vdda vss}

set gap 0.8
set well_gap 2.0
set upper_pitch 0.8
set lower_pitch 0.5
set cap_gap 2.0
set cap_clear 1.4
set shapes [dict create]

proc strip_nets {device} {
    set nets {}
    for {set index 0} {$index <= [dict get $device nf]} {incr index} {
        lappend nets [dict get $device [expr {$index % 2 ? "drain" : "source"}]]
    }
    return $nets
}

proc ring_x {device} {
    set ring [lindex [lsort -real -index 0 [dict get $device rects metal1]] 0]
    return [expr {[dict get $device x] + ([lindex $ring 0] + [lindex $ring 2]) / 2.0}]
}

proc clear_of {x taken} {
    foreach other $taken {
        if {abs($other - $x) < 0.8} {
            return 0
        }
    }
    return 1
}

# Lower channel lines with the gate on the innermost line and one line clear of the rest
proc gate_inside {terminals} {
    set rest [lmap terminal $terminals {expr {[lindex $terminal 0] eq "gate" ? [continue] : $terminal}}]
    lassign [pack_lines $rest] packed count
    set lines [dict create]
    dict for {net line} $packed {
        dict set lines $net [lreplace $line 0 0 [expr {[lindex $line 0] + 2}]]
    }
    set xs [lmap terminal $terminals {expr {[lindex $terminal 0] eq "gate" ? [lindex $terminal 1] : [continue]}}]
    dict set lines gate [list 0 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    return [list $lines [expr {$count + 2}]]
}

proc draw_switch {cell} {
    global order cluster ports gap well_gap upper_pitch lower_pitch cap_gap cap_clear shapes

    # Schematic
    set transistors [dict create]
    set capacitors {}
    foreach device [read_subckt circuits/$cell.sp $cell] {
        if {[dict get $device kind] eq "mim"} {
            lappend capacitors $device
        } else {
            dict set transistors [dict get $device name] $device
        }
    }
    if {[lsort [dict keys $transistors]] ne [lsort $order]} {
        error "$cell: transistors [lsort [dict keys $transistors]] differ from the row [lsort $order]"
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0

    # Device row, tops level, so that the source and drain risers of small devices stay short
    # and couple little to each other
    set shaped {}
    foreach name $order {
        set device [dict get $transistors $name]
        set key [list [dict get $device kind] [format %.4g [dict get $device w]] [dict get $device l] [dict get $device nf]]
        if {![dict exists $shapes $key]} {
            dict set shapes $key [make_device $cell {*}$key mixed {viagl 100}]
        }
        lassign [dict get $shapes $key] device_cell shape
        set device [dict merge $device $shape [dict create cell $device_cell]]
        set gate_y [lsort -unique -real [lmap contact [dict get $device gates] {lindex $contact 1}]]
        if {[llength $gate_y] > 1} {
            error "$cell: $name has gate contacts on both sides; draw it with fewer fingers"
        }
        lappend shaped $device
    }
    lassign [place_row $shaped $gap $well_gap] devices row_width
    set row_top [tcl::mathfunc::max {*}[lmap device $devices {expr {[lindex [dict get $device bbox] 3] - [lindex [dict get $device bbox] 1]}}]]

    # The cluster stands on the row's floor, so that its gate contacts meet the gate line
    # directly below them, and the rest hang from its top.
    set devices [lmap device $devices {
        lassign [dict get $device bbox] b1 b2 b3 b4
        dict set device y [on_grid [expr {[dict get $device name] in $cluster ? -$b2 : $row_top - $b4}]]
    }]

    # Terminals as {net x}: strips and ring ties above the row, gates below. Strips on the gate
    # drop straight to the gate line, and every terminal on boost rises only to a short bar
    # over the boost well.
    set upper {}
    set lower {}
    set boost_x {}
    set boost_top -1e9
    foreach device $devices {
        set x0 [dict get $device x]
        set y0 [dict get $device y]
        foreach contact [dict get $device strips] net [strip_nets $device] {
            set x [expr {$x0 + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
            switch $net {
                gate {lappend lower [list $net $x]}
                boost {
                    lappend boost_x $x
                    set boost_top [expr {max($boost_top, $y0 + [lindex $contact 3])}]
                }
                default {lappend upper [list $net $x]}
            }
        }
        if {[dict get $device bulk] eq "boost"} {
            lappend boost_x [ring_x $device]
            set ring [lindex [lsort -real -index 0 [dict get $device rects metal1]] 0]
            set boost_top [expr {max($boost_top, $y0 + [lindex $ring 3])}]
        } else {
            lappend upper [list [dict get $device bulk] [ring_x $device]]
        }
        set gates [dict get $device gates]
        lappend lower [list [dict get $device gate] [expr {$x0 + ([lindex $gates 0 0] + [lindex $gates end 2]) / 2.0}]]
    }
    set boost_low [tcl::mathfunc::min {*}$boost_x]
    set boost_high [tcl::mathfunc::max {*}$boost_x]
    set boost_y [on_grid [expr {$boost_top + 0.6}]]
    if {$boost_y + 0.5 > $row_top + 1.0} {
        error "$cell: the boost bar at $boost_y um reaches the upper channel"
    }
    set upper_nets [lsort -unique [lmap terminal $upper {lindex $terminal 0}]]

    # Nets on both sides cross the row on a metal4 spine over a device's left ring, the one
    # nearest the middle of the net's terminals, one spine a ring
    set spines [dict create]
    set hosts {}
    foreach net [lsort -unique [lmap terminal $lower {lindex $terminal 0}]] {
        if {$net ni $upper_nets} {
            continue
        }
        set xs [lsort -real [lmap terminal [concat $upper $lower] {expr {[lindex $terminal 0] eq $net ? [lindex $terminal 1] : [continue]}}]]
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set best {}
        foreach device $devices {
            set x [ring_x $device]
            if {$x ni $hosts && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {
                set best $x
            }
        }
        lappend hosts $best
        dict set spines $net $best
    }
    dict for {net x} $spines {
        lappend upper [list $net $x]
        lappend lower [list $net $x]
    }

    # Capacitors above the upper channel in a row, each near the mean of its nets' terminals.
    # Both plates drop to their lines on metal4, the bottom plate from the generator's own
    # via3 strip and the top plate from a strap clear of the spines. The bootstrap capacitor
    # sits over the boost bar and drops its top plate straight onto it.
    set placed {}
    foreach capacitor $capacitors {
        lassign [make_mim $cell [dict get $capacitor w] [dict get $capacitor l]] mim rects
        set xs [lmap terminal $upper {expr {[lindex $terminal 0] in [list [dict get $capacitor top] [dict get $capacitor bottom]] ? [lindex $terminal 1] : [continue]}}]
        if {[dict get $capacitor top] eq "boost"} {
            set xs [list $boost_low $boost_high]
        }
        set plate [layer_rects $rects metal3]
        set low [tcl::mathfunc::min {*}[lmap rect $plate {lindex $rect 0}]]
        set high [tcl::mathfunc::max {*}[lmap rect $plate {lindex $rect 2}]]
        set base [tcl::mathfunc::min {*}[lmap rect $plate {lindex $rect 1}]]
        lappend placed [dict merge $capacitor [dict create cell $mim rects $rects low $low high $high base $base \
            want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - ($low + $high) / 2.0}]]]
    }
    set placed [lsort -command {apply {{a b} {expr {[dict get $a want] < [dict get $b want] ? -1 : 1}}}} $placed]
    set edge -1e9
    set straps [dict create]
    set taken [dict values $spines]
    set capacitors {}
    foreach capacitor $placed {
        set x [expr {max([dict get $capacitor want], $edge + $cap_gap - [dict get $capacitor low])}]
        lassign [lindex [dict get $capacitor rects via3] 0] v1 v2 v3 v4
        lassign [lindex [dict get $capacitor rects mimcapcontact] 0] c1 c2 c3 c4
        while 1 {
            set x [on_grid $x]
            set bottom_x [expr {$x + ($v1 + $v3) / 2.0}]
            set top_x {}
            for {set step [expr {$c1 + 0.4}]} {$step < $c3 - 0.4} {set step [expr {$step + 0.1}]} {
                set reach [expr {[dict get $capacitor top] ne "boost" || ($x + $step >= $boost_low && $x + $step <= $boost_high)}]
                if {$reach && [clear_of [expr {$x + $step}] [concat $taken $bottom_x]]} {
                    set top_x [expr {$x + $step}]
                    break
                }
            }
            if {[clear_of $bottom_x $taken] && $top_x ne ""} {
                break
            }
            if {[dict get $capacitor top] eq "boost" && $x + $c1 > $boost_high} {
                error "$cell: [dict get $capacitor name] cannot reach the boost bar"
            }
            set x [expr {$x + 0.5}]
        }
        lappend taken $top_x $bottom_x
        if {[dict get $capacitor top] ne "boost"} {
            dict lappend straps [dict get $capacitor top] $top_x
        }
        dict lappend straps [dict get $capacitor bottom] $bottom_x
        dict set capacitor x $x
        dict set capacitor top_x $top_x
        dict set capacitor bottom_x $bottom_x
        lappend capacitors $capacitor
        set edge [expr {$x + [dict get $capacitor high]}]
    }

    # Channel lines and heights
    lassign [pack_lines $upper $straps] upper_lines upper_count
    lassign [gate_inside $lower] lower_lines lower_count
    set upper_y [dict create]
    dict for {net line} $upper_lines {
        dict set upper_y $net [expr {$row_top + 1.0 + [lindex $line 0] * $upper_pitch}]
    }
    set lower_y [dict create]
    dict for {net line} $lower_lines {
        dict set lower_y $net [expr {-1.0 - [lindex $line 0] * $lower_pitch}]
    }
    set channel_top [expr {$row_top + 1.0 + ($upper_count - 1) * $upper_pitch + 0.2}]

    # Devices with their stubs: strips and ring ties rise on metal2 to the metal3 lines or the
    # boost bar, gates drop on metal1 to the metal2 lines and strips on the gate on metal2
    foreach device $devices {
        set x0 [dict get $device x]
        set y0 [dict get $device y]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        getcell [dict get $device cell] child 0 0
        identify [dict get $device name]

        set risers {}
        foreach contact [dict get $device strips] net [strip_nets $device] {
            set x [expr {$x0 + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
            if {$net eq "gate"} {
                set y [expr {$y0 + [lindex $contact 1] + 0.16}]
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                rect metal2 [expr {$x - 0.13}] [expr {[dict get $lower_y gate] - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            } else {
                lappend risers $net $x [expr {$y0 + [lindex $contact 3] - 0.16}]
            }
        }
        set ring [lindex [lsort -real -index 0 [dict get $device rects metal1]] 0]
        lappend risers [dict get $device bulk] [ring_x $device] [expr {$y0 + [lindex $ring 3] - 0.16}]
        foreach {net x y} $risers {
            set line [expr {$net eq "boost" ? $boost_y : [dict get $upper_y $net]}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $line
            via2_narrow $x $line
        }

        set gates [dict get $device gates]
        set bar_y [expr {$y0 + ([lindex $gates 0 1] + [lindex $gates 0 3]) / 2.0}]
        rect metal1 [expr {$x0 + [lindex $gates 0 0] - 0.06}] [expr {$bar_y - 0.115}] \
            [expr {$x0 + [lindex $gates end 2] + 0.06}] [expr {$bar_y + 0.115}]
        set x [expr {$x0 + ([lindex $gates 0 0] + [lindex $gates end 2]) / 2.0}]
        set line [dict get $lower_y [dict get $device gate]]
        rect metal1 [expr {$x - 0.115}] $line [expr {$x + 0.115}] $bar_y
        via1 $x $line
    }

    # Spines across the row
    dict for {net x} $spines {
        via2 $x [dict get $lower_y $net]
        via3 $x [dict get $lower_y $net]
        via3 $x [dict get $upper_y $net]
        rect metal4 [expr {$x - 0.15}] [dict get $lower_y $net] [expr {$x + 0.15}] [dict get $upper_y $net]
    }

    # Boost bar and channel lines
    rect metal3 [expr {$boost_low - 0.3}] [expr {$boost_y - 0.2}] [expr {$boost_high + 0.3}] [expr {$boost_y + 0.2}]
    dict for {net line} $upper_lines {
        lassign $line index low high
        set y [dict get $upper_y $net]
        rect metal3 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
    }
    dict for {net line} $lower_lines {
        lassign $line index low high
        set y [dict get $lower_y $net]
        rect metal2 [expr {$low - 0.16}] [expr {$y - 0.1}] [expr {$high + 0.16}] [expr {$y + 0.1}]
    }

    # Capacitors and their straps
    set cap_y [expr {$channel_top + $cap_clear}]
    foreach capacitor $capacitors {
        set x [dict get $capacitor x]
        set y [on_grid [expr {$cap_y - [dict get $capacitor base]}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell [dict get $capacitor cell] child 0 0
        identify [dict get $capacitor name]
        lassign [lindex [dict get $capacitor rects mimcapcontact] 0] c1 c2 c3 c4
        lassign [lindex [dict get $capacitor rects via3] 0] v1 v2 v3 v4
        foreach {plate reach} [list top [expr {$y + $c2 + 0.3}] bottom [expr {$y + $v2 + 0.3}]] {
            set strap_x [dict get $capacitor ${plate}_x]
            set net [dict get $capacitor $plate]
            set line [expr {$net eq "boost" ? $boost_y : [dict get $upper_y $net]}]
            via3 $strap_x $line
            rect metal4 [expr {$strap_x - 0.15}] $line [expr {$strap_x + 0.15}] $reach
        }
    }

    # Neighbouring PMOS on one bulk share their n-well
    foreach left [lrange $devices 0 end-1] right [lrange $devices 1 end] {
        if {[dict get $left kind] ne "pfet" || [dict get $right kind] ne "pfet" || [dict get $left bulk] ne [dict get $right bulk]} {
            continue
        }
        lassign [lindex [dict get $left rects nwell] 0] a1 a2 a3 a4
        lassign [lindex [dict get $right rects nwell] 0] b1 b2 b3 b4
        rect nwell [expr {[dict get $left x] + $a3}] [expr {max([dict get $left y] + $a2, [dict get $right y] + $b2)}] \
            [expr {[dict get $right x] + $b1}] [expr {min([dict get $left y] + $a4, [dict get $right y] + $b4)}]
    }

    # Ports in the schematic's order, in and out at the main pair, then every inner net
    set index 1
    foreach net $ports {
        if {[dict exists $upper_lines $net]} {
            port_label $net metal3 [expr {[lindex [dict get $upper_lines $net] 1] - 0.1}] [dict get $upper_y $net] $index
        } else {
            port_label $net metal2 [expr {[lindex [dict get $lower_lines $net] 1] - 0.06}] [dict get $lower_y $net] $index
        }
        incr index
    }
    set nets [lsort -unique [concat [dict keys $upper_lines] [dict keys $lower_lines]]]
    foreach net $nets {
        if {$net in $ports} {
            continue
        }
        if {[dict exists $upper_lines $net]} {
            net_label $net metal3 [expr {[lindex [dict get $upper_lines $net] 2] + 0.1}] [dict get $upper_y $net]
        } else {
            net_label $net metal2 [expr {[lindex [dict get $lower_lines $net] 2] + 0.06}] [dict get $lower_y $net]
        }
    }
    net_label boost metal3 [expr {$boost_high + 0.1}] $boost_y

    full_drc
    puts "$cell size (um) = [lmap value [box size] {expr {$value * 0.005}}]"
    gds write $::out/$cell.gds
}

draw_switch sample_switch
draw_switch sample_switch_range
quit -noprompt
