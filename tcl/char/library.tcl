# Liberty writer

namespace eval mcml::char {
    # Index of every table: input slew in ns and load in pF
    variable slews_ns {0.01 0.03 0.08 0.2 0.5}
    variable loads_pf {0.002 0.005 0.01 0.02 0.04}

    # Grid point at which pin capacitance is taken
    variable cap_point {1 0}

    # Delay and slew thresholds in per cent of each pin's stated swing,
    # from its low level
    variable thresholds [dict create \
        input_threshold_pct_rise 50 \
        input_threshold_pct_fall 50 \
        output_threshold_pct_rise 65 \
        output_threshold_pct_fall 65 \
        slew_lower_threshold_pct_rise 50 \
        slew_lower_threshold_pct_fall 50 \
        slew_upper_threshold_pct_rise 90 \
        slew_upper_threshold_pct_fall 90]
}

# Format a number for Liberty
proc mcml::char::num {value} {
    if {![string is double -strict $value] || $value != $value} {
        error "'$value' is not a number and cannot go into Liberty"
    }
    return [format %.6g $value]
}

# Return the Liberty when string of a set of levels
proc mcml::char::when {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms " & "]
}

# Return a table group in Liberty syntax
proc mcml::char::table_group {indent kind template rows} {
    variable slews_ns
    variable loads_pf
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    lappend lines "$pad  index_1 (\"[join [lmap x $slews_ns {num $x}] {, }]\");"
    lappend lines "$pad  index_2 (\"[join [lmap x $loads_pf {num $x}] {, }]\");"
    set quoted [lmap row $rows {format {"%s"} [join [lmap x $row {num $x}] {, }]}]
    lappend lines "$pad  values ([join $quoted ", \\\n$pad    "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# Build the tables of one output from the runs of its arcs
#
# An arc that several side states make keeps, at each grid point, the
# delay and slew of the slowest side state. Side states that turn the
# output over in opposite senses make the arc non-unate. Each pair input
# also gets an arc from its twin, taken from the same edges, since the
# twin moves the other way on the same ramp. Its sense is the opposite
# and its delays run from the twin's delay threshold.
proc mcml::char::output_tables {results spec output} {
    variable slews_ns
    variable loads_pf
    set tables [dict create]
    foreach result $results {
        set arc [dict get $result arc]
        if {![dict exists [dict get $arc outputs] $output]} {
            continue
        }
        set related [dict get $arc related]
        set sense [dict get $arc outputs $output]
        if {[dict exists $tables $related sense] && [dict get $tables $related sense] ne $sense} {
            dict set tables $related sense non_unate
        } else {
            dict set tables $related sense $sense
        }
        foreach input {rise fall} {
            set direction [expr {($input eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
            for {set i 0} {$i < [llength $slews_ns]} {incr i} {
                for {set j 0} {$j < [llength $loads_pf]} {incr j} {
                    set edge [dict get $result points "$i $j" edges $output $input]
                    set key [list $related $direction $i $j]
                    if {![info exists best($key)] || [dict get $edge delay] > [dict get $best($key) delay]} {
                        set best($key) $edge
                    }
                    if {$related ni [dict get $spec pairs]} {
                        continue
                    }
                    set twin [list ${related}_N $direction $i $j]
                    set timed [dict replace $edge delay [dict get $edge twin_delay]]
                    if {![info exists best($twin)] || [dict get $timed delay] > [dict get $best($twin) delay]} {
                        set best($twin) $timed
                    }
                }
            }
        }
    }

    # Place each twin's arc after its pin's
    set ordered [dict create]
    dict for {related info} $tables {
        dict set ordered $related $info
        if {$related in [dict get $spec pairs]} {
            set sense [dict get $info sense]
            dict set ordered ${related}_N sense [dict get {positive_unate negative_unate negative_unate positive_unate non_unate non_unate} $sense]
        }
    }
    set tables $ordered
    dict for {related info} $tables {
        foreach direction {rise fall} {
            set delays {}
            set slews {}
            for {set i 0} {$i < [llength $slews_ns]} {incr i} {
                set delay_row {}
                set slew_row {}
                for {set j 0} {$j < [llength $loads_pf]} {incr j} {
                    set edge $best([list $related $direction $i $j])
                    lappend delay_row [expr {[dict get $edge delay] * 1e9}]
                    lappend slew_row [expr {[dict get $edge slew] * 1e9}]
                }
                lappend delays $delay_row
                lappend slews $slew_row
            }
            dict set tables $related $direction delay $delays
            dict set tables $related $direction slew $slews
        }
    }
    return $tables
}

# Build the internal energy tables of one output for one related pin
#
# MCML draws its tail current whether or not it switches, so the supply
# gives almost no energy beyond it at an edge. A timing tool adds half
# C V^2 of the load at every output edge, which the internal energy
# takes back so that the sum stays true to the supply.
proc mcml::char::energy_tables {result output vdd} {
    variable slews_ns
    variable loads_pf
    set arc [dict get $result arc]
    set sense [dict get $arc outputs $output]
    set switching [expr {[llength [dict get $arc outputs]] / 2}]
    set tables [dict create]
    foreach input {rise fall} {
        set direction [expr {($input eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
        set rows {}
        for {set i 0} {$i < [llength $slews_ns]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $loads_pf]} {incr j} {
                set joules [dict get $result points "$i $j" energy $input]
                set load [expr {[lindex $loads_pf $j] * 1e-12}]
                lappend row [expr {($joules / $switching - $load * $vdd * $vdd / 2.0) * 1e12}]
            }
            lappend rows $row
        }
        dict set tables $direction $rows
    }
    return $tables
}

# Return the capacitance of an input pin in pF, from its arcs
#
# The charge that the pin's source gives at a rise and at a fall of
# the related pin is divided by the pin's swing.
proc mcml::char::input_caps {results spec pin vdd} {
    variable swing_v
    variable cap_point
    set base [regsub {_N$} $pin ""]
    set swing [expr {$base in [dict get $spec pairs] ? $swing_v : $vdd}]
    set rises {}
    set falls {}
    foreach result $results {
        if {[dict get $result arc related] ne $base} {
            continue
        }
        set charge [dict get $result points $cap_point charge $pin]
        set up [expr {$pin eq $base ? "rise" : "fall"}]
        set down [expr {$pin eq $base ? "fall" : "rise"}]
        lappend rises [expr {abs([dict get $charge $up]) / $swing * 1e12}]
        lappend falls [expr {abs([dict get $charge $down]) / $swing * 1e12}]
    }
    if {[llength $rises] == 0} {
        error "no arc moves $pin, so its capacitance is not measured"
    }
    set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
    set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
    return [dict create capacitance [expr {($rise + $fall) / 2.0}] rise $rise fall $fall]
}

# Write the Liberty text of one corner
proc mcml::char::liberty {corner cells generator} {
    variable slews_ns
    variable loads_pf
    variable thresholds
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set temp [dict get $c temp]
    set name mcml_$corner
    set lines [list "/* lib/$name.lib, generated by $generator */"]
    lappend lines "library ($name) \{"
    foreach {key value} {
        delay_model table_lookup
        time_unit {"1ns"}
        voltage_unit {"1V"}
        current_unit {"1uA"}
        pulling_resistance_unit {"1kohm"}
        leakage_power_unit {"1pW"}
    } {
        lappend lines "  $key : $value;"
    }
    dict for {key value} $thresholds {
        lappend lines "  $key : [num $value];"
    }
    foreach {key value} {
        slew_derate_from_library 1
        nom_process 1
    } {
        lappend lines "  $key : $value;"
    }
    lappend lines "  capacitive_load_unit (1,pf);"
    lappend lines "  nom_temperature : [num $temp];" "  nom_voltage : [num $vdd];"
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" "    temperature : [num $temp];" "    voltage : [num $vdd];" "  \}"
    lappend lines "  default_operating_conditions : $name;"
    foreach {group template} {lu_table_template delay_5x5 power_lut_template energy_5x5} {
        lappend lines "  $group ($template) \{" "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;"
        lappend lines "    index_1 (\"[join [lmap x $slews_ns {num $x}] {, }]\");"
        lappend lines "    index_2 (\"[join [lmap x $loads_pf {num $x}] {, }]\");" "  \}"
    }
    foreach cell $cells {
        if {[dict get $cell kind] eq "bias"} {
            lappend lines [bias_group $cell]
        } else {
            lappend lines [cell_group $cell $vdd]
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Return the Liberty group of one cell
proc mcml::char::cell_group {cell vdd} {
    variable loads_pf
    set spec [dict get $cell spec]
    set results [dict get $cell arcs]
    set static [dict get $cell static]
    set lines [list "  cell ([dict get $cell name]) \{" "    area : [num [dict get $cell area]];"]
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"

    # Give the static power of every state
    set powers {}
    foreach {levels watts} [dict get $static states] {
        lappend powers [expr {$watts * 1e12}]
    }
    lappend lines "    cell_leakage_power : [num [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]];"
    foreach {levels watts} [dict get $static states] {
        lappend lines "    leakage_power () \{" "      when : \"[when $levels]\";" "      value : [num [expr {$watts * 1e12}]];" "    \}"
    }

    # Describe the inputs
    foreach pin [input_pins $spec] {
        set caps [input_caps $results $spec $pin $vdd]
        lappend lines "    pin ($pin) \{" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      capacitance : [num [dict get $caps capacitance]];"
        lappend lines "      rise_capacitance : [num [dict get $caps rise]];" "      fall_capacitance : [num [dict get $caps fall]];" "    \}"
    }
    foreach pin [dict get $spec bias] {
        set farads [dict get $static bias_caps $pin]
        lappend lines "    pin ($pin) \{" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      capacitance : [num [expr {$farads * 1e12}]];" "    \}"
    }

    # Describe the outputs with their arcs and energies
    dict for {output function} [dict get $spec outputs] {
        lappend lines "    pin ($output) \{" "      direction : output;" "      function : \"$function\";"
        lappend lines "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      max_capacitance : [num [lindex $loads_pf end]];"
        dict for {related tables} [output_tables $results $spec $output] {
            lappend lines "      timing () \{" "        related_pin : \"$related\";"
            lappend lines "        timing_sense : [dict get $tables sense];" "        timing_type : combinational;"
            lappend lines [table_group 8 cell_rise delay_5x5 [dict get $tables rise delay]]
            lappend lines [table_group 8 rise_transition delay_5x5 [dict get $tables rise slew]]
            lappend lines [table_group 8 cell_fall delay_5x5 [dict get $tables fall delay]]
            lappend lines [table_group 8 fall_transition delay_5x5 [dict get $tables fall slew]]
            lappend lines "      \}"
        }
        foreach result $results {
            set arc [dict get $result arc]
            if {![dict exists [dict get $arc outputs] $output] || [dict get $arc related] ni [dict get $spec pairs]} {
                continue
            }
            set energy [energy_tables $result $output $vdd]
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $arc related]\";"
            if {[dict size [dict get $arc side]] > 0} {
                lappend lines "        when : \"[when [dict get $arc side]]\";"
            }
            lappend lines [table_group 8 rise_power energy_5x5 [dict get $energy rise]]
            lappend lines [table_group 8 fall_power energy_5x5 [dict get $energy fall]]
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Return the cell group of the bias cell
#
# The bias cell has no logic. VRFP and VRFN are outputs with no function
# and no arc, and the cell is marked so that synthesis never picks it.
proc mcml::char::bias_group {cell} {
    set static [dict get $cell static]
    set lines [list "  cell ([dict get $cell name]) \{" "    area : [num [dict get $cell area]];"]
    lappend lines "    dont_use : true;" "    dont_touch : true;"
    lappend lines "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}"
    lappend lines "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"

    # Give the static power asleep and awake
    set asleep [expr {[dict get $static power_0] * 1e12}]
    set awake [expr {[dict get $static power_1] * 1e12}]
    lappend lines "    cell_leakage_power : [num [expr {($asleep + $awake) / 2}]];"
    foreach {when value} [list !SLEEPB $asleep SLEEPB $awake] {
        lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : [num $value];" "    \}"
    }

    # Describe the inputs and the bias outputs
    foreach {pin key} {IREF cap_iref SLEEPB cap_sleepb} {
        lappend lines "    pin ($pin) \{" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;"
        lappend lines "      capacitance : [num [expr {[dict get $static $key] * 1e12}]];" "    \}"
    }
    foreach pin {VRFP VRFN} {
        lappend lines "    pin ($pin) \{" "      direction : output;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;" "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}
