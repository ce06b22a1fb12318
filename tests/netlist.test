# Netlist writer tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::loop

# Return the whole text of a file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Count the transistor lines of a netlist
proc device_count {text} {
    return [llength [lsearch -all -regexp [split $text \n] {^M}]]
}

# Return the device count a cell should have
proc expected_count {params} {
    set drive [dict get $params drive]
    set tail [dict get [mcml::slice::unit] tail_fingers]
    return [expr {2 + 2 * $drive + $tail * $drive + 2 * [dict get $params pair nf]}]
}

# Read both cells
set known [mcml::slice::read_source [file join $cases known_buf.tcl]]
set committed [mcml::slice::read_source [file join $root cells mcml_buf_1 mcml_buf_1.tcl]]
set known_cdl [mcml::loop::gated_cdl $known tests/cases/known_buf.tcl]
set committed_cdl [mcml::loop::gated_cdl $committed cells/mcml_buf_1/mcml_buf_1.tcl]

# Compare with expected netlists

test netlist-1 {known cell matches its expected CDL} -body {
    string equal $known_cdl [slurp [file join $cases known_buf.cdl]]
} -result 1

test netlist-2 {known cell lines in order} -body {
    split [string trimright $known_cdl \n] \n
} -result [split [string trimright [slurp [file join $cases known_buf.cdl]] \n] \n]

test netlist-3 {committed cell matches its committed CDL} -body {
    string equal $committed_cdl [slurp [file join $root cells mcml_buf_1 mcml_buf_1.cdl]]
} -result 1

test netlist-4 {first line names the writer and the source} -body {
    lindex [split $known_cdl \n] 0
} -result {* known_buf schematic, written by tcl/loop/netlist.tcl from tests/cases/known_buf.tcl}

# Check the instance form

set index 4
foreach name {known committed} {
    test netlist-[incr index] "$name cell has no multiplier" -body {
        string first m= [set ${name}_cdl]
    } -result -1
}
foreach name {known committed} {
    test netlist-[incr index] "$name cell has one line per finger and unit" -body {
        expr {[device_count [set ${name}_cdl]] == [expected_count [set $name]]}
    } -result 1
}

test netlist-9 {known cell has 12 devices} -body {
    device_count $known_cdl
} -result 12

test netlist-10 {every device is an SG13G2 low-voltage MOS} -body {
    lsort -unique [lmap line [split $known_cdl \n] {
        if {![string match M* $line]} continue
        lindex $line 5
    }]
} -result {sg13_lv_nmos sg13_lv_pmos}

# Refuse bad parameters

test netlist-11 {garbled width fails} -body {
    mcml::loop::gated_cdl [dict replace $known pair {w abc l 0.15 nf 2}] known
} -returnCodes error -result {gated cell pair w 'abc' is not a number}

test netlist-12 {missing key fails} -body {
    mcml::loop::gated_cdl [dict remove $known g1] known
} -returnCodes error -result {gated cell parameters lack 'g1'}

test netlist-13 {nested missing key fails} -body {
    mcml::loop::gated_cdl [dict replace $known g2 {w 0.4}] known
} -returnCodes error -result {gated cell g2 parameters lack 'l'}

test netlist-14 {function and2 fails} -body {
    mcml::loop::gated_cdl [dict replace $known function and2] known
} -returnCodes error -result {gated cell function 'and2' has no single-level generator}

test netlist-15 {drive 2 fails} -body {
    mcml::loop::gated_cdl [dict replace $known drive 2] known
} -returnCodes error -match glob -result {gated cell drive 2 is not built yet*}

# Check the bias cell's netlist

set bias [mcml::slice::read_source [file join $root cells mcml_bias_1 mcml_bias_1.tcl]]
set bias_cdl [mcml::loop::cdl $bias cells/mcml_bias_1/mcml_bias_1.tcl]

test netlist-bias-1 {committed bias cell matches its committed CDL} -body {
    string equal $bias_cdl [slurp [file join $root cells mcml_bias_1 mcml_bias_1.cdl]]
} -result 1

test netlist-bias-2 {every finger of the device list is one instance} -body {
    set fingers 0
    foreach device [mcml::slice::bias_devices $bias] {
        if {[dict get $device kind] ne "rppd"} {
            incr fingers [dict get $device nf]
        }
    }
    expr {[device_count $bias_cdl] == $fingers}
} -result 1

test netlist-bias-3 {the resistor is the kit's rppd with its substrate} -body {
    lsearch -all -inline -regexp [split $bias_cdl \n] {^X}
} -result {{XR1 VDD REF VSS rppd w=0.5u l=18.1u}}

test netlist-bias-4 {no instance has a multiplier} -body {
    lsearch -all -inline -regexp [split $bias_cdl \n] {\ym=}
} -result {}

test netlist-bias-5 {the pins are the bias cell's, with VRFP and VRFN as outputs} -body {
    lrange [split $bias_cdl \n] 1 2
} -result {{.SUBCKT mcml_bias_1 IREF SLEEPB VRFP VRFN VDD VSS} {*.PININFO IREF:I SLEEPB:I VRFP:O VRFN:O VDD:B VSS:B}}

