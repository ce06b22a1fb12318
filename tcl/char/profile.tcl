# Profile one characterisation arc

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::slice
package require mcml::char

namespace eval profile {}

# Return a deck with every line that matches a pattern replaced
proc profile::replace {text pattern script} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend lines {*}[apply [list {line} $script] $line]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Return a deck with a reset before each transient
#
# A reset undoes every alter, so the alter lines in force are repeated
# after it, as the earlier method's alterparam lines were.
proc profile::with_reset {text} {
    set lines {}
    set state [dict create]
    foreach line [split $text \n] {
        if {[regexp {^alter (\S+)} $line -> target] && ![string match "*\\\[dc\\\]*" $target] || [regexp {^alter (@\S+\[dc\])} $line -> target]} {
            dict set state $target $line
        }
        if {[string match "tran *" $line]} {
            lappend lines reset {*}[dict values $state]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Return the deck up to its first point, with lines added before its end
#
# Every vector is saved, so that the added lines can print any node.
proc profile::levels_only {text added} {
    set lines [lsearch -all -inline -not -glob [split $text \n] "save *"]
    set first [lsearch -glob $lines "alter cload_*"]
    return [join [concat [lrange $lines 0 $first-1] $added [list quit .endc .end]] \n]
}

# Run one deck and return its time in s
proc profile::timed {folder text} {
    set start [clock milliseconds]
    set log [mcml::char::run $folder $text]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "%-28s %7.2f s" [file tail $folder] $seconds]
    flush stdout
    return [list $seconds $log]
}

# Measure every point of a run folder
proc profile::measure {folder deck spec arc vdd points} {
    set levels [mcml::char::settled_levels [mcml::char::values [mcml::char::read_text [file join $folder run.log] log]] $spec]
    set found [dict create]
    foreach point $points {
        set name [dict get $point name]
        set waves [dict create]
        foreach input {rise fall} {
            dict set waves $input [mcml::char::read_wave [file join $folder point_[join $name _]_$input.txt]]
        }
        dict set found $name [mcml::char::measure_point $waves $spec $arc $vdd \
            [mcml::char::ramp_time [dict get $point slew]] [dict get $deck edges $name] $levels]
    }
    return $found
}

# Return the largest difference of delay and slew between two measurements
proc profile::largest {first second} {
    set worst {0 0 {}}
    dict for {name point} $first {
        dict for {output edges} [dict get $point edges] {
            dict for {input edge} $edges {
                foreach key {delay slew} {
                    set a [dict get $edge $key]
                    set b [dict get $second $name edges $output $input $key]
                    set difference [expr {abs($b - $a)}]
                    if {$difference > [lindex $worst 0]} {
                        set worst [list $difference [expr {$difference / abs($a)}] "$name $output $input $key"]
                    }
                }
            }
        }
    }
    return $worst
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tcl/char/profile.tcl CELL CORNER ARC FOLDER"
    exit 2
}
lassign $argv cell corner name folder
set params [mcml::slice::read_source [file join cells $cell $cell.tcl]]
set spec [mcml::char::function [dict get $params function]]
set netlist [file normalize [file join build extracted $cell.spice]]
set arcs [lsearch -all -inline -index 1 -exact [lmap arc [mcml::char::arcs $spec] {list $arc [mcml::char::arc_name $arc]}] $name]
if {[llength $arcs] != 1} {
    puts stderr "$cell has no arc $name"
    exit 2
}
set arc [lindex $arcs 0 0]
set vdd [dict get [mcml::char::corner $corner] vdd]

# Write every point with the full window of its load
proc points {scale} {
    set points {}
    set slews [lmap x $mcml::char::slews_ns {expr {$x * 1e-9}}]
    set loads [lmap x $mcml::char::loads_pf {expr {$x * 1e-12}}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set wait [expr {$scale * [mcml::char::window [lindex $loads $j]]}]
            lappend points [dict create name "$i $j" slew [lindex $slews $i] load [lindex $loads $j] \
                rise_wait $wait fall_wait $wait]
        }
    }
    return $points
}
set points [points 1.0]
set deck [mcml::char::arc_deck $corner $netlist $cell $spec $arc $points]
set text [dict get $deck text]
puts "profiling $name of $cell at $corner, [llength $points] points of two edges a run"

# Time the deck and its variants
lassign [profile::timed [file join $folder deck] $text] full
lassign [profile::timed [file join $folder levels] [profile::levels_only $text {
    {echo "vrfp_v = $&v(VRFP)"} {echo "vrfn_v = $&v(VRFN)"}
}]] levels operating
set operating [mcml::char::values $operating]
lassign [profile::timed [file join $folder operating_points] [profile::replace $text {^(tran |wrdata )} {
    expr {[string match "tran *" $line] ? "op" : ""}
}]] ops
lassign [profile::timed [file join $folder reset] [profile::with_reset $text]] reset
lassign [profile::timed [file join $folder all_vectors] [profile::replace $text {^save } {return {}}]] all
lassign [profile::timed [file join $folder step_10ps] [profile::replace $text {^tran } {
    list [regsub {^tran 20e-12 (\S+) 0 20e-12$} $line {tran 10e-12 \1 0 10e-12}]
}]] step
set half_deck [mcml::char::arc_deck $corner $netlist $cell $spec $arc [points 0.5]]
lassign [profile::timed [file join $folder half_window] [dict get $half_deck text]] half

# Hold VRFP and VRFN at the fixture's operating point
set fixture [mcml::char::fixture [file join $mcml::char::root signoff mcml.toml]]
set ideal [profile::replace $text {^x} {
    global fixture operating
    if {$line ni $fixture} {
        return [list $line]
    }
    if {[string match "xbias *" $line]} {
        return [list "vhold_vrfp VRFP 0 [lindex [dict get $operating vrfp_v] end]" "vhold_vrfn VRFN 0 [lindex [dict get $operating vrfn_v] end]"]
    }
    return {}
}]
lassign [profile::timed [file join $folder ideal_fixture] $ideal] held

# Compare the held fixture with the deck
set mine [profile::measure [file join $folder deck] $deck $spec $arc $vdd $points]
if {[catch {profile::measure [file join $folder ideal_fixture] $deck $spec $arc $vdd $points} other]} {
    set compared "the held fixture gives no measurement: $other"
} else {
    lassign [profile::largest $mine $other] difference share where
    set compared [format "the held fixture moves a delay or slew by up to %.2f ps (%.2f %%, at %s)" \
        [expr {$difference * 1e12}] [expr {$share * 100}] $where]
}

# Print the split of one point
set count [llength $points]
set each [expr {$full / $count}]
puts ""
puts [format "one point of two edges as characterised: %.3f s" $each]
puts [format "  model loading and the settled levels, shared by %d points: %.3f s" $count [expr {$levels / $count}]]
puts [format "  operating points of its two transients: %.3f s" [expr {($ops - $levels) / $count}]]
puts [format "  transients themselves: %.3f s" [expr {($full - $ops) / $count}]]
puts [format "  of which the second half of every settling window: %.3f s" [expr {($full - $half) / $count}]]
puts [format "  the fixture's devices, in both: %.3f s" [expr {($full - $held) / $count}]]
puts [format "a reset before each transient adds %.3f s" [expr {($reset - $full) / $count}]]
puts [format "saving every vector adds %.3f s" [expr {($all - $full) / $count}]]
puts [format "a 10 ps step in place of 20 ps adds %.3f s" [expr {($step - $full) / $count}]]
puts $compared
