# Test runner

set here [file dirname [file normalize [info script]]]
source [file join $here misses.tcl]
set required {slice.test netlist.test char.test chain.test hand.test views.test runner.test bias.test mismatch.test}
set passed 0
set skipped 0
set broken {}
set failed_tests {}

# Read the listed misses
set pending [file join [file dirname $here] signoff pending]
if {![file readable $pending]} {
    puts "signoff/pending is missing"
    exit 1
}
set channel [open $pending r]
set rows [listed_misses [read $channel]]
close $channel

# Gather the suites
set files [lsort [glob -nocomplain -directory $here *.test]]
set names [lmap file $files {file tail $file}]
foreach name $required {
    if {$name ni $names} {
        puts "$name: missing"
        lappend broken $name
    }
}

# Run each suite in its own tclsh
#
# A suite that exits, crashes or stops early must not take the runner
# with it, so each one runs as a child process and its totals are read
# from the line that tcltest prints at the end.
foreach file $files {
    set name [file tail $file]
    puts "running $name"
    flush stdout
    set totals {}
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total pass skip fail]} {
            set totals [list $total $pass $skip $fail]
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed_tests [list $name $test]
        }
    }

    # Treat a bad exit, missing totals or no tests as a broken suite
    if {[catch {close $pipe} message]} {
        puts "$name: stopped with an error ($message)"
        lappend broken $name
        continue
    }
    if {$totals eq ""} {
        puts "$name: printed no totals"
        lappend broken $name
        continue
    }
    lassign $totals total pass skip fail
    if {$total == 0} {
        puts "$name: ran no tests"
        lappend broken $name
        continue
    }
    incr passed $pass
    incr skipped $skip
    if {[llength [lsearch -all -index 0 -exact $failed_tests $name]] != $fail} {
        puts "$name: its count of failed tests does not match the failures it printed"
        lappend broken $name
    }
}

# Sort the failures into listed misses and real ones
set judged [judge_failures $failed_tests $rows]
foreach pair [dict get $judged misses] {
    puts "listed miss: [join $pair :] (signoff/pending)"
}
foreach pair [dict get $judged idle] {
    puts "pending row test:[join $pair :] has no failing test under it: remove the row"
    lappend broken [lindex $pair 0]
}
set failed [llength [dict get $judged failures]]

# Report the totals
if {$skipped > 0} {
    puts "skipped tests: $skipped"
}
if {[llength $broken] > 0} {
    puts "broken suites: [join $broken {, }]"
}
puts "listed misses: [llength [dict get $judged misses]]"
puts "tests: $passed passed, $failed failed"
if {$failed > 0 || $skipped > 0 || [llength $broken] > 0} {
    exit 1
}
exit 0