test netlist-bias-6 {a garbled bias parameter is refused} -body {
    set garbled $bias
    dict set garbled mirror nf 2.5
    mcml::loop::cdl $garbled test
} -returnCodes error -result {amplifier mirror finger count 2.5 is not a positive whole number}

test netlist-bias-7 {a resistor below the kit's width is refused} -body {
    set narrow $bias
    dict set narrow resistor w 0.45
    mcml::loop::cdl $narrow test
} -returnCodes error -match glob -result {reference resistor 0.45 by * um is below 0.5 um or off the 10 nm step}

# Check the two-level cells' netlists

set known_and2 [mcml::slice::read_source [file join $cases known_and2.tcl]]
set known_xor2 [mcml::slice::read_source [file join $cases known_xor2.tcl]]

# Return the output that a two-level network pulls low for A and B
#
# Each NMOS of the network is a switch that conducts when its gate is
# at logic 1, and the tail's current is followed from CS up to the one
# output it reaches.
proc pulled_low {text a b} {
    set levels [dict create A $a A_N [expr {!$a}] B $b B_N [expr {!$b}] VRFN 1 VDD 1]
    set reached {CS}
    set grown 1
    while {$grown} {
        set grown 0
        foreach line [split $text \n] {
            if {![regexp {^M\S+ (\S+) (\S+) (\S+) VSS sg13_lv_nmos} $line -> d g s]} {
                continue
            }
            if {![dict exists $levels $g] || ![dict get $levels $g]} {
                continue
            }
            if {$s in $reached && $d ni $reached} {
                lappend reached $d
                set grown 1
            }
        }
    }
    return [lsort [lsearch -all -inline -regexp $reached {^Y}]]
}

test netlist-stack-1 {known AND2 matches its expected CDL} -body {
    split [string trimright [mcml::loop::cdl $known_and2 tests/cases/known_and2.tcl] \n] \n
} -result [split [string trimright [slurp [file join $cases known_and2.cdl]] \n] \n]

foreach cell {mcml_and2_1 mcml_xor2_1} {
    test netlist-stack-$cell {committed $cell matches its committed CDL} -body {
        set params [mcml::slice::read_source [file join $root cells $cell $cell.tcl]]
        string equal [mcml::loop::cdl $params cells/$cell/$cell.tcl] [slurp [file join $root cells $cell $cell.cdl]]
    } -result 1
}

set index 2
foreach {function vectors} {
    and2 {{0 0} Y {0 1} Y {1 0} Y {1 1} Y_N}
    xor2 {{0 0} Y {0 1} Y_N {1 0} Y_N {1 1} Y}
} {
    set text [mcml::loop::cdl [set known_$function] test]
    foreach {vector low} $vectors {
        incr index
        test netlist-stack-$index "$function with A B = $vector pulls only $low low" -body {
            pulled_low $text {*}$vector
        } -result $low
    }
}

test netlist-stack-11 {every finger of the XOR2 device list is one instance} -body {
    set fingers 0
    foreach device [mcml::slice::stack_devices $known_xor2] {
        incr fingers [dict get $device nf]
    }
    list $fingers [device_count [mcml::loop::cdl $known_xor2 test]]
} -result {20 20}

test netlist-stack-12 {no two-level instance has a multiplier} -body {
    lsearch -all -inline -regexp [split [mcml::loop::cdl $known_xor2 test] \n] {\ym=}
} -result {}

test netlist-stack-13 {an unknown function is refused} -body {
    mcml::loop::stack_cdl [dict replace $known_and2 function or3] test
} -returnCodes error -result {two-level cell function 'or3' has no network; the generator builds and2, xor2}

test netlist-stack-14 {an odd finger count of the lower pair is refused} -body {
    mcml::loop::cdl [dict replace $known_and2 lower {w 0.5 l 0.13 nf 3}] test
} -returnCodes error -result {lower pair finger count 3 is not an even number of at least 2}

test netlist-stack-15 {drive 2 is refused} -body {
    mcml::loop::cdl [dict replace $known_xor2 drive 2] test
} -returnCodes error -match glob -result {two-level cell drive 2 is not built yet*}

test netlist-stack-16 {a missing pair is refused} -body {
    mcml::loop::cdl [dict remove $known_xor2 upper] test
} -returnCodes error -result {two-level cell parameters lack 'upper'}

test netlist-stack-17 {an upper finger too wide for the NMOS band is refused} -body {
    mcml::loop::cdl [dict replace $known_and2 upper {w 0.8 l 0.13 nf 2}] test
} -returnCodes error -match glob -result {upper pair finger width 0.8 um is outside*}

test netlist-stack-18 {G1 and G2 of unequal length are refused} -body {
    mcml::loop::cdl [dict replace $known_and2 g1 {w 0.4 l 0.15}] test
} -returnCodes error -result {G1 and G2 must share one length, because their gates are joined on one column}

cleanupTests
