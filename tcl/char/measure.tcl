# Waveform reading and edge measurements

# Read a table that ngspice's wrdata wrote with one time column
#
# The first line must name the columns. The result is a dict of column
# name to a list of numbers, with the time under "time". A missing,
# empty, short or garbled file raises an error.
proc mcml::char::read_wave {path} {
    set text [read_text $path "waveform file"]
    set lines [split [string trim $text] \n]

    # Pass over a heading of comment lines
    while {[string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two samples"
    }

    # Read the column names
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "waveform file $path does not start with a line of column names"
    }
    set count [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    # Read the samples
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "line $row of $path has [llength $fields] fields, not $count"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || $value != $value} {
                error "line $row of $path holds '$value', which is not a number"
            }
            lappend columns($name) $value
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "line $row of $path goes back in time"
        }
        set previous $time
    }
    set wave [dict create]
    foreach name $names {
        dict set wave $name $columns($name)
    }
    return $wave
}

# Return one column of a wave
proc mcml::char::column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {
        error "the waveform has no column '$name'; it has [join [dict keys $wave] {, }]"
    }
    return [dict get $wave $name]
}

# Return the value of a column at a time, by linear interpolation
proc mcml::char::value_at {wave name time} {
    set times [column $wave time]
    set values [column $wave $name]
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$time < $first - $slack || $time > $last + $slack} {
        error "time $time lies outside the waveform"
    }
    set time [expr {min(max($time, $first), $last)}]
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times $i-1]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Return the first time after start at which a column crosses a level
#
# The direction is rise or fall. An empty string means no crossing.
proc mcml::char::crossing {wave name level direction start {stop Inf}} {
    if {$direction ni {rise fall}} {
        error "a crossing is a rise or a fall, not '$direction'"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set times [column $wave time]
    set values [column $wave $name]
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $start} {
            continue
        }
        set t0 [lindex $times $i-1]
        if {$t0 > $stop} {
            break
        }
        set over0 [expr {$sign * ([lindex $values $i-1] - $level)}]
        set over1 [expr {$sign * ([lindex $values $i] - $level)}]
        if {$over0 < 0 && $over1 >= 0} {
            set time [expr {$t0 + ($t1 - $t0) * $over0 / ($over0 - $over1)}]
            if {$time >= $start && $time <= $stop} {
                return $time
            }
        }
    }
    return ""
}

# Return the integral of a column between two times
#
# The standing value is removed first, so the result is the charge that
# a source gave beyond its steady current. It is taken at the stop time
# unless it is given, as the operating point after an edge gives it.
proc mcml::char::excess_integral {wave name start stop {standing {}}} {
    if {$stop <= $start} {
        error "an integral needs a stop after its start"
    }
    set times [column $wave time]
    set values [column $wave $name]
    if {$standing eq ""} {
        set standing [value_at $wave $name $stop]
    } elseif {![string is double -strict $standing] || $standing != $standing} {
        error "the standing value '$standing' of $name is not a number"
    }
    set total 0.0
    set n [llength $times]
    set previous_t $start
    set previous_v [expr {[value_at $wave $name $start] - $standing}]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set v [expr {[lindex $values $i] - $standing}]
        set total [expr {$total + ($v + $previous_v) / 2.0 * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [expr {[value_at $wave $name $stop] - $standing}]
    set total [expr {$total + ($last + $previous_v) / 2.0 * ($stop - $previous_t)}]
    return $total
}

# Return the share of a pin's swing between its slew thresholds
#
# A pair's twin falls while its true pin rises on the same straight
# ramp, so the rising and falling spans must agree.
proc mcml::char::slew_span {} {
    variable thresholds
    set spans {}
    foreach direction {rise fall} {
        set lower [dict get $thresholds slew_lower_threshold_pct_$direction]
        set upper [dict get $thresholds slew_upper_threshold_pct_$direction]
        if {!($lower >= 0 && $lower < $upper && $upper <= 100)} {
            error "the $direction slew thresholds $lower and $upper % are not in order within the swing"
        }
        lappend spans [expr {($upper - $lower) / 100.0}]
    }
    lassign $spans rise fall
    if {abs($rise - $fall) > 1e-9} {
        error "the rise and fall slew thresholds span [expr {$rise * 100}] and [expr {$fall * 100}] % of the swing, so a pair's twin ramps cannot mirror each other"
    }
    return $rise
}

# Return the time of a straight ramp over the whole swing for a slew
proc mcml::char::ramp_time {slew} {
    return [expr {$slew / [slew_span]}]
}

# Return when an input on a straight ramp crosses its delay threshold
proc mcml::char::input_reference {start ramp direction} {
    variable thresholds
    set share [expr {[dict get $thresholds input_threshold_pct_$direction] / 100.0}]
    if {$direction eq "fall"} {
        set share [expr {1.0 - $share}]
    }
    return [expr {$start + $share * $ramp}]
}

# Return the lower, middle and upper shares of an output's travel
#
# The thresholds count from the low level, so a falling output passes
# its upper slew threshold first.
proc mcml::char::output_shares {direction} {
    variable thresholds
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$direction] / 100.0}]
    set middle [expr {[dict get $thresholds output_threshold_pct_$direction] / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$direction] / 100.0}]
    if {$direction eq "rise"} {
        return [list $lower $middle $upper]
    }
    return [list [expr {1.0 - $upper}] [expr {1.0 - $middle}] [expr {1.0 - $lower}]]
}

