# Chains of cells timed in ngspice and in OpenSTA

namespace eval mcml::chain {
    # Chains of the bench
    #
    # Each chain runs through one input of its cell, and the side inputs
    # stand at the levels that let the output follow that input.
    variable chains {
        buf_a      {family mcml cell mcml_buf_1    input A side {}}
        and2_a     {family mcml cell mcml_and2_1   input A side {B 1}}
        and2_b     {family mcml cell mcml_and2_1   input B side {A 1}}
        xor2_a     {family mcml cell mcml_xor2_1   input A side {B 0}}
        xor2_b     {family mcml cell mcml_xor2_1   input B side {A 0}}
        kit_buf_a  {family kit  cell sg13g2_buf_1  input A side {}}
        kit_and2_a {family kit  cell sg13g2_and2_1 input A side {B 1}}
        kit_and2_b {family kit  cell sg13g2_and2_1 input B side {A 1}}
        kit_xor2_a {family kit  cell sg13g2_xor2_1 input A side {B 0}}
        kit_xor2_b {family kit  cell sg13g2_xor2_1 input B side {A 0}}
    }

    # Outputs of each family with their sense to the chain's input, and
    # the highest low and lowest high level that a net must reach
    variable families {
        mcml {outputs {Y positive Y_N negative} levels {{vdd - 0.3} {vdd - 0.05}}}
        kit  {outputs {X positive} levels {{0.1 * vdd} {0.9 * vdd}}}
    }

    # Stages of a chain
    variable stages 3

    # Drive of every chain: a rise, a fall and a straight ramp, in s
    variable rise_s 0.1e-9
    variable fall_s 5.1e-9
    variable stop_s 10.1e-9
    variable ramp_s 31e-12

    # Print step and largest time step of the transient, in s
    variable print_s 5e-12
    variable step_s 5e-12

    # Share of its swing by which a net may miss its settled level when
    # an edge starts and when its half of the transient ends
    variable settled_share 0.02

    # Swing of an MCML input pair below VDD, in V
    variable swing_v 0.4
}

# Return the names of the chains of one family
proc mcml::chain::names {family} {
    variable chains
    set found {}
    dict for {name chain} $chains {
        if {[dict get $chain family] eq $family} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        error "no chain is of the family '$family'"
    }
    return $found
}

# Return one chain's description
proc mcml::chain::chain {name} {
    variable chains
    if {![dict exists $chains $name]} {
        error "no chain is named '$name'"
    }
    return [dict get $chains $name]
}

# Return the outputs of a family with their senses
proc mcml::chain::outputs {family} {
    variable families
    if {![dict exists $families $family]} {
        error "no family is named '$family'"
    }
    return [dict get $families $family outputs]
}

# Return the net of a chain's true or twin signal after a stage
#
# Stage 0 is the drive that every chain of a family shares.
proc mcml::chain::net {name stage {twin 0}} {
    set family [dict get [chain $name] family]
    if {$stage == 0} {
        set net [expr {$family eq "mcml" ? "in" : "kin"}]
    } else {
        set net ${name}_$stage
    }
    return [expr {$twin ? "${net}_n" : $net}]
}

# Return the instance name of a stage or of a load
proc mcml::chain::instance {name kind number} {
    return ${name}_$kind$number
}

# Return the cells that each stage's outputs drive
#
# Every output drives two inputs of its own kind: the next stage and a
# load, or two loads after the last stage. The result is a list of
# instance kind, number, the stage whose outputs it takes and the nets
# that its outputs drive.
proc mcml::chain::instances {name} {
    variable stages
    set found {}
    set load 0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend found [list s $stage [expr {$stage - 1}] $stage]
        if {$stage < $stages} {
            incr load
            lappend found [list l $load $stage {}]
        } else {
            incr load
            lappend found [list l $load $stage {}]
            incr load
            lappend found [list l $load $stage {}]
        }
    }
    return $found
}

# Return the ports of a subcircuit from a netlist's text
proc mcml::chain::ports_in {text cell source} {
    set text [regsub -all {\n\+} $text " "]
    set found [regexp -nocase -inline -line -all "^\\.subckt\\s+$cell\\s+(\[^\n\]*)$" $text]
    if {[llength $found] != 2} {
        error "$source holds [expr {[llength $found] / 2}] subcircuits $cell, not one"
    }
    set ports {}
    foreach word [regexp -all -inline {\S+} [lindex $found 1]] {
        if {[string first = $word] < 0} {
            lappend ports $word
        }
    }
    return $ports
}

# Return the port order of a cell from its schematic
#
# The project's cells take it from their CDL and the kit's from the
# kit's SPICE netlist, as signoff places them.
proc mcml::chain::cell_ports {root family cell} {
    global env
    if {$family eq "mcml"} {
        set path [file join $root cells $cell $cell.cdl]
    } else {
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set, so the kit's netlist cannot be read"
        }
        set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    if {[catch {open $path r} channel]} {
        error "cannot read the schematic $path"
    }
    set text [read $channel]
    close $channel
    return [ports_in $text $cell $path]
}

