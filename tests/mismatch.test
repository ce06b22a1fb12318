# Bias mismatch contribution tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::mismatch
puts "mismatch: testing tcl/mismatch on the cases in tests/cases and the parameters of mcml_bias_1"

# Return the whole text of a case
proc case_text {name} {
    global cases
    return [mcml::char::read_text [file join $cases $name] case]
}

# Return a hand-made schematic device
proc device {name kind drain gate source} {
    return [dict create name $name kind $kind d $drain g $gate s $source b VSS w 1.0 l 0.5 nf 1]
}

# Return one sample a seed, half of them a step below the centre and half above
proc spread {centre step} {
    set count [llength [mcml::mismatch::seeds]]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$index % 2 ? $centre + $step : $centre - $step}]
    }
    return $values
}

# Return the devices whose lines masking changed
#
# A changed line must be its original with mm_ok=0 appended, and a
# continued line counts for its device. Any other change is
# reported whole.
proc changed {text keep} {
    set result {}
    set owner ""
    foreach before [split $text \n] after [split [mcml::mismatch::masked $text $keep] \n] {
        if {![string match +* $before]} {
            set owner [lindex $before 0]
        }
        if {$after eq $before} {
            continue
        }
        if {$after eq "$before mm_ok=0"} {
            lappend result $owner
        } else {
            lappend result $after
        }
    }
    return $result
}

# Read the cases and the real schematic devices
set cell [case_text mismatch_cell.spice]
set continued [case_text mismatch_continued.spice]
set run_log [case_text mismatch_run.txt]
set bias [mcml::slice::read_source [file join $root cells mcml_bias_1 mcml_bias_1.tcl]]
set devices [mcml::slice::bias_devices $bias]

# Pick the device lines

test mismatch-lines-1 {only kit devices are picked, not comments or subcircuit instances} -body {
    lmap instance [mcml::mismatch::device_lines $cell] {lindex $instance 0}
} -result {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14}

test mismatch-lines-2 {a transistor gives its name, nets and model} -body {
    lindex [mcml::mismatch::device_lines $cell] 1
} -result {X1 {ns IREF pg VSS} sg13_lv_nmos}

test mismatch-lines-3 {a resistor part gives its name, nets and model} -body {
    lindex [mcml::mismatch::device_lines $cell] 6
} -result {X6 {VDD net_r VSS} rppd}

test mismatch-lines-4 {a continuation line is joined to its device} -body {
    mcml::mismatch::device_lines $continued
} -result {{X1 {VDD rep reps VSS} sg13_lv_nmos}}

# Find the schematic owner

test mismatch-owner-1 {a transistor matches its drain and source in either order} -body {
    list [mcml::mismatch::owner {X1 {ns IREF pg VSS} sg13_lv_nmos} $devices] \
        [mcml::mismatch::owner {X1 {pg IREF ns VSS} sg13_lv_nmos} $devices]
} -result {UPN UPN}

test mismatch-owner-2 {nets match whatever their case} -body {
    mcml::mismatch::owner {X1 {NS iref Pg vss} sg13_lv_nmos} $devices
} -result UPN

test mismatch-owner-3 {a transistor of the other kind matches nothing} -body {
    mcml::mismatch::owner {X1 {ns IREF pg VDD} sg13_lv_pmos} $devices
} -returnCodes error -result {extracted device X1 (ns IREF pg VDD sg13_lv_pmos) matches 0 schematic devices}

test mismatch-owner-4 {resistor parts match on an end at VDD or REF} -body {
    list [mcml::mismatch::owner {X6 {VDD net_r VSS} rppd} $devices] \
        [mcml::mismatch::owner {X7 {net_r ref VSS} rppd} $devices]
} -result {R1 R1}

test mismatch-owner-5 {a resistor part with neither end at VDD or REF matches nothing} -body {
    mcml::mismatch::owner {X6 {net_a net_b VDD} rppd} $devices
} -returnCodes error -result {extracted device X6 (net_a net_b VDD rppd) matches 0 schematic devices}

test mismatch-owner-6 {two schematic transistors alike both match and fail} -body {
    mcml::mismatch::owner {X1 {a b c VSS} sg13_lv_nmos} \
        [list [device FIRST nmos A B C] [device SECOND nmos C B A]]
} -returnCodes error -result {extracted device X1 (a b c VSS sg13_lv_nmos) matches 2 schematic devices: FIRST, SECOND}

test mismatch-owner-7 {two schematic resistors on VDD both match and fail} -body {
    mcml::mismatch::owner {X6 {VDD n VSS} rppd} \
        [list [device RA rppd VDD {} NA] [device RB rppd NB {} VDD]]
} -returnCodes error -result {extracted device X6 (VDD n VSS rppd) matches 2 schematic devices: RA, RB}

# Map devices to groups

