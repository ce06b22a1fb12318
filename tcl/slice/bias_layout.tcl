# Bias cell layout

namespace eval mcml::slice {
    # Heights of the Metal2 lanes, in um: under the NMOS band, at the
    # vias on NMOS and PMOS columns, and over the PMOS band
    variable bias_rows [dict create under 0.45 nmos 0.925 pmos 2.515 high 3.085 over 3.42]

    # Resistor head from the body's end to the poly's end, in um
    variable rppd_head 0.43

    # Plan being drawn: chains, steps and the fingers used of each device
    variable bias_draft {}
}

# Add one drawing step to the plan
proc mcml::slice::bias_emit {args} {
    variable bias_draft
    dict lappend bias_draft steps $args
}

# Return a stored field of a chain
proc mcml::slice::bias_field {chain key} {
    variable bias_draft
    if {![dict exists $bias_draft chains $chain]} {
        error "bias layout has no chain '$chain'"
    }
    return [dict get $bias_draft chains $chain $key]
}

# Place a row of fingers that share their diffusion
#
# Each finger is {device left right}, naming a device of the schematic
# and the nets of the columns on its left and right, which must be the
# device's drain and source. x is the centre of the first column.
proc mcml::slice::bias_chain {chain x fingers} {
    variable bias_draft
    set cols [list [snap $x]]
    set nets {}
    set gates {}
    set kind ""
    set width ""
    foreach finger $fingers {
        lassign $finger name left right
        if {![dict exists $bias_draft devices $name]} {
            error "chain $chain uses an unknown device '$name'"
        }
        set device [dict get $bias_draft devices $name]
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

        # Draw the finger alone with the kit's generator
        set index [llength $gates]
        if {$kind eq "nmos"} {
            bias_emit device ${chain}_$index nmos $width $l 1 $x0 [const nmos_bottom] top
        } else {
            bias_emit device ${chain}_$index pmos $width $l 1 $x0 [const pmos_bottom] bottom
        }
        dict update bias_draft used used {
            dict incr used $name
        }
    }
    dict set bias_draft chains $chain [dict create kind $kind w $width cols $cols nets $nets gates $gates]
    return [lindex $cols end]
}

# Return the centre of a column
proc mcml::slice::bias_col {chain i} {
    return [lindex [bias_field $chain cols] $i]
}

# Return the centre of a gate
proc mcml::slice::bias_gate {chain i} {
    return [lindex [bias_field $chain gates] $i 0]
}

# Return the first and last column of a chain
proc mcml::slice::bias_ends {chain} {
    set cols [bias_field $chain cols]
    return [list [lindex $cols 0] [lindex $cols end]]
}

# Return the height of a chain's gate contacts
proc mcml::slice::bias_pad {chain} {
    set w [bias_field $chain w]
    if {[bias_field $chain kind] eq "nmos"} {
        return [snap [expr {[const nmos_bottom] + $w + 0.22}]]
    }
    return [snap [expr {[const pmos_bottom] - 0.22}]]
}

# Return the lower and upper end of a chain's column metal
proc mcml::slice::bias_span {chain} {
    set w [bias_field $chain w]
    if {[bias_field $chain kind] eq "nmos"} {
        set bottom [const nmos_bottom]
    } else {
        set bottom [const pmos_bottom]
    }
    return [list [snap [expr {$bottom + 0.07}]] [snap [expr {$bottom + $w - 0.07}]]]
}

# Return half the width of a gate contact's metal
proc mcml::slice::bias_half {l} {
    return [snap [expr {max(0.13, $l / 2.0 - 0.02)}]]
}

# Return how far a gate strip must stretch past finger i to cover column j
proc mcml::slice::bias_reach {chain i j} {
    lassign [lindex [bias_field $chain gates] $i] x l
    return [snap [expr {abs([bias_col $chain $j] - $x) + 0.13 - [bias_half $l]}]]
}

# Return the height of a Metal2 lane
proc mcml::slice::bias_row {name} {
    variable bias_rows
    return [dict get $bias_rows $name]
}

# Tie a column to its rail
proc mcml::slice::bias_rail {chain i} {
    set x [bias_col $chain $i]
    lassign [bias_span $chain] y0 y1
    if {[bias_field $chain kind] eq "nmos"} {
        bias_emit paint m1 [expr {$x - 0.13}] [lindex [const vss_rail] 1] [expr {$x + 0.13}] [expr {$y0 + 0.02}]
    } else {
        bias_emit paint m1 [expr {$x - 0.13}] [expr {$y1 - 0.02}] [expr {$x + 0.13}] [lindex [const vdd_rail] 0]
    }
}

