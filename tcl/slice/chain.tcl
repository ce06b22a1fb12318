# Diffusion chains

namespace eval mcml::slice {
    # Plan being drawn: chains, steps and the fingers used of each device
    variable draft {}
}

# Start a plan over a device list
proc mcml::slice::draft_begin {devices} {
    variable draft
    set draft [dict create chains {} steps {} used {} devices {}]
    foreach device $devices {
        dict set draft devices [dict get $device name] $device
    }
}

# Return the steps of the plan
proc mcml::slice::draft_steps {} {
    variable draft
    return [dict get $draft steps]
}

# Add one drawing step to the plan
proc mcml::slice::emit {args} {
    variable draft
    dict lappend draft steps $args
}

# Return a stored field of a chain
proc mcml::slice::chain_field {chain key} {
    variable draft
    if {![dict exists $draft chains $chain]} {
        error "the plan has no chain '$chain'"
    }
    return [dict get $draft chains $chain $key]
}

# Place a row of fingers that share their diffusion
#
# Each finger is {device left right}, naming a device of the schematic
# and the nets of the columns on its left and right, which must be the
# device's drain and source. x is the centre of the first column.
proc mcml::slice::place_chain {chain x fingers} {
    variable draft
    set cols [list [snap $x]]
    set nets {}
    set gates {}
    set kind ""
    set width ""
    foreach finger $fingers {
        lassign $finger name left right
        if {![dict exists $draft devices $name]} {
            error "chain $chain uses an unknown device '$name'"
        }
        set device [dict get $draft devices $name]
        set ends [lsort [list [dict get $device d] [dict get $device s]]]
        if {[lsort [list $left $right]] ne $ends} {
            error "chain $chain puts $name between $left and $right, but its drain and source are $ends"
        }
        if {$kind eq ""} {
            set kind [dict get $device kind]
            set width [dict get $device w]
        } elseif {$kind ne [dict get $device kind] || $width != [dict get $device w]} {
            error "chain $chain mixes finger widths or kinds at $name"
        }
        if {[llength $nets] == 0} {
            lappend nets $left
        } elseif {[lindex $nets end] ne $left} {
            error "chain $chain joins [lindex $nets end] to $left at $name"
        }
        lappend nets $right
        set l [dict get $device l]
        if {$width < [lindex [const ${kind}_finger] 0] - 1e-9 || ![on_step $width 0.01]} {
            error "chain $chain has a $width um finger of $name, which the kit's generator draws badly"
        }
        set x0 [lindex $cols end]
        lappend gates [list [snap [expr {$x0 + [pitch $l] / 2.0}]] $l [dict get $device g]]
        lappend cols [snap [expr {$x0 + [pitch $l]}]]

        # Draw the finger alone with the kit's generator, named after its device
        dict update draft used used {
            dict incr used $name
        }
        set finger ${name}_[dict get $draft used $name]
        if {$kind eq "nmos"} {
            emit device $finger nmos $width $l 1 $x0 [const nmos_bottom] top
        } else {
            emit device $finger pmos $width $l 1 $x0 [const pmos_bottom] bottom
        }
    }
    dict set draft chains $chain [dict create kind $kind w $width cols $cols nets $nets gates $gates]
    return [lindex $cols end]
}

# Return the centre of a column
proc mcml::slice::chain_col {chain i} {
    return [lindex [chain_field $chain cols] $i]
}

# Return the centre of a gate
proc mcml::slice::chain_gate {chain i} {
    return [lindex [chain_field $chain gates] $i 0]
}

# Return the first and last column of a chain
proc mcml::slice::chain_ends {chain} {
    set cols [chain_field $chain cols]
    return [list [lindex $cols 0] [lindex $cols end]]
}

# Return the height of a chain's gate contacts
proc mcml::slice::chain_pad {chain} {
    set w [chain_field $chain w]
    if {[chain_field $chain kind] eq "nmos"} {
        return [snap [expr {[const nmos_bottom] + $w + 0.22}]]
    }
    return [snap [expr {[const pmos_bottom] - 0.22}]]
}

