# Characteriser tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set fixtures [file join $here fixtures]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::char
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Return the whole text of a file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a text into a scratch file and return its path
proc scratch {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a script with other delay and slew thresholds
proc with_thresholds {changes script} {
    set saved $::mcml::char::thresholds
    set ::mcml::char::thresholds [dict merge $saved $changes]
    set code [catch {uplevel 1 $script} result options]
    set ::mcml::char::thresholds $saved
    return -options $options $result
}

# Build a wave from lists of times and values
proc wave {times values} {
    return [dict create time $times v(y) $values]
}

# Read the committed ngspice fixtures
set wave [mcml::char::read_wave [file join $fixtures buf_tt_rise.txt]]
set fall_wave [mcml::char::read_wave [file join $fixtures buf_tt_fall.txt]]
set log [slurp [file join $fixtures buf_tt_point.out]]
regexp {t_a (\S+) s, stop (\S+) s} [slurp [file join $fixtures buf_tt_rise.txt]] -> t_a stop
regexp {t_a \S+ s, stop (\S+) s} [slurp [file join $fixtures buf_tt_fall.txt]] -> fall_stop
puts "fixture edges at $t_a s, stopping at $stop and $fall_stop s"

# Reading waveforms

test read-columns {the fixture's columns are read by name} -body {
    lsort [dict keys $wave]
} -result {i(vin_a) i(vin_a_n) i(vin_sleepb) i(vsupply) time v(y) v(y_n)}

test read-lengths {every column has one value a sample} -body {
    set lengths [lsort -unique [lmap name [dict keys $wave] {llength [dict get $wave $name]}]]
    list [llength $lengths] [expr {$lengths > 100}]
} -result {1 1}

test read-missing {a missing waveform file fails} -body {
    mcml::char::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {cannot read waveform file*}

test read-garbled {a field that is not a number fails} -body {
    mcml::char::read_wave [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*not a number}

test read-short-line {a line with a field missing fails} -body {
    mcml::char::read_wave [file join $cases short_line_wave.txt]
} -returnCodes error -match glob -result {*fields, not 3}

test read-truncated {a file with no samples fails} -body {
    mcml::char::read_wave [scratch truncated.txt " time v(y)\n 0 1\n"]
} -returnCodes error -match glob -result {*fewer than two samples}

test read-no-names {a file without its line of names fails} -body {
    mcml::char::read_wave [scratch unnamed.txt "0 1\n1 2\n2 3\n"]
} -returnCodes error -match glob -result {*column names}

test read-backwards {time that runs back fails} -body {
    mcml::char::read_wave [scratch backwards.txt " time v(y)\n 0 1\n 2 2\n 1 3\n"]
} -returnCodes error -match glob -result {*back in time}

test column-unknown {an unknown column names the known ones} -body {
    mcml::char::column $wave v(z)
} -returnCodes error -match glob -result {*no column 'v(z)'*}

# Reading printed values and logs

test values-fixture {the printed delay of the fixture is read} -body {
    set printed [mcml::char::values $log]
    expr {[lindex [dict get $printed ngspice_delay_rise] 0] > 0}
} -result 1

test values-garbled {a printed value that is not a number fails} -body {
    mcml::char::values "delay = nan\n"
} -returnCodes error -match glob -result {*not a number}

test values-failed-measure {a failed measurement fails} -body {
    mcml::char::values "delay = failed\n"
} -returnCodes error -match glob -result {*not a number}

test log-error {an error line in a log fails} -body {
    mcml::char::check_log "Note: fine\nError: unknown subckt: x1\n" run.log
} -returnCodes error -match glob -result {*reported a failure*}

test log-singular-recovered {a singular matrix that gmin stepping then solves passes} -body {
    mcml::char::check_log " Reference value :  0.0Warning: singular matrix:  check node x.n1\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 9\n" run.log
} -result 1

test log-singular-alone {a singular matrix with no gmin stepping after it fails} -body {
    mcml::char::check_log "Warning: singular matrix:  check node x.n1\nNo. of Data Rows : 9\n" run.log
} -returnCodes error -match glob -result {*reported a failure*singular matrix*}

test log-singular-unfinished {a singular matrix whose gmin stepping does not complete fails} -body {
    mcml::char::check_log "Warning: singular matrix:  check node x.n1\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" run.log
} -returnCodes error -match glob -result {*reported a failure*singular matrix*}

test log-singular-last {a singular matrix on the last line fails} -body {
    mcml::char::check_log "Note: fine\nWarning: singular matrix:  check node x.n1" run.log
} -returnCodes error -match glob -result {*reported a failure*singular matrix*}

test log-clean {the fixture's log passes} -body {
    mcml::char::check_log $log run.log
} -result 1

# Crossings and integrals

test crossing-rise {a rising crossing is interpolated} -body {
    mcml::char::crossing [wave {0 1 2} {0 0 1}] v(y) 0.25 rise 0
} -result 1.25

test crossing-direction {a falling edge gives no rising crossing} -body {
    mcml::char::crossing [wave {0 1 2} {1 1 0}] v(y) 0.5 rise 0
} -result {}

test crossing-after-start {a crossing before the start is passed over} -body {
    mcml::char::crossing [wave {0 1 2 3 4} {0 1 0 1 1}] v(y) 0.5 rise 1.5
} -result 2.5

test crossing-level-just-above {a level just above the peak is never crossed} -body {
    mcml::char::crossing [wave {0 1 2} {0 1 1}] v(y) 1.000001 rise 0
} -result {}

test crossing-bad-direction {a crossing must be a rise or a fall} -body {
    mcml::char::crossing [wave {0 1} {0 1}] v(y) 0.5 up 0
} -returnCodes error -match glob -result {*not 'up'}

test integral-standing {the standing value is taken out} -body {
    mcml::char::excess_integral [wave {0 1 2 3} {2 3 1 1}] v(y) 0 3
} -result 2.5

test integral-given {a given standing value is taken out in place of the one at the stop} -body {
    list [mcml::char::excess_integral [wave {0 1 2 3} {2 3 2 1.5}] v(y) 0 3 1] [mcml::char::excess_integral [wave {0 1 2 3} {2 3 2 1.5}] v(y) 0 3]
} -result {3.75 2.25}

test integral-garbled {a standing value that is not a number fails} -body {
    mcml::char::excess_integral [wave {0 1 2 3} {2 3 1 1}] v(y) 0 3 abc
} -returnCodes error -result {the standing value 'abc' of v(y) is not a number}

test integral-order {an integral needs its stop after its start} -body {
    mcml::char::excess_integral [wave {0 1 2} {0 1 1}] v(y) 2 1
} -returnCodes error -match glob -result {*stop after its start}

# Edges against ngspice's own measurement

test edge-fixture-delay {the delay of the fixture agrees with ngspice's meas} -body {
    set edge [mcml::char::edge $wave v(Y) [expr {$t_a + 30e-12 / 0.6 / 2}] $t_a $stop]
    set expected [lindex [dict get [mcml::char::values $log] ngspice_delay_rise] 0]
    puts "reader [dict get $edge delay] s, ngspice $expected s"
    expr {abs([dict get $edge delay] - $expected) < 0.5e-12}
} -result 1

test edge-fixture-swing {the fixture's output swings from its 0 to its 1} -body {
    set edge [mcml::char::edge $wave v(Y) 0 $t_a $stop]
    list [dict get $edge direction] [expr {abs([dict get $edge to] - [dict get $edge from] - 0.43) < 0.02}]
} -result {rise 1}

test edge-fixture-slew {the fixture's falling slew is positive and under its window} -body {
    set edge [mcml::char::edge $fall_wave v(Y) $t_a $t_a $fall_stop]
    list [dict get $edge direction] [expr {[dict get $edge slew] > 0 && [dict get $edge slew] < $fall_stop - $t_a}]
} -result {fall 1}

test edge-ramp {a straight ramp gives its own delay and slew} -body {
    set edge [mcml::char::edge [wave {0 1 2 3 11} {0 0 0 1 1}] v(y) 1.5 0 11]
    list [dict get $edge delay] [format %.3f [dict get $edge slew]]
} -result {1.0 0.600}

test edge-settled-below {settled levels inside an overshoot move the thresholds} -body {
    set edge [mcml::char::edge [wave {0 1 2 3 11} {0 0 0 1.2 1}] v(y) 1.5 0 11 0.2 0.5 0.8 {0 1}]
    list [dict get $edge to] [format %.4f [dict get $edge delay]] [format %.4f [dict get $edge slew]]
} -result {1 0.9167 0.5000}

test edge-settled-reversed {levels given high to low make a fall} -body {
    set edge [mcml::char::edge [wave {0 1 2 3 11} {1 1 1 0 0}] v(y) 1.5 0 11 0.2 0.5 0.8 {1 0}]
    list [dict get $edge direction] [format %.3f [dict get $edge slew]]
} -result {fall 0.600}

test edge-settled-garbled {a level that is not a number fails} -body {
    mcml::char::edge [wave {0 1 2 3 11} {0 0 0 1 1}] v(y) 1.5 0 11 0.2 0.5 0.8 {0 abc}
} -returnCodes error -result {v(y) has the level 'abc', which is not a number}

test edge-settled-one {one level alone fails} -body {
    mcml::char::edge [wave {0 1 2 3 11} {0 0 0 1 1}] v(y) 1.5 0 11 0.2 0.5 0.8 {1}
} -returnCodes error -result {v(y) needs two levels, not '1'}

test levels-read {the settled levels of every output are read} -body {
    set spec [dict create outputs {Y {A} Y_N {!A}}]
    mcml::char::settled_levels [mcml::char::values "level0_y = 0.8\nlevel1_y = 1.2\nlevel0_y_n = 1.2\nlevel1_y_n = 0.8\n"] $spec
} -result {Y {0.8 1.2} Y_N {1.2 0.8}}

test levels-missing {a missing settled level fails} -body {
    set spec [dict create outputs {Y {A} Y_N {!A}}]
    mcml::char::settled_levels [mcml::char::values "level0_y = 0.8\nlevel1_y = 1.2\nlevel0_y_n = 1.2\n"] $spec
} -returnCodes error -result {ngspice printed no single settled level level1_y_n}

test levels-twice {a level printed twice fails} -body {
    set spec [dict create outputs {Y {A}}]
    mcml::char::settled_levels [mcml::char::values "level0_y = 0.8\nlevel0_y = 0.7\nlevel1_y = 1.2\n"] $spec
} -returnCodes error -result {ngspice printed no single settled level level0_y}

test edge-still {an output that does not move fails} -body {
    mcml::char::edge [wave {0 1 2} {1 1 1}] v(y) 0.5 0 2
} -returnCodes error -match glob -result {*does not move*}

test edge-swing-just-enough {a swing just over 1 mV is measured} -body {
    dict get [mcml::char::edge [wave {0 1 2 3} {0 0 0.0011 0.0011}] v(y) 1 0 3] direction
} -result rise

test edge-swing-just-short {a swing just under 1 mV fails} -body {
    mcml::char::edge [wave {0 1 2 3} {0 0 0.0009 0.0009}] v(y) 1 0 3
} -returnCodes error -match glob -result {*does not move*}

# Functions and arcs

test expr-forms {every Liberty operator form is read} -body {
    lmap function {{A & B} {A * B} {A B} {A | B} {A + B} {A ^ B} {!A} {A'} {(A + B)'}} {
        lmap levels {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {mcml::char::evaluate $function $levels}
    }
} -result {{0 0 0 1} {0 0 0 1} {0 0 0 1} {0 1 1 1} {0 1 1 1} {0 1 1 0} {1 1 0 0} {1 1 0 0} {1 0 0 0}}

test expr-precedence {XOR binds before AND, and AND before OR} -body {
    list [mcml::char::evaluate {A | B & C} {A 1 B 0 C 0}] [mcml::char::evaluate {A & B ^ C} {A 1 B 1 C 1}]
} -result {1 0}

test expr-unknown-pin {a pin without a level fails} -body {
    mcml::char::evaluate {A & C} {A 1 B 1}
} -returnCodes error -match glob -result {*pin C}

test expr-bad-level {a level other than 0 or 1 fails} -body {
    mcml::char::evaluate {A} {A x}
} -returnCodes error -match glob -result {*not 0 or 1}

test expr-bad-character {a character Liberty does not allow fails} -body {
    mcml::char::evaluate {A; exit} {A 1}
} -returnCodes error -match glob -result {*no Liberty operator or name}

test arcs-buffer {the buffer has one A arc and one SLEEPB arc for each output} -body {
    lmap arc [mcml::char::arcs [mcml::char::function buf]] {mcml::char::arc_name $arc}
} -result {A_SLEEPB1 SLEEPB_A0 SLEEPB_A1}

test arcs-senses {the buffer's A arc is positive to Y and negative to Y_N} -body {
    dict get [lindex [mcml::char::arcs [mcml::char::function buf]] 0] outputs
} -result {Y positive_unate Y_N negative_unate}

test arcs-and2 {the AND2 has one arc of each pair and four SLEEPB arcs} -body {
    lmap arc [mcml::char::arcs [mcml::char::function and2]] {mcml::char::arc_name $arc}
} -result {A_B1_SLEEPB1 B_A1_SLEEPB1 SLEEPB_A0_B0 SLEEPB_A0_B1 SLEEPB_A1_B0 SLEEPB_A1_B1}

test arcs-xor2 {the XOR2's A arc turns over with B} -body {
    lmap arc [lrange [mcml::char::arcs [mcml::char::function xor2]] 0 1] {
        list [mcml::char::arc_name $arc] [dict get $arc outputs]
    }
} -result {{A_B0_SLEEPB1 {Y positive_unate Y_N negative_unate}} {A_B1_SLEEPB1 {Y negative_unate Y_N positive_unate}}}

foreach {function table} {
    and2 {0 1 0 1 0 1 1 0}
    xor2 {0 1 1 0 1 0 0 1}
} {
    test truth-$function "the $function outputs follow their gate, and fall asleep" -body {
        set spec [mcml::char::function $function]
        set found {}
        foreach {a b} {0 0 0 1 1 0 1 1} {
            foreach output {Y Y_N} {
                lappend found [mcml::char::evaluate [dict get $spec outputs $output] [dict create A $a B $b SLEEPB 1]]
            }
            incr asleep [mcml::char::evaluate [dict get $spec outputs Y] [dict create A $a B $b SLEEPB 0]]
            incr asleep [mcml::char::evaluate [dict get $spec outputs Y_N] [dict create A $a B $b SLEEPB 0]]
        }
        concat $found $asleep
    } -setup {
        set asleep 0
    } -result [concat $table 0]
}

test function-unknown {an unknown function fails} -body {
    mcml::char::function nand9
} -returnCodes error -match glob -result {*no characterisation*}

# Tables from arc results

# Return a fake arc result with one delay everywhere
proc fake_result {side delay} {
    set points [dict create]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            foreach input {rise fall} {
                dict set points "$i $j" edges Y $input [dict create delay $delay slew [expr {2 * $delay}] twin_delay $delay]
                dict set points "$i $j" energy $input 1e-16
                dict set points "$i $j" charge A $input [expr {$input eq "rise" ? 2e-15 : -1e-15}]
            }
        }
    }
    return [dict create arc [dict create related A side $side outputs {Y positive_unate}] points $points]
}

set spec [dict create pairs {A} cmos {B} bias {} outputs {Y {A & B}}]

test slowest-first {the slowest side state wins when it comes first} -body {
    set tables [mcml::char::output_tables [list [fake_result {B 1} 3e-11] [fake_result {B 0} 1e-11]] $spec Y]
    list [lindex [dict get $tables A rise delay] 0 0] [lindex [dict get $tables A rise slew] 0 0]
} -result {0.03 0.06}

test slowest-last {the slowest side state wins when it comes last} -body {
    set tables [mcml::char::output_tables [list [fake_result {B 0} 1e-11] [fake_result {B 1} 3e-11]] $spec Y]
    list [lindex [dict get $tables A rise delay] 0 0] [lindex [dict get $tables A rise slew] 0 0]
} -result {0.03 0.06}

# Return a fake arc result of one sense with its own rise and fall delays
proc fake_sensed {side sense rise fall} {
    set result [fake_result $side 0]
    dict set result arc outputs [list Y $sense]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            foreach {input delay} [list rise $rise fall $fall] {
                dict set result points "$i $j" edges Y $input [dict create delay $delay slew [expr {2 * $delay}] twin_delay $delay]
            }
        }
    }
    return $result
}

