# Characterisation runs

# Run one arc over its grid and measure every point
#
# The result maps each point "I J" to the edges of the outputs that the
# arc turns over, the energy that the supply gave beyond its standing
# current at each edge, and the charge that each input source gave.
#
# The fastest slew is run first at every load with the full window of
# that load. The time that its outputs then take to settle after each
# ramp sets the waits of the other slews at that load, because that
# time hardly depends on the slew.
proc mcml::char::run_arc {folder corner netlist cell spec arc slews loads} {
    # Probe every load with the fastest slew
    set probe {}
    for {set j 0} {$j < [llength $loads]} {incr j} {
        set load [lindex $loads $j]
        lappend probe [dict create name "0 $j" slew [lindex $slews 0] load $load \
            rise_wait [window $load] fall_wait [window $load]]
    }
    set points [run_points [file join $folder probe] $corner $netlist $cell $spec $arc $probe]

    # Wait as long at the other slews as the probe took to settle
    set rest {}
    for {set j 0} {$j < [llength $loads]} {incr j} {
        set settle [dict get $points "0 $j" settle]
        for {set i 1} {$i < [llength $slews]} {incr i} {
            lappend rest [dict create name "$i $j" slew [lindex $slews $i] load [lindex $loads $j] \
                rise_wait [probe_wait [dict get $settle rise]] fall_wait [probe_wait [dict get $settle fall]]]
        }
    }
    if {[llength $rest] > 0} {
        set points [dict merge $points [run_points [file join $folder rest] $corner $netlist $cell $spec $arc $rest]]
    }
    return [dict map {name point} $points {dict remove $point settle}]
}

# Return the wait of an edge from the time its probe took to settle
proc mcml::char::probe_wait {settle} {
    variable wait_factor
    variable wait_floor_s
    if {![string is double -strict $settle] || $settle != $settle || $settle < 0} {
        error "the probe gives the settling time '$settle', which is not a time"
    }
    return [expr {$wait_factor * $settle + $wait_floor_s}]
}

# Run some points of an arc in one session and measure them
#
# A point whose outputs have not settled by the end of an edge's window
# runs again in a session of its own with twice its waits, up to a
# number of retries. Each measured point also gives, for each edge, the
# longest time that an output of the arc took to settle after the ramp.
proc mcml::char::run_points {folder corner netlist cell spec arc points} {
    variable retries
    variable settled_share
    set vdd [dict get [corner $corner] vdd]
    set found [dict create]
    for {set round 0} {[llength $points] > 0} {incr round} {
        set here [expr {$round == 0 ? $folder : "$folder.retry$round"}]
        set deck [arc_deck $corner $netlist $cell $spec $arc $points]
        set printed [values [run $here [dict get $deck text]]]
        set levels [settled_levels $printed $spec]
        set again {}
        foreach point $points {
            set name [dict get $point name]
            set file point_[join $name _]
            if {![dict exists $printed $file]} {
                error "ngspice did not finish point $name of $here"
            }
            set ramp [ramp_time [dict get $point slew]]
            set waves [dict create]
            foreach input {rise fall} {
                dict set waves $input [read_wave [file join $here ${file}_$input.txt]]
            }
            set windows [dict get $deck edges $name]
            if {[catch {measure_point $waves $spec $arc $vdd $ramp $windows $levels} measured options]} {
                if {[dict get $options -errorcode] ne {MCML UNSETTLED}} {
                    return -options $options $measured
                }
                if {$round >= $retries} {
                    error "point $name of $here has not settled after $retries retries: $measured"
                }
                lappend again [dict replace $point rise_wait [expr {2 * [dict get $point rise_wait]}] \
                    fall_wait [expr {2 * [dict get $point fall_wait]}]]
                continue
            }

            # Time the settling of each edge after its ramp
            set settle [dict create]
            foreach input {rise fall} {
                lassign [dict get $windows $input] start end
                set longest 0
                dict for {output sense} [dict get $arc outputs] {
                    lassign [dict get $levels $output] low high
                    lassign [expr {$input eq "rise" ? [list $low $high] : [list $high $low]}] from to
                    set entered [settle_time [dict get $waves $input] v($output) $to [expr {$to - $from}] \
                        $settled_share $start $end]
                    set longest [expr {max($longest, $entered - $start - $ramp)}]
                }
                dict set settle $input $longest
            }
            dict set found $name [dict replace $measured settle $settle]
        }
        set points $again
    }
    return $found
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
# The waves and the windows map each input edge, rise and fall, to its
# transient and to the start and end of its window. Each transient
# starts from the operating point that the other edge ends at, so its
# first sample gives the other edge's standing currents.
proc mcml::char::measure_point {waves spec arc vdd ramp windows levels} {
    set found [dict create]
    foreach input {rise fall} other {fall rise} {
        lassign [dict get $windows $input] start end
        set after [dict get $waves $other]
        set edge [measure_edge [dict get $waves $input] $spec $arc $vdd $ramp $input $start $end $levels $after]
        dict for {output measured} [dict get $edge edges] {
            dict set found edges $output $input $measured
        }
        dict set found energy $input [dict get $edge energy]
        dict for {pin charge} [dict get $edge charge] {
            dict set found charge $pin $input $charge
        }
    }
    return $found
}

# Measure one input edge in its window
#
# Each output's edge runs between its settled levels, from the level
# before the related input moves to the level after it, and the output
# must be back at its settled level when the window ends. The result
# holds the edges, the energy that the supply gave beyond its standing
# current, and the charge that each input source gave. The standing
# currents are the first samples of the wave after, which starts from
# the operating point that this edge ends at, because a current read at
# the end of a short window can still be decaying.
proc mcml::char::measure_edge {wave spec arc vdd ramp input start end levels after} {
    variable settled_share
    set reference [input_reference $start $ramp $input]
    set found [dict create]
    foreach {output sense} [dict get $arc outputs] {
        set ends [dict get $levels $output]
        if {$input eq "fall"} {
            set ends [lreverse $ends]
        }
        set expected [expr {($input eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
        set edge [edge $wave "v($output)" $reference $start $end {*}[output_shares $expected] $ends]
        lassign $ends from to
        check_settled $wave "v($output)" $end $to [expr {$to - $from}] $settled_share
        if {[dict get $edge direction] ne $expected} {
            error "$output makes a [dict get $edge direction] where its function gives a $expected"
        }

        # Time the edge from the related pin's twin as well
        set twin [expr {$input eq "rise" ? "fall" : "rise"}]
        dict set edge twin_delay [expr {[dict get $edge delay] + $reference - [input_reference $start $ramp $twin]}]
        dict set found edges $output $edge
    }

    # Take the supply's energy and each input's charge
    set first [lindex [column $after time] 0]
    set charge [excess_integral $wave "i(vsupply)" $start $end [value_at $after "i(vsupply)" $first]]
    dict set found energy [expr {-$vdd * $charge}]
    foreach pin [input_pins $spec] {
        set name "i([source_name $pin])"
        dict set found charge $pin [expr {-[excess_integral $wave $name $start $end [value_at $after $name $first]]}]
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
