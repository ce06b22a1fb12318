# Liberty reader

namespace eval mcml::char {
    # One token of Liberty text, with a lone quote, slash or backslash last
    variable token_pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {//[^\n]*}
        {"(?:[^"\\]|\\.)*"}
        {\\\r?\n}
        {[{}();:,]}
        {(?:[^\s{}();:,"\\/]|/(?![*/]))+}
        {\S}
    } |]

    # Scale of each unit word, from its prefix
    variable prefixes [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3]
}

# Read one Liberty file and return its library group
proc mcml::char::read_liberty {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read the Liberty file $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set library [parse_liberty $text $path]
    if {[catch {check_tables $library $library} message]} {
        error "$path: $message"
    }
    return $library
}

# Read every table below a group, so that a damaged number fails now
proc mcml::char::check_tables {group library} {
    if {[dict exists $group complex values]} {
        table $group $library
    }
    foreach child [dict get $group groups] {
        check_tables $child $library
    }
}

# Return the line of a character index, for messages
proc mcml::char::line_of {text index} {
    return [expr {[regexp -all {\n} [string range $text 0 $index]] + 1}]
}

# Raise a parse error that names the file and line
proc mcml::char::fail {text source index message} {
    error "$source line [line_of $text $index]: $message"
}

# Split Liberty text into tokens with their start indices
#
# Comments and line continuations are dropped here. A quote, comment or
# backslash left open matches only the last alternative of the pattern,
# so it is caught here rather than read as a word.
proc mcml::char::tokens {text source} {
    variable token_pattern
    set found {}
    foreach span [regexp -all -inline -indices $token_pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        if {$token in {\" / \\}} {
            fail $text $source $first "unexpected '$token' (an unclosed string, comment or continuation)"
        }
        if {[string match {/[*/]*} $token] || [string match {\\*} $token]} {
            continue
        }
        lappend found $token $first
    }
    return $found
}

# Return the value of a word or quoted string token
proc mcml::char::token_value {token} {
    if {[string index $token 0] ne "\""} {
        return $token
    }
    return [regsub -all {\\\r?\n} [string range $token 1 end-1] {}]
}

# Test whether a token is a word or a quoted string
proc mcml::char::is_value {token} {
    return [expr {$token ni {\{ \} ( ) ; : ,}}]
}

# Parse Liberty text into nested groups
#
# Each group is a dict of type, args, attributes (simple attributes by
# name), complex (complex attributes by name, each a list of argument
# lists), groups (child groups in file order) and at (its character
# index in the text). Anything other than exactly one complete library
# group raises an error, so a cut or damaged file never gives a partial
# result.
proc mcml::char::parse_liberty {text {source text}} {
    set tokens [tokens $text $source]
    set count [llength $tokens]
    set stack [list [dict create type {} args {} attributes {} complex {} groups {} at 0]]
    set i 0

    while {$i < $count} {
        set token [lindex $tokens $i]
        set at [lindex $tokens [expr {$i + 1}]]

        # Close a group
        if {$token eq "\}"} {
            if {[llength $stack] < 2} {
                fail $text $source $at "'\}' closes no group"
            }
            set child [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $child
            lset stack end $parent
            incr i 2
            continue
        }

        # Read the statement name and its operator
        if {![is_value $token] || [string index $token 0] eq "\""} {
            fail $text $source $at "expected an attribute or group name, found '$token'"
        }
        if {$i + 2 >= $count} {
            fail $text $source $at "the file ends after '$token'"
        }
        set operator [lindex $tokens [expr {$i + 2}]]
        incr i 4

        # Read a simple attribute
        if {$operator eq ":"} {
            set value [lindex $tokens $i]
            if {$value eq "" || ![is_value $value]} {
                fail $text $source $at "attribute '$token' has no value"
            }
            if {[lindex $tokens [expr {$i + 2}]] ne ";"} {
                fail $text $source $at "expected ';' after attribute '$token'"
            }
            set group [lindex $stack end]
            if {[dict exists $group attributes $token]} {
                fail $text $source $at "attribute '$token' is given twice in [group_label $group]"
            }
            dict set group attributes $token [token_value $value]
            lset stack end $group
            incr i 4
            continue
        }
        if {$operator ne "("} {
            fail $text $source $at "expected ':' or '(' after '$token', found '$operator'"
        }

        # Read the arguments of a group or complex attribute
        set args {}
        set expect value
        while 1 {
            if {$i >= $count} {
                fail $text $source $at "the file ends inside the arguments of '$token'"
            }
            set next [lindex $tokens $i]
            incr i 2
            if {$next eq ")"} {
                if {$expect eq "value" && [llength $args] > 0} {
                    fail $text $source $at "'$token' has an empty argument"
                }
                break
            }
            if {$expect eq "value" && [is_value $next]} {
                lappend args [token_value $next]
                set expect comma
            } elseif {$expect eq "comma" && $next eq ","} {
                set expect value
            } else {
                fail $text $source $at "unexpected '$next' in the arguments of '$token'"
            }
        }

        # Open a group or keep a complex attribute
        set next [lindex $tokens $i]
        if {$next eq "\{"} {
            lappend stack [dict create type $token args $args attributes {} complex {} groups {} at $at]
            incr i 2
        } elseif {$next eq ";"} {
            set group [lindex $stack end]
            set complex [dict get $group complex]
            dict lappend complex $token $args
            dict set group complex $complex
            lset stack end $group
            incr i 2
        } else {
            fail $text $source $at "expected '\{' or ';' after '$token (...)'"
        }
    }

    # Demand exactly one closed library group
    if {[llength $stack] > 1} {
        set open [lindex $stack end]
        error "$source ends inside [group_label $open], opened at line [line_of $text [dict get $open at]]"
    }
    set top [lindex $stack 0]
    set groups [dict get $top groups]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"
            || [dict size [dict get $top attributes]] > 0 || [dict size [dict get $top complex]] > 0} {
        error "$source does not hold exactly one library group and nothing else"
    }
    return [lindex $groups 0]
}

# Name a group for messages, as type (args)
proc mcml::char::group_label {group} {
    return "[dict get $group type] ([join [dict get $group args] {, }])"
}

# Return the child groups of a type, optionally with one name
proc mcml::char::liberty_groups {group type {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type
                && ($name eq "*" || [lindex [dict get $child args] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

# Return the one child group of a type and name
proc mcml::char::liberty_group {group type {name *}} {
    set found [liberty_groups $group $type $name]
    set what [expr {$name eq "*" ? $type : "$type ($name)"}]
    if {[llength $found] == 0} {
        error "[group_label $group] has no $what"
    }
    if {[llength $found] > 1} {
        error "[group_label $group] has [llength $found] groups $what"
    }
    return [lindex $found 0]
}

# Test whether a group has a simple attribute
proc mcml::char::has_attribute {group name} {
    return [dict exists $group attributes $name]
}

# Return a simple attribute
proc mcml::char::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "[group_label $group] has no attribute '$name'"
    }
    return [dict get $group attributes $name]
}

# Refuse a value that is not a finite number
proc mcml::char::finite {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what is '$value', which is not a number"
    }
    return $value
}

# Return a simple attribute that must be a finite number
proc mcml::char::number_attribute {group name} {
    return [finite "[group_label $group] attribute '$name'" [attribute $group $name]]
}

# Return the arguments of a complex attribute given once
proc mcml::char::complex_attribute {group name} {
    if {![dict exists $group complex $name]} {
        error "[group_label $group] has no attribute '$name'"
    }
    set all [dict get $group complex $name]
    if {[llength $all] != 1} {
        error "[group_label $group] gives attribute '$name' [llength $all] times"
    }
    return [lindex $all 0]
}

# Split a list of numbers written as Liberty strings
proc mcml::char::numbers {what arguments} {
    set found {}
    foreach argument $arguments {
        foreach word [split $argument ,] {
            lappend found [finite "$what entry" [string trim $word]]
        }
    }
    return $found
}

# Return a table group as index_1, index_2 and rows of values
#
# A table without its own indices takes them from the library's
# template of the same name. A one-dimensional table has no index_2
# and a single row, and a scalar table has one value and no indices.
proc mcml::char::table {group {library {}}} {
    set label [group_label $group]
    set template {}
    if {$library ne "" && [llength [dict get $group args]] > 0} {
        set name [lindex [dict get $group args] 0]
        foreach kind {lu_table_template power_lut_template} {
            foreach found [liberty_groups $library $kind $name] {
                set template $found
            }
        }
    }
    set table [dict create]
    foreach index {index_1 index_2} {
        set source $group
        if {![dict exists $group complex $index] && $template ne ""
                && [dict exists $template complex $index]} {
            set source $template
        }
        set axis {}
        if {[dict exists $source complex $index]} {
            set axis [numbers "$label $index" [complex_attribute $source $index]]
        }
        foreach x [lrange $axis 0 end-1] y [lrange $axis 1 end] {
            if {$y <= $x} {
                error "$label $index does not rise at '$y'"
            }
        }
        dict set table $index $axis
    }

    # Check the shape of the values
    set rows {}
    foreach row [complex_attribute $group values] {
        lappend rows [numbers "$label values" [list $row]]
    }
    if {[llength [dict get $table index_1]] == 0} {
        if {[llength [concat {*}$rows]] != 1} {
            error "$label has no index_1 and more than one value"
        }
        dict set table values $rows
        return $table
    }
    set height [llength [dict get $table index_1]]
    set width [llength [dict get $table index_2]]
    if {$width == 0} {
        set rows [list [concat {*}$rows]]
        set width $height
        set height 1
    }
    if {[llength $rows] != $height} {
        error "$label has [llength $rows] rows of values for $height index_1 points"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$label has a row of [llength $row] values for $width index_2 points"
        }
    }
    dict set table values $rows
    return $table
}

# Return one entry of a table, counting from zero
proc mcml::char::table_entry {table i j} {
    set values [dict get $table values]
    if {$i < 0 || $i >= [llength $values] || $j < 0 || $j >= [llength [lindex $values 0]]} {
        error "table has no entry ($i, $j) in [llength $values] by [llength [lindex $values 0]]"
    }
    return [lindex $values $i $j]
}

# Return the least and greatest entries of a table
proc mcml::char::table_range {table} {
    set all [concat {*}[dict get $table values]]
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

# Find the grid cell of a value on one axis
proc mcml::char::bracket {axis value what} {
    set last [expr {[llength $axis] - 1}]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$value < $low - 1e-12 * abs($low) || $value > $high + 1e-12 * abs($high)} {
        error "$what $value lies outside the table's range $low to $high"
    }
    if {$last == 0} {
        return {0 0 0.0}
    }
    for {set k 0} {$k < $last - 1} {incr k} {
        if {$value <= [lindex $axis [expr {$k + 1}]]} {
            break
        }
    }
    set x0 [lindex $axis $k]
    set x1 [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {$k + 1}] [expr {($value - $x0) / double($x1 - $x0)}]]
}

# Interpolate a two-dimensional table between its grid points
#
# A point outside the table raises an error, because extrapolated
# delays are not compared with anything.
proc mcml::char::interpolate {table x y} {
    if {[llength [dict get $table index_2]] == 0} {
        error "table has no index_2, so it cannot be interpolated in two dimensions"
    }
    lassign [bracket [dict get $table index_1] $x index_1] i0 i1 u
    lassign [bracket [dict get $table index_2] $y index_2] j0 j1 v
    set a [table_entry $table $i0 $j0]
    set b [table_entry $table $i0 $j1]
    set c [table_entry $table $i1 $j0]
    set d [table_entry $table $i1 $j1]
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# Return the cell group of a library
proc mcml::char::liberty_cell {library name} {
    return [liberty_group $library cell $name]
}

# Return the names of the cells of a library
proc mcml::char::cell_names {library} {
    return [lmap cell [liberty_groups $library cell] {lindex [dict get $cell args] 0}]
}

# Return the signal pin groups of a cell in file order
proc mcml::char::signal_pins {cell} {
    return [liberty_groups $cell pin]
}

# Return the pin names of a cell's power and ground pins
proc mcml::char::power_pin_names {cell} {
    return [lmap pin [liberty_groups $cell pg_pin] {lindex [dict get $pin args] 0}]
}

# Return the timing arcs of an output pin
#
# Each arc is a dict of related (one pin), type, sense and the timing
# group. A related_pin that lists several pins gives one arc each.
proc mcml::char::timing_arcs {pin} {
    set arcs {}
    foreach timing [liberty_groups $pin timing] {
        set type combinational
        if {[has_attribute $timing timing_type]} {
            set type [attribute $timing timing_type]
        }
        set sense {}
        if {[has_attribute $timing timing_sense]} {
            set sense [attribute $timing timing_sense]
        }
        foreach related [attribute $timing related_pin] {
            lappend arcs [dict create related $related type $type sense $sense timing $timing]
        }
    }
    return $arcs
}

# Return the timing group of the one arc from a pin
#
# The arc is looked for on the named output pin, or on every pin of
# the cell when none is named. Where a pin has arcs for several side
# states, each with a when, and one without, the one without is taken.
proc mcml::char::arc_timing {cell related {output *}} {
    set found {}
    foreach pin [liberty_groups $cell pin $output] {
        foreach arc [timing_arcs $pin] {
            if {[dict get $arc related] eq $related} {
                lappend found $arc
            }
        }
    }
    if {[llength $found] > 1} {
        set plain [lmap arc $found {
            if {[has_attribute [dict get $arc timing] when]} continue
            set arc
        }]
        if {[llength $plain] == 1} {
            set found $plain
        }
    }
    if {[llength $found] != 1} {
        set where [expr {$output eq "*" ? "" : " pin $output"}]
        error "[lindex [dict get $cell args] 0]$where has [llength $found] timing arcs from $related"
    }
    return [dict get [lindex $found 0] timing]
}

# Return one entry of a timing table of a cell
proc mcml::char::lookup {library cell pin related kind i j} {
    set timing [arc_timing [liberty_cell $library $cell] $related $pin]
    return [table_entry [table [liberty_group $timing $kind] $library] $i $j]
}

# Return the scale of a library unit in SI units
#
# The kinds are time, capacitance, leakage, voltage and current.
proc mcml::char::unit_scale {library kind} {
    variable prefixes
    switch -- $kind {
        time { set text [attribute $library time_unit]; set base s }
        leakage { set text [attribute $library leakage_power_unit]; set base W }
        voltage { set text [attribute $library voltage_unit]; set base V }
        current { set text [attribute $library current_unit]; set base A }
        capacitance {
            lassign [complex_attribute $library capacitive_load_unit] count word
            set text $count[string tolower $word]
            set base f
        }
        default {
            error "no Liberty unit is named '$kind'"
        }
    }
    set pattern [format {^\s*([0-9.]+)\s*([fpnumk]?)%s\s*$} $base]
    if {![regexp -nocase $pattern $text -> count prefix]
            || ![string is double -strict $count]} {
        error "[group_label $library] $kind unit '$text' cannot be read"
    }
    return [expr {$count * [dict get $prefixes [string tolower $prefix]]}]
}
