# Verilog model writer

namespace eval mcml::char {
    # Verilog gate of each operator of a function tree
    variable gate_names [dict create and and or or xor xor not not]
}

# Split a Liberty function string into tokens
proc mcml::char::function_tokens {text} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.\[\]]*|[01]|\S} $text] {
        if {$token ni {! ' & * | + ^ ( )} && ![regexp {^([A-Za-z_]|[01]$)} $token]} {
            error "function '$text' holds '$token', which is no Liberty operator or name"
        }
        lappend tokens $token
    }
    return $tokens
}

# Parse a Liberty function string into a tree
#
# The tree is {pin NAME}, {const 0|1}, {not T} or {and|or|xor T T}.
# Precedence runs from ! and postfix ' through ^ and then AND (&, *
# or a space) to OR (| or +), as OpenSTA and signoff read it.
proc mcml::char::parse_function {text} {
    set tokens [function_tokens $text]
    if {[llength $tokens] == 0} {
        error "function '$text' is empty"
    }
    set position 0
    set tree [function_or $text $tokens position]
    if {$position < [llength $tokens]} {
        error "function '$text' cannot be read at '[lindex $tokens $position]'"
    }
    return $tree
}

# Read an OR of AND terms
proc mcml::char::function_or {text tokens positionName} {
    upvar 1 $positionName position
    set tree [function_and $text $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [function_and $text $tokens position]]
    }
    return $tree
}

# Read an AND of XOR terms, with &, * or a bare space between them
proc mcml::char::function_and {text tokens positionName} {
    upvar 1 $positionName position
    set tree [function_xor $text $tokens position]
    while {$position < [llength $tokens] && [lindex $tokens $position] ni {| + )}} {
        if {[lindex $tokens $position] in {& *}} {
            incr position
        }
        set tree [list and $tree [function_xor $text $tokens position]]
    }
    return $tree
}

# Read an XOR of atoms
proc mcml::char::function_xor {text tokens positionName} {
    upvar 1 $positionName position
    set tree [function_atom $text $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [function_atom $text $tokens position]]
    }
    return $tree
}

