# Bias cell mismatch contributions

package require mcml::char
package require mcml::slice

namespace eval mcml::mismatch {
    # Device groups of the bias cell, with the schematic devices of each
    #
    # The fixture group holds the reference mirror of the bias fixture,
    # which stands for the chip's current reference.
    variable groups {
        "reference diode" {REFD}
        "IREF mirror" {UPN}
        "PMOS mirror" {UPD UPS}
        "VRFN diode" {VRFND}
        "target sink" {REFSINK}
        "target resistor" {R1}
        "level shifters" {REPF REFF}
        "shifter sinks" {REPFS REFFS}
        "amplifier pair" {PAIRA PAIRB}
        "amplifier load" {MIRD MIRO}
        "amplifier tail" {PBN PBD ATAIL}
        "replica" {LOAD UPPER LOWER TAIL}
        "switches and capacitor" {INVP INVN FOOT PGOFF VRFNOFF MIRSW VRFPOFF PBOFF REPSOFF REFSOFF CAP}
        "reference fixture" {}
    }

    # Models whose instances take the kit's mismatch
    variable models {sg13_lv_nmos sg13_lv_pmos rppd}

    # Seeds of the samples, the same for every group
    variable seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}

    # Target swing of the replica, in V
    variable target 0.4
}

# Return the group names and their schematic devices
proc mcml::mismatch::groups {} {
    variable groups
    return $groups
}

# Return the sample seeds
proc mcml::mismatch::seeds {} {
    variable seeds
    return $seeds
}

# Return the device lines of a netlist as lists of words
#
# Continuation lines are joined to their device. Only instances of the
# kit's MOS devices and rppd are returned, each as its name, its nets
# and its model.
proc mcml::mismatch::device_lines {text} {
    variable models
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set result {}
    foreach line $joined {
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set at -1
        foreach model $models {
            set found [lsearch -exact [string tolower $words] $model]
            if {$found > 0 && ($at < 0 || $found < $at)} {
                set at $found
            }
        }
        if {$at < 0} {
            continue
        }
        lappend result [list [lindex $words 0] [lrange $words 1 $at-1] [string tolower [lindex $words $at]]]
    }
    return $result
}

# Return the schematic device that an extracted instance belongs to
#
# A transistor matches on its kind, its gate and the set of its drain
# and source. A resistor part matches the reference resistor if one of
# its ends is VDD or REF, because the layout draws it in two parts.
proc mcml::mismatch::owner {instance devices} {
    lassign $instance name nets model
    set found {}
    foreach device $devices {
        set kind [dict get $device kind]
        if {$kind eq "rppd"} {
            if {$model eq "rppd" && [llength $nets] == 3} {
                set ends [string tolower [lrange $nets 0 1]]
                if {[lsearch -exact $ends [string tolower [dict get $device d]]] >= 0
                        || [lsearch -exact $ends [string tolower [dict get $device s]]] >= 0} {
                    lappend found [dict get $device name]
                }
            }
            continue
        }
        if {$model ne "sg13_lv_$kind" || [llength $nets] != 4} {
            continue
        }
        lassign [string tolower $nets] d g s
        set ends [lsort [list $d $s]]
        set want [lsort [string tolower [list [dict get $device d] [dict get $device s]]]]
        if {$g eq [string tolower [dict get $device g]] && $ends eq $want} {
            lappend found [dict get $device name]
        }
    }
    if {[llength $found] != 1} {
        error "extracted device $name ([join $nets { }] $model) matches [llength $found] schematic devices[expr {[llength $found] ? ": [join $found {, }]" : ""}]"
    }
    return [lindex $found 0]
}