test non-unate-first {side states of both senses make a non-unate arc that keeps the slowest edges} -body {
    set tables [mcml::char::output_tables [list [fake_sensed {B 1} negative_unate 2e-11 5e-11] [fake_sensed {B 0} positive_unate 1e-11 4e-11]] $spec Y]
    list [dict get $tables A sense] [lindex [dict get $tables A rise delay] 0 0] [lindex [dict get $tables A fall delay] 0 0]
} -result {non_unate 0.05 0.04}

test non-unate-last {the same with the side states the other way round} -body {
    set tables [mcml::char::output_tables [list [fake_sensed {B 0} positive_unate 1e-11 4e-11] [fake_sensed {B 1} negative_unate 2e-11 5e-11]] $spec Y]
    list [dict get $tables A sense] [lindex [dict get $tables A rise delay] 0 0] [lindex [dict get $tables A fall delay] 0 0]
} -result {non_unate 0.05 0.04}

test unate-kept {side states of one sense keep it} -body {
    set tables [mcml::char::output_tables [list [fake_sensed {B 0} negative_unate 1e-11 4e-11] [fake_sensed {B 1} negative_unate 2e-11 3e-11]] $spec Y]
    list [dict get $tables A sense] [lindex [dict get $tables A rise delay] 0 0] [lindex [dict get $tables A fall delay] 0 0]
} -result {negative_unate 0.04 0.02}

