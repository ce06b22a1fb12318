# Two-level slice layout

namespace eval mcml::slice {
    # Heights of the wiring lanes, in um: Metal2 under the NMOS fingers,
    # over their columns and high over the PMOS band, and Metal3 below,
    # between and above the tracks
    variable stack_lanes [dict create under 0.585 over 0.995 \
        lower 0.79 middle 1.68 upper 2.52 top 3.41 high 3.25]

    # Chain and first column of each group of fingers in the plan
    variable stack_groups {}

    # Width of the Metal2 channel that every slice leaves free, in um
    variable stack_channel 0.62
}

# Return the height of a wiring lane
proc mcml::slice::stack_lane {name} {
    variable stack_lanes
    return [dict get $stack_lanes $name]
}

# Refuse sizes that the two-level layout does not draw
proc mcml::slice::stack_layout_params {params} {
    stack_params $params
    set unit [unit]
    set nt [dict get $unit tail_fingers]
    set widths [list upper [dict get $params upper w] lower [dict get $params lower w] \
        tail [expr {[dict get $unit tail_w] / $nt}]]
    foreach {part w} $widths {
        if {$w < 0.5 - 1e-9} {
            error "two-level layout needs $part fingers of at least 0.5 um, not $w, to keep its Metal2 lanes over and under the fingers apart"
        }
    }

    if {$nt < 4} {
        error "two-level layout needs at least 4 tail fingers, not $nt, to keep the VRFN via clear of the common-source straps"
    }
    set nu [dict get $params upper nf]
    if {[dict get $params function] eq "xor2" && $nu < 4} {
        error "two-level layout of xor2 needs at least 4 upper fingers, not $nu, to fit the pins of A_N and Y_N beside its channel"
    }
    return $params
}

# Return the fingers of one device, turning between two nets
proc mcml::slice::stack_fingers {name count first second} {
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            lappend fingers [list $name $first $second]
        } else {
            lappend fingers [list $name $second $first]
        }
    }
    return $fingers
}

# Place groups of NMOS fingers from left to right and return the last column
#
# Neighbouring groups share a column where their nets and finger widths
# allow it, and stand one column pitch apart otherwise. Each group is
# recorded with its chain and the chain's column under its first finger.
proc mcml::slice::stack_place {x groups} {
    variable draft
    variable stack_groups
    set chains 0
    set pending {}
    foreach {group fingers} $groups {
        lassign [lindex $fingers 0] name left
        if {[llength $pending] > 0} {
            lassign [lindex $pending end] last - right
            set before [dict get $draft devices $last]
            set after [dict get $draft devices $name]
            if {$right ne $left || [dict get $before w] != [dict get $after w]} {
                set x [snap [expr {[place_chain N[incr chains] $x $pending] + 0.51}]]
                set pending {}
            }
        }
        dict set stack_groups $group [list N[expr {$chains + 1}] [llength $pending]]
        lappend pending {*}$fingers
    }
    return [place_chain N[incr chains] $x $pending]
}

# Return the chain of a group and the chain's index of the group's column j
proc mcml::slice::group_index {group j} {
    variable stack_groups
    lassign [dict get $stack_groups $group] chain first
    return [list $chain [expr {$first + $j}]]
}

# Return the centre of a group's column
proc mcml::slice::group_col {group j} {
    return [chain_col {*}[group_index $group $j]]
}

# Return the centre of a group's gate
proc mcml::slice::group_gate {group j} {
    return [chain_gate {*}[group_index $group $j]]
}

# Return a group's gate contact height
proc mcml::slice::group_pad {group} {
    return [chain_pad [lindex [group_index $group 0] 0]]
}

# Return the points from column first to last of a group, in steps of two
proc mcml::slice::group_points {group first last} {
    set points {}
    for {set j $first} {$j <= $last} {incr j 2} {
        lappend points [list $group $j]
    }
    return $points
}

# Join columns on one Metal1 bar under the fingers
#
# Each point is a group and a column. Every other column that the bar
# passes must stay above it.
proc mcml::slice::stack_bar {points} {
    lassign [const cs_bar] y0 y1
    set xs {}
    foreach point $points {
        set x [group_col {*}$point]
        emit paint m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] 0.80
        lappend xs $x
    }
    emit paint m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y1
}