# Map every extracted device of a netlist to its group
#
# A device that matches no group, or a group that no device matches,
# fails, so that a changed cell cannot leave devices unsampled.
proc mcml::mismatch::membership {text devices} {
    variable groups
    set result [dict create]
    set seen {}
    foreach instance [device_lines $text] {
        set owner [owner $instance $devices]
        set group ""
        foreach {name members} $groups {
            if {[lsearch -exact $members $owner] >= 0} {
                set group $name
            }
        }
        if {$group eq ""} {
            error "schematic device $owner is in no mismatch group"
        }
        dict set result [lindex $instance 0] $group
        lappend seen $group
    }
    foreach {name members} $groups {
        if {[llength $members] > 0 && [lsearch -exact $seen $name] < 0} {
            error "no extracted device belongs to the group '$name'"
        }
    }
    return $result
}

# Turn the kit's mismatch off on every device line not in keep
#
# The kit's mismatch subcircuits take mm_ok, and 0 sets every deviation
# of an instance to zero.
proc mcml::mismatch::masked {text keep} {
    set names [lmap instance [device_lines $text] {lindex $instance 0}]
    set lines [split $text \n]

    # Find the last physical line of each device
    set ends {}
    set current -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[string match +* $line] && $current >= 0} {
            lset ends end $i
            continue
        }
        set current -1
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$name ne "" && [lsearch -exact $names $name] >= 0 && [lsearch -exact $keep $name] < 0} {
            set current $i
            lappend ends $i
        }
    }

    # Close each device with the switch
    foreach i $ends {
        lset lines $i "[lindex $lines $i] mm_ok=0"
    }
    return [join $lines \n]
}