test twin-sense {a pair's twin gets an arc of the opposite sense} -body {
    set tables [mcml::char::output_tables [list [fake_sensed {B 1} positive_unate 2e-11 5e-11]] $spec Y]
    list [dict keys $tables] [dict get $tables A sense] [dict get $tables A_N sense]
} -result {{A A_N} positive_unate negative_unate}

test twin-tables {the twin's tables come from the same edges} -body {
    set tables [mcml::char::output_tables [list [fake_sensed {B 1} positive_unate 2e-11 5e-11]] $spec Y]
    list [lindex [dict get $tables A_N rise delay] 0 0] [lindex [dict get $tables A_N fall delay] 0 0] \
        [expr {[dict get $tables A_N rise slew] eq [dict get $tables A rise slew]}]
} -result {0.02 0.05 1}

test twin-slowest {the twin keeps the slowest side state by its own delay} -body {
    set slow [fake_sensed {B 1} positive_unate 2e-11 5e-11]
    set fast [fake_sensed {B 0} positive_unate 3e-11 4e-11]
    dict set fast points "0 0" edges Y rise twin_delay 6e-11
    set tables [mcml::char::output_tables [list $slow $fast] $spec Y]
    list [lindex [dict get $tables A rise delay] 0 0] [lindex [dict get $tables A_N rise delay] 0 0]
} -result {0.03 0.06}