# Measure one output edge
#
# The input crosses its middle threshold at reference. The output's own
# swing runs from its value at start, before the input moves, to its
# value at stop, when it has settled, or between the two given levels.
# Delay is taken at the middle of that swing and the slew between the
# lower and upper thresholds.
proc mcml::char::edge {wave output reference start stop {lower 0.2} {middle 0.5} {upper 0.8} {ends {}}} {
    if {[llength $ends] == 0} {
        set v0 [value_at $wave $output $start]
        set v1 [value_at $wave $output $stop]
    } elseif {[llength $ends] == 2} {
        lassign $ends v0 v1
        foreach value $ends {
            if {![string is double -strict $value] || $value != $value} {
                error "$output has the level '$value', which is not a number"
            }
        }
    } else {
        error "$output needs two levels, not '$ends'"
    }
    set swing [expr {$v1 - $v0}]
    if {abs($swing) < 1e-3} {
        error "$output does not move between [format %.4g $start] and [format %.4g $stop] s"
    }
    set direction [expr {$swing > 0 ? "rise" : "fall"}]
    set times {}
    foreach share [list $lower $middle $upper] {
        set level [expr {$v0 + $share * $swing}]
        set time [crossing $wave $output $level $direction $start $stop]
        if {$time eq ""} {
            error "$output never crosses [format %.4g $level] V between [format %.4g $start] and [format %.4g $stop] s"
        }
        lappend times $time
    }
    lassign $times t_lower t_middle t_upper
    return [dict create direction $direction delay [expr {$t_middle - $reference}] \
        slew [expr {$t_upper - $t_lower}] from $v0 to $v1]
}

# Refuse an output that has not settled by the end of its window
#
# The output must lie within a share of its swing of its settled level,
# or else the next edge would start from another level. The error code
# is MCML UNSETTLED, so that a caller can try a longer window.
proc mcml::char::check_settled {wave output time level swing share} {
    set value [value_at $wave $output $time]
    set off [expr {abs($value - $level)}]
    if {$off > $share * abs($swing)} {
        return -code error -errorcode {MCML UNSETTLED} \
            "$output is [format %.3g [expr {$off * 1e3}]] mV from its settled level of [format %.4g $level] V at [format %.4g $time] s, more than [format %.3g [expr {$share * 100}]] % of its swing"
    }
    return $off
}

# Return when an output enters a band about its level for good
#
# The band is a share of the swing on either side of the level. The
# result is the time after start from which every sample up to stop
# lies inside it, interpolated into the step where the output entered.
# An output that is outside the band at stop fails.
proc mcml::char::settle_time {wave output level swing share start stop} {
    set band [expr {$share * abs($swing)}]
    set times [column $wave time]
    set values [column $wave $output]
    set entry $start
    set previous {}
    foreach time $times value $values {
        if {$time > $stop} {
            break
        }
        set distance [expr {abs($value - $level)}]
        if {$previous ne "" && $time > $start} {
            lassign $previous time0 distance0
            if {$distance0 > $band && $distance <= $band} {
                set entry [expr {max($start, $time0 + ($time - $time0) * ($distance0 - $band) / ($distance0 - $distance))}]
            } elseif {$distance > $band} {
                set entry {}
            }
        }
        set previous [list $time $distance]
    }
    set last [value_at $wave $output $stop]
    if {abs($last - $level) > $band || $entry eq ""} {
        return -code error -errorcode {MCML UNSETTLED} \
            "$output is outside [format %.3g [expr {$share * 100}]] % of its swing about [format %.4g $level] V at [format %.4g $stop] s"
    }
    return $entry
}