# Return the typical header with the kit's mismatch models and a seed
proc mcml::mismatch::header {seed} {
    set text [mcml::char::header tt]
    foreach {from to} [list " mos_tt" " mos_tt_mismatch" " res_typ" " res_typ_mismatch" \
            ".option seed=1" ".option seed=$seed"] {
        if {[string first $from $text] < 0} {
            error "the typical header has no '[string trim $from]' to swap for mismatch"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Return a deck that solves the replica's swing at one sample
proc mcml::mismatch::deck {seed fixture netlist} {
    return [join [list "Bias replica swing at mismatch sample $seed" [header $seed] \
        $fixture $netlist \
        "vbias bvdd 0 {vdd}" \
        "vsleep bsleepb 0 {vdd}" \
        "xref iref rvdd 0 mcml_bias_reference vdd=1.2" \
        "xbias iref bsleepb VRFP VRFN bvdd 0 mcml_bias_1" \
        ".control" "set num_threads=1" "op" \
        "let swing = v(bvdd) - v(xbias.rep)" "echo \"swing = \$&swing\"" \
        ".endc" ".end" ""] \n]
}

# Read the replica's swing in V from a run's output
proc mcml::mismatch::read_swing {text} {
    set values [mcml::char::values $text]
    if {![dict exists $values swing] || [llength [dict get $values swing]] != 1} {
        error "the run printed no single replica swing"
    }
    set swing [dict get $values swing]
    if {![string is double -strict $swing] || $swing != $swing || $swing <= 0 || $swing >= 1.5} {
        error "replica swing '$swing' V is not a level of the cell"
    }
    return $swing
}

# Return the sample standard deviation of a list of numbers
proc mcml::mismatch::sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a sigma needs two samples or more, not $n"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "sample '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Return each group's swing sigma and its share of the summed variance
#
# swings maps a group name to its list of sampled swings in V, in the
# order of the seeds. Each row is the group, its sigma in mV, its sigma
# in % of the target and its share of the summed variance in %.
proc mcml::mismatch::contributions {swings} {
    variable seeds
    variable target
    set sigmas [dict create]
    dict for {group values} $swings {
        if {[llength $values] != [llength $seeds]} {
            error "group '$group' has [llength $values] samples, not [llength $seeds]"
        }
        dict set sigmas $group [sigma $values]
    }
    if {[dict size $sigmas] == 0} {
        error "no group was sampled"
    }
    set total 0.0
    dict for {group value} $sigmas {
        set total [expr {$total + $value ** 2}]
    }
    set rows {}
    dict for {group value} $sigmas {
        set share [expr {$total > 0 ? $value ** 2 / $total * 100 : 0.0}]
        lappend rows [list $group [expr {$value * 1e3}] [expr {$value / $target * 100}] $share]
    }
    return $rows
}

# Return the row of the largest contributor
#
# Rows of equal sigma keep the first in group order, so that the answer
# does not depend on the order in which the rows come.
proc mcml::mismatch::largest {rows} {
    variable groups
    if {[llength $rows] == 0} {
        error "there are no contributions to compare"
    }
    set best {}
    foreach row $rows {
        if {[llength $row] != 4 || ![string is double -strict [lindex $row 1]]} {
            error "contribution row '$row' is garbled"
        }
        if {[lsearch -exact [dict keys $groups] [lindex $row 0]] < 0} {
            error "contribution row names no known group: '[lindex $row 0]'"
        }
        if {$best eq ""} {
            set best $row
            continue
        }
        set a [lindex $row 1]
        set b [lindex $best 1]
        if {$a > $b || ($a == $b && [lsearch -exact [dict keys $groups] [lindex $row 0]]
                < [lsearch -exact [dict keys $groups] [lindex $best 0]])} {
            set best $row
        }
    }
    return $best
}

# Return the swing sigma of the whole cell in % of the target
proc mcml::mismatch::total_pct {values} {
    variable target
    return [expr {[sigma $values] / $target * 100}]
}

# Start queued runs until the workers are busy
proc mcml::mismatch::start {} {
    variable queue
    variable running
    variable workers
    while {$running < $workers && [llength $queue] > 0} {
        set run [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set command [list sh -c "cd \"\$1\" && shift && exec \"\$@\" > run.log 2>&1" sh $run {*}[mcml::char::command]]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list mcml::mismatch::done $channel $run]
        incr running
    }
}

# Note a run's end and keep its exit status
proc mcml::mismatch::done {channel run} {
    variable running
    variable status
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    dict set status $run [list $code $message]
    incr running -1
    incr finished
}

# Run prepared folders on a fixed number of workers
#
# The result maps each folder to what its ngspice run printed. A run
# that failed raises an error that names its log.
proc mcml::mismatch::solve {runs count} {
    variable queue $runs
    variable running 0
    variable workers $count
    variable status [dict create]
    variable finished 0
    set total [llength $runs]
    start
    while {$finished < $total} {
        vwait mcml::mismatch::finished
        start
        if {$finished % 20 == 0 || $finished == $total} {
            puts "mismatch: solved $finished of $total samples"
            flush stdout
        }
    }
    set result [dict create]
    foreach run $runs {
        lassign [dict get $status $run] code message
        dict set result $run [mcml::char::finish $run $code $message]
    }
    return $result
}

# Sample each group alone, and every device at once
#
# The result maps "every device" and each group to its swings in V, in
# the order of the seeds.
proc mcml::mismatch::measure {folder devices cell reference workers} {
    variable seeds
    set members [membership $cell $devices]
    if {[llength [device_lines $reference]] == 0} {
        error "the fixture has no device to sample"
    }

    # Write one deck a group and seed
    set runs {}
    set plan {}
    foreach group [concat [list "every device"] [dict keys [groups]]] {
        set keep [dict keys [dict filter $members value $group]]
        set fixture [masked $reference {}]
        if {$group eq "every device"} {
            set keep [dict keys $members]
            set fixture $reference
        } elseif {$group eq "reference fixture"} {
            set fixture $reference
        }
        set text [masked $cell $keep]
        set slug [string map {" " _} $group]
        foreach seed $seeds {
            set run [file join $folder $slug $seed]
            mcml::char::prepare $run [deck $seed $fixture $text]
            lappend runs $run
            lappend plan $group $run
        }
    }

    # Run the decks and read every swing
    set printed [solve $runs $workers]
    set swings [dict create]
    foreach {group run} $plan {
        dict lappend swings $group [read_swing [dict get $printed $run]]
    }
    return $swings
}
