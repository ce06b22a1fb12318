# Listed misses of the test suites

# Read the test rows of a pending list
#
# A row keyed test:SUITE:TEST names a failing test case that stays in
# the suites as a listed miss.
proc listed_misses {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^test:([^:\s]+):(\S+)\s+\S} $line -> suite name]} {
            lappend rows [list $suite $name]
        } elseif {[regexp {^test:} $line]} {
            error "pending row '$line' is not test:SUITE:TEST followed by its reason"
        }
    }
    return $rows
}

# Sort failed tests into listed misses and real failures
#
# Failed is a list of {suite test} pairs. The result holds the misses,
# the failures and the rows under which nothing failed, which must go.
proc judge_failures {failed rows} {
    set misses {}
    set failures {}
    foreach pair $failed {
        if {$pair in $rows} {
            lappend misses $pair
        } else {
            lappend failures $pair
        }
    }
    set idle {}
    foreach row $rows {
        if {$row ni $failed} {
            lappend idle $row
        }
    }
    return [dict create misses $misses failures $failures idle $idle]
}
