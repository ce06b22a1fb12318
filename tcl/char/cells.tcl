# Cell functions and their timing arcs

namespace eval mcml::char {
    # Pins and Liberty functions of each slice function
    #
    # A pair input is driven with its _N twin as a complementary MCML pair,
    # and only the true pin takes part in the functions.
    variable functions [dict create \
        buf [dict create \
            pairs {A} \
            cmos {SLEEPB} \
            bias {VRFP VRFN} \
            outputs {Y {A & SLEEPB} Y_N {!A & SLEEPB}}] \
        and2 [dict create \
            pairs {A B} \
            cmos {SLEEPB} \
            bias {VRFP VRFN} \
            outputs {Y {A & B & SLEEPB} Y_N {!(A & B) & SLEEPB}}] \
        xor2 [dict create \
            pairs {A B} \
            cmos {SLEEPB} \
            bias {VRFP VRFN} \
            outputs {Y {(A ^ B) & SLEEPB} Y_N {!(A ^ B) & SLEEPB}}]]

    # Swing of an MCML pin below VDD, in V
    variable swing_v 0.40
}

# Return the description of one slice function
proc mcml::char::function {name} {
    variable functions
    if {![dict exists $functions $name]} {
        error "no characterisation is defined for the function '$name'"
    }
    return [dict get $functions $name]
}

# Return the logic inputs of a function, true pins first
proc mcml::char::logic_inputs {spec} {
    return [concat [dict get $spec pairs] [dict get $spec cmos]]
}

# Return every input pin, twins included, in port order
proc mcml::char::input_pins {spec} {
    set pins {}
    foreach pin [dict get $spec pairs] {
        lappend pins $pin ${pin}_N
    }
    return [concat $pins [dict get $spec cmos]]
}

# Evaluate a Liberty function for a dict of pin levels
proc mcml::char::evaluate {function levels} {
    dict for {pin level} $levels {
        if {$level ni {0 1}} {
            error "pin $pin has the level '$level', not 0 or 1"
        }
    }
    return [evaluate_function [parse_function $function] $levels]
}

# Return every vector of the logic inputs as a list of level dicts
proc mcml::char::vectors {spec} {
    set pins [logic_inputs $spec]
    set count [llength $pins]
    set found {}
    for {set n 0} {$n < (1 << $count)} {incr n} {
        set levels [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set levels [lindex $pins $i] [expr {($n >> ($count - 1 - $i)) & 1}]
        }
        lappend found $levels
    }
    return $found
}

# Derive the timing arcs of a function
#
# Each arc is one related input with one side state of the others. A
# rising and then a falling edge of the related input are simulated,
# and every output that the edge turns over is measured. An arc of an
# output that several side states make is later taken from the slowest.
proc mcml::char::arcs {spec} {
    set found {}
    set inputs [logic_inputs $spec]
    foreach related $inputs {
        set others [lsearch -all -inline -exact -not $inputs $related]
        set seen {}
        foreach levels [vectors $spec] {
            if {[dict get $levels $related] != 0} {
                continue
            }
            set side [dict remove $levels $related]
            set high [dict replace $levels $related 1]
            set moved {}
            dict for {output function} [dict get $spec outputs] {
                set before [evaluate $function $levels]
                set after [evaluate $function $high]
                if {$before != $after} {
                    set sense [expr {$after > $before ? "positive_unate" : "negative_unate"}]
                    lappend moved $output $sense
                }
            }
            if {[llength $moved] > 0} {
                lappend found [dict create related $related side $side outputs $moved]
            }
        }
    }
    return $found
}

# Return a short name for an arc, used for its run folder
proc mcml::char::arc_name {arc} {
    set name [dict get $arc related]
    dict for {pin level} [dict get $arc side] {
        append name _$pin$level
    }
    return $name
}