# Read a name, constant, negation or bracketed term, then any postfix '
proc mcml::char::function_atom {text tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set tree [list not [function_atom $text $tokens position]]
    } elseif {$token eq "("} {
        set tree [function_or $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$text' has an unclosed bracket"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        error "function '$text' ends where a term is due"
    } else {
        error "function '$text' has '$token' where a term is due"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

# Return the pins that a function tree reads, sorted
proc mcml::char::function_pins {tree} {
    switch -- [lindex $tree 0] {
        pin { return [list [lindex $tree 1]] }
        const { return {} }
        default {
            set pins {}
            foreach part [lrange $tree 1 end] {
                lappend pins {*}[function_pins $part]
            }
            return [lsort -unique $pins]
        }
    }
}

# Evaluate a function tree with pin values of 0 and 1
proc mcml::char::evaluate_function {tree values} {
    set operator [lindex $tree 0]
    switch -- $operator {
        pin {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                error "no value is given for pin $name"
            }
            return [expr {[dict get $values $name] ? 1 : 0}]
        }
        const { return [lindex $tree 1] }
        not { return [expr {1 - [evaluate_function [lindex $tree 1] $values]}] }
    }
    set parts [lmap part [lrange $tree 1 end] {evaluate_function $part $values}]
    switch -- $operator {
        and { return [expr {[tcl::mathfunc::min {*}$parts]}] }
        or { return [expr {[tcl::mathfunc::max {*}$parts]}] }
        xor { return [expr {[tcl::mathop::+ {*}$parts] % 2}] }
    }
    error "function tree has no operator '$operator'"
}

# Return the operands of a node, with nested nodes of the same operator merged
proc mcml::char::operands {tree} {
    set operator [lindex $tree 0]
    set found {}
    foreach part [lrange $tree 1 end] {
        if {$operator ne "not" && [lindex $part 0] eq $operator} {
            lappend found {*}[operands $part]
        } else {
            lappend found $part
        }
    }
    return $found
}

# Return the Verilog gates that drive an output from a function tree
#
# The result is a dict of wires (internal nets, named OUTPUT_1 and so on)
# and gates (one primitive a line). The output is always driven by the
# last gate, so it has exactly one driver for its specify paths.
proc mcml::char::function_gates {output tree} {
    set state [dict create output $output count 0 wires {} gates {}]
    set kind [lindex $tree 0]
    if {$kind in {pin const}} {
        dict lappend state gates "buf ($output, [signal_of state $tree]);"
    } else {
        emit_gate state $tree $output
    }
    return [dict create wires [dict get $state wires] gates [dict get $state gates]]
}

# Return the Verilog net or constant for one node
proc mcml::char::signal_of {stateName tree} {
    upvar 1 $stateName state
    switch -- [lindex $tree 0] {
        pin { return [lindex $tree 1] }
        const { return "1'b[lindex $tree 1]" }
    }
    dict incr state count
    set wire "[dict get $state output]_[dict get $state count]"
    dict lappend state wires $wire
    emit_gate state $tree $wire
    return $wire
}

# Add the gate of one operator node that drives a net
proc mcml::char::emit_gate {stateName tree net} {
    variable gate_names
    upvar 1 $stateName state
    set inputs [lmap part [operands $tree] {signal_of state $part}]
    dict lappend state gates "[dict get $gate_names [lindex $tree 0]] ($net, [join $inputs {, }]);"
}

# Read the cell name and port order of a CDL subcircuit
proc mcml::char::cdl_ports {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the CDL file $path: $channel"
    }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^\s*\.SUBCKT\s+(.*)$} $text]
    if {[llength $found] != 2} {
        error "$path holds [expr {[llength $found] / 2}] .SUBCKT lines, not one"
    }
    set words [lindex $found 1]
    if {[llength $words] < 2} {
        error "$path has a .SUBCKT line with no ports"
    }
    return [list [lindex $words 0] [lrange $words 1 end]]
}

# Return the middle entry of a table with its place
proc mcml::char::middle {table} {
    set values [dict get $table values]
    set i [expr {([llength $values] - 1) / 2}]
    set j [expr {([llength [lindex $values 0]] - 1) / 2}]
    return [dict create i $i j $j value [table_entry $table $i $j] \
        slew [lindex [dict get $table index_1] $i] load [lindex [dict get $table index_2] $j]]
}

# Return the specify paths of a cell, one per timing arc
#
# Each path is a dict of related, output, rise and fall (in the
# library's time unit) and the slew and load of the entry taken.
proc mcml::char::specify_paths {library cell outputs} {
    set name [lindex [dict get $cell args] 0]
    set paths {}
    set seen {}
    foreach output $outputs {
        set pin [liberty_group $cell pin $output]
        foreach arc [timing_arcs $pin] {
            set related [dict get $arc related]
            if {[dict get $arc type] ne "combinational"} {
                error "$name arc $related to $output is [dict get $arc type], and only combinational arcs are written"
            }
            if {"$related $output" in $seen} {
                error "$name has more than one arc from $related to $output"
            }
            lappend seen "$related $output"
            set path [dict create related $related output $output]
            foreach {edge kind} {rise cell_rise fall cell_fall} {
                set groups [liberty_groups [dict get $arc timing] $kind]
                if {[llength $groups] != 1} {
                    error "$name arc $related to $output has [llength $groups] $kind tables"
                }
                set entry [middle [table [lindex $groups 0] $library]]
                dict set path $edge [dict get $entry value]
                dict set path ${edge}_at [dict remove $entry value]
            }
            lappend paths $path
        }
    }
    return $paths
}

# Format a delay in ns on the 1 ps grid of the timescale
proc mcml::char::ns {value scale} {
    return [format %.3f [expr {$value * $scale / 1e-9}]]
}

