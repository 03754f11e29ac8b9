# Comparator layout (preamp, latch, sr_latch, latch clock inverter) from the kit's device generators.
# From the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

set out build/layout
file mkdir $out/cells
addpath $out/cells

source layout/geometry.tcl

# Devices, row by row and left to right

# place NAME KIND W L NF ROW SOURCE_DRAIN_NETS GATE_NET
proc place {name kind w l nf row strips gate} {
    global devices rows
    dict set devices $name [dict create kind $kind w $w l $l nf $nf row $row nets $strips gate $gate]
    dict lappend rows $row $name
}

set devices [dict create]
set rows [dict create]

# Row 0, preamp input pair: common centroid D A B B A D, two 2-finger units a device
# with the drain in the middle, and dummies tied off at both ends.
place dummy_left   nfet 3 0.4 2 0 {vss vss vss} vss
place pair_a_left  nfet 3 0.4 2 0 {tail dip tail} inp
place pair_b_left  nfet 3 0.4 2 0 {tail din tail} inn
place pair_b_right nfet 3 0.4 2 0 {tail din tail} inn
place pair_a_right nfet 3 0.4 2 0 {tail dip tail} inp
place dummy_right  nfet 3 0.4 2 0 {vss vss vss} vss

# Row 1, latch pull-downs and cross-coupled NMOS around the preamp tail
place latch_pull_p nfet 1.5 0.3 1 1 {vss outp} dip
place latch_n_p    nfet 1.5 0.3 1 1 {vss outp} outn
place preamp_tail  nfet 1 1 1 1 {vss tail} clk
place latch_n_n    nfet 1.5 0.3 1 1 {outn vss} outp
place latch_pull_n nfet 1.5 0.3 1 1 {outn vss} din

# Row 2, preamp resets and latch PMOS around the latch tail
place reset_p      pfet 1 0.15 1 2 {vdda dip} clk
place latch_p_p    pfet 3 0.3 1 2 {top outp} outn
place latch_tail   pfet 4 0.15 1 2 {vdda top} clkb
place latch_p_n    pfet 3 0.3 1 2 {outn top} outp
place reset_n      pfet 1 0.15 1 2 {din vdda} clk

# Row 3, set-reset latch PMOS around the clock inverter PMOS
place sr_p_r       pfet 1.68 0.15 1 3 {vdda x1} outn
place sr_p_q       pfet 1.68 0.15 1 3 {x1 q} qb
place clock_p      pfet 1.3 0.15 1 3 {vdda clkb} clk
place sr_p_qb      pfet 1.68 0.15 1 3 {qb x2} q
place sr_p_s       pfet 1.68 0.15 1 3 {x2 vdda} outp

# Row 4, set-reset latch NMOS around the clock inverter NMOS
place sr_n_r       nfet 0.84 0.15 1 4 {vss q} outn
place sr_n_q       nfet 0.84 0.15 1 4 {q vss} qb
place clock_n      nfet 0.65 0.15 1 4 {vss clkb} clk
place sr_n_qb      nfet 0.84 0.15 1 4 {vss qb} q
place sr_n_s       nfet 0.84 0.15 1 4 {qb vss} outp

# Rows 0, 2 and 4 face down, so each channel between rows takes either the gates of
# both its rows or the sources and drains of both. That keeps dip, din, outp, outn,
# q and qb each within three or four channels.
set facing {0 down 1 up 2 down 3 up 4 down}

# Nets on more than one track are joined by m3 spines; mirrored nets at mirrored x
set spines {
    vss -9.4   vss 9.4
    dip -5.9   din 5.9
    outp -3.3  outn 3.3
    q -1.9     qb 1.9
    tail 0     clk -0.8   clkb 0.8
}
set mirror {dip din din dip outp outn outn outp q qb qb q x1 x2 x2 x1 inp inn inn inp}

# Tracks nearest their row first; supplies farthest
set order {dip din outp outn tail top q qb x1 x2 inp inn clk clkb vdda vss}

# Ports, each labelled on its spine or, where the net has none, on its track
set ports {inp inn clk q qb vdda vss}

set pitch 0.5
set margin 0.5
set gap 0.6

cellname create comparator
load comparator
box values 0 0 0 0

# Device cells and their places along each row; equal heights abut and share their rings
set geometry [dict create]
set cells [dict create]
foreach {name device} $devices {
    set face [dict get $facing [dict get $device row]]
    set key "[dict get $device kind] [dict get $device w] [dict get $device l] [dict get $device nf] $face"
    if {![dict exists $cells $key]} {
        dict set cells $key [make_device comparator {*}$key]
    }
    lassign [dict get $cells $key] cell shape
    dict set geometry $name [dict merge $device $shape [dict create cell $cell facing $face]]
}

