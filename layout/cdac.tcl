# Capacitor array (cdac): unit grid with a dummy ring, bus, and the driver row below it.
# From the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac.tcl

set out build/layout
file mkdir $out/cells
addpath $out/cells

source layout/geometry.tcl

# Schematic: unit counts per bottom net, unit size and the devices in netlist order
set counts [dict create]
set transistors {}
foreach device [read_subckt circuits/cdac.sp cdac] {
    if {[dict get $device kind] eq "mim"} {
        dict incr counts [dict get $device bottom]
        set side [dict get $device w]
    } else {
        lappend transistors $device
    }
}

# Unit grid. A capm keeps 1.34 um from any metal3 but its own (capm.11), and the via
# to each unit's track sits on a rim under the unit, 0.1 um clear of the capm.
set total [tcl::mathop::+ {*}[dict values $counts]]
set size [expr {int(round(sqrt($total)))}]
set half [expr {$size / 2}]
if {$size * $size != $total || $size % 2} {
    error "$total units make no even square grid"
}
set clear 1.34
set margin 0.22
set rim 0.42
set pitch_x [on_grid [expr {$side + $margin + $clear + 0.04}]]
set pitch_y [on_grid [expr {$side + $rim + $clear + 0.04}]]
set slot_pitch 0.42
set slots 6

# Column pairs from the centre out, by bit; the centre pair takes bit 5 and the small bits
set pair_bits {small 9 8 9 7 9 8 9 6 9 8 9 7 9 8 9}
set grid [dict create]
for {set pair 0} {$pair < $half} {incr pair} {
    set bit [lindex $pair_bits $pair]
    set left [expr {$half - 1 - $pair}]
    set right [expr {$half + $pair}]
    if {$bit ne "small"} {
        for {set row 0} {$row < $size} {incr row} {
            dict set grid [list $left $row] bottom$bit
            dict set grid [list $right $row] bottom$bit
        }
    }
}
foreach bit {9 8 7 6} {
    set placed [llength [lsearch -all [dict values $grid] bottom$bit]]
    set wanted [dict get $counts bottom$bit]
    foreach {port ranged} {rngh 9 rngl 8} {
        if {$bit == $ranged} {
            incr wanted [dict get $counts $port]
        }
    }
    if {$placed != $wanted} {
        error "bit $bit has $wanted units and $placed places"
    }
}

# Small bits nest about the centre, four units a step outward, so each centroid stays on
# the centre; bit 0 and the dummy unit share the innermost step on the diagonal.
set small [lsort -command {apply {{a b} {
    global counts
    set order [expr {[dict get $counts $a] - [dict get $counts $b]}]
    expr {$order ? $order : [string compare $a $b]}
}}} [lmap net [dict keys $counts] {expr {$net in {bottom9 bottom8 bottom7 bottom6 rngh rngl} ? [continue] : $net}}]]
set places {}
for {set step 0} {$step < $half} {incr step} {
    set low [expr {$half - 1 - $step}]
    set high [expr {$half + $step}]
    lappend places [list [expr {$half - 1}] $low] [list $half $high] [list [expr {$half - 1}] $high] [list $half $low]
}
set index 0
foreach net $small {
    for {set unit 0} {$unit < [dict get $counts $net]} {incr unit} {
        dict set grid [lindex $places $index] $net
        incr index
    }
}
if {$index != 2 * $size} {
    error "the small bits fill $index of the [expr {2 * $size}] centre places"
}

# Range units spread over their bit's columns in point-symmetric pairs
foreach {port bit} {rngh 9 rngl 8} {
    set columns [lmap pair [lsearch -all $pair_bits $bit] {expr {$half - 1 - $pair}}]
    set count [dict get $counts $port]
    set pairs [expr {($count + 1) / 2}]
    for {set index 0} {$index < $pairs} {incr index} {
        set column [lindex $columns [expr {$index % [llength $columns]}]]
        set row [expr {int(($index + 0.5) * $size / $pairs)}]
        dict set grid [list $column $row] $port
        if {2 * $index + 1 < $count} {
            dict set grid [list [expr {$size - 1 - $column}] [expr {$size - 1 - $row}]] $port
        }
    }
}
set check [dict create]
dict for {place net} $grid {
    dict incr check $net
}
dict for {net count} $counts {
    if {[dict get $check $net] != $count} {
        error "$net has $count units and [dict get $check $net] places"
    }
}