# Put a via on a group's column at a lane's height and return its x
#
# A via under the fingers stands on a stub of its column.
proc mcml::slice::stack_via {lane group j} {
    lassign [group_index $group $j] chain i
    set x [chain_col $chain $i]
    set y [stack_lane $lane]
    lassign [chain_span $chain] y0
    if {$y < $y0} {
        emit paint m1 [expr {$x - 0.13}] [lindex [const cs_bar] 0] [expr {$x + 0.13}] [expr {$y0 + 0.02}]
        emit via via1 $x $y
    } else {
        chain_via $chain $i $y
    }
    return $x
}

# Join columns on a Metal2 strap along a lane, out to any further x
#
# A column that two groups share takes one via. A pin at a further x
# that already overlaps the strap's end does not lengthen it, which
# keeps the channel beside the strap wide.
proc mcml::slice::stack_strap {lane points {further {}}} {
    set xs {}
    foreach point $points {
        set x [group_col {*}$point]
        if {[lsearch -exact $xs $x] < 0} {
            lappend xs [stack_via $lane {*}$point]
        }
    }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    foreach x $further {
        if {$x < $lo - 0.245} {
            set lo $x
        }
        if {$x > $hi + 0.245} {
            set hi $x
        }
    }
    wire_x [stack_lane $lane] $lo $hi
}

# Join the gates of a group's fingers i to j and return the strip's ends
#
# With an x, the strip reaches a via landing at x and the via's height
# is returned in place of the ends.
proc mcml::slice::stack_gate {group i j {x ""}} {
    lassign [group_index $group $i] chain first
    set last [lindex [group_index $group $j] 1]
    lassign [lindex [chain_field $chain gates] $first] xi li
    lassign [lindex [chain_field $chain gates] $last] xj lj
    set x0 [expr {$xi - [gate_half $li]}]
    set x1 [expr {$xj + [gate_half $lj]}]
    if {$x eq ""} {
        chain_strip $chain $first $last
        return [list $x0 $x1]
    }
    chain_strip $chain $first $last [expr {max(0, $x0 - $x + 0.15)}] [expr {max(0, $x + 0.15 - $x1)}]
    return [chain_gvia $chain $x]
}

# Return the ends of a gate strip over a group's fingers i to j
proc mcml::slice::gate_ends {group i j} {
    lassign [group_index $group $i] chain first
    set last [lindex [group_index $group $j] 1]
    lassign [lindex [chain_field $chain gates] $first] xi li
    lassign [lindex [chain_field $chain gates] $last] xj lj
    return [list [expr {$xi - [gate_half $li]}] [expr {$xj + [gate_half $lj]}]]
}

# Pick the free site grid point nearest a target between lo and hi
#
# A failed pick is raised with its own error code, so that the plan can
# move the network one step to the right and try again.
proc mcml::slice::grid_pick {what lo hi target taken} {
    set site [const site_w]
    set best ""
    for {set k [expr {int(ceil($lo / $site - 1e-6))}]} {$k * $site <= $hi + 1e-6} {incr k} {
        set x [snap [expr {$k * $site}]]
        set free 1
        foreach other $taken {
            if {abs($other - $x) < 1e-6} {
                set free 0
            }
        }
        if {$free && ($best eq "" || abs($x - $target) < abs($best - $target) - 1e-6)} {
            set best $x
        }
    }
    if {$best eq ""} {
        return -code error -errorcode {MCML PIN} \
            "two-level layout finds no free grid point for $what between $lo and $hi um"
    }
    return $best
}

# Return the widest span of x between Metal2 shapes of a plan's steps
proc mcml::slice::m2_channel {steps width} {
    set spans {}
    foreach step $steps {
        set args [lassign $step op]
        switch -- $op {
            paint {
                lassign $args layer x0 - x1
                if {$layer eq "m2"} {
                    lappend spans [list $x0 $x1]
                }
            }
            pin {
                lassign $args - layer x0 - x1
                if {$layer eq "m2"} {
                    lappend spans [list $x0 $x1]
                }
            }
            via {
                lassign $args - x
                lappend spans [list [expr {$x - 0.1}] [expr {$x + 0.1}]]
            }
            stack {
                lassign $args x
                lappend spans [list [expr {$x - 0.19}] [expr {$x + 0.19}]]
            }
        }
    }

    # Keep the widest gap
    #
    # A gap at a cell edge is not counted, since a neighbour's Metal2 may
    # stand right at the edge.
    set best [list 0 0]
    set edge ""
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x0 x1
        if {$edge ne "" && $x0 - $edge > [lindex $best 1] - [lindex $best 0]} {
            set best [list $edge $x0]
        }
        if {$edge eq "" || $x1 > $edge} {
            set edge $x1
        }
    }
    return [lmap x $best {snap $x}]
}