set row_count [dict size $rows]
dict for {row names} $rows {
    set width 0.0
    set previous {}
    foreach name $names {
        set box [dict get $geometry $name bbox]
        set height [expr {[lindex $box 3] - [lindex $box 1]}]
        if {$previous ne "" && abs($height - $previous) > 1e-6} {
            set width [expr {$width + $gap}]
        }
        dict set geometry $name left $width
        set width [expr {$width + [lindex $box 2] - [lindex $box 0]}]
        set previous $height
    }
    foreach name $names {
        set box [dict get $geometry $name bbox]
        dict set geometry $name x [on_grid [expr {[dict get $geometry $name left] - $width / 2.0 - [lindex $box 0]}]]
    }
}

# Terminals: every strip and every gate bar reaches one track of one channel. Channel c
# lies below row c; its lower tracks serve row c - 1 and its upper tracks row c.
set terminals {}
foreach {name device} $geometry {
    set row [dict get $device row]
    set x0 [dict get $device x]
    if {[dict get $device facing] eq "up"} {
        set strip_side [list $row upper]
        set gate_side [list [expr {$row + 1}] lower]
    } else {
        set strip_side [list [expr {$row + 1}] lower]
        set gate_side [list $row upper]
    }
    foreach contact [dict get $device strips] net [dict get $device nets] {
        lassign $contact x1 y1 x2 y2
        lappend terminals [list $name strip $net {*}$strip_side [expr {$x0 + ($x1 + $x2) / 2.0}] $contact]
    }
    set gates [dict get $device gates]
    set left [expr {$x0 + [lindex $gates 0 0] - 0.06}]
    set right [expr {$x0 + [lindex $gates end 2] + 0.06}]
    lappend terminals [list $name gate [dict get $device gate] {*}$gate_side [expr {($left + $right) / 2.0}] \
        [list $left $right]]
}