# Join the gate contacts of fingers i to j, stretched by left and right
proc mcml::slice::bias_strip {chain i j {left 0} {right 0}} {
    set gates [bias_field $chain gates]
    lassign [lindex $gates $i] xi li
    lassign [lindex $gates $j] xj lj
    set y [bias_pad $chain]
    bias_emit paint m1 [expr {$xi - [bias_half $li] - $left}] [expr {$y - 0.08}] \
        [expr {$xj + [bias_half $lj] + $right}] [expr {$y + 0.08}]
}

# Run a column's metal to its gate contacts, for a diode
proc mcml::slice::bias_rise {chain i} {
    set x [bias_col $chain $i]
    lassign [bias_span $chain] y0 y1
    set y [bias_pad $chain]
    if {[bias_field $chain kind] eq "nmos"} {
        bias_emit paint m1 [expr {$x - 0.13}] [expr {$y1 - 0.02}] [expr {$x + 0.13}] $y
    } else {
        bias_emit paint m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y0 + 0.02}]
    }
}

# Join NMOS columns on a bar under the fingers
proc mcml::slice::bias_bar {chain cols} {
    lassign [const cs_bar] y0 y1
    set xs [lmap i $cols {bias_col $chain $i}]
    foreach x $xs {
        bias_emit paint m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] 0.80
    }
    bias_emit paint m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y1
}

# Join one column of each of two chains on a bar under the fingers
proc mcml::slice::bias_link {left i right j} {
    lassign [const cs_bar] y0 y1
    set x0 [bias_col $left $i]
    set x1 [bias_col $right $j]
    foreach x [list $x0 $x1] {
        bias_emit paint m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] 0.80
    }
    bias_emit paint m1 [expr {min($x0, $x1) - 0.13}] $y0 [expr {max($x0, $x1) + 0.13}] $y1
}

# Put a via on a column and return its height
#
# Narrow NMOS columns are stretched upwards to enclose the via.
proc mcml::slice::bias_cvia {chain i {row ""}} {
    set x [bias_col $chain $i]
    set kind [bias_field $chain kind]
    if {$row eq ""} {
        set row $kind
    }
    set y [bias_row $row]
    lassign [bias_span $chain] y0 y1
    if {$y + 0.145 > $y1 + 1e-6} {
        bias_emit paint m1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y + 0.145}]
    }
    bias_emit via via1 $x $y
    return $y
}

# Put a via on a chain's gate contact row at x and return its height
#
# The landing reaches away from the fingers, to keep clear of the columns.
proc mcml::slice::bias_gvia {chain x} {
    set y [bias_pad $chain]
    if {[bias_field $chain kind] eq "nmos"} {
        bias_emit paint m1 [expr {$x - 0.15}] [expr {$y - 0.09}] [expr {$x + 0.15}] [expr {$y + 0.13}]
        set y [snap [expr {$y + 0.02}]]
    } else {
        bias_emit paint m1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.09}]
        set y [snap [expr {$y - 0.02}]]
    }
    bias_emit via via1 $x $y
    return $y
}

# Paint a Metal2 rectangle given by two corners
proc mcml::slice::bias_m2 {x0 y0 x1 y1} {
    bias_emit paint m2 [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# Run Metal2 along x between two via centres
proc mcml::slice::bias_hwire {y x0 x1} {
    bias_m2 [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.1}]
}

# Run Metal2 along y between two via centres
proc mcml::slice::bias_vwire {x y0 y1} {
    bias_m2 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.145}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.145}]
}

# Lift a Metal1 point at x, y to a Metal3 track
#
# A short lift is widened to keep the Metal2 area legal, or stretched
# upwards where a wider one would crowd its neighbours.
proc mcml::slice::bias_lift {x y net {shape wide}} {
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
    bias_emit via via1 $x $y
    bias_m2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
    bias_emit via via2 $x $track
}

# Lift a point at x, y to SLEEPB under a Metal2 lane at the PMOS vias
#
# The Metal2 stops at the track's top edge, 0.215 um below that lane,
# and reaches down far enough for a legal area.
proc mcml::slice::bias_lift_low {x y} {
    set track [track_y SLEEPB]
    set top [expr {$track + [const track_w] / 2.0}]
    bias_emit via via1 $x $y
    bias_m2 [expr {$x - 0.145}] [expr {min($y - 0.145, $top - 0.5)}] [expr {$x + 0.145}] $top
    bias_emit via via2 $x $track
}

