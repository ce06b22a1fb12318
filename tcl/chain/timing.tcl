# Chain delays from the transient and from OpenSTA

namespace eval mcml::chain {
    # Threshold attributes that a Liberty header must give once each
    variable threshold_names {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
}

# Return the whole text of a file, or fail naming what it is
proc mcml::chain::read_text {path what} {
    if {[catch {open $path r} channel]} {
        error "cannot read the $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Return the delay and slew thresholds of a Liberty file's header
proc mcml::chain::thresholds {text source} {
    variable threshold_names
    set found [dict create]
    foreach name $threshold_names {
        set hits [regexp -all -inline -line "^\\s*$name\\s*:\\s*(\[^;\]*);" $text]
        if {[llength $hits] != 2} {
            error "$source gives $name [expr {[llength $hits] / 2}] times, not once"
        }
        set value [string trim [lindex $hits 1]]
        if {![string is double -strict $value] || $value < 0 || $value > 100} {
            error "$source gives $name as '$value', which is not a share in per cent"
        }
        dict set found $name $value
    }
    return $found
}

# Return a level of a family as a voltage at a supply
proc mcml::chain::family_level {expression vdd} {
    return [expr [string map [list vdd $vdd] $expression]]
}

# Return the nets of one chain with the thresholds that stamp them
#
# The shared drive is stamped at the input threshold and each cell's
# output at the output threshold, as OpenSTA counts arrival on a net.
proc mcml::chain::chain_nets {name} {
    variable stages
    set family [dict get [chain $name] family]
    set nets {}
    for {set stage 0} {$stage <= $stages} {incr stage} {
        set kind [expr {$stage == 0 ? "input" : "output"}]
        lappend nets [list [net $name $stage] $kind]
        if {$family eq "mcml"} {
            lappend nets [list [net $name $stage 1] $kind]
        }
    }
    return $nets
}

# Read the settled level of every net in both input states
#
# The file is the table that wrdata writes after the deck's sweep of
# the drive's selector from 0 to 1, a row for each state.
proc mcml::chain::read_levels {path} {
    set lines [split [string trim [read_text $path "table of settled levels"]] \n]
    if {[llength $lines] != 3} {
        error "the table of settled levels $path has [expr {[llength $lines] - 1}] rows, not two"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set rows [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+} $line}]
    set levels [dict create]
    foreach row $rows state {0 1} {
        if {[llength $row] != [llength $names]} {
            error "a row of $path has [llength $row] fields, not [llength $names]"
        }
        foreach name $names value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                error "$path holds '$value' for $name, which is not a number"
            }
        }
        if {abs([lindex $row 0] - $state) > 1e-9} {
            error "row [expr {$state + 1}] of $path is at the selector [lindex $row 0], not $state"
        }
        foreach name [lrange $names 1 end] value [lrange $row 1 end] {
            if {[regexp {^v\((.*)\)$} $name -> net]} {
                dict lappend levels $net $value
            }
        }
    }
    return $levels
}

# Return the levels of a net over one half of the transient
#
# The net runs between its settled levels. It must reach the family's
# levels and lie within a share of its swing of the level that it
# starts from when its half starts, and of the one it ends at when its
# half ends.
proc mcml::chain::net_levels {wave levels net half start stop vdd family_levels} {
    variable settled_share
    if {![dict exists $levels $net]} {
        error "the table of settled levels has no net $net"
    }
    lassign [dict get $levels $net] from to
    if {$half eq "fall"} {
        lassign [list $to $from] from to
    }
    set swing [expr {abs($to - $from)}]
    lassign [lmap level $family_levels {family_level $level $vdd}] highest_low lowest_high
    if {min($from, $to) > $highest_low || max($from, $to) < $lowest_high} {
        error "net $net settles at [format %.4g $from] and [format %.4g $to] V, so it does not reach [format %.4g $highest_low] and [format %.4g $lowest_high] V"
    }
    foreach time [list $start $stop] level [list $from $to] {
        set off [expr {abs([mcml::char::value_at $wave v($net) $time] - $level)}]
        if {$off > $settled_share * $swing} {
            error "net $net is [format %.3g [expr {$off * 1e3}]] mV from its settled level of [format %.4g $level] V at [format %.4g $time] s, more than [format %.3g [expr {$settled_share * 100}]] % of its swing"
        }
    }
    return [list $from $to]
}