test mismatch-membership-1 {every device of the case goes to its group} -body {
    mcml::mismatch::membership $cell $devices
} -result [dict create X0 "reference diode" X1 "IREF mirror" X2 "PMOS mirror" \
    X3 "PMOS mirror" X4 "VRFN diode" X5 "target sink" X6 "target resistor" \
    X7 "target resistor" X8 "level shifters" X9 "shifter sinks" X10 "amplifier pair" \
    X11 "amplifier load" X12 "amplifier tail" X13 replica X14 "switches and capacitor"]

test mismatch-membership-2 {an owner in no group fails} -body {
    set renamed [lmap entry $devices {
        expr {[dict get $entry name] eq "REFD" ? [dict replace $entry name SPARE] : $entry}
    }]
    mcml::mismatch::membership $cell $renamed
} -returnCodes error -result {schematic device SPARE is in no mismatch group}

test mismatch-membership-3 {a group without an extracted device fails} -body {
    mcml::mismatch::membership [join [lsearch -all -inline -not [split $cell \n] {X13 *}] \n] $devices
} -returnCodes error -result {no extracted device belongs to the group 'replica'}

test mismatch-membership-4 {an extracted device without an owner fails} -body {
    set reduced [lmap entry $devices {
        if {[dict get $entry name] eq "R1"} continue
        set entry
    }]
    mcml::mismatch::membership $cell $reduced
} -returnCodes error -result {extracted device X6 (VDD net_r VSS rppd) matches 0 schematic devices}

# Mask the devices not sampled

test mismatch-masked-1 {only kit devices not kept take mm_ok=0} -body {
    changed $cell {X0 X6}
} -result {X1 X2 X3 X4 X5 X7 X8 X9 X10 X11 X12 X13 X14}

test mismatch-masked-2 {keeping every device leaves the text unchanged} -body {
    changed $cell [lmap instance [mcml::mismatch::device_lines $cell] {lindex $instance 0}]
} -result {}

test mismatch-masked-3 {keeping nothing masks every kit device but not the subcircuit instance} -body {
    changed $cell {}
} -result {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14}

test mismatch-masked-4 {a continued device keeps its nets and model when masked} -body {
    set masked [mcml::mismatch::masked $continued {}]
    list [expr {[mcml::mismatch::device_lines $masked] eq [mcml::mismatch::device_lines $continued]}] \
        [regexp -all {mm_ok=0} $masked]
} -result {1 1}

# Write the deck

test mismatch-header-1 {the typical header loads the mismatch sections} -body {
    lmap line [split [mcml::mismatch::header 7] \n] {
        if {![string match .lib* $line]} continue
        lindex $line end
    }
} -result {mos_tt_mismatch mos_tt_mismatch res_typ_mismatch cap_typ hbt_typ dio_tt}

test mismatch-header-2 {the header sets the sample's seed} -body {
    lsearch -all -inline [split [mcml::mismatch::header 7] \n] .option*
} -result {{.option seed=7}}

