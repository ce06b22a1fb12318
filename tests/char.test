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

# Build a wave from lists of times and values
proc wave {times values} {
    return [dict create time $times v(y) $values]
}

# Read the committed ngspice fixtures
set wave [mcml::char::read_wave [file join $fixtures buf_tt_point.txt]]
set log [slurp [file join $fixtures buf_tt_point.out]]
regexp {t_a (\S+) s, t_b (\S+) s, stop (\S+) s} [slurp [file join $fixtures buf_tt_point.txt]] -> t_a t_b stop
puts "fixture edges at $t_a, $t_b and $stop s"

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

test integral-order {an integral needs its stop after its start} -body {
    mcml::char::excess_integral [wave {0 1 2} {0 1 1}] v(y) 2 1
} -returnCodes error -match glob -result {*stop after its start}

# Edges against ngspice's own measurement

test edge-fixture-delay {the delay of the fixture agrees with ngspice's meas} -body {
    set edge [mcml::char::edge $wave v(Y) [expr {$t_a + 30e-12 / 0.6 / 2}] $t_a $t_b]
    set expected [lindex [dict get [mcml::char::values $log] ngspice_delay_rise] 0]
    puts "reader [dict get $edge delay] s, ngspice $expected s"
    expr {abs([dict get $edge delay] - $expected) < 0.5e-12}
} -result 1

test edge-fixture-swing {the fixture's output swings from its 0 to its 1} -body {
    set edge [mcml::char::edge $wave v(Y) 0 $t_a $t_b]
    list [dict get $edge direction] [expr {abs([dict get $edge to] - [dict get $edge from] - 0.43) < 0.02}]
} -result {rise 1}

test edge-fixture-slew {the fixture's falling slew is positive and under its window} -body {
    set edge [mcml::char::edge $wave v(Y) $t_b $t_b $stop]
    list [dict get $edge direction] [expr {[dict get $edge slew] > 0 && [dict get $edge slew] < $stop - $t_b}]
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
                dict set points "$i $j" edges Y $input [dict create delay $delay slew [expr {2 * $delay}]]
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
                dict set result points "$i $j" edges Y $input [dict create delay $delay slew [expr {2 * $delay}]]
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

cleanupTests