# Place the control stage at the left edge and return its columns
#
# G2's source feeds a riser to VRFP on its left, and a Metal1 strip on
# the right of the drains joins G1, G2 and VP, as in the single-level
# slice but mirrored.
proc mcml::slice::stack_control {params} {
    set xV 0.325
    set xGs [snap [expr {$xV + 0.305}]]
    place_chain G2 $xGs {{G2 VRFP VP}}
    place_chain G1 $xGs {{G1 VDD VP}}
    set xGd [chain_col G2 1]
    set xG [chain_gate G2 0]
    lassign [chain_span G2] colN0 topG2
    lassign [chain_span G1] - topG1

    # Tie G1's source to VDD
    chain_rail G1 0

    # Join G1 and G2 gates to the SLEEPB track
    chain_strip G2 0 0
    chain_strip G1 0 0
    emit paint m1 [expr {$xG - 0.13}] [expr {[chain_pad G2] - 0.08}] [expr {$xG + 0.13}] [expr {[chain_pad G1] + 0.08}]
    emit stack $xG [expr {[chain_pad G1] - 0.07}] [track_y SLEEPB]

    # Join G1 and G2 drains beside their columns
    emit paint m1 [expr {$xGd + 0.13}] $colN0 [expr {$xGd + 0.31}] $topG1

    # Bring G2's source to the VRFP track
    set mid [snap [expr {($colN0 + $topG2) / 2.0}]]
    emit paint m1 [expr {$xV - 0.145}] $colN0 [expr {$xGs + 0.13}] $topG2
    emit via via1 $xV $mid
    set yV [track_y VRFP]
    emit_m2 [expr {$xV - 0.1}] [expr {$mid - 0.15}] [expr {$xV + 0.1}] [expr {$yV + 0.15}]
    emit via via2 $xV $yV
    return [dict create gate $xG drain $xGd first [snap [expr {$xGd + 0.62}]]]
}