test twin-cmos {a CMOS input gets no twin} -body {
    set result [fake_sensed {A 1} positive_unate 2e-11 5e-11]
    dict set result arc related B
    dict keys [mcml::char::output_tables [list $result] $spec Y]
} -result {B}

test energy-load {each output gives back half the load's C V^2} -body {
    set tables [mcml::char::energy_tables [fake_result {B 1} 1e-11] Y 1.2]
    format %.6f [lindex [dict get $tables rise] 0 0]
} -result [format %.6f [expr {(1e-16 - 2e-15 * 1.44 / 2) * 1e12}]]

test caps-pair {a pair pin's charge is taken over the MCML swing} -body {
    set caps [mcml::char::input_caps [list [fake_result {B 1} 1e-11]] $spec A 1.2]
    lmap key {rise fall capacitance} {format %.4f [dict get $caps $key]}
} -result {0.0050 0.0025 0.0037}

test caps-none {a pin that no arc moves fails} -body {
    mcml::char::input_caps [list [fake_result {B 1} 1e-11]] $spec B 1.2
} -returnCodes error -match glob -result {*no arc moves B*}

test num-garbled {a value that is not a number never reaches Liberty} -body {
    mcml::char::num nan
} -returnCodes error -match glob -result {*not a number*}

test corner-unknown {an unknown corner fails} -body {
    mcml::char::corner nokit_ff
} -returnCodes error -match glob -result {*no corner*}

test ports-missing-netlist {a missing netlist fails} -body {
    mcml::char::subckt_ports [file join $cases no_such.spice] mcml_buf_1
} -returnCodes error -match glob -result {*missing*}

