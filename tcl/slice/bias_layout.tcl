# Bias cell layout

namespace eval mcml::slice {
    # Heights of the Metal2 lanes, in um: under the NMOS band, at the
    # vias on NMOS and PMOS columns, and over the PMOS band
    variable bias_rows [dict create under 0.45 nmos 0.925 pmos 2.515 high 3.085 over 3.42]

    # Resistor head from the body's end to the poly's end, in um
    variable rppd_head 0.43
}

# Return the height of a Metal2 lane
proc mcml::slice::bias_row {name} {
    variable bias_rows
    return [dict get $bias_rows $name]
}

# Put a via on a column at a lane's height and return that height
proc mcml::slice::bias_cvia {chain i {row ""}} {
    if {$row eq ""} {
        set row [chain_field $chain kind]
    }
    return [chain_via $chain $i [bias_row $row]]
}

# Lift a point at x, y to SLEEPB under a Metal2 lane at the PMOS vias
#
# The Metal2 stops at the track's top edge, 0.215 um below that lane,
# and reaches down far enough for a legal area.
proc mcml::slice::bias_lift_low {x y} {
    set track [track_y SLEEPB]
    set top [expr {$track + [const track_w] / 2.0}]
    emit via via1 $x $y
    emit_m2 [expr {$x - 0.145}] [expr {min($y - 0.145, $top - 0.5)}] [expr {$x + 0.145}] $top
    emit via via2 $x $track
}

# Draw one part of the reference resistor along x, centred at x, y
proc mcml::slice::bias_resistor {name w l x y} {
    variable rppd_head
    emit resistor $name $w $l $x $y

    # Magic writes no EXTBlock over rppd, so it is marked here.
    set reach [expr {$l / 2.0 + $rppd_head + 0.18}]
    set side [expr {$w / 2.0 + 0.18}]
    emit hint EXTBLOCK [expr {$x - $reach}] [expr {$y - $side}] [expr {$x + $reach}] [expr {$y + $side}]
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
    variable draft
    variable rppd_head
    bias_layout_params $params
    draft_begin [bias_devices $params]
    set devices [dict get $draft devices]

    # Place the sleep inverter and the VRFN switch clear of the left edge
    set x [place_chain IN 0.72 {{INVN SLEEP VSS} {VRFNOFF VSS VRFN}}]
    place_chain IP 0.72 {{INVP SLEEP VDD}}

    # Place the footer, and the IREF diode with IREF on the site grid
    set x [place_chain FT [expr {$x + 0.51}] {{FOOT VSS NS} {FOOT NS VSS} {FOOT VSS NS}}]
    set x [place_chain DN [grid_up [expr {$x + 0.51}]] {{REFD IREF NS} {UPN NS PG}}]

    # Place the mirrors and VRFN diode
    #
    # The PMOS mirror starts at most 0.85 um left of the IREF mirror's
    # drain column, so that the PG lift keeps clear of the mirror's
    # VRFN lift however long the IREF diode is.
    set y [place_chain GP [chain_col DN 0] {{PGOFF VDD PG}}]
    place_chain MP [snap [expr {max($y + 0.51, [chain_col DN 2] - 0.85)}]] {{UPD PG VDD} {UPS VDD VRFN} {UPS VRFN VDD} {UPS VDD VRFN} {UPS VRFN VDD} {UPS VDD VRFN}}
    set x [place_chain VN [expr {$x + 0.51}] {{VRFND VSS VRFN} {VRFND VRFN VSS} {VRFND VSS VRFN} {VRFND VRFN VSS}}]

    # Place the REF shifter and sink
    set x [place_chain NA [expr {$x + 0.51}] {{REFF REFS VDD} {REFF VDD REFS}}]
    set x [place_chain DS [expr {$x + 0.51}] {{REFFS REFS VSS} {REFSINK VSS REF} {REFSINK REF VSS} {REFSINK VSS REF} {REFSINK REF VSS}}]
    set capl [place_chain CA [chain_col NA 1] {{CAP VDD VDD}}]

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
    set x [place_chain MI $x $fingers]
    set x [place_chain NB [expr {$x + 0.51}] {{REPF REPS VDD} {REPF VDD REPS}}]
    set x [place_chain FS [expr {$x + 0.51}] {{REPFS REPS VSS}}]
    set x [place_chain ST [expr {$x + 0.51}] {{UPPER MID REP} {UPPER REP MID} {UPPER MID REP} {UPPER REP MID} {LOWER MID CS} {LOWER CS MID} {LOWER MID CS} {LOWER CS MID}}]
    set x [place_chain TA [expr {$x + 0.51}] {{TAIL VSS CS} {TAIL CS VSS} {TAIL VSS CS} {TAIL CS VSS}}]
    set x [place_chain PB [expr {$x + 0.51}] {{PBN VSS PB}}]

    # Place the amplifier and load
    set x [snap [expr {$xt + $lt / 2.0 + $rppd_head + 0.18 + 0.31 + 0.18 + 0.15}]]
    place_chain RO $x {{REFSOFF VDD REFS}}
    set x [place_chain AP [expr {$x + 1.02}] {{PAIRB TL VRFP} {PAIRB VRFP TL} {PAIRA TL DA} {PAIRA DA TL}}]
    set x [place_chain AT [expr {$x + 0.51}] {{ATAIL VDD TL} {ATAIL TL VDD} {ATAIL VDD TL} {ATAIL TL VDD} {PBD VDD PB}}]
    set x [place_chain BO [expr {$x + 0.51}] {{PBOFF PB VDD}}]
    set x [place_chain SO [expr {$x + 0.51}] {{REPSOFF REPS VDD}}]
    set fingers [lrepeat [expr {[dict get $devices CAP nf] - 2}] {CAP VDD VDD}]
    place_chain CB [expr {$x + 0.51}] $fingers
    set x [place_chain LO [expr {[chain_col ST 3] - [pitch [dict get $devices LOAD l]]}] {{LOAD VDD REP}}]
    set x [place_chain CC [expr {$x + 0.51}] {{CAP VDD VDD}}]
    place_chain VO [expr {$x + 0.51}] {{VRFPOFF VDD VRFP}}

    # Size the cell on the site grid
    set right [expr {max([lindex [chain_ends PB] 1], [lindex [chain_ends VO] 1])}]
    set width [format %.2f [grid_up [expr {$right + 0.15 + 0.33}]]]
    check_width $width
    check_pin IREF [chain_col DN 0] $width
    check_chains "bias layout"

    # Route and frame the cell
    bias_route_left
    bias_route_right $lower $upper
    bias_frame $width [snap [expr {$capl + 0.15}]] [snap [expr {[chain_col RO 0] - 0.15}]]

    check_drawn "bias layout"
    return [dict create cell [dict get $params cell] width $width steps [draft_steps]]
}