# Return when a net crosses its delay threshold in one half
proc mcml::chain::stamp {wave levels net kind half start stop vdd family_levels thresholds} {
    lassign [net_levels $wave $levels $net $half $start $stop $vdd $family_levels] from to
    set direction [expr {$to > $from ? "rise" : "fall"}]
    set share [expr {[dict get $thresholds ${kind}_threshold_pct_$direction] / 100.0}]
    set level [expr {min($from, $to) + $share * abs($to - $from)}]
    set time [mcml::char::crossing $wave v($net) $level $direction $start $stop]
    if {$time eq ""} {
        error "net $net never crosses [format %.4g $level] V between [format %.4g $start] and [format %.4g $stop] s"
    }
    return [list $direction $time]
}

# Measure every single-ended edge of a family's chains
#
# Each edge is the arrival of one stage's output after the chain's drive,
# as a dict of its chain, stage, pin and direction, the drive's
# direction, and the time in s from the drive's stamp to the output's.
proc mcml::chain::simulated {wave levels family vdd thresholds} {
    variable families
    variable stages
    variable rise_s
    variable fall_s
    variable stop_s
    set family_levels [dict get $families $family levels]
    set edges {}
    foreach name [names $family] {
        foreach half {rise fall} start [list $rise_s $fall_s] stop [list $fall_s $stop_s] {
            set stamps [dict create]
            foreach item [chain_nets $name] {
                lassign $item net kind
                dict set stamps $net [stamp $wave $levels $net $kind $half $start $stop $vdd $family_levels $thresholds]
            }
            lassign [dict get $stamps [net $name 0]] drive_direction drive_time
            for {set stage 1} {$stage <= $stages} {incr stage} {
                dict for {pin sense} [outputs $family] {
                    set twin [expr {$sense eq "negative"}]
                    lassign [dict get $stamps [net $name $stage $twin]] direction time
                    lappend edges [dict create chain $name stage $stage pin $pin direction $direction \
                        drive_direction $drive_direction delay [expr {$time - $drive_time}]]
                }
            }
        }
    }
    return $edges
}

# Return the OpenSTA name of a net of the chain bench
proc mcml::chain::sta_net {node} {
    if {$node eq "vdd"} {
        return hi
    }
    if {$node in {lo 0}} {
        return lo
    }
    if {[regexp {_(vrfp|vrfn)$} $node -> pin]} {
        return $pin
    }
    return $node
}

# Return the Verilog netlist of a family's chains
proc mcml::chain::verilog {root family} {
    set ports [expr {$family eq "mcml" ? {in in_n hi lo vrfp vrfn} : {kin hi lo}}]
    set wires {}
    set cells {}
    foreach name [names $family] {
        set cell [dict get [chain $name] cell]
        set order [cell_ports $root $family $cell]
        foreach item [instances $name] {
            lassign $item kind number from outputs
            set connections {}
            dict for {port node} [port_nodes $name $order $kind $number $from $outputs] {
                if {$port in {VDD VSS}} {
                    continue
                }
                set wire [sta_net $node]
                if {$wire ni $ports && $wire ni $wires} {
                    lappend wires $wire
                }
                lappend connections ".$port\($wire\)"
            }
            lappend cells "  $cell [instance $name $kind $number] ([join $connections {, }]);"
        }
    }
    set lines [list "module chains ([join $ports {, }]);" "  input [join $ports {, }];"]
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    return "[join [concat $lines $cells [list endmodule]] \n]\n"
}