# Read the fixture of the sign-off configuration

test fixture-lines {the library's fixture is read with VSS as ground} -body {
    mcml::char::fixture [file join $cases fixture_good.toml]
} -result {{xbias bias_iref bias_vdd VRFP VRFN bias_vdd 0 mcml_bias_1} {xbiasref bias_iref bias_vdd 0 mcml_bias_reference vdd={vdd}}}

test fixture-none {a library without a fixture fails, though a cell has one} -body {
    mcml::char::fixture [file join $cases fixture_none.toml]
} -returnCodes error -match glob -result {the \[library\] table of *fixture_none.toml has no fixture in triple quotes}

test fixture-empty {an empty fixture fails} -body {
    mcml::char::fixture [file join $cases fixture_empty.toml]
} -returnCodes error -match glob -result {the fixture of *fixture_empty.toml is empty}

test fixture-no-library {a configuration without a library table fails} -body {
    mcml::char::fixture [file join $cases fixture_no_library.toml]
} -returnCodes error -match glob -result {*fixture_no_library.toml has no \[library\] table}

test fixture-missing {a missing configuration fails} -body {
    mcml::char::fixture [file join $cases fixture_missing.toml]
} -returnCodes error -match glob -result {cannot read sign-off configuration *fixture_missing.toml*}

test fixture-cells-1 {a fixture of foreign subcircuits needs no netlist} -body {
    mcml::char::fixture_netlists $root [list "xbiasref a b 0 mcml_bias_reference vdd={vdd}"]
} -result {}

test fixture-cells-2 {an own cell of the fixture without its netlist fails} -setup {
    set scratch [file join $root build tests char_fixture]
    file delete -force $scratch
    file mkdir [file join $scratch cells mcml_bias_1]
    close [open [file join $scratch cells mcml_bias_1 mcml_bias_1.tcl] w]
} -body {
    mcml::char::fixture_netlists $scratch [list "xbias a b VRFP VRFN b 0 mcml_bias_1"]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {the fixture's cell mcml_bias_1 has no extracted netlist *; run signoff extract first}

# Settled levels at the end of a window

# Return the fixture's levels before each of its edges
proc fixture_levels {} {
    global wave fall_wave
    set levels [dict create]
    foreach output {Y Y_N} {
        dict set levels $output [list [mcml::char::value_at $wave v($output) 0] [mcml::char::value_at $fall_wave v($output) 0]]
    }
    return $levels
}

test settled-inside {an output just inside its share of the swing has settled} -body {
    format %.4f [mcml::char::check_settled [wave {0 1 2} {0 0.3981 0.3981}] v(y) 2 0.4 0.4 0.005]
} -result 0.0019

test settled-outside {an output just outside its share of the swing has not settled} -body {
    mcml::char::check_settled [wave {0 1 2} {0 0.3979 0.3979}] v(y) 2 0.4 0.4 0.005
} -returnCodes error -match glob -result {v(y) is 2.1 mV from its settled level of 0.4 V at 2 s, more than 0.5 % of its swing}

test settled-falling {a falling swing is judged by its size} -body {
    mcml::char::check_settled [wave {0 1 2} {0.4 0.0021 0.0021}] v(y) 2 0 -0.4 0.005
} -returnCodes error -match glob -result {*more than 0.5 % of its swing}

test settled-garbled {a level that is not a number fails} -body {
    mcml::char::check_settled [wave {0 1 2} {0 0.4 0.4}] v(y) 2 abc 0.4 0.005
} -returnCodes error -match glob -result {*}

test settled-window-short {a window that ends before the output has settled fails} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set levels [fixture_levels]
    set short [expr {$t_a + 0.3e-9}]
    mcml::char::measure_point [dict create rise $wave fall $fall_wave] $spec $arc 1.2 [expr {30e-12 / 0.6}] \
        [dict create rise [list $t_a $short] fall [list $t_a $fall_stop]] $levels
} -returnCodes error -match glob -result {v(Y*) is * mV from its settled level of * V at 4e-10 s, more than 1 % of its swing}

test settled-window-full {the fixture's own windows end settled} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set levels [fixture_levels]
    set found [mcml::char::measure_point [dict create rise $wave fall $fall_wave] $spec $arc 1.2 [expr {30e-12 / 0.6}] \
        [dict create rise [list $t_a $stop] fall [list $t_a $fall_stop]] $levels]
    list [lsort [dict keys [dict get $found edges]]] [lsort [dict keys [dict get $found edges Y]]] \
        [lsort [dict keys [dict get $found energy]]] [lsort [dict keys [dict get $found charge A_N]]]
} -result {{Y Y_N} {fall rise} {fall rise} {fall rise}}

test twin-delay-equal {with equal input thresholds the twin's delay is the pin's} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set found [mcml::char::measure_point [dict create rise $wave fall $fall_wave] $spec $arc 1.2 [expr {30e-12 / 0.6}] \
        [dict create rise [list $t_a $stop] fall [list $t_a $fall_stop]] [fixture_levels]]
    set edge [dict get $found edges Y rise]
    expr {[dict get $edge twin_delay] == [dict get $edge delay]}
} -result 1