# Route the sleep inverter, the IREF diode and its footer, and the mirrors to VRFN
proc mcml::slice::bias_route_left {} {
    # Tie the sources to the rails
    foreach {chain cols} {IN 1 IP 1 FT {0 2} GP 0 MP {1 3 5} VN {0 2 4} DS {1 3 5} CA {0 1}} {
        foreach i $cols {
            chain_rail $chain $i
        }
    }

    # Lift the inverter gates to SLEEPB
    #
    # The lift stands 0.45 um left of the SLEEP column, to keep its
    # Metal2 clear of the SLEEP wire.
    set x [snap [expr {[chain_col IN 0] - 0.45}]]
    chain_strip IN 0 0 [expr {[chain_gate IN 0] - 0.13 - $x + 0.15}]
    set g [chain_gate IN 0]
    emit paint m1 [expr {$g - 0.13}] [chain_pad IN] [expr {$g + 0.13}] [chain_pad IP]
    lift $x [chain_gvia IN $x] SLEEPB

    # Run SLEEP to the VRFN switch gate
    #
    # The gate is joined on Metal2 at the height of the PMOS gates,
    # because the VRFN lift beside it leaves no room lower down.
    set x [chain_col IN 0]
    bias_cvia IP 0
    wire_y $x [bias_cvia IN 0] [bias_row pmos]
    chain_strip IN 1 1
    set g [chain_gate IN 1]
    set y [chain_pad IP]
    emit paint m1 [expr {$g - 0.13}] [chain_pad IN] [expr {$g + 0.13}] $y
    emit paint m1 [expr {$g - 0.15}] [expr {$y - 0.13}] [expr {$g + 0.15}] [expr {$y + 0.09}]
    set y [snap [expr {$y - 0.02}]]
    emit via via1 $g $y
    emit_m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$g + 0.145}] [expr {$y + 0.1}]

    # Lift the VRFN switch drain
    lift [chain_col IN 2] [bias_cvia IN 2] VRFN

    # Join the footer drains to the mirror sources
    foreach i {1 3} {
        bias_cvia FT $i
    }
    wire_x [bias_row nmos] [chain_col FT 1] [chain_col FT 3]
    chain_link FT 3 DN 1

    # Join IREF to its diode and the mirror gate
    chain_strip DN 0 1 [chain_reach DN 0 0]
    chain_rise DN 0
    bias_cvia DN 0
    set x [chain_col DN 0]
    emit pin IREF m2 [expr {$x - 0.1}] 0.78 [expr {$x + 0.1}] 2.66 bias

    # Lift the footer and PG switch gates to SLEEPB
    #
    # The PG switch is lifted 0.55 um left of its source, because a lift
    # on its gate would crowd the IREF pin.
    chain_strip FT 0 2
    set x [chain_gate FT 1]
    lift $x [chain_gvia FT $x] SLEEPB
    set x [snap [expr {[chain_col GP 0] - 0.55}]]
    chain_strip GP 0 0 [expr {[chain_gate GP 0] - 0.13 - $x + 0.15}] 0.15
    lift $x [chain_gvia GP $x] SLEEPB

    # Join PG to the PMOS mirror
    chain_jumper GP 1 MP 0
    chain_strip MP 0 5 [chain_reach MP 0 0]
    chain_rise MP 0
    set x [chain_col DN 2]
    wire_y $x [bias_cvia DN 2] [chain_gvia MP $x]

    # Lift the diode and drains to VRFN
    chain_strip VN 0 3
    chain_rise VN 1
    chain_rise VN 3
    set x [chain_col VN 2]
    lift $x [chain_gvia VN $x] VRFN
    foreach i {2 4 6} {
        bias_cvia MP $i high
    }
    wire_x [bias_row high] [chain_col MP 2] [chain_col MP 6]
    lift [chain_col MP 2] [bias_cvia MP 2] VRFN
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
    set caps [lsearch -all [chain_field CB nets] VDD]
    foreach {chain cols} [list MI {13 15 17} FS 1 TA {0 2 4} PB 0 RO 0 AT {0 2 4} BO 1 SO 1 CB $caps LO 0 CC {0 1} VO 0] {
        foreach i $cols {
            chain_rail $chain $i
        }
    }

    # Join the resistor parts
    set x0 [snap [expr {$xb + $headb}]]
    set x1 [snap [expr {$xt + $headt}]]
    set ym [snap [expr {($yb + $yt) / 2.0}]]
    emit paint m1 [expr {$x0 - 0.13}] [expr {$yb - 0.23}] [expr {$x0 + 0.13}] [expr {$ym + 0.08}]
    emit paint m1 [expr {$x0 - 0.13}] [expr {$ym - 0.08}] [expr {$x1 + 0.13}] [expr {$ym + 0.08}]
    emit paint m1 [expr {$x1 - 0.13}] [expr {$ym - 0.08}] [expr {$x1 + 0.13}] [expr {$yt + 0.23}]
    set x [snap [expr {$xt - $headt}]]
    emit paint m1 [expr {$x - 0.13}] [expr {$yt - 0.23}] [expr {$x + 0.13}] [lindex [const vdd_rail] 0]

    # Run REF under the band to its shifter
    set xr [snap [expr {$xb - $headb}]]
    emit paint m1 [expr {$xr - 0.13}] [expr {$yb - 0.23}] [expr {$xr + 0.13}] [expr {$yb + 0.23}]
    emit via via1 $xr $nmos
    wire_y $xr $under $nmos
    foreach i {2 4} {
        wire_y [chain_col DS $i] $under [bias_cvia DS $i]
    }
    set xg [snap [expr {([chain_col VN 4] + [chain_col NA 0]) / 2.0}]]
    lassign [lindex [chain_field NA gates] 0] g l
    chain_strip NA 0 1 [expr {$g - [gate_half $l] - $xg + 0.15}]
    wire_y $xg $under [chain_gvia NA $xg]
    wire_x $under $xg $xr

    # Lift REFS over the band
    chain_bar NA {0 2}
    chain_jumper NA 2 DS 0
    chain_strip DS 0 4
    set x [chain_gate DS 0]
    lift $x [chain_gvia DS $x] VRFN up
    set xs [chain_col DS 0]
    wire_y $xs [bias_cvia DS 0] $over

    # Feed the REF shifter from VDD
    wire_y [chain_col NA 1] [bias_cvia NA 1] [bias_cvia CA 0]

    # Lift the first capacitor finger to VRFP
    chain_strip CA 0 0
    set x [snap [expr {[chain_gate CA 0] + 0.6}]]
    emit stack $x [chain_gvia CA $x] [track_y VRFP]

    # Bring REFS to the pair
    set xo [chain_col RO 1]
    wire_x $over $xs $xo
    wire_y $xo [bias_cvia RO 1] $over
    set x [snap [expr {$xo + 0.21}]]
    lassign [lindex [chain_field AP gates] 0] g l
    chain_strip AP 0 1 [expr {$g - [gate_half $l] - $x + 0.15}]
    emit_m2 [expr {$xo - 0.1}] [expr {[chain_gvia AP $x] - 0.1}] [expr {$x + 0.145}] [expr {$pmos + 0.1}]
    set x [snap [expr {[chain_col RO 0] - 0.2}]]
    chain_strip RO 0 0 [expr {[chain_gate RO 0] - 0.13 - $x + 0.15}]
    lift $x [chain_gvia RO $x] SLEEPB

    # Join TL over the pair
    foreach {chain i} {AP 0 AP 2 AP 4 AT 1 AT 3} {
        bias_cvia $chain $i high
    }
    wire_x $high [chain_col AP 0] [chain_col AT 3]

    # Bias the tail over the band
    chain_strip AT 0 4 0 [chain_reach AT 4 5]
    chain_rise AT 5
    chain_jumper AT 5 BO 0
    chain_strip BO 0 0 0.15 0.15
    set x [chain_gate BO 0]
    bias_lift_low $x [chain_gvia BO $x]
    set x [chain_col AT 5]
    wire_y $x [bias_cvia AT 5 high] $over
    set xp [chain_col PB 1]
    wire_x $over $x $xp
    wire_y $xp [bias_cvia PB 1] $over

    # Drop the pair outputs
    set x [chain_col AP 3]
    wire_y $x [bias_cvia AP 3] [chain_gvia MI $x]
    set x [chain_col AP 1]
    wire_y $x [bias_cvia AP 1] $nmos

    # Join the mirror
    chain_bar MI {0 2 4 6 8 10 12}
    chain_strip MI 0 11
    foreach i {1 5 9} {
        chain_rise MI $i
    }
    foreach i {3 7 11} {
        bias_cvia MI $i
    }
    set xv [snap [expr {$xb + 2.0}]]
    wire_x $nmos $xv [chain_col MI 11]
    wire_y $xv $nmos [track_y VRFP]
    emit via via2 $xv [track_y VRFP]

    # Join the mirror switch
    foreach i {12 14 16 18} {
        bias_cvia MI $i
    }
    wire_x $nmos [chain_col MI 12] [chain_col MI 18]
    chain_strip MI 12 17
    set x [chain_gate MI 14]
    bias_lift_low $x [chain_gvia MI $x]

    # Run REPS to its shifter
    set x [snap [expr {[chain_gate AP 3] + 0.08}]]
    chain_strip AP 2 3
    wire_y $x [chain_gvia AP $x] $pmos
    set xp [chain_col NB 0]
    wire_x $pmos $x $xp
    bias_cvia SO 0
    chain_strip SO 0 0 0.15 0.15
    set x [chain_gate SO 0]
    bias_lift_low $x [chain_gvia SO $x]
    wire_y $xp [bias_cvia NB 0] $pmos
    chain_bar NB {0 2}
    chain_jumper NB 2 FS 0
    set x [chain_gate FS 0]
    lift $x [chain_gvia FS $x] VRFN

    # Feed the REPS shifter from VDD
    set x [chain_col NB 1]
    set xc [chain_col CB [lindex $caps end]]
    wire_y $x [bias_cvia NB 1] $pmos
    bias_cvia CB [lindex $caps end]
    wire_x $pmos $x $xc

    # Run REP under the band and up to the load
    set xg [snap [expr {[chain_col NB 2] + 0.25}]]
    lassign [lindex [chain_field NB gates] 1] g l
    chain_strip NB 0 1 0 [expr {$xg + 0.15 - $g - [gate_half $l]}]
    wire_y $xg $under [chain_gvia NB $xg]
    foreach i {1 3} {
        wire_y [chain_col ST $i] $under [bias_cvia ST $i]
    }
    wire_x $under $xg [chain_col ST 3]
    wire_y [chain_col ST 3] $nmos [bias_cvia LO 1]

    # Tie the replica gates to VDD
    chain_strip ST 0 7
    set x [chain_col LO 0]
    wire_y $x [chain_gvia ST $x] [bias_cvia LO 0]

    # Join the replica nodes
    chain_bar ST {0 2 4 6 8}
    foreach {chain i} {ST 5 ST 7 TA 1 TA 3} {
        bias_cvia $chain $i
    }
    wire_x $nmos [chain_col ST 5] [chain_col TA 3]

    # Lift the tail gates to VRFN
    #
    # The gates of the narrower tail bias sit lower, so the joint keeps
    # 0.18 um from the last tail column.
    lassign [lindex [chain_field PB gates] 0] g l
    set x0 [snap [expr {[chain_col TA 4] + 0.31}]]
    set x1 [snap [expr {$g - [gate_half $l]}]]
    lassign [lindex [chain_field TA gates] 3] g l
    chain_strip TA 0 3 0 [expr {$x1 - $g - [gate_half $l]}]
    emit paint m1 $x0 [expr {[chain_pad PB] - 0.08}] $x1 [expr {[chain_pad TA] + 0.08}]
    chain_strip PB 0 0
    set x [snap [expr {[chain_col TA 4] + 0.25}]]
    lift $x [chain_gvia TA $x] VRFN

    # Lift the capacitor gates to VRFP
    lassign [lindex [chain_field CB gates] 0] g0 l
    lassign [lindex [chain_field CC gates] 0] g1
    set half [gate_half $l]
    set y [chain_pad CB]
    emit paint m1 [expr {$g0 - $half}] [expr {$y - 0.08}] [expr {$g1 + $half}] [expr {$y + 0.08}]
    set x [snap [expr {$g1 + 1.0}]]
    emit stack $x [chain_gvia CC $x] [track_y VRFP]

    # Pull VRFP up in sleep
    set x [snap [expr {[chain_col VO 0] - 0.2}]]
    chain_strip VO 0 0 [expr {[chain_gate VO 0] - 0.13 - $x + 0.15}]
    lift $x [chain_gvia VO $x] SLEEPB
    lift [chain_col VO 1] [bias_cvia VO 1] VRFP
}