# Return the pins whose arrival the timing script prints
proc mcml::chain::sta_pins {family} {
    variable stages
    set pins {}
    foreach name [names $family] {
        set input [dict get [chain $name] input]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set cell [instance $name s $stage]
            lappend pins $cell/$input
            foreach pin [dict keys [outputs $family]] {
                lappend pins $cell/$pin
            }
        }
    }
    return $pins
}

# Return the OpenSTA script that prints every arrival of the chains
#
# The drive is a straight ramp, so its slew is the share of the swing
# between the slew thresholds times the ramp.
proc mcml::chain::sta_script {liberty netlist family thresholds} {
    variable ramp_s
    set drive [expr {$family eq "mcml" ? "in in_n" : "kin"}]
    set lines [list "read_liberty $liberty" "read_verilog $netlist" "link_design chains"]
    lappend lines "set_case_analysis 1 \[get_ports hi\]" "set_case_analysis 0 \[get_ports lo\]"
    lappend lines "set_input_delay 0 \[get_ports {$drive}\]"
    foreach direction {rise fall} {
        set span [expr {([dict get $thresholds slew_upper_threshold_pct_$direction] \
            - [dict get $thresholds slew_lower_threshold_pct_$direction]) / 100.0}]
        lappend lines "set_input_transition -$direction [format %.6g [expr {$span * $ramp_s * 1e9}]] \[get_ports {$drive}\]"
    }

    # Search before any arrival is read, because OpenSTA 3.1.0 crashes
    # on an arrival property of a design that has not been timed
    lappend lines "sta::find_timing 1"
    foreach pin [sta_pins $family] {
        lappend lines "puts \"arrival $pin \[get_property \[get_pins $pin\] arrival_max_rise\] \[get_property \[get_pins $pin\] arrival_max_fall\]\""
    }
    lappend lines "puts timed"
    return "[join $lines \n]\n"
}

# Read the arrivals that the timing script printed, in s
#
# Every line must be an arrival of a known pin or the closing line, and
# every pin must be there once.
proc mcml::chain::read_arrivals {text pins} {
    set found [dict create]
    set closed 0
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$closed} {
            error "line $row of the OpenSTA report follows its closing line: '$line'"
        }
        if {$line eq "timed"} {
            set closed 1
            continue
        }
        if {![regexp {^arrival (\S+) (\S+) (\S+)$} $line -> pin rise fall]} {
            error "line $row of the OpenSTA report is not an arrival: '$line'"
        }
        if {$pin ni $pins || [dict exists $found $pin]} {
            error "line $row of the OpenSTA report names the pin $pin, which is unknown or given twice"
        }
        foreach value [list $rise $fall] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                error "line $row of the OpenSTA report gives the arrival '$value' at $pin"
            }
        }
        dict set found $pin [dict create rise [expr {$rise * 1e-9}] fall [expr {$fall * 1e-9}]]
    }
    if {!$closed} {
        error "the OpenSTA report has no closing line, so OpenSTA stopped early"
    }
    foreach pin $pins {
        if {![dict exists $found $pin]} {
            error "the OpenSTA report gives no arrival at $pin"
        }
    }
    return $found
}

# Run OpenSTA on a family's chains in a folder and return the arrivals
proc mcml::chain::run_sta {root folder family liberty thresholds} {
    set netlist [file join $folder chain_$family.v]
    set script [file join $folder chain_$family.tcl]
    set log [file join $folder chain_$family.sta]
    foreach path [list $netlist $script] text [list [verilog $root $family] \
        [sta_script $liberty $netlist $family $thresholds]] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]} {
        error "OpenSTA failed on the $family chains ($message); see $log"
    }
    return [read_arrivals [read_text $log "OpenSTA report"] [sta_pins $family]]
}