test twin-delay-offset {a twin that crosses its threshold later has a shorter delay} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set ramp [expr {30e-12 / 0.6}]
    set found [with_thresholds {input_threshold_pct_fall 40} {
        mcml::char::measure_point [dict create rise $wave fall $fall_wave] $spec $arc 1.2 $ramp \
            [dict create rise [list $t_a $stop] fall [list $t_a $fall_stop]] [fixture_levels]
    }]
    set edge [dict get $found edges Y rise]
    format %.3f [expr {([dict get $edge delay] - [dict get $edge twin_delay]) / $ramp}]
} -result 0.100

# Decks of the arcs

# Return points of a grid, each with the full window of its load
proc grid_points {slews loads} {
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set window [mcml::char::window $load]
            lappend points [dict create name "$i $j" slew [lindex $slews $i] load $load rise_wait $window fall_wait $window]
        }
    }
    return $points
}

# Thresholds of a library taken at 20 % and 80 %
set classic {slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 output_threshold_pct_rise 50 output_threshold_pct_fall 50}

test edges-own-ramp {an edge's transient stops its wait after its own ramp} -body {
    with_thresholds $classic {
        lassign [mcml::char::point_edges 0.5e-9 2.3e-9] t_a stop
    }
    list $t_a [format %.5g $stop]
} -result {1e-10 3.2333e-09}

test edges-own-ramp-library {the library's slew thresholds span 40 % of the swing, so the ramp is 2.5 slews} -body {
    lassign [mcml::char::point_edges 0.5e-9 2.3e-9] t_a stop
    list $t_a [format %.5g $stop]
} -result {1e-10 3.65e-09}

test span-mismatch {rise and fall slew thresholds that span different shares fail} -body {
    with_thresholds {slew_upper_threshold_pct_fall 80} {mcml::char::slew_span}
} -returnCodes error -result {the rise and fall slew thresholds span 40.0 and 30.0 % of the swing, so a pair's twin ramps cannot mirror each other}

test span-order {slew thresholds out of order fail} -body {
    with_thresholds {slew_lower_threshold_pct_rise 90 slew_upper_threshold_pct_rise 50} {mcml::char::slew_span}
} -returnCodes error -result {the rise slew thresholds 90 and 50 % are not in order within the swing}

test shares-rise {a rising output is timed at its thresholds from the low level} -body {
    mcml::char::output_shares rise
} -result {0.5 0.65 0.9}

test shares-fall {a falling output passes its upper slew threshold first} -body {
    lmap share [mcml::char::output_shares fall] {format %.2f $share}
} -result {0.10 0.35 0.50}

test reference-fall {a falling input reaches a 40 % threshold 60 % into its ramp} -body {
    with_thresholds {input_threshold_pct_fall 40} {
        list [mcml::char::input_reference 1e-10 1e-9 fall] [mcml::char::input_reference 1e-10 1e-9 rise]
    }
} -result {7e-10 6e-10}

test edges-rounded {the edge times are the times that the deck writes} -body {
    lmap time [mcml::char::point_edges 30e-12 2.75e-9] {expr {$time == [mcml::char::num $time]}}
} -result {1 1}

test pairs-ramp {an input ramps once at its edge} -body {
    mcml::char::ramp_pairs 0.8 1.2 1e-10 5e-11
} -result {0 0.8 1e-10 0.8 1.5e-10 1.2}

test deck-no-reset {an arc's points change by alter, with no reset} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set netlist [file join $root build extracted mcml_buf_1.spice]
    set text [dict get [mcml::char::arc_deck tt $netlist mcml_buf_1 $spec $arc [grid_points {1e-11 5e-10} {2e-15 4e-14}]] text]
    list [regexp -line {^(reset|alterparam)} $text] [llength [regexp -all -inline -line {^alter @vin_a\[pwl\]} $text]] \
        [llength [regexp -all -inline -line {^alter cload_y = } $text]] [llength [regexp -all -inline -line {^tran } $text]]
} -result {0 8 4 8}

test deck-saved {an arc saves only the vectors that are read} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set netlist [file join $root build extracted mcml_buf_1.spice]
    set text [dict get [mcml::char::arc_deck tt $netlist mcml_buf_1 $spec $arc [grid_points {1e-11} {2e-15}]] text]
    regexp -line {^save (.*)$} $text -> saved
    set saved
} -result {v(Y) v(Y_N) i(vsupply) i(vin_a) i(vin_a_n) i(vin_sleepb)}

test deck-edges {each edge starts from the operating point of the level before it} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set netlist [file join $root build extracted mcml_buf_1.spice]
    set points [grid_points {1e-11 5e-10} {2e-15 4e-14}]
    set deck [with_thresholds $classic {mcml::char::arc_deck tt $netlist mcml_buf_1 $spec $arc $points}]
    lassign [dict get $deck edges "1 1" fall] t_a stop
    set lines [split [dict get $deck text] \n]
    set at [lsearch -exact $lines "wrdata point_1_1_fall.txt v(Y) v(Y_N) i(vsupply) i(vin_a) i(vin_a_n) i(vin_sleepb)"]
    lrange $lines $at-5 $at-1
} -result {{alter @vin_a[dc] = 1.2} {alter @vin_a[pwl] = [ 0 1.2 1e-10 1.2 9.33333e-10 0.8 ]} {alter @vin_a_n[dc] = 0.8} {alter @vin_a_n[pwl] = [ 0 0.8 1e-10 0.8 9.33333e-10 1.2 ]} {tran 20e-12 8.93333e-09 0 20e-12}}

