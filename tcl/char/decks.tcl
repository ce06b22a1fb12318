# Characterisation decks

namespace eval mcml::char {
    # Timing of an arc run: first edge in s, and the settling window
    # after each edge as a time plus a time for each farad of load
    variable first_edge_s 0.1e-9
    variable window_s 2.0e-9
    variable window_s_per_f 1.5e5

    # Largest time step of a transient, in s
    variable step_s 20e-12

    # Share of its swing by which an output may miss its settled level
    # at the end of a window
    variable settled_share 0.01

    # Wait of a point after each ramp, as a multiple of the time that the
    # probe of its load took to settle, plus a floor in s, and the
    # retries with twice the wait that a point may take
    variable wait_factor 1.25
    variable wait_floor_s 0.2e-9
    variable retries 2

    # Frequency of the bias pins' admittance, in Hz
    variable probe_hz 1e8

    # Root of the project, which holds the fixture
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Return the ports of a subcircuit in a netlist file
proc mcml::char::subckt_ports {netlist cell} {
    if {![file readable $netlist]} {
        error "netlist $netlist is missing; run signoff extract first"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^\n\]*)$" $text -> ports]} {
        error "netlist $netlist holds no subcircuit $cell"
    }
    return [string trim $ports]
}

# Return the low and high voltage of an input as expressions of vdd
proc mcml::char::levels {spec pin} {
    variable swing_v
    set base [regsub {_N$} $pin ""]
    if {$base in [dict get $spec pairs]} {
        return [list "vdd-$swing_v" vdd]
    }
    return {0 vdd}
}

# Return the source name that drives an input
proc mcml::char::source_name {pin} {
    return "vin_[string tolower $pin]"
}

# Return the instance line of the device under test
proc mcml::char::dut_line {netlist cell} {
    set nodes {}
    foreach port [subckt_ports $netlist $cell] {
        lappend nodes [expr {$port eq "VSS" ? 0 : $port}]
    }
    return "xdut [join $nodes] $cell"
}

# Return the fixture of the sign-off configuration
#
# The fixture is read from the [library] table of signoff/mcml.toml, so
# that every cell is characterised in exactly the circuit that signoff
# places around it. The node VSS becomes ground, as the cell's VSS is.
proc mcml::char::fixture {config} {
    set text [read_text $config "sign-off configuration"]
    if {![regexp {\n\[library\]\n(.*?)(\n\[|$)} $text -> table]} {
        error "$config has no \[library\] table"
    }
    if {![regexp {\nfixture\s*=\s*"""\n(.*?)"""} "\n$table" -> body]} {
        error "the \[library\] table of $config has no fixture in triple quotes"
    }
    set lines {}
    foreach line [split [string trim $body] \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 2} {
            error "fixture line '$line' of $config is not an element"
        }
        lappend lines [join [lmap word $words {expr {$word eq "VSS" ? 0 : $word}}]]
    }
    if {[llength $lines] == 0} {
        error "the fixture of $config is empty"
    }
    return $lines
}

# Return the extracted netlists of the project's cells in a fixture
proc mcml::char::fixture_netlists {root lines} {
    set netlists {}
    foreach line $lines {
        set name [lindex [lsearch -all -inline -not -regexp $line {=}] end]
        if {[file exists [file join $root cells $name $name.tcl]]} {
            set path [file join $root build extracted $name.spice]
            if {![file readable $path]} {
                error "the fixture's cell $name has no extracted netlist $path; run signoff extract first"
            }
            lappend netlists $path
        }
    }
    return $netlists
}

# Return the head of a deck that every characterisation run shares
proc mcml::char::deck_head {title corner netlist cell} {
    variable root
    set fixture [fixture [file join $root signoff mcml.toml]]
    set lines [list "* $title" [header $corner]]
    lappend lines ".include [file join $root benches bias_fixture.sp]"
    foreach path [fixture_netlists $root $fixture] {
        lappend lines ".include $path"
    }
    lappend lines ".include [file normalize $netlist]"
    lappend lines "vsupply VDD 0 {vdd}"
    lappend lines {*}$fixture
    lappend lines [dut_line $netlist $cell]
    return $lines
}

# Return the low and high voltage of an input at a corner
proc mcml::char::level_volts {corner spec pin} {
    set vdd [dict get [corner $corner] vdd]
    return [lmap level [levels $spec $pin] {
        format %.6g [expr [string map [list vdd $vdd] $level]]
    }]
}

# Return the settling window of an edge into a load, in s
proc mcml::char::window {load} {
    variable window_s
    variable window_s_per_f
    return [expr {$window_s + $window_s_per_f * $load}]
}