# Join two facing end columns of neighbouring chains on Metal1
proc mcml::slice::bias_jumper {left i right j} {
    lassign [bias_span $left] y0 y1
    lassign [bias_span $right] z0 z1
    bias_emit paint m1 [bias_col $left $i] [expr {max($y0, $z0)}] [bias_col $right $j] [expr {min($y1, $z1)}]
}

# Draw one part of the reference resistor along x, centred at x, y
proc mcml::slice::bias_resistor {name w l x y} {
    variable rppd_head
    bias_emit resistor $name $w $l $x $y

    # Magic writes no EXTBlock over rppd, so it is marked here.
    set reach [expr {$l / 2.0 + $rppd_head + 0.18}]
    set side [expr {$w / 2.0 + 0.18}]
    bias_emit hint EXTBLOCK [expr {$x - $reach}] [expr {$y - $side}] [expr {$x + $reach}] [expr {$y + $side}]
}

# Refuse finger counts that the bias layout does not draw
proc mcml::slice::bias_layout_params {params} {
    bias_params $params
    foreach {part count} {pair 2 mirror 6 tail 4} {
        set nf [dict get $params $part nf]
        if {$nf != $count} {
            error "bias layout draws $count fingers of the amplifier $part, not $nf"
        }
    }
    if {[dict get $params cap nf] < 3} {
        error "bias layout draws at least 3 fingers of the VRFP capacitor, not [dict get $params cap nf]"
    }
    foreach device [bias_devices $params] {
        if {[dict get $device name] eq "PBD" && [dict get $device w] != [dict get $params tail w]} {
            error "bias layout shares diffusion between the amplifier tail and its [dict get $device w] um bias diode, not a [dict get $params tail w] um tail"
        }
    }
    if {[dict get $params pair l] < 0.3 - 1e-9} {
        error "bias layout needs an amplifier pair length of 0.3 um or more for the vias between its fingers"
    }
    return $params
}

