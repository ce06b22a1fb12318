# Chain bench tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::char
package require mcml::chain
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# Return the whole text of a file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return an edge of a chain as the comparison gives it
proc edge {chain stage pin direction error} {
    return [dict create chain $chain stage $stage pin $pin direction $direction \
        drive_direction $direction delay 100e-12 error_pct $error]
}

# Return the descriptions of the least and greatest edge
proc ends {edges} {
    set found [mcml::chain::extremes $edges]
    return [list [mcml::chain::describe [dict get $found min]] [mcml::chain::describe [dict get $found max]]]
}

# Return the rows that two errors miss, by name
proc missed_rows {least greatest} {
    global limits limits_path
    return [lmap miss [mcml::chain::misses $limits $limits_path $least $greatest] {lindex [split $miss :] 0}]
}

# Return a wave of the kit's chains, each stage a fixed delay behind
#
# Every net is a straight ramp at each edge of the drive, so each
# stage crosses half its swing exactly its stage's delay after the drive.
proc kit_wave {delay vdd} {
    set rise $mcml::chain::rise_s
    set fall $mcml::chain::fall_s
    set ramp $mcml::chain::ramp_s
    set times [list 0 $mcml::chain::stop_s]
    for {set stage 0} {$stage <= $mcml::chain::stages} {incr stage} {
        foreach start [list $rise $fall] {
            lappend times [expr {$start + $stage * $delay}] [expr {$start + $stage * $delay + $ramp}]
        }
    }
    set times [lsort -real -unique $times]
    set wave [dict create time $times]
    foreach name [mcml::chain::names kit] {
        for {set stage 0} {$stage <= $mcml::chain::stages} {incr stage} {
            set shift [expr {$stage * $delay}]
            dict set wave v([mcml::chain::net $name $stage]) [lmap time $times {
                set up [expr {min(max(($time - $rise - $shift) / $ramp, 0.0), 1.0)}]
                set down [expr {min(max(($time - $fall - $shift) / $ramp, 0.0), 1.0)}]
                expr {$vdd * ($up - $down)}
            }]
        }
    }
    return $wave
}

# Read the limits, the family levels and the header
set limits_path [file join $root signoff mcml.limits.toml]
set limits [mcml::char::read_limits $limits_path]
set mcml_levels [dict get $mcml::chain::families mcml levels]
set header [slurp [file join $cases chain_header.lib]]
set thresholds [mcml::chain::thresholds $header chain_header.lib]
puts "chain: testing tcl/chain on the cases in tests/cases and the limits in $limits_path"

# Read the OpenSTA report

set pins {buf_a_s1/A buf_a_s1/Y buf_a_s1/Y_N}
set report [slurp [file join $cases chain_arrivals.sta]]

test arrivals-good {a good report gives every arrival in s} -body {
    set found [mcml::chain::read_arrivals [mcml::chain::read_text [file join $cases chain_arrivals.sta] "OpenSTA report"] $pins]
    lmap pin $pins {list $pin [format %.6g [dict get $found $pin rise]] [format %.6g [dict get $found $pin fall]]}
} -result {{buf_a_s1/A 0 0} {buf_a_s1/Y 7.0246e-11 1.20505e-10} {buf_a_s1/Y_N 6.8309e-11 1.15681e-10}}

test arrivals-missing-file {a report that is not there fails} -body {
    mcml::chain::read_text [file join $cases chain_no_such_report.sta] "OpenSTA report"
} -returnCodes error -match glob -result {cannot read the OpenSTA report *chain_no_such_report.sta}

test arrivals-empty {an empty report fails} -body {
    mcml::chain::read_arrivals "" $pins
} -returnCodes error -match glob -result {*has no closing line*}