# Return the lower and upper end of a chain's column metal
proc mcml::slice::chain_span {chain} {
    set w [chain_field $chain w]
    if {[chain_field $chain kind] eq "nmos"} {
        set bottom [const nmos_bottom]
    } else {
        set bottom [const pmos_bottom]
    }
    return [list [snap [expr {$bottom + 0.07}]] [snap [expr {$bottom + $w - 0.07}]]]
}

# Return half the width of a gate contact's metal
proc mcml::slice::gate_half {l} {
    return [snap [expr {max(0.13, $l / 2.0 - 0.02)}]]
}

# Return how far a gate strip must stretch past finger i to cover column j
proc mcml::slice::chain_reach {chain i j} {
    lassign [lindex [chain_field $chain gates] $i] x l
    return [snap [expr {abs([chain_col $chain $j] - $x) + 0.13 - [gate_half $l]}]]
}

# Tie a column to its rail
proc mcml::slice::chain_rail {chain i} {
    set x [chain_col $chain $i]
    lassign [chain_span $chain] y0 y1
    if {[chain_field $chain kind] eq "nmos"} {
        emit paint m1 [expr {$x - 0.13}] [lindex [const vss_rail] 1] [expr {$x + 0.13}] [expr {$y0 + 0.02}]
    } else {
        emit paint m1 [expr {$x - 0.13}] [expr {$y1 - 0.02}] [expr {$x + 0.13}] [lindex [const vdd_rail] 0]
    }
}

# Join the gate contacts of fingers i to j, stretched by left and right
proc mcml::slice::chain_strip {chain i j {left 0} {right 0}} {
    set gates [chain_field $chain gates]
    lassign [lindex $gates $i] xi li
    lassign [lindex $gates $j] xj lj
    set y [chain_pad $chain]
    emit paint m1 [expr {$xi - [gate_half $li] - $left}] [expr {$y - 0.08}] \
        [expr {$xj + [gate_half $lj] + $right}] [expr {$y + 0.08}]
}

# Run a column's metal to its gate contacts, for a diode
proc mcml::slice::chain_rise {chain i} {
    set x [chain_col $chain $i]
    lassign [chain_span $chain] y0 y1
    set y [chain_pad $chain]
    if {[chain_field $chain kind] eq "nmos"} {
        emit paint m1 [expr {$x - 0.13}] [expr {$y1 - 0.02}] [expr {$x + 0.13}] $y
    } else {
        emit paint m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y0 + 0.02}]
    }
}

# Join NMOS columns on a bar under the fingers
proc mcml::slice::chain_bar {chain cols} {
    lassign [const cs_bar] y0 y1
    set xs [lmap i $cols {chain_col $chain $i}]
    foreach x $xs {
        emit paint m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] 0.80
    }
    emit paint m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y1
}

# Join one column of each of two chains on a bar under the fingers
proc mcml::slice::chain_link {left i right j} {
    lassign [const cs_bar] y0 y1
    set x0 [chain_col $left $i]
    set x1 [chain_col $right $j]
    foreach x [list $x0 $x1] {
        emit paint m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] 0.80
    }
    emit paint m1 [expr {min($x0, $x1) - 0.13}] $y0 [expr {max($x0, $x1) + 0.13}] $y1
}

# Put a via on a column at height y and return y
#
# Narrow NMOS columns are stretched upwards to enclose the via.
proc mcml::slice::chain_via {chain i y} {
    set x [chain_col $chain $i]
    lassign [chain_span $chain] y0 y1
    if {$y + 0.145 > $y1 + 1e-6} {
        emit paint m1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y + 0.145}]
    }
    emit via via1 $x $y
    return $y
}