# Plan the layout of the bias cell
#
# The result is a dict with the cell width and a list of drawing steps
# in um, like gated_plan. Every finger of bias_devices is drawn once by
# the kit's generator, and fingers share diffusion in chains. The
# reference resistor is drawn as two parts in series, one under the
# NMOS band and one in a gap of the NWell over it, so that both lie on
# the substrate like the schematic's.
proc mcml::slice::bias_plan {params} {
    variable bias_draft
    variable rppd_head
    bias_layout_params $params
    set bias_draft [dict create chains {} steps {} used {} devices {}]
    foreach device [bias_devices $params] {
        dict set bias_draft devices [dict get $device name] $device
    }
    set devices [dict get $bias_draft devices]

    # Place the sleep inverter and the VRFN switch clear of the left edge
    set x [bias_chain IN 0.72 {{INVN SLEEP VSS} {VRFNOFF VSS VRFN}}]
    bias_chain IP 0.72 {{INVP SLEEP VDD}}

    # Place the footer, and the IREF diode with IREF on the site grid
    set x [bias_chain FT [expr {$x + 0.51}] {{FOOT VSS NS} {FOOT NS VSS} {FOOT VSS NS}}]
    set x [bias_chain DN [grid_up [expr {$x + 0.51}]] {{REFD IREF NS} {UPN NS PG}}]

    # Place the mirrors and VRFN diode
    set y [bias_chain GP [bias_col DN 0] {{PGOFF VDD PG}}]
    bias_chain MP [expr {$y + 0.51}] {{UPD PG VDD} {UPS VDD VRFN} {UPS VRFN VDD} {UPS VDD VRFN} {UPS VRFN VDD} {UPS VDD VRFN}}
    set x [bias_chain VN [expr {$x + 0.51}] {{VRFND VSS VRFN} {VRFND VRFN VSS} {VRFND VSS VRFN} {VRFND VRFN VSS}}]

    # Place the REF shifter and sink
    set x [bias_chain NA [expr {$x + 0.51}] {{REFF REFS VDD} {REFF VDD REFS}}]
    set x [bias_chain DS [expr {$x + 0.51}] {{REFFS REFS VSS} {REFSINK VSS REF} {REFSINK REF VSS} {REFSINK VSS REF} {REFSINK REF VSS}}]
    set capl [bias_chain CA [bias_col NA 1] {{CAP VDD VDD}}]

    # Place the two parts of the reference resistor
    #
    # The lower part is made 0.2 um shorter than the upper, because the
    # NMOS band is the longer of the two. Each part keeps pSD 0.18 um
    # from N+ Activ and EXTBlock 0.31 um from other pSD, and the upper
    # keeps its SalBlock 0.42 um from the lower's.
    set resistor [dict get $devices R1]
    set rw [dict get $resistor w]
    set rl [dict get $resistor l]
    set lb [snap [expr {$rl / 2.0 - 0.1}]]
    set lt [snap [expr {$rl - $lb}]]
    set low [expr {[lindex [const ptap_strip] 1] + 0.03 + 0.31 + 0.18}]
    set high [expr {[lindex [const psd_band] 0] - 0.31 - 0.18}]
    if {$rw > $high - $low + 1e-9} {
        error "reference resistor width $rw um does not fit the [format %.2f [expr {$high - $low}]] um under the PSD band"
    }
    set yb [snap [expr {($low + $high) / 2.0}]]
    set yt [snap [expr {max(2.35, $yb + $rw + 0.82)}]]
    set xb [snap [expr {$x + 0.15 + 0.18 + 0.18 + $rppd_head + $lb / 2.0}]]
    set xt [snap [expr {$capl + 0.15 + 0.18 + 0.31 + 0.18 + $rppd_head + $lt / 2.0}]]
    bias_resistor RB $rw $lb $xb $yb
    bias_resistor RT $rw $lt $xt $yt
    set lower [list $xb $yb [expr {$lb / 2.0 + 0.28}]]
    set upper [list $xt $yt [expr {$lt / 2.0 + 0.28}]]

    # Place the mirror, shifter and replica
    set fingers {}
    foreach pair {1 2 3} {
        lappend fingers {MIRD MS DA} {MIRD DA MS} {MIRO MS VRFP} {MIRO VRFP MS}
    }
    foreach pair {1 2 3} {
        lappend fingers {MIRSW MS VSS} {MIRSW VSS MS}
    }
    set x [snap [expr {$xb + $lb / 2.0 + $rppd_head + 0.18 + 0.18 + 0.15}]]
    set x [bias_chain MI $x $fingers]
    set x [bias_chain NB [expr {$x + 0.51}] {{REPF REPS VDD} {REPF VDD REPS}}]
    set x [bias_chain FS [expr {$x + 0.51}] {{REPFS REPS VSS}}]
    set x [bias_chain ST [expr {$x + 0.51}] {{UPPER MID REP} {UPPER REP MID} {UPPER MID REP} {UPPER REP MID} {LOWER MID CS} {LOWER CS MID} {LOWER MID CS} {LOWER CS MID}}]
    set x [bias_chain TA [expr {$x + 0.51}] {{TAIL VSS CS} {TAIL CS VSS} {TAIL VSS CS} {TAIL CS VSS}}]
    set x [bias_chain PB [expr {$x + 0.51}] {{PBN VSS PB}}]

    # Place the amplifier and load
    set x [snap [expr {$xt + $lt / 2.0 + $rppd_head + 0.18 + 0.31 + 0.18 + 0.15}]]
    bias_chain RO $x {{REFSOFF VDD REFS}}
    set x [bias_chain AP [expr {$x + 1.02}] {{PAIRB TL VRFP} {PAIRB VRFP TL} {PAIRA TL DA} {PAIRA DA TL}}]
    set x [bias_chain AT [expr {$x + 0.51}] {{ATAIL VDD TL} {ATAIL TL VDD} {ATAIL VDD TL} {ATAIL TL VDD} {PBD VDD PB}}]
    set x [bias_chain BO [expr {$x + 0.51}] {{PBOFF PB VDD}}]
    set x [bias_chain SO [expr {$x + 0.51}] {{REPSOFF REPS VDD}}]
    set fingers [lrepeat [expr {[dict get $devices CAP nf] - 2}] {CAP VDD VDD}]
    bias_chain CB [expr {$x + 0.51}] $fingers
    set x [bias_chain LO [expr {[bias_col ST 3] - [pitch [dict get $devices LOAD l]]}] {{LOAD VDD REP}}]
    set x [bias_chain CC [expr {$x + 0.51}] {{CAP VDD VDD}}]
    bias_chain VO [expr {$x + 0.51}] {{VRFPOFF VDD VRFP}}

    # Size the cell on the site grid
    set right [expr {max([lindex [bias_ends PB] 1], [lindex [bias_ends VO] 1])}]
    set width [format %.2f [grid_up [expr {$right + 0.15 + 0.33}]]]
    check_width $width
    check_pin IREF [bias_col DN 0] $width
    bias_check_rows

    # Route and frame the cell
    bias_route_left
    bias_route_right $lower $upper
    bias_frame $width [snap [expr {$capl + 0.15}]] [snap [expr {[bias_col RO 0] - 0.15}]]

    # Count the drawn fingers
    dict for {name device} $devices {
        if {[dict get $device kind] eq "rppd"} {
            continue
        }
        set drawn 0
        if {[dict exists $bias_draft used $name]} {
            set drawn [dict get $bias_draft used $name]
        }
        if {$drawn != [dict get $device nf]} {
            error "bias layout draws $drawn fingers of $name, which has [dict get $device nf]"
        }
    }
    return [dict create cell [dict get $params cell] width $width steps [dict get $bias_draft steps]]
}