# Place and join the switching network of AND2
#
# The upper pairs share MID, with Y_N on the left and Y on the right,
# and the channel stays free over the MID column between them. The
# device held on (MD) follows Y and shares MIDN with the B_N pair, and
# MID crosses both under the fingers to the B pair. The tail comes last
# and shares a CS column with the B pair where their fingers are equally
# wide. MD's gates rise on Metal1 to the VDD rail, clear of the loads,
# which stand over the upper pairs. The result maps each signal pin to
# its x and the lowest and highest y that the pin's Metal2 must reach.
# An output's highest may be left empty, and its load's via reaches at
# least that high.
proc mcml::slice::stack_and2 {x control nu nl nt} {
    set last [stack_place $x [list \
        upper [concat [stack_fingers MA $nu MID Y_N] [stack_fingers MAN $nu MID Y]] \
        held [stack_fingers MD $nu MIDN Y] \
        lower_n [stack_fingers MBN $nl MIDN CS] \
        lower [stack_fingers MB $nl CS MID] \
        tail [stack_fingers TAIL $nt CS VSS]]]

    # Pick the pins beside the channel
    set middle [group_col upper $nu]
    set limit [expr {$middle - 0.41}]
    set pins [stack_left_pins $control A Y_N $nu $limit]
    set taken [dict values $pins]
    lassign [gate_ends held 0 0] held_start
    set drains [concat [lmap p [group_points upper [expr {$nu + 1}] [expr {2 * $nu - 1}]] {group_col {*}$p}] \
        [lmap p [group_points held 1 [expr {$nu - 1}]] {group_col {*}$p}]]
    dict set pins Y [grid_pick Y [expr {$middle + 0.41}] [group_col upper [expr {2 * $nu}]] \
        [expr {[tcl::mathop::+ {*}$drains] / [llength $drains]}] $taken]
    lappend taken [dict get $pins Y]
    dict set pins A_N [grid_pick A_N [expr {$middle + 0.41}] [expr {$held_start - 0.33}] \
        [group_col upper [expr {$nu + $nu / 2}]] $taken]
    lappend taken [dict get $pins A_N]
    lassign [gate_ends held [expr {$nu - 1}] [expr {$nu - 1}]] - end
    lassign [gate_ends lower 0 0] next
    dict set pins B_N [grid_pick B_N [expr {$end + 0.33}] [expr {$next - 0.33}] \
        [group_col lower_n [expr {$nl / 2}]] $taken]
    lappend taken [dict get $pins B_N]
    lassign [gate_ends lower_n [expr {$nl - 1}] [expr {$nl - 1}]] - end
    lassign [gate_ends tail 0 0] next
    dict set pins B [grid_pick B [expr {$end + 0.33}] [expr {$next - 0.33}] \
        [group_col lower [expr {$nl / 2}]] $taken]

    # Join MID across MD and the B_N pair
    stack_bar [group_points upper 0 [expr {2 * $nu}]]
    stack_bar [group_points lower 1 [expr {$nl - 1}]]
    stack_strap under [list [list upper [expr {2 * $nu}]] {lower 1}]

    # Join MIDN under MD and the B_N pair
    stack_bar [concat [group_points held 0 $nu] [group_points lower_n 0 $nl]]

    # Join CS to the tail
    stack_strap over [concat [group_points lower_n 1 [expr {$nl - 1}]] [group_points lower 0 $nl] {{tail 0}}]

    # Strap the output drains
    stack_strap over [group_points upper 1 [expr {$nu - 1}]] [list [dict get $pins Y_N]]
    stack_strap over [concat [group_points upper [expr {$nu + 1}] [expr {2 * $nu - 1}]] \
        [group_points held 1 [expr {$nu - 1}]]] [list [dict get $pins Y]]

    # Bring the gates to their pins
    set reach [stack_inputs $pins [list A upper 0 [expr {$nu - 1}] A_N upper $nu [expr {2 * $nu - 1}] \
        B_N lower_n 0 [expr {$nl - 1}] B lower 0 [expr {$nl - 1}]]]
    stack_tail $nt

    # Hold MD on from the VDD rail
    stack_gate held 0 [expr {$nu - 1}]
    set riser [group_gate held [expr {$nu / 2}]]
    set y [group_pad held]
    emit paint m1 [expr {$riser - 0.08}] [expr {$y - 0.08}] [expr {$riser + 0.08}] [lindex [const vdd_rail] 0]

    # Start each output at its strap
    foreach net {Y Y_N} {
        dict set reach $net [list [expr {[stack_lane over] - 0.1}] ""]
    }
    return [dict create pins $pins reach $reach right $last held $riser]
}