# Return the edge time and the stop of one edge's transient
#
# The related input starts to move at t_a, and the transient stops once
# the ramp and the wait after it are over. The times are rounded as the
# deck writes them.
proc mcml::char::point_edges {slew wait} {
    variable first_edge_s
    set t_a $first_edge_s
    set stop [expr {$t_a + [ramp_time $slew] + $wait}]
    return [lmap time [list $t_a $stop] {expr {double([num $time])}}]
}

# Return the time and voltage pairs of an input that ramps once
proc mcml::char::ramp_pairs {from to t_a ramp} {
    set pairs {}
    foreach time [list 0 $t_a [expr {$t_a + $ramp}]] volts [list $from $from $to] {
        lappend pairs [num $time] $volts
    }
    return $pairs
}

# Write the deck of one arc at some points of its grid
#
# Each point is a dict of its name "I J", its slew, its load and the
# waits after the ramp of its rising and of its falling edge. Each edge
# is a transient of its own that starts from the operating point before
# it, so that no edge starts from a cell that is still settling. The
# related input rises or falls, its twin moves the other way, side
# inputs stay put and every output carries the same load. The
# transients are written out by wrdata as point_I_J_rise.txt and
# point_I_J_fall.txt, and only the vectors that are read are saved.
# Two operating points first print every output's settled level with
# the related input low and high.
#
# The points change sources and loads with alter rather than alterparam,
# because a reset costs as much as a fifth of a transient.
proc mcml::char::arc_deck {corner netlist cell spec arc points} {
    variable step_s
    variable first_edge_s
    if {[llength $points] == 0} {
        error "an arc deck needs a point"
    }
    set related [dict get $arc related]
    set lines [deck_head "arc $related of $cell" $corner $netlist $cell]

    # Drive the related input and its twin
    set moving [list $related up]
    if {$related in [dict get $spec pairs]} {
        lappend moving ${related}_N down
    }
    set first [lindex $points 0]
    set ramps {}
    foreach {pin sense} $moving {
        lassign [level_volts $corner $spec $pin] low high
        if {$sense eq "down"} {
            lassign [list $high $low] low high
        }
        dict set ramps $pin [list $low $high]
        set pairs [ramp_pairs $low $high $first_edge_s [ramp_time [dict get $first slew]]]
        lappend lines "[source_name $pin] $pin 0 dc $low pwl([join $pairs])"
    }

    # Hold the side inputs
    dict for {pin level} [dict get $arc side] {
        set pins [list $pin]
        if {$pin in [dict get $spec pairs]} {
            lappend pins ${pin}_N
        }
        foreach each $pins {
            lassign [level_volts $corner $spec $each] low high
            set on [expr {$each eq $pin ? $level : !$level}]
            lappend lines "[source_name $each] $each 0 [expr {$on ? $high : $low}]"
        }
    }

    # Load every output alike
    dict for {output function} [dict get $spec outputs] {
        lappend lines "cload_[string tolower $output] $output 0 [num [dict get $first load]]"
    }

    # Save only what is read
    set saved {}
    dict for {output function} [dict get $spec outputs] {
        lappend saved "v($output)"
    }
    lappend saved "i(vsupply)"
    foreach pin [input_pins $spec] {
        lappend saved "i([source_name $pin])"
    }
    lappend lines ".control" "save [join $saved]" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"

    # Print the settled levels with the related input low and high
    foreach up {0 1} {
        dict for {pin ends} $ramps {
            lappend lines "alter @[source_name $pin]\[dc\] = [lindex $ends $up]"
        }
        lappend lines "op"
        dict for {output function} [dict get $spec outputs] {
            lappend lines "echo \"level${up}_$output = \$&v($output)\""
        }
    }

    # Run both edges of every point
    set edges [dict create]
    foreach point $points {
        set name [join [dict get $point name] _]
        set ramp [ramp_time [dict get $point slew]]
        dict for {output function} [dict get $spec outputs] {
            lappend lines "alter cload_[string tolower $output] = [num [dict get $point load]]"
        }
        foreach input {rise fall} {
            lassign [point_edges [dict get $point slew] [dict get $point ${input}_wait]] t_a stop
            dict set edges [dict get $point name] $input [list $t_a $stop]
            dict for {pin ends} $ramps {
                lassign [expr {$input eq "rise" ? $ends : [lreverse $ends]}] from to
                lappend lines "alter @[source_name $pin]\[dc\] = $from"
                lappend lines "alter @[source_name $pin]\[pwl\] = \[ [join [ramp_pairs $from $to $t_a $ramp]] \]"
            }
            lappend lines "tran $step_s [num $stop] 0 $step_s"
            lappend lines "wrdata point_${name}_$input.txt [join $saved]"
        }
        lappend lines "echo \"point_$name = 1\""
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text "[join $lines \n]\n" edges $edges]
}