# Return each edge with OpenSTA's arrival and its error in per cent
proc mcml::chain::compare {edges arrivals} {
    set found {}
    foreach edge $edges {
        set name [dict get $edge chain]
        set drive [instance $name s 1]/[dict get [chain $name] input]
        set pin [instance $name s [dict get $edge stage]]/[dict get $edge pin]
        foreach key [list $drive $pin] {
            if {![dict exists $arrivals $key]} {
                error "OpenSTA gives no arrival at $key"
            }
        }
        set sta [expr {[dict get $arrivals $pin [dict get $edge direction]] \
            - [dict get $arrivals $drive [dict get $edge drive_direction]]}]
        set simulated [dict get $edge delay]
        if {!($simulated > 1e-13)} {
            error "[describe $edge] arrives [format %.4g [expr {$simulated * 1e12}]] ps after the drive in simulation, so no error can be taken against it"
        }
        lappend found [dict replace $edge sta $sta error_pct [expr {100.0 * ($sta - $simulated) / $simulated}]]
    }
    return $found
}

# Time a family's chains of one run from a Liberty file
#
# The transient is stamped at the file's thresholds, OpenSTA runs in the
# folder, and each edge comes back with its error.
proc mcml::chain::time_chains {root folder family liberty wave levels vdd} {
    set thresholds [thresholds [read_text $liberty Liberty] $liberty]
    set edges [simulated $wave $levels $family $vdd $thresholds]
    return [compare $edges [run_sta $root $folder $family $liberty $thresholds]]
}

# Return the words that name one edge
proc mcml::chain::describe {edge} {
    return "chain [dict get $edge chain] stage [dict get $edge stage] [dict get $edge pin] [dict get $edge direction] after the drive's [dict get $edge drive_direction]"
}

# Return the edges with the most optimistic and the most pessimistic error
proc mcml::chain::extremes {edges} {
    if {[llength $edges] == 0} {
        error "no edge was compared"
    }
    set least [lindex $edges 0]
    set most [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        if {[dict get $edge error_pct] < [dict get $least error_pct]} {
            set least $edge
        }
        if {[dict get $edge error_pct] > [dict get $most error_pct]} {
            set most $edge
        }
    }
    return [dict create min $least max $most]
}

# Return the text lines of a family's comparison, edge by edge
proc mcml::chain::report_lines {family edges} {
    set lines {}
    foreach edge $edges {
        lappend lines [format "chain: %-4s %s, simulated %.1f ps, OpenSTA %.1f ps, %+.1f %%" $family [describe $edge] \
            [expr {[dict get $edge delay] * 1e12}] [expr {[dict get $edge sta] * 1e12}] [dict get $edge error_pct]]
    }
    return $lines
}

# Return the least and greatest error of each chain, in chain order
proc mcml::chain::by_chain {edges} {
    set found [dict create]
    foreach edge $edges {
        dict lappend found [dict get $edge chain] $edge
    }
    return [dict map {name group} $found {
        set ends [extremes $group]
        list [dict get $ends min error_pct] [dict get $ends max error_pct]
    }]
}

# Return the specification's chain rows that two errors miss
#
# The least error must meet the row sta_chain_error_min and the greatest
# the row sta_chain_error_max of the limits file. An empty result means
# that both hold.
proc mcml::chain::misses {limits path least greatest} {
    set missed {}
    foreach row {sta_chain_error_min sta_chain_error_max} \
        figure {chain.sta_error_min_pct chain.sta_error_max_pct} value [list $least $greatest] {
        set entry [mcml::char::spec_row $limits $path $row $figure {tt ss}]
        if {![string is double -strict $value] || $value != $value} {
            error "the error '$value' for the row $row is not a number"
        }
        if {[dict exists $entry min] && $value < [dict get $entry min]} {
            lappend missed "$row: [format %.2f $value] % is below [dict get $entry min] %"
        }
        if {[dict exists $entry max] && $value > [dict get $entry max]} {
            lappend missed "$row: [format %.2f $value] % is above [dict get $entry max] %"
        }
    }
    return $missed
}