# Place and join the switching network of XOR2
#
# The tail stands first, and each lower device shares its common source
# with its upper pair: the B device and the pair on MIDB on the left,
# then the pair on MIDBN and the B_N device. The upper pairs face each
# other with their Y_N halves, so Y_N joins on one strap and Y crosses
# that strap on Metal2 high over the PMOS band. A and A_N each cross one
# upper half on Metal3 between the tracks, and the quiet common source
# crosses to the B_N device on Metal3 under the VRFN track, so no output
# runs beside a bias track. The result is as for stack_and2.
proc mcml::slice::stack_xor2 {x control nu nl nt} {
    set last [stack_place $x [list \
        tail [stack_fingers TAIL $nt VSS CS] \
        lower [stack_fingers MB $nl MIDB CS] \
        upper [concat [stack_fingers MA1 $nu MIDB Y] [stack_fingers MAN1 $nu MIDB Y_N]] \
        upper_n [concat [stack_fingers MA2 $nu MIDBN Y_N] [stack_fingers MAN2 $nu MIDBN Y]] \
        lower_n [stack_fingers MBN $nl MIDBN CS]]]
    set hop_a [group_gate upper_n [expr {$nu - 1}]]
    set hop_an [group_gate upper_n [expr {2 * $nu - 1}]]
    set riser [group_col upper_n [expr {$nu + 1}]]

    # Pick the pins over their devices
    set drains [lmap p [group_points upper 1 [expr {$nu - 1}]] {group_col {*}$p}]
    set pins [dict create]
    dict set pins Y [grid_pick Y [group_col upper 0] [group_col upper $nu] \
        [expr {[tcl::mathop::+ {*}$drains] / [llength $drains]}] {}]
    dict set pins A [grid_pick A [expr {[group_col upper 0] - 0.2}] [group_col upper $nu] \
        [group_col upper [expr {$nu / 2}]] [list [dict get $pins Y]]]
    set drains [concat [lmap p [group_points upper [expr {$nu + 1}] [expr {2 * $nu - 1}]] {group_col {*}$p}] \
        [lmap p [group_points upper_n 1 [expr {$nu - 1}]] {group_col {*}$p}]]
    dict set pins Y_N [grid_pick Y_N [group_col upper [expr {$nu + 1}]] [expr {$hop_a - 0.45}] \
        [expr {[tcl::mathop::+ {*}$drains] / [llength $drains]}] [dict values $pins]]
    dict set pins A_N [grid_pick A_N [expr {[group_col upper $nu] + 0.2}] [group_col upper [expr {2 * $nu}]] \
        [group_col upper [expr {$nu + $nu / 2}]] [dict values $pins]]
    lassign [gate_ends tail [expr {$nt - 1}] [expr {$nt - 1}]] - end
    dict set pins B [grid_pick B [expr {$end + 0.33}] [expr {[group_col lower 1] - 0.455}] \
        [group_col lower 0] [dict values $pins]]
    lassign [gate_ends upper_n [expr {2 * $nu - 1}] [expr {2 * $nu - 1}]] - end
    dict set pins B_N [grid_pick B_N [expr {$end + 0.33}] [expr {[group_col lower_n $nl] + 0.3}] \
        [group_col lower_n [expr {$nl / 2}]] [dict values $pins]]

    # Join each common source under its fingers
    stack_bar [concat [group_points lower 0 $nl] [group_points upper 0 [expr {2 * $nu}]]]
    stack_bar [concat [group_points upper_n 0 [expr {2 * $nu}]] [group_points lower_n 0 $nl]]

    # Join CS from the tail to both lower devices
    #
    # Each lower device's CS columns join over its fingers, and the tail's
    # under them. One Metal3 lane joins the three, so that the B pin can
    # stand over the gap between the tail and the B device.
    stack_strap over [group_points lower 1 [expr {$nl - 1}]]
    stack_strap over [group_points lower_n 1 [expr {$nl - 1}]]
    set far ""
    foreach point [group_points lower_n 1 [expr {$nl - 1}]] {
        set x [group_col {*}$point]
        if {$far eq "" || abs($x - [dict get $pins B_N]) > abs($far - [dict get $pins B_N])} {
            set far $x
        }
    }
    set y [stack_lane lower]
    set strap [stack_lane over]
    set near [group_col tail 1]
    emit_m2 [expr {$near - 0.1}] [expr {[stack_lane under] - 0.1}] [expr {$near + 0.1}] [expr {$y + 0.145}]
    foreach x [list [group_col lower 1] $far] {
        emit_m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$strap + 0.1}]
    }
    foreach x [list $near [group_col lower 1] $far] {
        emit via via2 $x $y
    }
    emit paint m3 [expr {$near - 0.145}] [expr {$y - 0.1}] [expr {$far + 0.145}] [expr {$y + 0.1}]

    # Strap the output drains
    stack_strap over [group_points upper 1 [expr {$nu - 1}]] [list [dict get $pins Y]]
    stack_strap over [concat [group_points upper [expr {$nu + 1}] [expr {2 * $nu - 1}]] \
        [group_points upper_n 1 [expr {$nu - 1}]]] [list [dict get $pins Y_N]]
    stack_strap over [group_points upper_n [expr {$nu + 1}] [expr {2 * $nu - 1}]]

    # Bring the gates to their pins
    set reach [stack_inputs $pins [list A upper 0 [expr {$nu - 1}] A_N upper $nu [expr {2 * $nu - 1}] \
        B lower 0 [expr {$nl - 1}] B_N lower_n 0 [expr {$nl - 1}]]]
    stack_tail $nt

    # Cross Y over the Y_N strap high over the PMOS band
    set high [stack_lane high]
    emit_m2 [expr {$riser - 0.1}] [expr {$strap - 0.1}] [expr {$riser + 0.1}] [expr {$high + 0.1}]
    wire_x $high [dict get $pins Y] $riser
    dict set reach Y [list [expr {$strap - 0.1}] [expr {$high + 0.1}]]
    dict set reach Y_N [list [expr {$strap - 0.1}] ""]

    # Cross each input to its other half on Metal3
    foreach {net lane first hop} [list A middle 0 $hop_a A_N upper $nu $hop_an] {
        set y [stack_lane $lane]
        set x0 [dict get $pins $net]
        emit via via2 $x0 $y
        stack_rise $hop [stack_gate upper_n $first [expr {$first + $nu - 1}] $hop] $y
        emit paint m3 [expr {$x0 - 0.145}] [expr {$y - 0.1}] [expr {$hop + 0.145}] [expr {$y + 0.1}]
        lassign [dict get $reach $net] low top
        dict set reach $net [list $low [expr {max($top, $y + 0.145)}]]
    }
    return [dict create pins $pins reach $reach right $last]
}