# Put a via on a chain's gate contact row at x and return its height
#
# The landing reaches away from the fingers, to keep clear of the columns.
proc mcml::slice::chain_gvia {chain x} {
    set y [chain_pad $chain]
    if {[chain_field $chain kind] eq "nmos"} {
        emit paint m1 [expr {$x - 0.15}] [expr {$y - 0.09}] [expr {$x + 0.15}] [expr {$y + 0.13}]
        set y [snap [expr {$y + 0.02}]]
    } else {
        emit paint m1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.09}]
        set y [snap [expr {$y - 0.02}]]
    }
    emit via via1 $x $y
    return $y
}

# Paint a Metal2 rectangle given by two corners
proc mcml::slice::emit_m2 {x0 y0 x1 y1} {
    emit paint m2 [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Run Metal2 along x between two via centres
proc mcml::slice::wire_x {y x0 x1} {
    emit_m2 [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.1}]
}

# Run Metal2 along y between two via centres
proc mcml::slice::wire_y {x y0 y1} {
    emit_m2 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.145}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.145}]
}

# Lift a Metal1 point at x, y to a Metal3 track
#
# A short lift is widened to keep the Metal2 area legal, or stretched
# upwards where a wider one would crowd its neighbours.
proc mcml::slice::lift {x y net {shape wide}} {
    set track [track_y $net]
    set lo [expr {min($y, $track) - 0.145}]
    set hi [expr {max($y, $track) + 0.145}]
    set half 0.1
    if {$shape eq "up"} {
        set hi [expr {max($hi, $lo + 0.72)}]
    } else {
        set half [expr {max(0.1, 0.072 / ($hi - $lo))}]
        set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    }
    emit via via1 $x $y
    emit_m2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
    emit via via2 $x $track
}

# Join two facing end columns of neighbouring chains on Metal1
proc mcml::slice::chain_jumper {left i right j} {
    lassign [chain_span $left] y0 y1
    lassign [chain_span $right] z0 z1
    emit paint m1 [chain_col $left $i] [expr {max($y0, $z0)}] [chain_col $right $j] [expr {min($y1, $z1)}]
}

# Refuse chains of one band that come closer than the Activ spacing
proc mcml::slice::check_chains {what} {
    variable draft
    foreach kind {nmos pmos} {
        set spans {}
        dict for {chain fields} [dict get $draft chains] {
            if {[dict get $fields kind] eq $kind} {
                lappend spans [list {*}[chain_ends $chain] $chain]
            }
        }
        set spans [lsort -real -index 0 $spans]
        foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
            if {[lindex $b 0] - [lindex $a 1] < 0.51 - 1e-6} {
                error "$what puts chain [lindex $b 2] too close to [lindex $a 2]"
            }
        }
    }
}

# Refuse a plan that draws a device's fingers other than once each
proc mcml::slice::check_drawn {what} {
    variable draft
    dict for {name device} [dict get $draft devices] {
        if {[dict get $device kind] ni {nmos pmos}} {
            continue
        }
        set drawn 0
        if {[dict exists $draft used $name]} {
            set drawn [dict get $draft used $name]
        }
        if {$drawn != [dict get $device nf]} {
            error "$what draws $drawn fingers of $name, which has [dict get $device nf]"
        }
    }
}

# Paint the tracks and label the rails and tracks as pins
#
# The kinds map SLEEPB, VRFP and VRFN to their pin kinds.
proc mcml::slice::emit_rails_and_tracks {width kinds} {
    lassign [const vss_rail] vss0 vss1
    lassign [const vdd_rail] vdd0 vdd1
    set tracks [track_rects $width]
    dict for {net rect} $tracks {
        emit paint m3 {*}$rect
    }
    emit pin VSS m1 0 $vss0 $width $vss1 ground
    emit pin VDD m1 0 $vdd0 $width $vdd1 power
    foreach net {SLEEPB VRFP VRFN} {
        emit pin $net m3 {*}[dict get $tracks $net] [dict get $kinds $net]
    }
}