# Tracks: one metal2 track under each column for each net of that column
set tracks [dict create]
for {set column 0} {$column < $size} {incr column} {
    set nets {}
    for {set row 0} {$row < $size} {incr row} {
        set net [dict get $grid [list $column $row]]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    if {[llength $nets] > $slots} {
        error "column $column holds [llength $nets] nets"
    }
    for {set index 0} {$index < [llength $nets]} {incr index} {
        set slot [expr {[llength $nets] > 1 ? round($index * ($slots - 1.0) / ([llength $nets] - 1)) : 0}]
        dict set tracks [list $column [lindex $nets $index]] [expr {$column * $pitch_x - $margin + 0.165 + $slot * $slot_pitch}]
    }
}

# Driver row: devices in netlist order, bit 9 first, then the isolation gate control
# and the isolation gates
set gap 0.8
set well_gap 2.0
cellname create cdac
load cdac
box values 0 0 0 0

set cells [dict create]
set shaped {}
foreach device $transistors {
    set key [list [dict get $device kind] [format %.4g [dict get $device w]] [dict get $device l] [dict get $device nf]]
    if {![dict exists $cells $key]} {
        dict set cells $key [make_device cdac {*}$key mixed {viagl 100}]
    }
    lassign [dict get $cells $key] cell shape
    lappend shaped [dict merge $device $shape [dict create cell $cell]]
}
lassign [place_row $shaped $gap $well_gap] devices devices_width
set array_centre [expr {(($size - 1) * $pitch_x + $side) / 2.0}]
set shift [on_grid [expr {$array_centre - $devices_width / 2.0}]]
set devices [lmap device $devices {dict set device x [expr {[dict get $device x] + $shift}]}]
set row_height [tcl::mathfunc::max {*}[lmap device $devices {expr {[lindex [dict get $device bbox] 3] - [lindex [dict get $device bbox] 1]}}]]

proc strip_nets {device} {
    set nets {}
    for {set index 0} {$index <= [dict get $device nf]} {incr index} {
        lappend nets [dict get $device [expr {$index % 2 ? "drain" : "source"}]]
    }
    return $nets
}

# Terminals, as {net x}: strips and ring ties above the row, gates below. Strips
# alternate source and drain from the left.
set upper {}
set lower {}
set spines [dict create]
foreach device $devices {
    set x0 [dict get $device x]
    foreach contact [dict get $device strips] net [strip_nets $device] {
        lappend upper [list $net [expr {$x0 + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}]]
    }
    set ring [lindex [lsort -real -index 0 [dict get $device rects metal1]] 0]
    lappend upper [list [dict get $device bulk] [expr {$x0 + ([lindex $ring 0] + [lindex $ring 2]) / 2.0}]]
    set gates [dict get $device gates]
    set bottom [lsort -real -index 1 $gates]
    set low_y [lindex $bottom 0 1]
    set bottom_gates [lmap contact $gates {expr {abs([lindex $contact 1] - $low_y) < 0.01 ? $contact : [continue]}}]
    lappend lower [list [dict get $device gate] [expr {$x0 + ([lindex $bottom_gates 0 0] + [lindex $bottom_gates end 2]) / 2.0}]]
}
set upper_nets [lsort -unique [lmap terminal $upper {lindex $terminal 0}]]
set lower_nets [lsort -unique [lmap terminal $lower {lindex $terminal 0}]]

# Nets on both sides of the row get a metal4 spine over the left ring of the first
# device that their gate terminal belongs to
foreach device $devices {
    set net [dict get $device gate]
    if {$net in $upper_nets && ![dict exists $spines $net]} {
        set ring [lindex [lsort -real -index 0 [dict get $device rects metal1]] 0]
        set x [expr {[dict get $device x] + ([lindex $ring 0] + [lindex $ring 2]) / 2.0}]
        dict set spines $net $x
        lappend upper [list $net $x]
        lappend lower [list $net $x]
    }
}

# Bus nets reach the row through one metal4 link each, at the strip nearest their tracks
set bus_nets [lsort -unique [dict values $grid]]
set links [dict create]
foreach net $bus_nets {
    set xs [lmap {key x} $tracks {expr {[lindex $key 1] eq $net ? $x : [continue]}}]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set best {}
    foreach terminal $upper {
        lassign $terminal name x
        if {$name ne $net} {
            continue
        }
        set taken [concat [dict values $spines] [dict values $links]]
        if {[llength [lmap other $taken {expr {abs($other - $x) < 0.8 ? 1 : [continue]}}]]} {
            continue
        }
        if {$best eq "" || abs($x - $mean) < abs($best - $mean)} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "$net has no strip free for its link"
    }
    dict set links $net $best
}

lassign [pack_lines $upper] upper_lines upper_count
lassign [pack_lines $lower] lower_lines lower_count
set bus_extra [dict create]
foreach net $bus_nets {
    dict set bus_extra $net [concat [dict get $links $net] [lmap {key x} $tracks {expr {[lindex $key 1] eq $net ? $x : [continue]}}]]
}
dict lappend bus_extra vss [expr {-$pitch_x}]

# Heights, top down: array, bus (vss first, next to the ring), upper channel, row, lower channel
set bus_order [concat vss [lsort -decreasing [lsearch -all -inline -not $bus_nets vss]]]
set bus_top [expr {-$pitch_y - $clear - 0.45}]
set bus_y [dict create]
for {set index 0} {$index < [llength $bus_order]} {incr index} {
    dict set bus_y [lindex $bus_order $index] [expr {$bus_top - $index * 0.8}]
}
set upper_top [expr {[dict get $bus_y [lindex $bus_order end]] - 1.2}]
set row_top [expr {$upper_top - ($upper_count - 1) * 0.8 - 1.0}]
set row_y [on_grid [expr {$row_top - $row_height}]]
set lower_top [expr {$row_y - 1.0}]
proc upper_y {net} {
    global upper_lines upper_top
    return [expr {$upper_top - [lindex [dict get $upper_lines $net] 0] * 0.8}]
}
proc lower_y {net} {
    global lower_lines lower_top
    return [expr {$lower_top - [lindex [dict get $lower_lines $net] 0] * 0.5}]
}

# Via2 with pads no wider than a track, so tracks can sit 0.42 um apart
proc via2_narrow {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Units: metal3 plate joined to the plate above where both are one net, capm, and the
# top-plate contact
set top_y [expr {($size - 1) * $pitch_y}]
dict for {place net} $grid {
    lassign $place column row
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    set above [expr {$row + 1 < $size && [dict get $grid [list $column [expr {$row + 1}]]] eq $net}]
    set plate_top [expr {$above ? $y + $pitch_y - $rim : $y + $side + 0.14}]
    rect metal3 [expr {$x - $margin}] [expr {$y - $rim}] [expr {$x + $side + $margin}] $plate_top
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
    via2_narrow [dict get $tracks [list $column $net]] [expr {$y - 0.25}]
}

# Tracks down to the bus
dict for {key x} $tracks {
    lassign $key column net
    set rows [lmap row [lsort -integer [lmap place [dict keys $grid] {lindex $place 1}]] {
        expr {[dict get $grid [list $column $row]] eq $net ? $row : [continue]}}]
    set high [expr {[tcl::mathfunc::max {*}$rows] * $pitch_y - 0.25}]
    set low [dict get $bus_y $net]
    rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
    via2_narrow $x $low
}

# Top plate: a metal4 strip over each column, joined above and below the units, and
# led out through the ring between the two centre columns
set join_low [expr {-$pitch_y + $side + 0.45}]
set join_high [expr {$top_y + $side + 0.3}]
for {set column 0} {$column < $size} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect metal4 [expr {$x + 0.15}] $join_low [expr {$x + $side - 0.15}] [expr {$join_high + 1.05}]
}
set east [expr {($size - 1) * $pitch_x + $side - 0.15}]
rect metal4 0.15 $join_low $east [expr {$join_low + 1.05}]
rect metal4 0.15 $join_high $east [expr {$join_high + 1.05}]
set exit_x [expr {($half - 1) * $pitch_x + ($side + $pitch_x) / 2.0}]
set exit_top [expr {$size * $pitch_y + $side + 0.9}]
rect metal4 [expr {$exit_x - 0.3}] $join_high [expr {$exit_x + 0.3}] $exit_top

# Dummy ring on vss: metal3 bands under the dummies, each dummy's top plate tied to its
# band through a via3 on its outer side
set west [expr {-$pitch_x}]
set far [expr {$size * $pitch_x}]
set south [expr {-$pitch_y}]
set north [expr {$size * $pitch_y}]
rect metal3 [expr {$west - 0.55}] [expr {$north - $rim}] [expr {$far + $side + 0.55}] [expr {$north + $side + 0.55}]
rect metal3 [expr {$west - 0.55}] [expr {$south - 0.55}] [expr {$far + $side + 0.55}] [expr {$south + $side + 0.14}]
rect metal3 [expr {$west - 0.55}] [expr {$south - 0.55}] [expr {$west + $side + $margin}] [expr {$north + $side + 0.55}]
rect metal3 [expr {$far - $margin}] [expr {$south - 0.55}] [expr {$far + $side + 0.55}] [expr {$north + $side + 0.55}]
for {set column -1} {$column <= $size} {incr column} {
    for {set row -1} {$row <= $size} {incr row} {
        if {$column >= 0 && $column < $size && $row >= 0 && $row < $size} {
            continue
        }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
        if {$row == $size} {
            lassign [list [expr {$x + $side / 2.0}] [expr {$y + $side + 0.3}]] via_x via_y
        } elseif {$row == -1} {
            lassign [list [expr {$x + $side / 2.0}] [expr {$y - 0.3}]] via_x via_y
        } elseif {$column == -1} {
            lassign [list [expr {$x - 0.3}] [expr {$y + $side / 2.0}]] via_x via_y
        } else {
            lassign [list [expr {$x + $side + 0.3}] [expr {$y + $side / 2.0}]] via_x via_y
        }
        rect metal4 [expr {min($x + 0.15, $via_x - 0.165)}] [expr {min($y + 0.15, $via_y - 0.165)}] \
            [expr {max($x + $side - 0.15, $via_x + 0.165)}] [expr {max($y + $side - 0.15, $via_y + 0.165)}]
        rect via3 [expr {$via_x - 0.16}] [expr {$via_y - 0.16}] [expr {$via_x + 0.16}] [expr {$via_y + 0.16}]
    }
}

# Bus lines on metal3; vss also joins the ring's west band
dict for {net y} $bus_y {
    set xs [dict get $bus_extra $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
}
rect metal3 [expr {$west - 0.55}] [dict get $bus_y vss] [expr {$west + $side + $margin}] [expr {$south - 0.55}]

# Links from the bus to the upper channel
dict for {net x} $links {
    set y [upper_y $net]
    via3 $x [dict get $bus_y $net]
    via3 $x $y
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [dict get $bus_y $net]
}

# Devices, and their nets' stubs: strips and ring ties rise on metal2 to metal3 lines
# above the row, gates drop on metal1 to metal2 lines below it
foreach device $devices {
    set x0 [dict get $device x]
    set y0 [on_grid [expr {$row_y - [lindex [dict get $device bbox] 1]}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    getcell [dict get $device cell] child 0 0
    identify [dict get $device name]

    set strips [dict get $device strips]
    foreach contact $strips net [strip_nets $device] {
        set x [expr {$x0 + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
        set y [expr {$y0 + [lindex $contact 3] - 0.16}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [upper_y $net]
        via2_narrow $x [upper_y $net]
    }
    set ring [lindex [lsort -real -index 0 [dict get $device rects metal1]] 0]
    set x [expr {$x0 + ([lindex $ring 0] + [lindex $ring 2]) / 2.0}]
    set y [expr {$y0 + [lindex $ring 3] - 0.16}]
    set net [dict get $device bulk]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [upper_y $net]
    via2_narrow $x [upper_y $net]

    # Gate bars; contacts that the generator put on top join the bottom bar through a
    # metal4 strap right of the last strip
    set gates [dict get $device gates]
    set low_y [lindex [lsort -real -index 1 $gates] 0 1]
    set bottom [lmap contact $gates {expr {abs([lindex $contact 1] - $low_y) < 0.01 ? $contact : [continue]}}]
    set top [lmap contact $gates {expr {abs([lindex $contact 1] - $low_y) < 0.01 ? [continue] : $contact}}]
    set strap [expr {$x0 + [lindex $strips end 2] + 0.4}]
    foreach bar [list $bottom $top] {
        if {![llength $bar]} {
            continue
        }
        set bar_y [expr {$y0 + ([lindex $bar 0 1] + [lindex $bar 0 3]) / 2.0}]
        set right [expr {[llength $top] ? $strap + 0.16 : $x0 + [lindex $bar end 2] + 0.06}]
        rect metal1 [expr {$x0 + [lindex $bar 0 0] - 0.06}] [expr {$bar_y - 0.115}] $right [expr {$bar_y + 0.115}]
        if {[llength $top]} {
            via1 $strap $bar_y
            via2 $strap $bar_y
            via3 $strap $bar_y
            lappend strap_ends $bar_y
        }
    }
    if {[llength $top]} {
        rect metal4 [expr {$strap - 0.25}] [lindex $strap_ends 0] [expr {$strap + 0.25}] [lindex $strap_ends 1]
        unset strap_ends
    }
    set bar_y [expr {$y0 + ([lindex $bottom 0 1] + [lindex $bottom 0 3]) / 2.0}]
    set x [expr {$x0 + ([lindex $bottom 0 0] + [lindex $bottom end 2]) / 2.0}]
    set net [dict get $device gate]
    rect metal1 [expr {$x - 0.115}] [lower_y $net] [expr {$x + 0.115}] $bar_y
    via1 $x [lower_y $net]
}

# Spines across the row
dict for {net x} $spines {
    via2 $x [lower_y $net]
    via3 $x [lower_y $net]
    via3 $x [upper_y $net]
    rect metal4 [expr {$x - 0.15}] [lower_y $net] [expr {$x + 0.15}] [upper_y $net]
}

# Channel lines
dict for {net line} $upper_lines {
    lassign $line index low high
    rect metal3 [expr {$low - 0.3}] [expr {[upper_y $net] - 0.2}] [expr {$high + 0.3}] [expr {[upper_y $net] + 0.2}]
}
dict for {net line} $lower_lines {
    lassign $line index low high
    rect metal2 [expr {$low - 0.16}] [expr {[lower_y $net] - 0.1}] [expr {$high + 0.16}] [expr {[lower_y $net] + 0.1}]
}

# Neighbouring PMOS on one supply share their n-well
foreach left [lrange $devices 0 end-1] right [lrange $devices 1 end] {
    if {[dict get $left kind] ne "pfet" || [dict get $right kind] ne "pfet" || [dict get $left bulk] ne [dict get $right bulk]} {
        continue
    }
    lassign [lindex [dict get $left rects nwell] 0] a1 a2 a3 a4
    lassign [lindex [dict get $right rects nwell] 0] b1 b2 b3 b4
    set left_y [expr {$row_y - [lindex [dict get $left bbox] 1]}]
    set right_y [expr {$row_y - [lindex [dict get $right bbox] 1]}]
    rect nwell [expr {[dict get $left x] + $a3}] [expr {max($left_y + $a2, $right_y + $b2)}] \
        [expr {[dict get $right x] + $b1}] [expr {min($left_y + $a4, $right_y + $b4)}]
}

# Ports, in the schematic's order
set ports {top rngh rngl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample vref vdda vss}
set index 1
foreach net $ports {
    if {$net eq "top"} {
        port_label top metal4 $exit_x [expr {$exit_top - 0.2}] $index
    } elseif {[dict exists $bus_y $net]} {
        port_label $net metal3 [expr {[tcl::mathfunc::min {*}[dict get $bus_extra $net]] - 0.1}] [dict get $bus_y $net] $index
    } elseif {[dict exists $upper_lines $net]} {
        port_label $net metal3 [expr {[lindex [dict get $upper_lines $net] 1] - 0.1}] [upper_y $net] $index
    } else {
        port_label $net metal2 [expr {[lindex [dict get $lower_lines $net] 1] - 0.06}] [lower_y $net] $index
    }
    incr index
}

# Labels on the inner nets: each bit's bottom plates on its bus line, the rest on their channel line
set labelled $ports
foreach net $bus_nets {
    if {$net ni $labelled} {
        net_label $net metal3 [expr {[tcl::mathfunc::max {*}[dict get $bus_extra $net]] + 0.1}] [dict get $bus_y $net]
        lappend labelled $net
    }
}
foreach {lines layer proc_name} [list $upper_lines metal3 upper_y $lower_lines metal2 lower_y] {
    dict for {net line} $lines {
        if {$net ni $labelled} {
            net_label $net $layer [expr {[lindex $line 2] + 0.06}] [$proc_name $net]
            lappend labelled $net
        }
    }
}

# Checks and output
full_drc
puts "cdac size (um) = [lmap value [box size] {expr {$value * 0.005}}]"
puts "cdac range units = [dict get $counts rngh] [dict get $counts rngl]"

gds write $out/cdac.gds
quit -noprompt
