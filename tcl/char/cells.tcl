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
            outputs {Y {A & SLEEPB} Y_N {!A & SLEEPB}}]]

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

# Turn a Liberty function into a Tcl expression
#
# Liberty writes AND as &, * or a space, OR as | or +, and NOT as a
# leading ! or a trailing quote.
proc mcml::char::tcl_expr {function} {
    if {![regexp {^[A-Za-z0-9_ !&|^*+'()]+$} $function]} {
        error "the function '$function' holds a character that Liberty does not allow"
    }
    set text [string map {* & + |} $function]

    # Move each trailing quote to a leading !
    while {[regexp -indices {([A-Za-z_][A-Za-z0-9_]*|\))\s*'} $text all operand]} {
        lassign $operand start end
        if {[string index $text $end] eq ")"} {
            set depth 0
            for {set i $end} {$i >= 0} {incr i -1} {
                switch -- [string index $text $i] {
                    ")" { incr depth }
                    "(" { incr depth -1 }
                }
                if {$depth == 0} {
                    set start $i
                    break
                }
            }
        }
        set operand [string range $text $start $end]
        set text [string replace $text $start [lindex $all 1] "(!$operand)"]
    }

    # Read a space between operands as AND
    regsub -all {([A-Za-z0-9_)])\s+(?=[A-Za-z_(!])} $text {\1 \& } text
    regsub -all {&} $text {\&\&} text
    regsub -all {\|} $text {||} text
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $text {$v(\1)} text
    return $text
}

# Evaluate a Liberty function for a dict of pin levels
proc mcml::char::evaluate {function levels} {
    set expression [tcl_expr $function]
    array set v $levels
    foreach {whole name} [regexp -all -inline {\$v\(([A-Za-z0-9_]+)\)} $expression] {
        if {![info exists v($name)]} {
            error "the function '$function' reads $name, which has no level"
        }
        if {$v($name) ni {0 1}} {
            error "pin $name has the level '$v($name)', not 0 or 1"
        }
    }
    return [expr "($expression) ? 1 : 0"]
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
