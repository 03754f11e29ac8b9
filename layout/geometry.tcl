# Geometry helpers shared by the layout scripts (um)

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Generated devices
#
# A generator cell is written out once and its rectangles read back, so the wiring
# finds the contacts wherever the generator put them.

proc mag_rects {path} {
    set layers [dict create]
    set layer ""
    set bbox {}
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    dict set layers bbox $bbox
    return $layers
}

proc layer_rects {rects names} {
    set found {}
    foreach name $names {
        if {[dict exists $rects $name]} {
            lappend found {*}[dict get $rects $name]
        }
    }
    return [lsort -real -index 0 $found]
}

# Make a device cell and return {cell geometry}. A device faces up (gate contacts on
# top, sources and drains left free at the bottom) or down. A mixed device asks for
# its contacts at the bottom and takes those that the generator puts on top as well.
# extra holds more generator parameters.
proc make_device {parent kind w l nf facing {extra {}}} {
    global out
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params topc [expr {$facing eq "up"}]
    dict set params botc [expr {$facing ne "up"}]
    set params [dict merge $params $extra]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$params]
    load $cell
    save $out/cells/$cell
    set rects [mag_rects $out/cells/$cell.mag]
    load $parent
    set diff [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$kind eq "nfet" ? "psubdiffcont" : "nsubdiffcont"}]
    set strips [layer_rects $rects $diff]
    set gates [layer_rects $rects polycont]

    # At the shortest lengths the generator alternates gate contacts top and bottom
    # on multi-finger devices, which single-sided wiring cannot reach
    set strip_low [tcl::mathfunc::min {*}[lmap contact $strips {lindex $contact 1}]]
    set strip_high [tcl::mathfunc::max {*}[lmap contact $strips {lindex $contact 3}]]
    foreach contact $gates {
        if {($facing eq "up" && [lindex $contact 1] < $strip_high)
                || ($facing eq "down" && [lindex $contact 3] > $strip_low)} {
            error "$kind w=$w l=$l nf=$nf has a gate contact on the wrong side"
        }
    }

    # The ring segment that the source and drain stubs cross
    set taps [lsort -real -index 1 [layer_rects $rects $tap]]
    set crossed [expr {$facing eq "up" ? [lindex $taps 0] : [lindex $taps end]}]
    return [list $cell [dict create bbox [dict get $rects bbox] strips $strips gates $gates \
        ring $crossed rects $rects]]
}

# Port label on a small square of metal
proc port_label {net layer x y index} {
    net_label $net $layer $x $y
    port make $index
}

# A label that names an inner net, so that an extraction names it as the schematic does
proc net_label {net layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
}

# Magic's full DRC over the top cell; prints each rule and the total
proc full_drc {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc: $why ([llength $boxes])"
    }
    puts "magic_drc_errors = $count"
}

# Via2 with pads no wider than a track, so tracks can sit 0.42 um apart
proc via2_narrow {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Devices of one subcircuit in netlist order, as dicts: transistors with name kind drain
# gate source bulk w (per finger) l nf, and MIM capacitors with name top bottom w l
proc read_subckt {path subckt} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set inside 0
    set devices {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq $subckt} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            return $devices
        }
        set model [lsearch -inline -glob $fields sky130_fd_pr__*]
        if {![string match x* $first] || $model eq ""} {
            continue
        }
        set values [dict create nf 1]
        foreach field [lrange $fields [expr {[lsearch $fields $model] + 1}] end] {
            lassign [split $field =] key value
            dict set values [string tolower $key] $value
        }
        if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            lassign $fields name top bottom
            lappend devices [dict create name $name kind mim top $top bottom $bottom \
                w [dict get $values w] l [dict get $values l]]
        } elseif {[regexp {^sky130_fd_pr__(n|p)fet_01v8$} $model -> kind]} {
            lassign $fields name drain gate source bulk
            set nf [dict get $values nf]
            lappend devices [dict create name $name kind ${kind}fet drain $drain gate $gate source $source \
                bulk $bulk w [expr {[dict get $values w] / double($nf)}] l [dict get $values l] nf $nf]
        } else {
            error "$path: $subckt holds $model, which no generator here draws"
        }
    }
    error "$path: no subcircuit $subckt"
}

# MIM capacitor cell and its rectangles, as make_device returns them
proc make_mim {parent w l} {
    global out
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$params]
    load $cell
    save $out/cells/$cell
    set rects [mag_rects $out/cells/$cell.mag]
    load $parent
    return [list $cell $rects]
}

# Devices side by side from the left in the order given, gap apart, and well_gap apart where
# two PMOS sit on different bulks. Each device needs its bbox, kind and bulk. Returns
# {devices width}, each device with its x.
proc place_row {devices gap well_gap} {
    set x 0.0
    set previous {}
    set placed {}
    foreach device $devices {
        lassign [dict get $device bbox] b1 b2 b3 b4
        if {$previous ne ""} {
            set space $gap
            if {[dict get $previous kind] eq "pfet" && [dict get $device kind] eq "pfet"
                    && [dict get $previous bulk] ne [dict get $device bulk]} {
                set space $well_gap
            }
            set x [expr {$x + $space}]
        }
        dict set device x [on_grid [expr {$x - $b1}]]
        set x [expr {$x + $b3 - $b1}]
        lappend placed $device
        set previous $device
    }
    return [list $placed $x]
}

# Lines of a routing channel: nets whose extents keep 1 um apart share a line. terminals
# holds {net x} pairs and extra more x for a net. Returns {lines count}, where lines maps
# each net to {line low high}.
proc pack_lines {terminals {extra {}}} {
    set extents [dict create]
    foreach terminal $terminals {
        lassign $terminal net x
        dict lappend extents $net $x
    }
    dict for {net xs} $extra {
        dict lappend extents $net {*}$xs
    }
    set spans [lsort -real -index 1 [lmap {net xs} $extents {list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}]]
    set ends {}
    set lines [dict create]
    foreach span $spans {
        lassign $span net low high
        set line 0
        while {$line < [llength $ends] && [lindex $ends $line] + 1.0 > $low} {
            incr line
        }
        if {$line == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $line $high
        }
        dict set lines $net [list $line $low $high]
    }
    return [list $lines [llength $ends]]
}