# Join each input's gates to its pin and return the pins' reach
#
# Each entry names the net, its group and the first and last finger.
proc mcml::slice::stack_inputs {pins entries} {
    set reach {}
    foreach {net group i j} $entries {
        set y [expr {[stack_gate $group $i $j [dict get $pins $net]] - 0.145}]
        dict set reach $net [list $y [expr {$y + 0.8}]]
    }
    return $reach
}

# Run Metal2 from a via at x, y up to a via to Metal3 at height top
#
# A short rise is widened to keep the Metal2 area legal.
proc mcml::slice::stack_rise {x y top} {
    set lo [expr {$y - 0.145}]
    set hi [expr {$top + 0.145}]
    set half [expr {max(0.1, 0.072 / ($hi - $lo))}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    emit_m2 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
    emit via via2 $x $top
}

# Pick the output and input pins left of the channel
#
# The output is picked first, nearest the middle of its drains, so that
# the two outputs' wiring stays balanced, unless that leaves the input no
# room. The input's via landing keeps clear of the control stage's VP
# strip, and the output's load stands a column pitch clear of G1.
proc mcml::slice::stack_left_pins {control input output nu limit} {
    set target [group_col upper [expr {$nu / 2}]]
    set low [expr {max([dict get $control gate] + 0.5, [dict get $control drain] + 0.51)}]
    set first [expr {[group_col upper 0] + 0.02}]
    try {
        set output_x [grid_pick $output $low $limit $target {}]
        set input_x [grid_pick $input $first $limit $target [list $output_x]]
    } trap {MCML PIN} {} {
        set input_x [grid_pick $input $first $limit $target {}]
        set output_x [grid_pick $output $low $limit $target [list $input_x]]
    }
    return [dict create $output $output_x $input $input_x]
}

# Join the tail's gates to VRFN and its drains under the fingers
#
# The VRFN via stands on the inner VSS column nearest the middle, right
# of the middle on a tie, which keeps it clear of the common-source
# straps over the neighbouring pairs.
proc mcml::slice::stack_tail {nt} {
    lassign [group_index tail 0] chain first
    set nets [lrange [chain_field $chain nets] $first [expr {$first + $nt}]]
    set drains {}
    set via ""
    for {set j 0} {$j <= $nt} {incr j} {
        if {[lindex $nets $j] ne "VSS"} {
            lappend drains [list tail $j]
            continue
        }
        chain_rail $chain [expr {$first + $j}]
        if {$j > 0 && $j < $nt && ($via eq "" || abs($j - $nt / 2.0) <= abs($via - $nt / 2.0))} {
            set via $j
        }
    }
    stack_strap under $drains
    stack_gate tail 0 [expr {$nt - 1}]
    set x [group_col tail $via]
    set y [group_pad tail]
    emit paint m1 [expr {$x - 0.15}] [expr {$y - 0.09}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    emit stack $x [expr {$y + 0.02}] [track_y VRFN]
}

# Draw the rails, ties, well, implant band and tracks of a slice
proc mcml::slice::stack_frame {width} {
    lassign [const vss_rail] vss0 vss1
    lassign [const vdd_rail] vdd0 vdd1
    emit boundary 0 0 $width [const height]
    emit paint m1 0 $vss0 $width $vss1
    emit paint m1 0 $vdd0 $width $vdd1
    emit tap psd psc 0 {*}[const ptap_strip] $width
    emit tap nsd nsc 0 {*}[const ntap_strip] $width
    set edge [const psd_overhang]
    lassign [const psd_band] y0 y1
    emit hint PSD -$edge $y0 [expr {$width + $edge}] $y1
    set over [const nwell_overhang]
    emit paint nwell -$over [const nwell_bottom] [expr {$width + $over}] [const nwell_top]

    # Paint and label the tracks
    emit_rails_and_tracks $width {SLEEPB input VRFP bias VRFN bias}
}

# Plan the layout of a two-level gated cell
#
# The result is a dict with the cell width and a list of drawing steps
# in um, like gated_plan. Every finger of stack_devices is drawn once by
# the kit's generator, and the NMOS fingers share diffusion in chains.
# The control stage stands at the left edge, the switching network and
# tail follow in one NMOS row, and the loads sit over their outputs'
# pins. Where the pins find no room on the grid, the network moves one
# half site to the right and is planned again.
proc mcml::slice::stack_plan {params} {
    stack_layout_params $params
    foreach shift {0 0.24 0.48 0.72} {
        if {[catch {stack_try $params $shift} plan options]} {
            if {[dict get $options -errorcode] ne {MCML PIN}} {
                return -options $options $plan
            }
            continue
        }
        return $plan
    }
    return -options $options $plan
}

# Plan a two-level cell with the network moved right by shift
proc mcml::slice::stack_try {params shift} {
    variable stack_groups
    variable stack_channel
    set unit [unit]
    set nu [dict get $params upper nf]
    set nl [dict get $params lower nf]
    set nt [dict get $unit tail_fingers]
    set function [dict get $params function]
    draft_begin [stack_devices $params]
    set stack_groups {}

    # Place the control stage and the network
    set control [stack_control $params]
    set x [snap [expr {[dict get $control first] + $shift}]]
    set network [stack_$function $x $control $nu $nl $nt]
    set pins [dict get $network pins]

    # Place each load under its pin
    #
    # The load's VDD column faces away from G1 when the pin stands close to it.
    set xGd [dict get $control drain]
    set loads {}
    foreach {load net} {P1 Y_N P2 Y} {
        set x [dict get $pins $net]
        if {$x < $xGd + 1.02 - 1e-6} {
            place_chain $load $x [list [list $load $net VDD]]
            chain_rail $load 1
        } else {
            place_chain $load [snap [expr {$x - 0.51}]] [list [list $load VDD $net]]
            chain_rail $load 0
        }
        chain_strip $load 0 0
        lappend loads [chain_gate $load 0]
    }
    check_chains "two-level layout"
    check_drawn "two-level layout"

    # Join the load gates to G1 and G2 on VP
    set y [chain_pad P1]
    set end [expr {[tcl::mathfunc::max {*}$loads] + [gate_half [dict get $unit load_l]]}]
    emit paint m1 [expr {$xGd + 0.13}] [expr {$y - 0.08}] $end [expr {$y + 0.08}]
    if {[dict exists $network held]} {
        set reach [expr {max($end, [lindex [chain_ends P2] 1] + 0.15)}]
        if {[dict get $network held] - 0.08 < $reach + 0.18 - 1e-6} {
            error "two-level layout puts the load of Y within Metal1 spacing of MD's riser to VDD"
        }
    }

    # Size the cell on the site grid
    #
    # The last column's Activ stays 0.21 um from the edge, because some of
    # the kit's cells bring theirs right to it.
    set right [expr {[dict get $network right] + 0.15 + 0.21}]
    set width [format %.2f [grid_up $right]]
    check_width $width
    stack_frame $width

    # Label the signal pins
    lassign [chain_span P1] - topP
    set viaP [snap [expr {([lindex [chain_span P1] 0] + $topP) / 2.0}]]
    foreach net {Y Y_N} {
        set x [dict get $pins $net]
        emit via via1 $x $viaP
        lassign [dict get $network reach $net] low high
        set high [expr {$high eq "" ? $viaP + 0.145 : max($high, $viaP + 0.145)}]
        emit pin $net m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high output
    }
    foreach net {A A_N B B_N} {
        set x [dict get $pins $net]
        lassign [dict get $network reach $net] low high
        emit pin $net m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high input
    }
    dict for {net x} $pins {
        check_pin $net $x $width
    }

    # Refuse a plan without its Metal2 channel
    set steps [draft_steps]
    lassign [m2_channel $steps $width] x0 x1
    if {$x1 - $x0 < $stack_channel - 1e-6} {
        error "two-level layout leaves no Metal2 channel of $stack_channel um; the widest runs from $x0 to $x1 um"
    }
    return [dict create cell [dict get $params cell] width $width steps $steps]
}