# Refuse chains of one band that come closer than the Activ spacing
proc mcml::slice::bias_check_rows {} {
    variable bias_draft
    foreach kind {nmos pmos} {
        set spans {}
        dict for {chain fields} [dict get $bias_draft chains] {
            if {[dict get $fields kind] eq $kind} {
                lappend spans [list {*}[bias_ends $chain] $chain]
            }
        }
        set spans [lsort -real -index 0 $spans]
        foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
            if {[lindex $b 0] - [lindex $a 1] < 0.51 - 1e-6} {
                error "bias layout puts chain [lindex $b 2] too close to [lindex $a 2]"
            }
        }
    }
}

# Route the sleep inverter, the IREF diode and its footer, and the mirrors to VRFN
proc mcml::slice::bias_route_left {} {
    # Tie the sources to the rails
    foreach {chain cols} {IN 1 IP 1 FT {0 2} GP 0 MP {1 3 5} VN {0 2 4} DS {1 3 5} CA {0 1}} {
        foreach i $cols {
            bias_rail $chain $i
        }
    }

    # Lift the inverter gates to SLEEPB
    #
    # The lift stands 0.45 um left of the SLEEP column, to keep its
    # Metal2 clear of the SLEEP wire.
    set x [snap [expr {[bias_col IN 0] - 0.45}]]
    bias_strip IN 0 0 [expr {[bias_gate IN 0] - 0.13 - $x + 0.15}]
    set g [bias_gate IN 0]
    bias_emit paint m1 [expr {$g - 0.13}] [bias_pad IN] [expr {$g + 0.13}] [bias_pad IP]
    bias_lift $x [bias_gvia IN $x] SLEEPB

    # Run SLEEP to the VRFN switch gate
    #
    # The gate is joined on Metal2 at the height of the PMOS gates,
    # because the VRFN lift beside it leaves no room lower down.
    set x [bias_col IN 0]
    bias_cvia IP 0
    bias_vwire $x [bias_cvia IN 0] [bias_row pmos]
    bias_strip IN 1 1
    set g [bias_gate IN 1]
    set y [bias_pad IP]
    bias_emit paint m1 [expr {$g - 0.13}] [bias_pad IN] [expr {$g + 0.13}] $y
    bias_emit paint m1 [expr {$g - 0.15}] [expr {$y - 0.13}] [expr {$g + 0.15}] [expr {$y + 0.09}]
    set y [snap [expr {$y - 0.02}]]
    bias_emit via via1 $g $y
    bias_m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$g + 0.145}] [expr {$y + 0.1}]

    # Lift the VRFN switch drain
    bias_lift [bias_col IN 2] [bias_cvia IN 2] VRFN

    # Join the footer drains to the mirror sources
    foreach i {1 3} {
        bias_cvia FT $i
    }
    bias_hwire [bias_row nmos] [bias_col FT 1] [bias_col FT 3]
    bias_link FT 3 DN 1

    # Join IREF to its diode and the mirror gate
    bias_strip DN 0 1 [bias_reach DN 0 0]
    bias_rise DN 0
    bias_cvia DN 0
    set x [bias_col DN 0]
    bias_emit pin IREF m2 [expr {$x - 0.1}] 0.78 [expr {$x + 0.1}] 2.66 bias

    # Lift the footer and PG switch gates to SLEEPB
    #
    # The PG switch is lifted 0.55 um left of its source, because a lift
    # on its gate would crowd the IREF pin.
    bias_strip FT 0 2
    set x [bias_gate FT 1]
    bias_lift $x [bias_gvia FT $x] SLEEPB
    set x [snap [expr {[bias_col GP 0] - 0.55}]]
    bias_strip GP 0 0 [expr {[bias_gate GP 0] - 0.13 - $x + 0.15}] 0.15
    bias_lift $x [bias_gvia GP $x] SLEEPB

    # Join PG to the PMOS mirror
    bias_jumper GP 1 MP 0
    bias_strip MP 0 5 [bias_reach MP 0 0]
    bias_rise MP 0
    set x [bias_col DN 2]
    bias_vwire $x [bias_cvia DN 2] [bias_gvia MP $x]

    # Lift the diode and drains to VRFN
    bias_strip VN 0 3
    bias_rise VN 1
    bias_rise VN 3
    set x [bias_col VN 2]
    bias_lift $x [bias_gvia VN $x] VRFN
    foreach i {2 4 6} {
        bias_cvia MP $i high
    }
    bias_hwire [bias_row high] [bias_col MP 2] [bias_col MP 6]
    bias_lift [bias_col MP 2] [bias_cvia MP 2] VRFN
}