# Write the deck of the static figures of a cell
#
# An operating point of every input vector gives the power that the
# supply and the inputs deliver. An AC probe in series with each bias pin
# gives the pin's admittance with the cell awake.
proc mcml::char::static_deck {corner netlist cell spec} {
    variable probe_hz
    set lines [deck_head "static figures of $cell" $corner $netlist $cell]

    # Put a probe in series with each bias pin
    set probes [dict get $spec bias]
    set index [lsearch -exact $lines [dut_line $netlist $cell]]
    set line [lindex $lines $index]
    foreach pin $probes {
        set line [regsub " $pin " $line " ${pin}_pin "]
        lappend lines "vprobe_[string tolower $pin] ${pin}_pin $pin dc 0 ac 0"
    }
    set lines [lreplace $lines $index $index $line]

    # Drive every input from a DC source
    foreach pin [input_pins $spec] {
        lappend lines "[source_name $pin] $pin 0 0"
    }

    lappend lines ".control" "option numdgt=9"
    set n 0
    foreach levels [vectors $spec] {
        foreach pin [input_pins $spec] {
            set base [regsub {_N$} $pin ""]
            set level [dict get $levels $base]
            if {$base ne $pin} {
                set level [expr {!$level}]
            }
            lassign [level_volts $corner $spec $pin] low high
            lappend lines "alter [source_name $pin] dc = [expr {$level ? $high : $low}]"
        }
        lappend lines "op"
        set terms [list "v(VDD) * i(vsupply)"]
        foreach pin [input_pins $spec] {
            lappend terms "v($pin) * i([source_name $pin])"
        }
        lappend lines "let power = -([join $terms { + }])"
        lappend lines "echo \"power_$n = \$&power\""
        incr n
    }

    # Probe the bias pins with every input high
    foreach pin $probes {
        foreach other $probes {
            lappend lines "alter vprobe_[string tolower $other] ac = [expr {$other eq $pin}]"
        }
        lappend lines "ac lin 1 $probe_hz $probe_hz"
        lappend lines "let admittance = -i(vprobe_[string tolower $pin]) / v(${pin}_pin)"
        lappend lines "let farads = imag(admittance) / (2 * pi * $probe_hz)"
        lappend lines "echo \"cap_[string tolower $pin] = \$&farads\""
    }
    lappend lines "quit" ".endc" ".end"
    return [dict create text "[join $lines \n]\n" states [vectors $spec]]
}

# Write the deck of the static figures of the bias cell
#
# The bias cell is simulated alone with its reference, since it is the
# fixture of every other cell. Operating points with SLEEPB high and low
# give the power from VDD. A small AC current into IREF and an AC source
# on SLEEPB give each input's admittance with the cell awake.
proc mcml::char::bias_deck {corner netlist cell} {
    variable probe_hz
    variable root
    set lines [list "* static figures of $cell" [header $corner]]
    lappend lines ".include [file join $root benches bias_fixture.sp]"
    lappend lines ".include [file normalize $netlist]"
    lappend lines "vsupply VDD 0 {vdd}"
    lappend lines "xref IREF rvdd 0 mcml_bias_reference vdd={vdd}"
    lappend lines "iprobe_iref 0 IREF dc 0 ac 0"
    lappend lines "vin_sleepb SLEEPB 0 dc 0 ac 0"
    lappend lines [dut_line $netlist $cell]
    lappend lines ".control" "option numdgt=9"

    # Solve both sleep states
    foreach {state volts} [list 0 0 1 [dict get [corner $corner] vdd]] {
        lappend lines "alter vin_sleepb dc = $volts" "op"
        lappend lines "let power = -v(VDD) * i(vsupply)"
        lappend lines "echo \"power_$state = \$&power\""
    }

    # Probe both inputs awake
    lappend lines "alter vin_sleepb ac = 1" "ac lin 1 $probe_hz $probe_hz"
    lappend lines "let farads = imag(-i(vin_sleepb) / v(SLEEPB)) / (2 * pi * $probe_hz)"
    lappend lines "echo \"cap_sleepb = \$&farads\""
    lappend lines "alter vin_sleepb ac = 0" "alter iprobe_iref ac = 1" "ac lin 1 $probe_hz $probe_hz"
    lappend lines "let farads = imag(1 / v(IREF)) / (2 * pi * $probe_hz)"
    lappend lines "echo \"cap_iref = \$&farads\""
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}