test mismatch-header-3 {a header without PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    mcml::mismatch::header 7
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test mismatch-deck-1 {the deck holds title, header, fixture, cell and control in order} -body {
    set fixture [mcml::char::read_text [file join $root benches bias_fixture.sp] fixture]
    set lines [split [mcml::mismatch::deck 7 $fixture $cell] \n]
    list [lindex $lines 0] [lindex $lines 1] \
        [expr {[lsearch $lines ".option seed=7"] < [lsearch $lines ".subckt mcml_bias_reference*"]}] \
        [expr {[lsearch $lines ".subckt mcml_bias_reference*"] < [lsearch $lines ".subckt mcml_bias_1 *"]}] \
        [expr {[lsearch $lines ".ends mcml_bias_1"] < [lsearch $lines ".control"]}] \
        [lrange $lines end-4 end]
} -result [list "Bias replica swing at mismatch sample 7" "* TT corner, 1.2 V, 25 C" 1 1 1 \
    [list "let swing = v(bvdd) - v(xbias.rep)" {echo "swing = $&swing"} .endc .end ""]]

# Read the swing

test mismatch-swing-1 {the swing is read from a run's output} -body {
    mcml::mismatch::read_swing $run_log
} -result 0.4012

test mismatch-swing-2 {a missing swing fails} -body {
    mcml::mismatch::read_swing [string map {"swing = 0.4012" ""} $run_log]
} -returnCodes error -result {the run printed no single replica swing}

test mismatch-swing-3 {a swing printed twice fails} -body {
    mcml::mismatch::read_swing "$run_log\nswing = 0.4013"
} -returnCodes error -result {the run printed no single replica swing}

test mismatch-swing-4 {a swing of nan fails} -body {
    mcml::mismatch::read_swing "swing = nan"
} -returnCodes error -result {ngspice printed swing = nan, which is not a number}

test mismatch-swing-5 {a swing that is not a number fails} -body {
    mcml::mismatch::read_swing "swing = abc"
} -returnCodes error -result {ngspice printed swing = abc, which is not a number}

test mismatch-swing-6 {a swing of 0 fails} -body {
    mcml::mismatch::read_swing "swing = 0"
} -returnCodes error -result {replica swing '0' V is not a level of the cell}

test mismatch-swing-7 {a negative swing fails} -body {
    mcml::mismatch::read_swing "swing = -0.01"
} -returnCodes error -result {replica swing '-0.01' V is not a level of the cell}

test mismatch-swing-8 {a swing of 1.5 fails} -body {
    mcml::mismatch::read_swing "swing = 1.5"
} -returnCodes error -result {replica swing '1.5' V is not a level of the cell}

test mismatch-swing-9 {a swing just below 1.5 is read} -body {
    mcml::mismatch::read_swing "swing = 1.49"
} -result 1.49

# Take the spread

test mismatch-sigma-1 {the sample sigma of 1 to 4 is known} -body {
    format %.7f [mcml::mismatch::sigma {1 2 3 4}]
} -result 1.2909944

test mismatch-sigma-2 {one sample fails} -body {
    mcml::mismatch::sigma {0.4}
} -returnCodes error -result {a sigma needs two samples or more, not 1}

test mismatch-sigma-3 {a sample that is not a number fails} -body {
    mcml::mismatch::sigma {0.4 abc 0.41}
} -returnCodes error -result {sample 'abc' is not a number}

# Weigh the groups

test mismatch-contributions-1 {sigma in mV, in % of 0.4 V and shares are right} -body {
    set rows [mcml::mismatch::contributions [dict create replica [spread 0.4 0.001] \
        "target sink" [spread 0.4 0.002]]]
    lmap row $rows {
        lassign $row group millivolts percent share
        list $group [format %.3f $millivolts] [format %.4f $percent] [format %.1f $share]
    }
} -result {{replica 1.026 0.2565 20.0} {{target sink} 2.052 0.5130 80.0}}

test mismatch-contributions-2 {the shares add up to 100} -body {
    set rows [mcml::mismatch::contributions [dict create replica [spread 0.4 0.003] \
        "IREF mirror" [spread 0.41 0.017] "PMOS mirror" [spread 0.39 0.0065]]]
    format %.9f [tcl::mathop::+ {*}[lmap row $rows {lindex $row 3}]]
} -result 100.000000000

test mismatch-contributions-3 {a group with 19 samples fails} -body {
    mcml::mismatch::contributions [dict create replica [lrange [spread 0.4 0.001] 1 end]]
} -returnCodes error -result {group 'replica' has 19 samples, not 20}

test mismatch-contributions-4 {a group with 21 samples fails} -body {
    mcml::mismatch::contributions [dict create replica [concat [spread 0.4 0.001] 0.4]]
} -returnCodes error -result {group 'replica' has 21 samples, not 20}

test mismatch-contributions-5 {no group fails} -body {
    mcml::mismatch::contributions {}
} -returnCodes error -result {no group was sampled}

# Find the largest contributor

test mismatch-largest-1 {unequal contributions give the same group in either order} -body {
    set small {replica 1.0 0.25 20.0}
    set large {{target sink} 2.0 0.5 80.0}
    list [lindex [mcml::mismatch::largest [list $small $large]] 0] \
        [lindex [mcml::mismatch::largest [list $large $small]] 0]
} -result {{target sink} {target sink}}

test mismatch-largest-2 {equal sigmas give the first group in group order} -body {
    set late {replica 1.5 0.375 50.0}
    set early {{IREF mirror} 1.5 0.375 50.0}
    list [lindex [mcml::mismatch::largest [list $late $early]] 0] \
        [lindex [mcml::mismatch::largest [list $early $late]] 0]
} -result {{IREF mirror} {IREF mirror}}

test mismatch-largest-3 {no rows fail} -body {
    mcml::mismatch::largest {}
} -returnCodes error -result {there are no contributions to compare}

test mismatch-largest-4 {a row whose sigma is not a number fails} -body {
    mcml::mismatch::largest {{replica 1.0 0.25 20.0} {{target sink} abc 0.5 80.0}}
} -returnCodes error -result {contribution row '{target sink} abc 0.5 80.0' is garbled}

test mismatch-largest-5 {a short row fails} -body {
    mcml::mismatch::largest {{replica 1.0 0.25}}
} -returnCodes error -result {contribution row 'replica 1.0 0.25' is garbled}

test mismatch-largest-6 {a row that names no known group fails} -body {
    mcml::mismatch::largest {{replica 1.0 0.25 20.0} {{spare diode} 2.0 0.5 80.0}}
} -returnCodes error -result {contribution row names no known group: 'spare diode'}

test mismatch-lines-5 {a model name in upper case is still a kit device} -body {
    mcml::mismatch::device_lines "X7 VDD REF REFS VSS SG13_LV_NMOS w=0.67u l=0.5u"
} -result {{X7 {VDD REF REFS VSS} sg13_lv_nmos}}

cleanupTests