# Route the reference, the amplifier, the shifters and the replica
#
# lower and upper give each resistor part's centre and the distance
# from its centre to its contacts.
proc mcml::slice::bias_route_right {lower upper} {
    lassign $lower xb yb headb
    lassign $upper xt yt headt
    set under [bias_row under]
    set nmos [bias_row nmos]
    set pmos [bias_row pmos]
    set high [bias_row high]
    set over [bias_row over]

    # Tie the sources to the rails
    set caps [lsearch -all [bias_field CB nets] VDD]
    foreach {chain cols} [list MI {13 15 17} FS 1 TA {0 2 4} PB 0 RO 0 AT {0 2 4} BO 1 SO 1 CB $caps LO 0 CC {0 1} VO 0] {
        foreach i $cols {
            bias_rail $chain $i
        }
    }

    # Join the resistor parts
    set x0 [snap [expr {$xb + $headb}]]
    set x1 [snap [expr {$xt + $headt}]]
    set ym [snap [expr {($yb + $yt) / 2.0}]]
    bias_emit paint m1 [expr {$x0 - 0.13}] [expr {$yb - 0.23}] [expr {$x0 + 0.13}] [expr {$ym + 0.08}]
    bias_emit paint m1 [expr {$x0 - 0.13}] [expr {$ym - 0.08}] [expr {$x1 + 0.13}] [expr {$ym + 0.08}]
    bias_emit paint m1 [expr {$x1 - 0.13}] [expr {$ym - 0.08}] [expr {$x1 + 0.13}] [expr {$yt + 0.23}]
    set x [snap [expr {$xt - $headt}]]
    bias_emit paint m1 [expr {$x - 0.13}] [expr {$yt - 0.23}] [expr {$x + 0.13}] [lindex [const vdd_rail] 0]

    # Run REF under the band to its shifter
    set xr [snap [expr {$xb - $headb}]]
    bias_emit paint m1 [expr {$xr - 0.13}] [expr {$yb - 0.23}] [expr {$xr + 0.13}] [expr {$yb + 0.23}]
    bias_emit via via1 $xr $nmos
    bias_vwire $xr $under $nmos
    foreach i {2 4} {
        bias_vwire [bias_col DS $i] $under [bias_cvia DS $i]
    }
    set xg [snap [expr {([bias_col VN 4] + [bias_col NA 0]) / 2.0}]]
    bias_strip NA 0 1 [expr {[bias_gate NA 0] - 0.13 - $xg + 0.15}]
    bias_vwire $xg $under [bias_gvia NA $xg]
    bias_hwire $under $xg $xr

    # Lift REFS over the band
    bias_bar NA {0 2}
    bias_jumper NA 2 DS 0
    bias_strip DS 0 4
    set x [bias_gate DS 0]
    bias_lift $x [bias_gvia DS $x] VRFN up
    set xs [bias_col DS 0]
    bias_vwire $xs [bias_cvia DS 0] $over

    # Feed the REF shifter from VDD
    bias_vwire [bias_col NA 1] [bias_cvia NA 1] [bias_cvia CA 0]

    # Lift the first capacitor finger to VRFP
    bias_strip CA 0 0
    set x [snap [expr {[bias_gate CA 0] + 0.6}]]
    bias_emit stack $x [bias_gvia CA $x] [track_y VRFP]

    # Bring REFS to the pair
    set xo [bias_col RO 1]
    bias_hwire $over $xs $xo
    bias_vwire $xo [bias_cvia RO 1] $over
    set x [snap [expr {$xo + 0.21}]]
    lassign [lindex [bias_field AP gates] 0] g l
    bias_strip AP 0 1 [expr {$g - [bias_half $l] - $x + 0.15}]
    bias_m2 [expr {$xo - 0.1}] [expr {[bias_gvia AP $x] - 0.1}] [expr {$x + 0.145}] [expr {$pmos + 0.1}]
    set x [snap [expr {[bias_col RO 0] - 0.2}]]
    bias_strip RO 0 0 [expr {[bias_gate RO 0] - 0.13 - $x + 0.15}]
    bias_lift $x [bias_gvia RO $x] SLEEPB

    # Join TL over the pair
    foreach {chain i} {AP 0 AP 2 AP 4 AT 1 AT 3} {
        bias_cvia $chain $i high
    }
    bias_hwire $high [bias_col AP 0] [bias_col AT 3]

    # Bias the tail over the band
    bias_strip AT 0 4 0 [bias_reach AT 4 5]
    bias_rise AT 5
    bias_jumper AT 5 BO 0
    bias_strip BO 0 0 0.15 0.15
    set x [bias_gate BO 0]
    bias_lift_low $x [bias_gvia BO $x]
    set x [bias_col AT 5]
    bias_vwire $x [bias_cvia AT 5 high] $over
    set xp [bias_col PB 1]
    bias_hwire $over $x $xp
    bias_vwire $xp [bias_cvia PB 1] $over

    # Drop the pair outputs
    set x [bias_col AP 3]
    bias_vwire $x [bias_cvia AP 3] [bias_gvia MI $x]
    set x [bias_col AP 1]
    bias_vwire $x [bias_cvia AP 1] $nmos

    # Join the mirror
    bias_bar MI {0 2 4 6 8 10 12}
    bias_strip MI 0 11
    foreach i {1 5 9} {
        bias_rise MI $i
    }
    foreach i {3 7 11} {
        bias_cvia MI $i
    }
    set xv [snap [expr {$xb + 2.0}]]
    bias_hwire $nmos $xv [bias_col MI 11]
    bias_vwire $xv $nmos [track_y VRFP]
    bias_emit via via2 $xv [track_y VRFP]

    # Join the mirror switch
    foreach i {12 14 16 18} {
        bias_cvia MI $i
    }
    bias_hwire $nmos [bias_col MI 12] [bias_col MI 18]
    bias_strip MI 12 17
    set x [bias_gate MI 14]
    bias_lift_low $x [bias_gvia MI $x]

    # Run REPS to its shifter
    set x [snap [expr {[bias_gate AP 3] + 0.08}]]
    bias_strip AP 2 3
    bias_vwire $x [bias_gvia AP $x] $pmos
    set xp [bias_col NB 0]
    bias_hwire $pmos $x $xp
    bias_cvia SO 0
    bias_strip SO 0 0 0.15 0.15
    set x [bias_gate SO 0]
    bias_lift_low $x [bias_gvia SO $x]
    bias_vwire $xp [bias_cvia NB 0] $pmos
    bias_bar NB {0 2}
    bias_jumper NB 2 FS 0
    set x [bias_gate FS 0]
    bias_lift $x [bias_gvia FS $x] VRFN

    # Feed the REPS shifter from VDD
    set x [bias_col NB 1]
    set xc [bias_col CB [lindex $caps end]]
    bias_vwire $x [bias_cvia NB 1] $pmos
    bias_cvia CB [lindex $caps end]
    bias_hwire $pmos $x $xc

    # Run REP under the band and up to the load
    set xg [snap [expr {[bias_col NB 2] + 0.25}]]
    bias_strip NB 0 1 0 [expr {$xg + 0.15 - [bias_gate NB 1] - 0.13}]
    bias_vwire $xg $under [bias_gvia NB $xg]
    foreach i {1 3} {
        bias_vwire [bias_col ST $i] $under [bias_cvia ST $i]
    }
    bias_hwire $under $xg [bias_col ST 3]
    bias_vwire [bias_col ST 3] $nmos [bias_cvia LO 1]

    # Tie the replica gates to VDD
    bias_strip ST 0 7
    set x [bias_col LO 0]
    bias_vwire $x [bias_gvia ST $x] [bias_cvia LO 0]

    # Join the replica nodes
    bias_bar ST {0 2 4 6 8}
    foreach {chain i} {ST 5 ST 7 TA 1 TA 3} {
        bias_cvia $chain $i
    }
    bias_hwire $nmos [bias_col ST 5] [bias_col TA 3]

    # Lift the tail gates to VRFN
    #
    # The gates of the narrower tail bias sit lower, so the joint keeps
    # 0.18 um from the last tail column.
    lassign [lindex [bias_field PB gates] 0] g l
    set x0 [snap [expr {[bias_col TA 4] + 0.31}]]
    set x1 [snap [expr {$g - [bias_half $l]}]]
    lassign [lindex [bias_field TA gates] 3] g l
    bias_strip TA 0 3 0 [expr {$x1 - $g - [bias_half $l]}]
    bias_emit paint m1 $x0 [expr {[bias_pad PB] - 0.08}] $x1 [expr {[bias_pad TA] + 0.08}]
    bias_strip PB 0 0
    set x [snap [expr {[bias_col TA 4] + 0.25}]]
    bias_lift $x [bias_gvia TA $x] VRFN

    # Lift the capacitor gates to VRFP
    lassign [lindex [bias_field CB gates] 0] g0 l
    lassign [lindex [bias_field CC gates] 0] g1
    set half [bias_half $l]
    set y [bias_pad CB]
    bias_emit paint m1 [expr {$g0 - $half}] [expr {$y - 0.08}] [expr {$g1 + $half}] [expr {$y + 0.08}]
    set x [snap [expr {$g1 + 1.0}]]
    bias_emit stack $x [bias_gvia CC $x] [track_y VRFP]

    # Pull VRFP up in sleep
    set x [snap [expr {[bias_col VO 0] - 0.2}]]
    bias_strip VO 0 0 [expr {[bias_gate VO 0] - 0.13 - $x + 0.15}]
    bias_lift $x [bias_gvia VO $x] SLEEPB
    bias_lift [bias_col VO 1] [bias_cvia VO 1] VRFP
}