# Track extents along x, spines included
set extents [dict create]
foreach terminal $terminals {
    lassign $terminal name what net channel part x
    dict lappend extents [list $channel $part $net] $x
}
set spine_nets [dict create]
foreach {net x} $spines {
    dict lappend spine_nets $net $x
}
dict for {key xs} $extents {
    set net [lindex $key 2]
    if {[dict exists $spine_nets $net]} {
        lappend xs {*}[dict get $spine_nets $net]
    }
    dict set extents $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Track heights. Nets that both rows of a channel reach share a track in the middle,
# unless a stub from below would then cross one from above; a mirrored pair shares a
# height where their extents keep apart.
proc stubs_of {channel part} {
    global terminals
    set found {}
    foreach terminal $terminals {
        lassign $terminal name what net c side x
        if {$c == $channel && $side eq $part} {
            lappend found [list $net $x]
        }
    }
    return $found
}

proc lay_channel {channel start shared} {
    global order extents mirror pitch
    set groups [dict create]
    foreach part {lower upper} {
        set here {}
        foreach net $order {
            if {[dict exists $extents [list $channel $part $net]]} {
                lappend here $net
            }
        }
        dict set groups $part $here
    }

    # lower tracks nearest their row first, shared ones, upper tracks nearest their row last
    set sequence {}
    foreach net [dict get $groups lower] {
        if {$net ni $shared} {
            lappend sequence [list $net lower]
        }
    }
    foreach net [lreverse $shared] {
        lappend sequence [list $net both]
    }
    foreach net [lreverse [dict get $groups upper]] {
        if {$net ni $shared} {
            lappend sequence [list $net upper]
        }
    }

    set y $start
    set heights [dict create]
    set used [dict create]
    foreach entry $sequence {
        lassign $entry net part
        set parts [expr {$part eq "both" ? {lower upper} : [list $part]}]
        set span {}
        foreach side $parts {
            lappend span {*}[dict get $extents [list $channel $side $net]]
        }
        set span [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
        set height $y
        if {[dict exists $mirror $net] && [dict exists $used [dict get $mirror $net]]} {
            lassign [dict get $used [dict get $mirror $net]] other a b
            lassign $span c d
            if {$b + 0.6 < $c || $d + 0.6 < $a} {
                set height $other
            }
        }
        foreach side $parts {
            dict set heights [list $channel $side $net] [list $height $span]
        }
        if {$height == $y} {
            dict set used $net [list $y {*}$span]
            set y [expr {$y + $pitch}]
        }
    }
    return [list $heights $y]
}

# A stub rising to a track at or above one that a stub from above comes down to, at
# nearly the same x, would touch it, unless both land on one track of one net
proc crossings {channel heights} {
    set nets {}
    foreach low [stubs_of $channel lower] {
        lassign $low low_net low_x
        set low_y [lindex [dict get $heights [list $channel lower $low_net]] 0]
        foreach high [stubs_of $channel upper] {
            lassign $high high_net high_x
            set high_y [lindex [dict get $heights [list $channel upper $high_net]] 0]
            if {$low_net eq $high_net && $low_y == $high_y} {
                continue
            }
            if {abs($low_x - $high_x) < 0.42 && $high_y <= $low_y} {
                lappend nets $low_net $high_net
            }
        }
    }
    return [lsort -unique $nets]
}

set tracks [dict create]
set row_y [dict create]
set y 0.0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set y [expr {$y + $margin}]
    set shared {}
    foreach net $order {
        if {[dict exists $extents [list $channel lower $net]] && [dict exists $extents [list $channel upper $net]]} {
            lappend shared $net
        }
    }
    while 1 {
        lassign [lay_channel $channel $y $shared] heights end
        set clash [crossings $channel $heights]
        if {[llength $clash] == 0} {
            break
        }
        set before [llength $shared]
        set shared [lmap net $shared {expr {$net in $clash ? [continue] : $net}}]
        if {[llength $shared] == $before} {
            error "channel $channel: stubs of [join $clash {, }] cross"
        }
    }
    dict for {key entry} $heights {
        lassign $entry height span
        dict set tracks $key $height
        dict set extents $key $span
    }
    set y [expr {$end + $margin - $pitch}]
    if {$channel == $row_count} {
        break
    }

    # Row: every device has its bottom edge on y
    set top $y
    foreach name [dict get $rows $channel] {
        set box [dict get $geometry $name bbox]
        dict set geometry $name y [on_grid [expr {$y - [lindex $box 1]}]]
        set top [expr {max($top, $y + [lindex $box 3] - [lindex $box 1])}]
    }
    dict set row_y $channel [list $y $top]
    set y $top
}

# A net on one track needs no spine
set heights_of [dict create]
dict for {key y} $tracks {
    dict lappend heights_of [lindex $key 2] $y
}
set spines [concat {*}[lmap {net x} $spines {
    expr {[llength [lsort -unique -real [dict get $heights_of $net]]] > 1 ? [list $net $x] : [continue]}
}]]
set spine_nets [dict create]
foreach {net x} $spines {
    dict lappend spine_nets $net $x
}
dict for {key span} $extents {
    set xs {}
    foreach terminal $terminals {
        lassign $terminal name what net channel part x
        if {[list $channel $part $net] eq $key} {
            lappend xs $x
        }
    }
    set net [lindex $key 2]
    if {[dict exists $spine_nets $net]} {
        lappend xs {*}[dict get $spine_nets $net]
    }
    foreach other {lower upper} {
        set partner [list [lindex $key 0] $other $net]
        if {$partner ne $key && [dict exists $tracks $partner] && [dict get $tracks $partner] == [dict get $tracks $key]} {
            foreach terminal $terminals {
                lassign $terminal name what n channel part x
                if {[list $channel $part $n] eq $partner} {
                    lappend xs $x
                }
            }
        }
    }
    dict set extents $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Devices
foreach {name device} $geometry {
    box values [dict get $device x]um [dict get $device y]um [dict get $device x]um [dict get $device y]um
    getcell [dict get $device cell] child 0 0
    identify $name
}

# Stubs from the devices to their tracks
set landings [dict create]
foreach terminal $terminals {
    lassign $terminal name what net channel part x shape
    set device [dict get $geometry $name]
    set y0 [dict get $device y]
    set track [dict get $tracks [list $channel $part $net]]
    set reach [expr {$track + ($part eq "lower" ? 0.16 : -0.16)}]
    if {$what eq "strip"} {
        lassign $shape x1 y1 x2 y2
        set end [expr {$y0 + ($part eq "lower" ? $y2 : $y1)}]
        rect metal1 [expr {$x - 0.115}] [expr {min($end, $reach)}] [expr {$x + 0.115}] [expr {max($end, $reach)}]

        # the tap ring is tied where a supply strip crosses it
        set power [expr {[dict get $device kind] eq "nfet" ? "vss" : "vdda"}]
        if {$net eq $power} {
            lassign [dict get $device ring] t1 u1 t2 u2
            set ring_y [expr {$y0 + ($u1 + $u2) / 2.0}]
            rect locali [expr {$x - 0.145}] [expr {$y0 + $u1}] [expr {$x + 0.145}] [expr {$y0 + $u2}]
            rect mcon [expr {$x - 0.085}] [expr {$ring_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_y + 0.085}]
        }
    } else {
        lassign $shape left right
        set gates [dict get $device gates]
        set bar_y [expr {$y0 + ([lindex $gates 0 1] + [lindex $gates 0 3]) / 2.0}]
        rect metal1 $left [expr {$bar_y - 0.115}] $right [expr {$bar_y + 0.115}]
        rect metal1 [expr {$x - 0.115}] [expr {min($bar_y, $reach)}] [expr {$x + 0.115}] [expr {max($bar_y, $reach)}]
    }
    via1 $x $track
    dict lappend landings $track $x
}

# Vias close together on one track are joined, to leave no notch between their pads
dict for {track xs} $landings {
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {
            rect metal1 $a [expr {$track - 0.16}] $b [expr {$track + 0.16}]
            rect metal2 $a [expr {$track - 0.16}] $b [expr {$track + 0.16}]
        }
    }
}

# Spines and tracks
set spine_span [dict create]
foreach {net x} $spines {
    set ys {}
    dict for {key y} $tracks {
        if {[lindex $key 2] eq $net} {
            lappend ys $y
        }
    }
    if {[llength $ys] == 0} {
        error "spine $net at $x meets no track"
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via2 $x $y
    }
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.7} {
            rect metal2 [expr {$x - 0.2}] $a [expr {$x + 0.2}] $b
        }
    }
    dict lappend spine_span $net $x [lindex $ys 0] [lindex $ys end]
}