# Write the Verilog model of one cell from its Liberty group
#
# Ports follow the given order, which must hold exactly the cell's
# signal pins. Each output is built from gates that follow its Liberty
# function, and each delay is the middle entry of its arc's cell_rise
# or cell_fall table, so it lies inside that table's range.
proc mcml::char::verilog_model {library name ports source generator} {
    set cell [liberty_cell $library $name]
    set time [unit_scale $library time]
    set capacitance [unit_scale $library capacitance]

    # Match the port order with the Liberty pins
    set directions [dict create]
    foreach pin [signal_pins $cell] {
        dict set directions [lindex [dict get $pin args] 0] [attribute $pin direction]
    }
    set supplies [power_pin_names $cell]
    set signals {}
    foreach port $ports {
        if {$port ni $supplies} {
            lappend signals $port
        }
    }
    set ports $signals
    if {[lsort $ports] ne [lsort [dict keys $directions]]} {
        error "$name ports ([join $ports {, }]) are not its Liberty pins ([join [dict keys $directions] {, }])"
    }

    # Sort the ports by direction
    set inputs {}
    set outputs {}
    foreach port $ports {
        switch -- [dict get $directions $port] {
            input { lappend inputs $port }
            output { lappend outputs $port }
            default { error "$name pin $port is [dict get $directions $port], and only inputs and outputs are written" }
        }
    }
    if {[llength $outputs] == 0} {
        error "$name has no output pin, so it has no logic to model"
    }
    set analog {}
    foreach output $outputs {
        if {![has_attribute [liberty_group $cell pin $output] function]} {
            lappend analog $output
        }
    }
    if {[llength $analog] > 0 && [llength $analog] < [llength $outputs]} {
        error "$name has outputs with and without a function, which this writer does not mix"
    }

    # Head the module
    set lines [list "// Generated by $generator from $source"]
    lappend lines "`timescale 1ns/1ps" "`celldefine"
    lappend lines "module $name ([join $ports {, }]);"
    lappend lines "  input [join $inputs {, }];"
    lappend lines "  output [join $outputs {, }];"

    # Leave analog outputs undriven
    if {[llength $analog] > 0} {
        lappend lines "" "  // [join $analog { and }] are analog outputs with no function in the Liberty file, so they are left undriven"
    }

    # Build each output from its function
    set logic [lmap output $outputs {
        if {$output in $analog} continue
        set output
    }]
    foreach output $logic {
        set function [attribute [liberty_group $cell pin $output] function]
        set tree [parse_function $function]
        foreach pin [function_pins $tree] {
            if {$pin ni $inputs} {
                error "$name function of $output reads $pin, which is not an input pin"
            }
        }
        set built [function_gates $output $tree]
        foreach wire [dict get $built wires] {
            if {$wire in $ports} {
                error "$name internal net $wire would clash with a port"
            }
        }
        lappend lines "" "  // $output = $function"
        if {[llength [dict get $built wires]] > 0} {
            lappend lines "  wire [join [dict get $built wires] {, }];"
        }
        foreach gate [dict get $built gates] {
            lappend lines "  $gate"
        }
    }

    # Write one path per timing arc
    set paths [specify_paths $library $cell $logic]
    if {[llength $paths] > 0} {
        set points [lsort -unique [concat {*}[lmap path $paths {
            list [dict get $path rise_at] [dict get $path fall_at]
        }]]]
        lappend lines ""
        if {[llength $points] == 1} {
            set point [lindex $points 0]
            lappend lines "  // Delays in ns are the middle entry of each cell_rise and cell_fall table, at an input slew of [ns [dict get $point slew] $time] ns and a load of [format %g [expr {[dict get $point load] * $capacitance / 1e-15}]] fF"
        } else {
            lappend lines "  // Delays in ns are the middle entry of each cell_rise and cell_fall table"
        }
        lappend lines "  specify"
        foreach path $paths {
            lappend lines "    ([dict get $path related] => [dict get $path output]) = ([ns [dict get $path rise] $time], [ns [dict get $path fall] $time]);"
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}