test arrivals-garbled {a line that is not an arrival fails} -body {
    mcml::chain::read_arrivals [string map {"arrival buf_a_s1/Y " "Warning: buf_a_s1/Y "} $report] $pins
} -returnCodes error -match glob -result {line 2 of the OpenSTA report is not an arrival: 'Warning: *}

test arrivals-unclosed {a report without its closing line fails} -body {
    mcml::chain::read_arrivals [string map {timed ""} $report] $pins
} -returnCodes error -match glob -result {*has no closing line, so OpenSTA stopped early}

test arrivals-after-close {a line after the closing line fails} -body {
    mcml::chain::read_arrivals "[string trim $report]\nError: no such pin\n" $pins
} -returnCodes error -match glob -result {line 5 of the OpenSTA report follows its closing line: 'Error: no such pin'}

test arrivals-unknown-pin {a pin that is not asked for fails} -body {
    mcml::chain::read_arrivals "arrival buf_a_s9/A 0 0\n$report" $pins
} -returnCodes error -match glob -result {line 1 * names the pin buf_a_s9/A, which is unknown or given twice}

test arrivals-repeated-pin {a pin given twice fails} -body {
    mcml::chain::read_arrivals "arrival buf_a_s1/Y 0.07 0.12\n$report" $pins
} -returnCodes error -match glob -result {line 3 * names the pin buf_a_s1/Y, which is unknown or given twice}

test arrivals-missing-pin {a pin without an arrival fails} -body {
    mcml::chain::read_arrivals [regsub {arrival buf_a_s1/Y_N [^\n]*\n} $report ""] $pins
} -returnCodes error -result {the OpenSTA report gives no arrival at buf_a_s1/Y_N}

test arrivals-not-number {an arrival that is not a number fails} -body {
    mcml::chain::read_arrivals [string map {0.115681 none} $report] $pins
} -returnCodes error -result {line 3 of the OpenSTA report gives the arrival 'none' at buf_a_s1/Y_N}

test arrivals-infinite {an unreached pin's infinite arrival fails} -body {
    mcml::chain::read_arrivals [string map {0.070246 INF} $report] $pins
} -returnCodes error -result {line 2 of the OpenSTA report gives the arrival 'INF' at buf_a_s1/Y}

# Read the Liberty thresholds

test thresholds-good {a good header gives each threshold at its own name} -body {
    set thresholds
} -result {input_threshold_pct_rise 50 input_threshold_pct_fall 48 output_threshold_pct_rise 52 output_threshold_pct_fall 47 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 21 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 79}

test thresholds-missing {a header without one threshold fails} -body {
    mcml::chain::thresholds [regsub {\n\s*slew_upper_threshold_pct_fall[^\n]*} $header ""] chain_header.lib
} -returnCodes error -result {chain_header.lib gives slew_upper_threshold_pct_fall 0 times, not once}

test thresholds-twice {a header that gives a threshold twice fails} -body {
    mcml::chain::thresholds [string map {"nom_voltage" "output_threshold_pct_fall : 47;\n  nom_voltage"} $header] chain_header.lib
} -returnCodes error -result {chain_header.lib gives output_threshold_pct_fall 2 times, not once}

test thresholds-not-number {a threshold that is not a number fails} -body {
    mcml::chain::thresholds [string map {"output_threshold_pct_rise : 52" "output_threshold_pct_rise : half"} $header] chain_header.lib
} -returnCodes error -result {chain_header.lib gives output_threshold_pct_rise as 'half', which is not a share in per cent}

test thresholds-out-of-range {a threshold above 100 % fails} -body {
    mcml::chain::thresholds [string map {"slew_upper_threshold_pct_rise : 80" "slew_upper_threshold_pct_rise : 180"} $header] chain_header.lib
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_rise as '180', which is not a share in per cent}

# Read the settled levels

test levels-good {a good table gives both levels of every net} -body {
    set found [mcml::chain::read_levels [file join $cases chain_levels.txt]]
    dict map {net pair} $found {lmap level $pair {format %.4f $level}}
} -result {in {0.8000 1.2000} in_n {1.2000 0.8000} y {0.7680 1.1999}}

test levels-missing {a table that is not there fails} -body {
    mcml::chain::read_levels [file join $cases chain_levels_none.txt]
} -returnCodes error -match glob -result {cannot read the table of settled levels *chain_levels_none.txt}

test levels-one-row {a table with one row fails} -body {
    mcml::chain::read_levels [file join $cases chain_levels_one_row.txt]
} -returnCodes error -match glob -result {*chain_levels_one_row.txt has 1 rows, not two}

test levels-short-row {a row with a field missing fails} -body {
    mcml::chain::read_levels [file join $cases chain_levels_short_row.txt]
} -returnCodes error -match glob -result {a row of *chain_levels_short_row.txt has 3 fields, not 4}

test levels-garbled {a field that is not a number fails} -body {
    mcml::chain::read_levels [file join $cases chain_levels_garbled.txt]
} -returnCodes error -match glob -result {*holds '8.0000000x0e-01' for v(in_n), which is not a number}

test levels-infinite {a level past any supply fails} -body {
    mcml::chain::read_levels [file join $cases chain_levels_infinite.txt]
} -returnCodes error -match glob -result {*holds '1.000000000e+400' for v(y), which is not a number}

test levels-selector {a row at the wrong selector value fails} -body {
    mcml::chain::read_levels [file join $cases chain_levels_selector.txt]
} -returnCodes error -match glob -result {row 2 of *chain_levels_selector.txt is at the selector 5.000000000e-01, not 1}

# Stamp a small wave

set levels [dict create y {0.8 1.2} y_n {1.2 0.8} high {0.95 1.2} low {0.8 1.1} \
    late {0.8 1.2} early {0.8 1.2} near {0.8 1.2}]
set wave [dict create time {0 1e-9 1.1e-9 2e-9} \
    v(y) {0.8 0.8 1.2 1.2} v(y_n) {1.2 1.2 0.8 0.8} \
    v(late) {0.8 0.8 1.19 1.19} v(early) {0.81 0.81 1.2 1.2} v(near) {0.8 0.8 1.195 1.195}]
set fall_wave [dict create time {0 1e-9 1.1e-9 2e-9} v(y) {1.2 1.2 0.8 0.8}]

test levels-rise {a net that settles gives its levels in the rise half} -body {
    list [mcml::chain::net_levels $wave $levels y rise 0.5e-9 2e-9 1.2 $mcml_levels] \
        [mcml::chain::net_levels $wave $levels y_n rise 0.5e-9 2e-9 1.2 $mcml_levels]
} -result {{0.8 1.2} {1.2 0.8}}

test levels-fall {the fall half runs from the second level to the first} -body {
    mcml::chain::net_levels $fall_wave $levels y fall 0.5e-9 2e-9 1.2 $mcml_levels
} -result {1.2 0.8}

test levels-unreached-low {a net whose low level is too high fails} -body {
    mcml::chain::net_levels $wave $levels high rise 0.5e-9 2e-9 1.2 $mcml_levels
} -returnCodes error -result {net high settles at 0.95 and 1.2 V, so it does not reach 0.9 and 1.15 V}

test levels-unreached-high {a net whose high level is too low fails} -body {
    mcml::chain::net_levels $wave $levels low rise 0.5e-9 2e-9 1.2 $mcml_levels
} -returnCodes error -result {net low settles at 0.8 and 1.1 V, so it does not reach 0.9 and 1.15 V}

test levels-unsettled-end {a net too far from its level at the end of its half fails} -body {
    mcml::chain::net_levels $wave $levels late rise 0.5e-9 2e-9 1.2 $mcml_levels
} -returnCodes error -result {net late is 10 mV from its settled level of 1.2 V at 2e-09 s, more than 2 % of its swing}

test levels-unsettled-start {a net too far from its level at the start of its half fails} -body {
    mcml::chain::net_levels $wave $levels early rise 0.5e-9 2e-9 1.2 $mcml_levels
} -returnCodes error -result {net early is 10 mV from its settled level of 0.8 V at 5e-10 s, more than 2 % of its swing}

test levels-near {a net within the settled share of its level passes} -body {
    mcml::chain::net_levels $wave $levels near rise 0.5e-9 2e-9 1.2 $mcml_levels
} -result {0.8 1.2}

test levels-unknown-net {a net that the table lacks fails} -body {
    mcml::chain::net_levels $wave $levels z rise 0.5e-9 2e-9 1.2 $mcml_levels
} -returnCodes error -result {the table of settled levels has no net z}

test stamp-both {each direction is stamped at its own output threshold} -body {
    lmap net {y y_n} {
        lassign [mcml::chain::stamp $wave $levels $net output rise 0.5e-9 2e-9 1.2 $mcml_levels $thresholds] direction time
        list $direction [format %.4g $time]
    }
} -result {{rise 1.052e-09} {fall 1.053e-09}}

test stamp-never {a net that never reaches its threshold fails} -body {
    set high_threshold [dict replace $thresholds output_threshold_pct_rise 99]
    mcml::chain::stamp $wave $levels near output rise 0.5e-9 2e-9 1.2 $mcml_levels $high_threshold
} -returnCodes error -result {net near never crosses 1.196 V between 5e-10 and 2e-09 s}

# The header's output thresholds lie 2 % above the input's on a rise and
# 1 % on a fall, so each delay gains that share of the 31 ps ramp.
test simulated-kit {every kit edge is timed from the drive's input stamp to its output stamp} -body {
    set all [dict create]
    foreach name [mcml::chain::names kit] {
        foreach stage {0 1 2 3} {
            dict set all [mcml::chain::net $name $stage] {0 1.2}
        }
    }
    set edges [mcml::chain::simulated [kit_wave 50e-12 1.2] $all kit 1.2 $thresholds]
    list [llength $edges] [lmap edge [lrange $edges 0 5] {
        list [dict get $edge stage] [dict get $edge direction] [format %.2f [expr {[dict get $edge delay] * 1e12}]]
    }]
} -result {30 {{1 rise 50.62} {2 rise 100.62} {3 rise 150.62} {1 fall 50.31} {2 fall 100.31} {3 fall 150.31}}}

# Compare arrivals with the simulation

set arrivals [dict create buf_a_s1/A {rise 10e-12 fall 20e-12} buf_a_s2/Y {rise 120e-12 fall 200e-12}]

test compare-error {the error is taken in per cent of the simulated delay} -body {
    set rise [dict create chain buf_a stage 2 pin Y direction rise drive_direction rise delay 100e-12]
    set fall [dict create chain buf_a stage 2 pin Y direction fall drive_direction fall delay 200e-12]
    lmap edge [mcml::chain::compare [list $rise $fall] $arrivals] {
        list [format %.1f [expr {[dict get $edge sta] * 1e12}]] [format %.2f [dict get $edge error_pct]]
    }
} -result {{110.0 10.00} {180.0 -10.00}}

test compare-zero {a simulated delay of zero fails} -body {
    mcml::chain::compare [list [dict create chain buf_a stage 2 pin Y direction rise drive_direction rise delay 0]] $arrivals
} -returnCodes error -match glob -result {chain buf_a stage 2 Y rise * arrives 0 ps after the drive in simulation*}

test compare-negative {a simulated delay below zero fails} -body {
    mcml::chain::compare [list [dict create chain buf_a stage 2 pin Y direction rise drive_direction rise delay -29e-12]] $arrivals
} -returnCodes error -match glob -result {* arrives -29 ps after the drive in simulation*}

test compare-missing {an edge without its arrival fails} -body {
    mcml::chain::compare [list [dict create chain buf_a stage 3 pin Y_N direction fall drive_direction rise delay 100e-12]] $arrivals
} -returnCodes error -result {OpenSTA gives no arrival at buf_a_s3/Y_N}

test compare-missing-drive {an edge without its drive's arrival fails} -body {
    mcml::chain::compare [list [dict create chain and2_a stage 1 pin Y direction rise drive_direction rise delay 100e-12]] $arrivals
} -returnCodes error -result {OpenSTA gives no arrival at and2_a_s1/A}

# Pick the least and greatest errors

set edges [list [edge buf_a 1 Y rise 3.0] [edge buf_a 2 Y_N fall -7.0] [edge buf_a 3 Y rise 12.0]]

test extremes-order {both orders give the same least and greatest edge} -body {
    list [ends $edges] [ends [lreverse $edges]]
} -result [lrepeat 2 [list "chain buf_a stage 2 Y_N fall after the drive's fall" "chain buf_a stage 3 Y rise after the drive's rise"]]

test extremes-empty {no edge at all fails} -body {
    mcml::chain::extremes {}
} -returnCodes error -result {no edge was compared}

test by-chain-order {each chain gives its own least and greatest in both orders} -body {
    set both [concat $edges [list [edge and2_a 1 Y rise 20.0] [edge and2_a 2 Y rise -1.0]]]
    list [mcml::chain::by_chain $both] [mcml::chain::by_chain [lreverse $both]]
} -result {{buf_a {-7.0 12.0} and2_a {-1.0 20.0}} {and2_a {-1.0 20.0} buf_a {-7.0 12.0}}}

# Check the chain rows of the locked limits

test misses-below {a least error just below -5 % misses its row} -body {
    missed_rows -5.01 10
} -result {sta_chain_error_min}

test misses-above {a greatest error just above 30 % misses its row} -body {
    missed_rows 0 30.01
} -result {sta_chain_error_max}

test misses-both {errors past both limits miss both rows} -body {
    missed_rows -5.01 30.01
} -result {sta_chain_error_min sta_chain_error_max}

test misses-inside {errors just inside both limits hold} -body {
    missed_rows -4.99 29.99
} -result {}

test misses-not-number {an error that is not a number fails} -body {
    missed_rows -1 high
} -returnCodes error -result {the error 'high' for the row sta_chain_error_max is not a number}

# Write the deck and the netlists

test deck-committed {the generated deck equals benches/chain.sp} -body {
    set fixture [mcml::char::fixture [file join $root signoff mcml.toml]]
    expr {[mcml::chain::deck $root $fixture tcl/chain/write_deck.tcl] eq [slurp [file join $root benches chain.sp]]}
} -result 1

test verilog-mcml-cells {every mcml chain has seven cells} -body {
    set text [mcml::chain::verilog $root mcml]
    lmap name [mcml::chain::names mcml] {
        list $name [regexp -all -line "^  mcml_\\S+ ${name}_\[sl\]\[0-9\]+ \\(" $text]
    }
} -result {{buf_a 7} {and2_a 7} {and2_b 7} {xor2_a 7} {xor2_b 7}}

test verilog-mcml-supplies {the mcml netlist never connects VDD or VSS} -body {
    regexp -all {\.(VDD|VSS)\(} [mcml::chain::verilog $root mcml]
} -result 0

test verilog-kit-ports {the kit netlist has the ports kin, hi and lo} -body {
    set text [mcml::chain::verilog $root kit]
    list [lindex [split $text \n] 0] [regexp -all {\.(VDD|VSS)\(} $text]
} -result {{module chains (kin, hi, lo);} 0}

test ports-in {ports are read across continuations without parameters} -body {
    mcml::chain::ports_in ".SUBCKT cell A A_N\n+ Y VDD w=1u\n.ends cell\n" cell text
} -result {A A_N Y VDD}

test ports-in-twice {a netlist with the cell twice fails} -body {
    mcml::chain::ports_in ".subckt cell A Y\n.ends\n.subckt cell A Y\n.ends\n" cell text
} -returnCodes error -result {text holds 2 subcircuits cell, not one}

test ports-in-none {a netlist without the cell fails} -body {
    mcml::chain::ports_in ".subckt other A Y\n.ends\n" cell text
} -returnCodes error -result {text holds 0 subcircuits cell, not one}

test fixture-lines {every fixture node but ground takes the chain's name} -body {
    mcml::chain::fixture_lines buf_a {{xbias bias_iref VRFP 0 mcml_bias_1} {xref bias_iref 0 mcml_bias_reference vdd={vdd}}}
} -result {{xbias_buf_a buf_a_bias_iref buf_a_vrfp 0 mcml_bias_1} {xref_buf_a buf_a_bias_iref 0 mcml_bias_reference vdd={vdd}}}

test fixture-lines-short {a fixture line that is no instance fails} -body {
    mcml::chain::fixture_lines buf_a {{xbias mcml_bias_1 w=1}}
} -returnCodes error -result {fixture line 'xbias mcml_bias_1 w=1' is not an instance}

cleanupTests
