# Test runner's listed misses

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
source [file join $here misses.tcl]

test rows-read {a test row is read and other rows are passed over} -body {
    listed_misses "mcml:spec:x   a reason\ntest:hand.test:hand-delay-tt  a reason\n"
} -result {{hand.test hand-delay-tt}}

test rows-no-reason {a test row without its reason fails} -body {
    listed_misses "test:hand.test:hand-delay-tt\n"
} -returnCodes error -match glob -result {*followed by its reason}

test rows-no-suite {a test row without its suite fails} -body {
    listed_misses "test:hand-delay-tt  a reason\n"
} -returnCodes error -match glob -result {*not test:SUITE:TEST*}

test judge-listed {a listed failure is a miss} -body {
    dict get [judge_failures {{a.test x}} {{a.test x}}] misses
} -result {{a.test x}}

test judge-unlisted {an unlisted failure is a failure} -body {
    dict get [judge_failures {{a.test x}} {{a.test y}}] failures
} -result {{a.test x}}

test judge-idle {a row with no failure under it must go} -body {
    dict get [judge_failures {} {{a.test y}}] idle
} -result {{a.test y}}

test judge-other-suite {a row names the suite as well as the test} -body {
    dict get [judge_failures {{b.test x}} {{a.test x}}] failures
} -result {{b.test x}}

test judge-both-orders {misses and failures are told apart in either order} -body {
    list [dict get [judge_failures {{a.test x} {a.test y}} {{a.test x}}] failures] \
        [dict get [judge_failures {{a.test y} {a.test x}} {{a.test x}}] failures]
} -result {{{a.test y}} {{a.test y}}}

cleanupTests