# Return the node of each port of one instance
proc mcml::chain::port_nodes {name ports kind number from outputs} {
    set chain [chain $name]
    set family [dict get $chain family]
    set input [dict get $chain input]
    set side [dict get $chain side]
    set nodes [dict create]
    foreach port $ports {
        set base [regsub {_N$} $port ""]
        set twin [expr {$base ne $port}]
        if {[dict exists [outputs $family] $port]} {
            set twin [expr {[dict get [outputs $family] $port] eq "negative"}]
            if {$kind eq "s"} {
                set node [net $name $outputs $twin]
            } else {
                set node [expr {$twin ? "${name}_$kind${number}_n" : "${name}_$kind$number"}]
            }
        } elseif {$base eq $input} {
            set node [net $name $from $twin]
        } elseif {[dict exists $side $base]} {
            set level [expr {[dict get $side $base] ^ $twin}]
            if {$family eq "mcml"} {
                set node [expr {$level ? "vdd" : "lo"}]
            } else {
                set node [expr {$level ? "vdd" : "0"}]
            }
        } elseif {$port in {SLEEPB VDD}} {
            set node vdd
        } elseif {$port eq "VSS"} {
            set node 0
        } elseif {$port in {VRFP VRFN}} {
            set node ${name}_[string tolower $port]
        } else {
            error "port $port of [dict get $chain cell] has no place in chain $name"
        }
        dict set nodes $port $node
    }
    return $nodes
}

# Return the bias fixture of one chain
#
# Every node of the configuration's fixture except ground gets the
# chain's name, so that each chain has a bias cell and a reference of
# its own.
proc mcml::chain::fixture_lines {name fixture} {
    set lines {}
    foreach line $fixture {
        set words [regexp -all -inline {\S+} $line]
        set params [lsearch -all -inline -regexp $words {=}]
        set plain [lsearch -all -inline -not -regexp $words {=}]
        if {[llength $plain] < 3} {
            error "fixture line '$line' is not an instance"
        }
        set nodes {}
        foreach node [lrange $plain 1 end-1] {
            if {$node eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes ${name}_[string tolower $node]
            }
        }
        lappend lines [join [concat [list [lindex $plain 0]_$name] $nodes [list [lindex $plain end]] $params]]
    }
    return $lines
}

# Return the nets that the bench writes out
proc mcml::chain::saved_nets {} {
    variable chains
    variable stages
    set nets {in in_n kin}
    dict for {name chain} $chains {
        set family [dict get $chain family]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            lappend nets [net $name $stage]
            if {$family eq "mcml"} {
                lappend nets [net $name $stage 1]
            }
        }
    }
    return $nets
}

# Return the time and value pairs of the drive's selector
proc mcml::chain::selector_pwl {} {
    variable rise_s
    variable fall_s
    variable ramp_s
    set pairs {}
    foreach time [list 0 $rise_s [expr {$rise_s + $ramp_s}] $fall_s [expr {$fall_s + $ramp_s}]] \
        value {0 0 1 1 0} {
        lappend pairs [format %.6g $time] $value
    }
    return $pairs
}

# Return the text of the bench's deck
proc mcml::chain::deck {root fixture generator} {
    variable chains
    variable stages
    variable stop_s
    variable print_s
    variable step_s
    variable swing_v

    set lines [list "Three-stage chains of every logic cell, written by $generator"]

    # Supply every chain
    lappend lines "" "* Supply every cell from one source" "vdd vdd 0 {vdd}"

    # Drive both families
    lappend lines "" "* Drive the first stage of every chain with one edge each way"
    lappend lines "vsel sel 0 dc 0 pwl([join [selector_pwl]])"
    lappend lines "vlo lo 0 {vdd - $swing_v}"
    lappend lines "ein in lo sel 0 $swing_v"
    lappend lines "ein_n in_n vdd sel 0 -$swing_v"
    lappend lines "ekin kin 0 sel 0 {vdd}"

    # Place each chain and its loads
    set ports [dict create]
    dict for {name chain} $chains {
        set family [dict get $chain family]
        set cell [dict get $chain cell]
        if {![dict exists $ports $cell]} {
            dict set ports $cell [cell_ports $root $family $cell]
        }
        lappend lines "" "* Chain $name of $cell through [dict get $chain input]"
        if {$family eq "mcml"} {
            lappend lines {*}[fixture_lines $name $fixture]
        }
        foreach item [instances $name] {
            lassign $item kind number from outputs
            set nodes [port_nodes $name [dict get $ports $cell] $kind $number $from $outputs]
            lappend lines "x[instance $name $kind $number] [join [dict values $nodes]] $cell"
        }
    }

    # Run one transient and write every chain's nets
    set saved [lmap net [saved_nets] {format "v(%s)" $net}]
    lappend lines "" ".control"
    lappend lines "* Run on one thread" "set num_threads=1"
    lappend lines "save [join $saved]"
    lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    lappend lines "" "* Solve the settled levels of both input states"
    lappend lines "dc vsel 0 1 1"
    lappend lines "wrdata chain_levels.txt [join $saved]"
    lappend lines "" "* Time both edges through every chain"
    lappend lines "tran $print_s $stop_s 0 $step_s"
    lappend lines "wrdata chain.txt [join $saved]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}
