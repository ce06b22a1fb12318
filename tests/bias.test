# Bias loop measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
source [file join $root benches bias_loop.tcl]
puts "bias: testing benches/bias_loop.tcl on the cases in tests/cases"

# Return the whole text of a case
proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the lines of a case's bias cell with its loop opened
proc opened {name} {
    return [open_loop [subcircuit [netlist_lines [case_text $name]] mcml_bias_1]]
}

# Return loop-gain points from frequency, magnitude and phase in degrees
proc points {args} {
    set result {}
    foreach {f magnitude degrees} $args {
        lappend result [list $f $magnitude [expr {$degrees * acos(-1) / 180}]]
    }
    return $result
}

# Read the netlist

test bias-lines-1 {a continued line is joined to its device} -body {
    lsearch -inline [netlist_lines [case_text bias_open.spice]] {X3 *}
} -result {X3 rep VDD mid VSS sg13_lv_nmos w=0.5u  l=0.13u}

test bias-subckt-1 {only the named subcircuit is taken} -body {
    set lines [subcircuit [netlist_lines [case_text bias_open.spice]] mcml_bias_1]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{.subckt mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS} .ends 6}

test bias-subckt-2 {a missing subcircuit fails} -body {
    subcircuit [netlist_lines [case_text bias_open.spice]] mcml_bias_2
} -returnCodes error -result {bias_loop: no whole subcircuit mcml_bias_2 was found}

# Open the loop

test bias-open-1 {the opened cell has the test gate as its last port} -body {
    lindex [opened bias_open.spice] 0
} -result {.subckt mcml_bias_1_open IREF SLEEPB VRFP VRFN VDD VSS loop_gate}

test bias-open-2 {only the replica load's gate moves} -body {
    lrange [opened bias_open.spice] 1 3
} -result {{X0 rep loop_gate VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.8u l=0.13u} {X1 VRFP SLEEPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u} {X2 VDD VRFP VDD VDD sg13_lv_pmos w=1u l=5u}}

test bias-open-3 {the opened cell ends under its new name} -body {
    lindex [opened bias_open.spice] end
} -result {.ends mcml_bias_1_open}

test bias-open-4 {two replica loads fail} -body {
    opened bias_two_loads.spice
} -returnCodes error -result {bias_loop: the bias cell has 2 PMOS devices from VRFP to rep, not one}

test bias-open-5 {no replica load fails} -body {
    opened bias_no_load.spice
} -returnCodes error -result {bias_loop: the bias cell has 0 PMOS devices from VRFP to rep, not one}

# Read the loop gain

test bias-gain-1 {a written loop gain is read} -body {
    llength [read_gain [file join $cases loop_gain.txt]]
} -result 4

test bias-gain-2 {a garbled value fails} -body {
    read_gain [file join $cases loop_gain_garbled.txt]
} -returnCodes error -match glob -result {*holds 'nan', which is not a number}

test bias-gain-3 {a short line fails} -body {
    read_gain [file join $cases loop_gain_short.txt]
} -returnCodes error -match glob -result {*does not hold frequency, magnitude, frequency and phase}

test bias-gain-4 {a missing file fails} -body {
    read_gain [file join $cases loop_gain_missing.txt]
} -returnCodes error -match glob -result {bias_loop: cannot read *loop_gain_missing.txt}

# Find the phase margin

test bias-margin-1 {the crossing is interpolated in log magnitude} -body {
    format %.2f [phase_margin [read_gain [file join $cases loop_gain.txt]]]
} -result 88.33

test bias-margin-2 {the lesser of two crossings is kept, low one first} -body {
    format %.1f [phase_margin [points 1e3 10 0 1e4 2 -130 1e5 0.5 -150 1e6 2 -110 1e7 0.5 -110]]
} -result 40.0

test bias-margin-3 {the lesser of two crossings is kept, low one second} -body {
    format %.1f [phase_margin [points 1e3 10 0 1e4 2 -110 1e5 0.5 -110 1e6 2 -150 1e7 0.5 -130]]
} -result 40.0

test bias-margin-4 {a gain just above 1 at the first point is measured} -body {
    string is double -strict [phase_margin [points 1e3 1.001 0 1e6 0.5 -90]]
} -result 1

test bias-margin-5 {a gain of 1 at the first point fails} -body {
    phase_margin [points 1e3 1.0 0 1e6 0.5 -90]
} -returnCodes error -match glob -result {*not above 1}

test bias-margin-6 {a phase just inside 10 degrees at the first point is measured} -body {
    string is double -strict [phase_margin [points 1e3 10 -9.9 1e6 0.5 -90]]
} -result 1

test bias-margin-7 {a phase just past 10 degrees at the first point fails} -body {
    phase_margin [points 1e3 10 -10.1 1e6 0.5 -90]
} -returnCodes error -match glob -result {*so its sense is wrong}

test bias-margin-8 {an inverted loop fails} -body {
    phase_margin [points 1e3 10 180 1e6 0.5 90]
} -returnCodes error -match glob -result {*so its sense is wrong}

test bias-margin-9 {a gain that never falls to 1 fails} -body {
    phase_margin [points 1e3 10 0 1e6 2 -90]
} -returnCodes error -result {bias_loop: the loop gain never falls to 1}

test bias-margin-10 {a single point fails} -body {
    phase_margin [points 1e3 10 0]
} -returnCodes error -result {bias_loop: the loop gain has 1 points}

# Take the corner from the bench's deck

test bias-header-1 {the lines between the title and the cells are the header} -body {
    deck_header [list "title" ".lib models mos_tt" ".temp 25" ".include cells.spice" "x1 a b c"]
} -result ".lib models mos_tt\n.temp 25"

test bias-header-2 {a deck without its cells fails} -body {
    deck_header [list "title" ".lib models mos_tt"]
} -returnCodes error -result {bias_loop: the bench's deck has no '.include cells.spice' line below its title}

cleanupTests
