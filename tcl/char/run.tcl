# Characterisation runs

# Run one arc over its grid and measure every point
#
# The result maps each point "I J" to the edges of the outputs that the
# arc turns over, the energy that the supply gave beyond its standing
# current at each edge, and the charge that each input source gave.
proc mcml::char::run_arc {folder corner netlist cell spec arc slews loads} {
    set deck [arc_deck $corner $netlist $cell $spec $arc $slews $loads]
    set text [run $folder [dict get $deck text]]
    set vdd [dict get [corner $corner] vdd]
    set related [dict get $arc related]
    set printed [values $text]
    set levels [settled_levels $printed $spec]
    set points [dict create]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            if {![dict exists $printed point_${i}_$j]} {
                error "ngspice did not finish point $i $j of $folder"
            }
            set wave [read_wave [file join $folder point_${i}_$j.txt]]
            set ramp [expr {[lindex $slews $i] / 0.6}]
            lassign [dict get $deck edges "$i $j"] t_a t_b stop
            set found [measure_point $wave $spec $arc $vdd $ramp $t_a $t_b $stop $levels]
            dict set points "$i $j" $found
        }
    }
    return $points
}

# Return each output's settled levels with the related input low and high
#
# The result maps each output to its two levels, as the arc's deck
# printed them before its transients.
proc mcml::char::settled_levels {printed spec} {
    set levels [dict create]
    dict for {output function} [dict get $spec outputs] {
        foreach up {0 1} {
            set key [string tolower level${up}_$output]
            if {![dict exists $printed $key] || [llength [dict get $printed $key]] != 1} {
                error "ngspice printed no single settled level $key"
            }
            dict lappend levels $output [dict get $printed $key]
        }
    }
    return $levels
}

# Measure the two edges of one grid point
#
# Each edge runs between the settled levels of its output, from the
# level before the related input moves to the level after it.
proc mcml::char::measure_point {wave spec arc vdd ramp t_a t_b stop levels} {
    set found [dict create]
    set windows [list rise $t_a $t_b fall $t_b $stop]
    foreach {input start end} $windows {
        set reference [expr {$start + $ramp / 2.0}]
        foreach {output sense} [dict get $arc outputs] {
            set ends [dict get $levels $output]
            if {$input eq "fall"} {
                set ends [lreverse $ends]
            }
            set edge [edge $wave "v($output)" $reference $start $end 0.2 0.5 0.8 $ends]
            set expected [expr {($input eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
            if {[dict get $edge direction] ne $expected} {
                error "$output makes a [dict get $edge direction] where its function gives a $expected"
            }
            dict set found edges $output $input $edge
        }

        # Take the supply's energy and each input's charge
        set charge [excess_integral $wave "i(vsupply)" $start $end]
        dict set found energy $input [expr {-$vdd * $charge}]
        foreach pin [input_pins $spec] {
            set name "i([source_name $pin])"
            dict set found charge $pin $input [expr {-[excess_integral $wave $name $start $end]}]
        }
    }
    return $found
}

# Run the static figures of a cell
proc mcml::char::run_static {folder corner netlist cell spec} {
    set deck [static_deck $corner $netlist $cell $spec]
    set printed [values [run $folder [dict get $deck text]]]
    set states {}
    set n 0
    foreach levels [dict get $deck states] {
        if {![dict exists $printed power_$n]} {
            error "ngspice printed no power for state $n of $folder"
        }
        lappend states $levels [lindex [dict get $printed power_$n] end]
        incr n
    }
    set caps [dict create]
    foreach pin [dict get $spec bias] {
        set key cap_[string tolower $pin]
        if {![dict exists $printed $key]} {
            error "ngspice printed no capacitance of $pin in $folder"
        }
        dict set caps $pin [lindex [dict get $printed $key] end]
    }
    return [dict create states $states bias_caps $caps]
}

# Run the static figures of the bias cell
proc mcml::char::run_bias {folder corner netlist cell} {
    set printed [values [run $folder [bias_deck $corner $netlist $cell]]]
    set result [dict create]
    foreach key {power_0 power_1 cap_sleepb cap_iref} {
        if {![dict exists $printed $key]} {
            error "ngspice printed no $key in $folder"
        }
        dict set result $key [lindex [dict get $printed $key] end]
    }
    return $result
}
