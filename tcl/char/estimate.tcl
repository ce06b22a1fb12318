# Characterisation cost of the full library

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::char

namespace eval estimate {
    # Logic cells of the plan and their functions, as the characteriser
    # would describe them
    variable planned [dict create \
        mcml_buf_1 buf \
        mcml_and2_1 and2 \
        mcml_xor2_1 xor2 \
        mcml_or2_1 {pairs {A B} cmos {SLEEPB} outputs {Y {(A | B) & SLEEPB} Y_N {!(A | B) & SLEEPB}}} \
        mcml_mux2_1 {pairs {A B S} cmos {SLEEPB} outputs {Y {((S & B) | (!S & A)) & SLEEPB} Y_N {!((S & B) | (!S & A)) & SLEEPB}}} \
        mcml_fasum_1 {pairs {A B CI} cmos {SLEEPB} outputs {Y {(A ^ B ^ CI) & SLEEPB} Y_N {!(A ^ B ^ CI) & SLEEPB}}} \
        mcml_facarry_1 {pairs {A B CI} cmos {SLEEPB} outputs {CO {((A & B) | (A & CI) | (B & CI)) & SLEEPB} CO_N {!((A & B) | (A & CI) | (B & CI)) & SLEEPB}}} \
        mcml_c2m_1 {pairs {} cmos {A SLEEPB} outputs {Y {A & SLEEPB} Y_N {!A & SLEEPB}}} \
        mcml_m2c_1 {pairs {A} cmos {SLEEPB} outputs {Y {A & SLEEPB}}} \
        mcml_sleepdrv_1 {pairs {} cmos {A} outputs {Y {A}}}]

    # Delay arcs of the latch: D to Q while CK is high, CK to Q with D
    # at 0 and at 1, and SLEEPB to Q from either stored state
    variable latch_pair_arcs 3
    variable latch_sleep_arcs 2

    # Constraint searches of the latch: setup and hold of a rising and
    # a falling D, recovery and removal of SLEEPB, each over a 3 by 3
    # table of slews, and the CK pulse width over 3 slews, each point a
    # bisection of 8 points
    variable searches {setup 2 hold 2 recovery 1 removal 1}
    variable search_points 9
    variable width_points 3
    variable bisection 8

    # Points of a delay table and corners of the library
    variable grid 25
    variable corners 2
}

# Return the sessions of one cell and corner, its pair arcs apart
proc estimate::sessions {function} {
    if {[llength $function] == 1} {
        set function [mcml::char::function $function]
    }
    set pair 0
    set other 0
    foreach arc [mcml::char::arcs $function] {
        if {[dict get $arc related] in [dict get $function pairs]} {
            incr pair
        } else {
            incr other
        }
    }
    return [list $pair $other]
}

# Return the grid points of the whole planned library
#
# A point is one grid point of an arc with a rising and a falling edge.
# Each row gives a cell, its pair arcs and other arcs at one corner, and
# its points at every corner twice: with the arcs from both pins of a
# pair read from the same points, and with points of their own for each
# pin, which is the larger of the two models.
proc estimate::library {} {
    variable planned
    variable latch_pair_arcs
    variable latch_sleep_arcs
    variable searches
    variable search_points
    variable width_points
    variable bisection
    variable grid
    variable corners
    set rows {}
    dict for {cell function} $planned {
        lassign [sessions $function] pair other
        lappend rows [list $cell $pair $other \
            [expr {($pair + $other) * $grid * $corners}] [expr {(2 * $pair + $other) * $grid * $corners}]]
    }
    set constraint [expr {$width_points * $bisection}]
    foreach {name count} $searches {
        incr constraint [expr {$count * $search_points * $bisection}]
    }
    set pair $latch_pair_arcs
    set other $latch_sleep_arcs
    lappend rows [list mcml_dlat_1 $pair $other \
        [expr {(($pair + $other) * $grid + $constraint) * $corners}] \
        [expr {((2 * $pair + $other) * $grid + $constraint) * $corners}]]
    return $rows
}

# Return the measured cost of a characterisation run
#
# The result holds the run's points, its job time in s summed over its
# jobs, and that time for each point.
proc estimate::measured {rundir} {
    set times [mcml::char::read_dict [file join $rundir times.tcl]]
    set count 0
    set seconds 0.0
    dict for {folder ms} $times {
        if {![string is double -strict $ms] || $ms < 0} {
            error "$rundir/times.tcl gives $folder the time '$ms', which is no time"
        }
        set seconds [expr {$seconds + $ms / 1000.0}]
        set job [mcml::char::read_dict [file join $rundir $folder job.tcl]]
        if {[dict get $job kind] eq "arc"} {
            set result [mcml::char::read_dict [file join $rundir $folder result.tcl]]
            incr count [dict size [dict get $result points]]
        }
    }
    if {$count == 0} {
        error "$rundir holds no point of an arc"
    }
    return [dict create points $count seconds $seconds each [expr {$seconds / $count}]]
}

# Print the count and the estimate
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tcl/char/estimate.tcl RUNDIR \[SECONDS_PER_POINT\]"
        exit 2
    }
    lassign $argv rundir slowest
    if {[catch {estimate::measured $rundir} run]} {
        puts stderr "no estimate: $run"
        exit 1
    }
    puts [format "measured: %d points in %.0f s of jobs, %.3f s each" \
        [dict get $run points] [dict get $run seconds] [dict get $run each]]
    set shared 0
    set total 0
    foreach row [estimate::library] {
        lassign $row cell pair other same own
        puts [format "%-16s %3d pair arcs %3d other arcs %6d points, %6d with points for each pin" $cell $pair $other $same $own]
        incr shared $same
        incr total $own
    }
    puts "full library: $shared points, $total with points for each pin"
    set costs [list [dict get $run each]]
    if {$slowest ne ""} {
        if {![string is double -strict $slowest] || $slowest <= 0} {
            puts stderr "'$slowest' is not a positive time for a point"
            exit 2
        }
        lappend costs $slowest
    }
    foreach each $costs {
        puts [format "at %.3f s a point on 2 workers: %.0f s" $each [expr {$total * $each / 2.0}]]
    }
}