test deck-edges-library {the library's thresholds ramp a 0.5 ns slew over 1.25 ns} -body {
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set netlist [file join $root build extracted mcml_buf_1.spice]
    set deck [mcml::char::arc_deck tt $netlist mcml_buf_1 $spec $arc [grid_points {1e-11 5e-10} {2e-15 4e-14}]]
    set lines [split [dict get $deck text] \n]
    set at [lsearch -exact $lines "wrdata point_1_1_fall.txt v(Y) v(Y_N) i(vsupply) i(vin_a) i(vin_a_n) i(vin_sleepb)"]
    lrange $lines $at-4 $at-1
} -result {{alter @vin_a[pwl] = [ 0 1.2 1e-10 1.2 1.35e-09 0.8 ]} {alter @vin_a_n[dc] = 0.8} {alter @vin_a_n[pwl] = [ 0 0.8 1e-10 0.8 1.35e-09 1.2 ]} {tran 20e-12 9.35e-09 0 20e-12}}

test deck-no-point {a deck without a point fails} -body {
    set spec [mcml::char::function buf]
    mcml::char::arc_deck tt [file join $root build extracted mcml_buf_1.spice] mcml_buf_1 $spec [lindex [mcml::char::arcs $spec] 0] {}
} -returnCodes error -result {an arc deck needs a point}

# Settling of an output for good

test settle-entry {the last entry into the band is interpolated} -body {
    format %.3f [mcml::char::settle_time [wave {0 1 2 3 4} {0 0.5 1.05 1.0 1.0}] v(y) 1.0 1.0 0.01 0 4]
} -result 2.800

test settle-overshoot {an overshoot out of the band moves the entry past it} -body {
    format %.3f [mcml::char::settle_time [wave {0 1 2 3 4} {0 1.0 1.02 1.0 1.0}] v(y) 1.0 1.0 0.01 0 4]
} -result 2.500

test settle-inside {an output inside the band from the start settles at the start} -body {
    mcml::char::settle_time [wave {0 1 2 3} {1.0 1.005 1.0 1.0}] v(y) 1.0 1.0 0.01 1 3
} -result 1

test settle-outside {an output outside the band at the stop fails} -body {
    mcml::char::settle_time [wave {0 1 2 3} {0 0.5 0.9 0.98}] v(y) 1.0 1.0 0.01 0 3
} -returnCodes error -errorCode {MCML UNSETTLED} -match glob -result {v(y) is outside 1 % of its swing about 1 V at 3 s}

test settle-just-inside {an output just inside the band at the stop settles} -body {
    format %.3f [mcml::char::settle_time [wave {0 1 2 3} {0 0.5 0.9 0.991}] v(y) 1.0 1.0 0.01 0 3]
} -result 2.989

test settle-falling {a falling output settles by the size of its swing} -body {
    format %.3f [mcml::char::settle_time [wave {0 1 2 3} {1.0 0.5 0.009 0.0}] v(y) 0.0 -1.0 0.01 0 3]
} -result 1.998

test settled-code {an output that has not settled raises MCML UNSETTLED} -body {
    mcml::char::check_settled [wave {0 1 2} {0 0.39 0.39}] v(y) 2 0.4 0.4 0.01
} -returnCodes error -errorCode {MCML UNSETTLED} -match glob -result {*more than 1 % of its swing}

# Retries of points that have not settled