# Draw the rails, ties, wells, implant bands, tracks and their pins
#
# The NWell and the PSD band leave a gap for the upper part of the
# resistor, so that it lies on the substrate like the lower. x0 and x1
# are the Activ edges of the PMOS fingers on either side of the gap.
proc mcml::slice::bias_frame {width x0 x1} {
    lassign [const vss_rail] vss0 vss1
    lassign [const vdd_rail] vdd0 vdd1
    bias_emit boundary 0 0 $width [const height]
    bias_emit tap psd psc 0 {*}[const ptap_strip] $width
    bias_emit tap nsd nsc 0 {*}[const ntap_strip] $width

    # Mark pSD like the kit's cells, but for the gap
    set edge [const psd_overhang]
    lassign [const psd_band] y0 y1
    bias_emit hint PSD -$edge $y0 [expr {$x0 + 0.18}] $y1
    bias_emit hint PSD [expr {$x1 - 0.18}] $y0 [expr {$width + $edge}] $y1

    # Draw the NWell around the gap
    set over [const nwell_overhang]
    set bottom [const nwell_bottom]
    set top [const nwell_top]
    set tie [expr {[lindex [const ntap_strip] 0] - 0.31}]
    bias_emit paint nwell -$over $bottom [expr {$x0 + 0.31}] $top
    bias_emit paint nwell [expr {$x1 - 0.31}] $bottom [expr {$width + $over}] $top
    bias_emit paint nwell $x0 $tie $x1 $top

    # Run the tracks from inset to inset
    set tracks [track_rects $width]
    dict for {net rect} $tracks {
        bias_emit paint m3 {*}$rect
    }

    # Label the rails and tracks
    bias_emit pin VSS m1 0 $vss0 $width $vss1 ground
    bias_emit pin VDD m1 0 $vdd0 $width $vdd1 power
    foreach {net kind} {SLEEPB input VRFP bias_output VRFN bias_output} {
        bias_emit pin $net m3 {*}[dict get $tracks $net] $kind
    }
}
