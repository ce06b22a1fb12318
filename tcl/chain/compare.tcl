# Compare Liberty models on one run of the chain bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require mcml::char
package require mcml::chain

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh tcl/chain/compare.tcl RUN_FOLDER VDD FAMILY LIBERTY ..."
    exit 2
}
lassign $argv folder vdd family
set libraries [lrange $argv 3 end]

# Read the specification's chain rows
set limits_path [file join $root signoff mcml.limits.toml]
set limits [mcml::char::read_limits $limits_path]

# Read the run's transient once
set wave [mcml::char::read_wave [file join $folder chain.txt]]
set levels [mcml::chain::read_levels [file join $folder chain_levels.txt]]

# Time the chains from each Liberty file
set n 0
foreach liberty $libraries {
    incr n
    set here [file join $folder compare $n]
    file mkdir $here
    puts "== $liberty"
    set compared [mcml::chain::time_chains $root $here $family $liberty $wave $levels $vdd]
    puts [join [mcml::chain::report_lines $family $compared] \n]
    dict for {name ends} [mcml::chain::by_chain $compared] {
        puts [format "chain %-10s from %+6.1f to %+6.1f %%" $name {*}$ends]
    }
    set ends [mcml::chain::extremes $compared]
    puts [format "all chains from %+.1f %% (%s) to %+.1f %% (%s)" \
        [dict get $ends min error_pct] [mcml::chain::describe [dict get $ends min]] \
        [dict get $ends max error_pct] [mcml::chain::describe [dict get $ends max]]]
    set missed [mcml::chain::misses $limits $limits_path [dict get $ends min error_pct] [dict get $ends max error_pct]]
    puts [expr {[llength $missed] == 0 ? "both chain rows hold" : "missed: [join $missed {; }]"}]
    flush stdout
}