# Draw the rails, ties, wells, implant bands, tracks and their pins
#
# The NWell and the PSD band leave a gap for the upper part of the
# resistor, so that it lies on the substrate like the lower. x0 and x1
# are the Activ edges of the PMOS fingers on either side of the gap.
proc mcml::slice::bias_frame {width x0 x1} {
    emit boundary 0 0 $width [const height]
    emit tap psd psc 0 {*}[const ptap_strip] $width
    emit tap nsd nsc 0 {*}[const ntap_strip] $width

    # Mark pSD like the kit's cells, but for the gap
    set edge [const psd_overhang]
    lassign [const psd_band] y0 y1
    emit hint PSD -$edge $y0 [expr {$x0 + 0.18}] $y1
    emit hint PSD [expr {$x1 - 0.18}] $y0 [expr {$width + $edge}] $y1

    # Draw the NWell around the gap
    set over [const nwell_overhang]
    set bottom [const nwell_bottom]
    set top [const nwell_top]
    set tie [expr {[lindex [const ntap_strip] 0] - 0.31}]
    emit paint nwell -$over $bottom [expr {$x0 + 0.31}] $top
    emit paint nwell [expr {$x1 - 0.31}] $bottom [expr {$width + $over}] $top
    emit paint nwell $x0 $tie $x1 $top

    # Run the tracks from inset to inset and label them
    emit_rails_and_tracks $width {SLEEPB input VRFP bias_output VRFN bias_output}
}