dict for {key y} $tracks {
    lassign [dict get $extents $key] low high
    rect metal2 [expr {$low - 0.16}] [expr {$y - 0.1}] [expr {$high + 0.16}] [expr {$y + 0.1}]
}

# A net on several tracks must have a spine
dict for {net ys} $heights_of {
    set count [llength [lsort -unique -real $ys]]
    if {$count > 1 && ![dict exists $spine_span $net]} {
        error "$net meets $count tracks and has no spine"
    }
}

# Integration capacitors beside the latch NMOS, mirrored with their bottom-plate
# contacts outside. The vss spine runs through each bottom plate, and m4 takes each
# top plate to its dip or din spine.
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 2
dict set params l 2
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$params]
load $mim
save $out/cells/$mim
set mim_rects [mag_rects $out/cells/$mim.mag]
load comparator
lassign [lindex [dict get $mim_rects mimcapcontact] 0] c1 d1 c2 d2
lassign [dict get $row_y 1] low high
set cap_y [expr {($low + $high) / 2.0}]
foreach {name side net} {cap_p -1 dip cap_n 1 din} {
    set cap_x [expr {$side * 9.3}]
    box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
    getcell $mim child 0 0
    if {$side < 0} {
        sideways
    }
    identify $name
    set plate_x [expr {$cap_x + $side * ($c1 + $c2) / 2.0}]
    set spine_x [lindex [dict get $spine_nets $net] 0]
    rect metal4 [expr {min($plate_x, $spine_x) - 0.25}] [expr {$cap_y - 0.25}] \
        [expr {max($plate_x, $spine_x) + 0.25}] [expr {$cap_y + 0.25}]
    via3 $spine_x $cap_y
}

# One n-well over both PMOS rows and the channel between them
set low 1e9
set high -1e9
set west 1e9
set east -1e9
foreach {name device} $geometry {
    if {[dict get $device kind] ne "pfet"} {
        continue
    }
    lassign [dict get $device bbox] b1 b2 b3 b4
    set x [dict get $device x]
    set y [dict get $device y]
    set low [expr {min($low, $y + $b2)}]
    set high [expr {max($high, $y + $b4)}]
    set west [expr {min($west, $x + $b1)}]
    set east [expr {max($east, $x + $b3)}]
}
rect nwell [expr {$west - 0.27}] [expr {$low - 0.27}] [expr {$east + 0.27}] [expr {$high + 0.27}]

# Ports
set index 1
foreach net $ports {
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] x low high
        port_label $net metal3 $x $high $index
    } else {
        set key [lindex [lsearch -inline -all -index 2 [dict keys $tracks] $net] 0]
        port_label $net metal2 [lindex [dict get $extents $key] 0] [dict get $tracks $key] $index
    }
    incr index
}

# Checks and output
full_drc
puts "comparator size (um) = [lmap value [box size] {expr {$value * 0.005}}]"

gds write $out/comparator.gds
quit -noprompt