# Stand in for ngspice with outputs that settle at a time constant
#
# Y follows the related input with a first-order lag of tau and Y_N the
# other way, between 0.8 and 1.2 V, and a share of the swing creeps in
# at a second, slower time constant. Each transient is written as the
# deck's wrdata asks.
proc fake_run {tau creep slow folder deck} {
    file mkdir $folder
    set log "level0_y = 0.8\nlevel0_y_n = 1.2\nlevel1_y = 1.2\nlevel1_y_n = 0.8\n"
    foreach line [split $deck \n] {
        if {[regexp {^alter @vin_a\[pwl\] = \[ (.*) \]$} $line -> pairs]} {
            lassign $pairs - from t_a - - to
        }
        regexp {^tran \S+ (\S+) } $line -> stop
        if {[regexp {^echo "(point_\S+) = 1"} $line -> name]} {
            append log "$name = 1\n"
        }
        if {![regexp {^wrdata (\S+)} $line -> file]} {
            continue
        }

        # Write the lagging outputs
        set lines [list " time v(Y) v(Y_N) i(vsupply) i(vin_a) i(vin_a_n) i(vin_sleepb)"]
        set steps 2000
        for {set k 0} {$k <= $steps} {incr k} {
            set t [expr {$stop * $k / $steps}]
            set moved [expr {$t < $t_a ? 0.0 : 1.0 - (1.0 - $creep) * exp(-($t - $t_a) / $tau) - $creep * exp(-($t - $t_a) / $slow)}]
            set y [expr {$from + ($to - $from) * $moved}]
            lappend lines [format " %.9e %.6f %.6f 0 0 0 0" $t $y [expr {2.0 - $y}]]
        }
        set channel [open [file join $folder $file] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $log
}

# Run points of the buffer's A arc against the stand-in
proc fake_points {tau points {creep 0} {slow 1e-9}} {
    global root
    rename ::mcml::char::run ::mcml::char::real_run
    proc ::mcml::char::run {folder deck} "fake_run $tau $creep $slow \$folder \$deck"
    set spec [mcml::char::function buf]
    set arc [lindex [mcml::char::arcs $spec] 0]
    set folder [file join $root build char_tests retry]
    file delete -force {*}[glob -nocomplain $folder*]
    set code [catch {mcml::char::run_points $folder tt [file join $root build extracted mcml_buf_1.spice] mcml_buf_1 $spec $arc $points} result]
    rename ::mcml::char::run {}
    rename ::mcml::char::real_run ::mcml::char::run
    return -code $code $result
}

test retry-settled {a point that settles in its window runs once} -body {
    set found [fake_points 0.1e-9 [list [dict create name "0 0" slew 1e-11 load 2e-15 rise_wait 1e-9 fall_wait 1e-9]]]
    list [dict keys $found] [format %.2f [expr {[dict get $found "0 0" settle rise] * 1e9}]] \
        [format %.2f [expr {[dict get $found "0 0" settle fall] * 1e9}]] [file exists [file join $root build char_tests retry.retry1]]
} -result {{{0 0}} 0.44 0.44 0}

test retry-longer {a point that has not settled runs again with twice its wait} -body {
    set found [fake_points 0.3e-9 [list [dict create name "0 0" slew 1e-11 load 2e-15 rise_wait 1e-9 fall_wait 1e-9]]]
    list [dict keys $found] [file exists [file join $root build char_tests retry.retry1]] [file exists [file join $root build char_tests retry.retry2]]
} -result {{{0 0}} 1 0}

test retry-short {a window too short for the edge itself fails at once} -body {
    with_thresholds $classic {
        fake_points 2e-9 [list [dict create name "0 0" slew 1e-11 load 2e-15 rise_wait 1e-9 fall_wait 1e-9]]
    }
} -returnCodes error -match glob -result {v(Y) never crosses 1 V between 1e-10 and 1.117e-09 s}

test retry-short-library {the same window ends after the library's longer ramp} -body {
    fake_points 2e-9 [list [dict create name "0 0" slew 1e-11 load 2e-15 rise_wait 1e-9 fall_wait 1e-9]]
} -returnCodes error -match glob -result {v(Y) never crosses * V between 1e-10 and 1.125e-09 s}

test retry-exhausted {a point that has not settled after its retries fails} -body {
    fake_points 0.1e-9 [list [dict create name "0 0" slew 1e-11 load 2e-15 rise_wait 1e-9 fall_wait 1e-9]] 0.05 10e-9
} -returnCodes error -match glob -result {point 0 0 of *retry.retry2 has not settled after 2 retries: v(Y*) is * mV from its settled level*}

test probe-wait {a load's wait is the probe's settling with its margin} -body {
    format %.3g [mcml::char::probe_wait 1e-9]
} -result 1.45e-09

test probe-wait-garbled {a settling time that is not a number fails} -body {
    mcml::char::probe_wait fast
} -returnCodes error -result {the probe gives the settling time 'fast', which is not a time}

# Cost of the full library

source [file join $root tcl char estimate.tcl]

# Write a small run folder with one static and one arc job
proc fake_times {times} {
    global root
    set folder [file join $root build char_tests estimate]
    file delete -force $folder
    foreach {name kind points} {c/tt/static static 0 c/tt/A arc 25} {
        mcml::char::write_job [file join $folder $name] [dict create kind $kind]
        set grid [dict create]
        for {set n 0} {$n < $points} {incr n} {
            dict set grid "$n 0" {}
        }
        set channel [open [file join $folder $name result.tcl] w]
        puts $channel [list [dict create points $grid]]
        close $channel
    }
    set channel [open [file join $folder times.tcl] w]
    puts $channel $times
    close $channel
    return $folder
}

test estimate-sessions {the buffer has one pair arc and two SLEEPB arcs} -body {
    estimate::sessions buf
} -result {1 2}

test estimate-measured {the cost of a point counts every job's time} -body {
    set run [estimate::measured [fake_times {{c/tt/static 1000 c/tt/A 24000}}]]
    list [dict get $run points] [dict get $run seconds] [dict get $run each]
} -result {25 25.0 1.0}

test estimate-garbled {a garbled job time fails} -body {
    estimate::measured [fake_times {{c/tt/static 1000 c/tt/A soon}}]
} -returnCodes error -match glob -result {*gives c/tt/A the time 'soon', which is no time}

test estimate-missing {a run without its times fails} -body {
    estimate::measured [file join $root build char_tests no_such_run]
} -returnCodes error -match glob -result {cannot read file *times.tcl*}

test estimate-none {a run with no point of an arc fails} -body {
    estimate::measured [fake_times {{c/tt/static 1000}}]
} -returnCodes error -match glob -result {*holds no point of an arc}

test estimate-library {today's three logic cells count the points that they run} -body {
    set rows [estimate::library]
    lmap cell {mcml_buf_1 mcml_and2_1 mcml_xor2_1} {lindex [lsearch -inline -index 0 $rows $cell] 3}
} -result {150 300 400}

cleanupTests
