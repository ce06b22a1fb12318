# Datasheet writer

package require json
package require csv
package require sha256

namespace eval mcml::char {
    # Cells with a datasheet, their figure prefix, their kit counterpart,
    # the inputs whose slowest arc the kit's delay takes, and the input
    # pins that the delay bench loads each output with
    variable sheets [dict create \
        mcml_buf_1 {prefix buf kit sg13g2_buf_1 inputs {A} loads {A A} summary "gated buffer with complementary MCML outputs"} \
        mcml_and2_1 {prefix and2 kit sg13g2_and2_1 inputs {A B} loads {A B} summary "gated two-input AND with complementary MCML outputs (AND2 and NAND2)"} \
        mcml_xor2_1 {prefix xor2 kit sg13g2_xor2_1 inputs {A B} loads {A B} summary "gated two-input exclusive OR with complementary MCML outputs (XOR2 and XNOR2)"}]

    # The kit's standard-cell Liberty file at each corner
    variable kit_files [dict create \
        tt sg13g2_stdcell_typ_1p20V_25C.lib \
        ss sg13g2_stdcell_slow_1p08V_125C.lib]

    # Signal level of each pin name
    variable pin_levels [dict create \
        A MCML A_N MCML B MCML B_N MCML S MCML S_N MCML CI MCML CI_N MCML \
        D MCML D_N MCML CK MCML CK_N MCML Y MCML Y_N MCML Q MCML Q_N MCML \
        CO MCML CO_N MCML SLEEPB CMOS VRFP {analog bias} VRFN {analog bias} \
        IREF {analog, 10 µA sunk} VDD power VSS ground]

    # Measured quantities: name, label, figure, unit in the run, unit shown,
    # which value a corner keeps, and the spec row at each corner
    variable quantities {
        {swing {swing, smallest single-ended} swing_v V V least {tt %s_swing_tt ss %s_swing_ss}}
        {tail {tail current} tail_ua uA µA greatest {tt %s_tail_ua ss %s_tail_ua}}
        {sleep {sleep current} sleep_na nA nA greatest {tt %s_sleep_na ss %s_sleep_na}}
        {delay {delay, fan-out of two} delay_ps ps ps greatest {tt %s_delay_ps ss %s_delay_ps}}
        {toggle {maximum toggle rate} toggle_ghz GHz GHz least {tt %s_toggle_ghz ss %s_toggle_ghz}}
        {wake {wake-up settling time, low output within 10 % of the swing} wake_ns ns ns greatest {tt %s_wake_ns ss %s_wake_ns}}
    }

    # Columns of values.csv, in order
    variable value_columns {row where value unit netlist}

    # Measured quantities of the bias cell: label, spec row, figure of the
    # bias bench, unit shown and which value a corner keeps
    variable bias_quantities {
        {{replica swing error against 0.40 V} bias_swing swing_error_pct % greatest}
        {{phase margin of the VRFP loop, one buffer} bias_stability_small pm_small_deg ° least}
        {{phase margin of the VRFP loop, 64 buffers} bias_stability_large pm_large_deg ° least}
        {{deep-sleep wake-up, VRFP and VRFN within 5 mV} bias_wake wake_ns ns greatest}
        {{group wake-up, VRFP within 5 mV} bias_group_wake group_wake_ns ns greatest}
        {{deep-sleep current over awake current, VDD and IREF} bias_sleep sleep_ratio A/A greatest}
    }

    # Signal level of each pin of the bias cell
    variable bias_pin_levels [dict create \
        IREF {analog, 10 µA flows into the pin} SLEEPB {CMOS, low for deep sleep} \
        VRFP {analog, load bias of the group} VRFN {analog, tail bias of the group} \
        VDD power VSS ground]
}

# Read a command's options and its words, or stop with its usage
#
# The defaults name every option that the command takes. The result is
# the options and the remaining words, of which there must be count.
proc mcml::char::command_line {arguments defaults count usage} {
    set options $defaults
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option] || $value eq ""} {
            puts stderr $usage
            exit 2
        }
        dict set options $option $value
    }
    if {[llength $arguments] != $count} {
        puts stderr $usage
        exit 2
    }
    return [list $options $arguments]
}

# Return the kit's Liberty file of each corner
proc mcml::char::kit_libraries {} {
    global env
    variable kit_files
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's Liberty files cannot be found"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    return [dict map {corner name} $kit_files {file join $folder $name}]
}

# Read a sign-off run from its report.json and spec/values.csv
#
# The result holds the report's name, version, verdict, figures and
# inputs, and values, a list of dicts with the columns of values.csv.
proc mcml::char::read_run {report_path values_path} {
    set text [read_text $report_path "the sign-off report"]
    if {[catch {json::json2dict $text} report]} {
        error "the sign-off report $report_path is not JSON: $report"
    }
    foreach key {version name verdict figures inputs} {
        if {![dict exists $report $key]} {
            error "the sign-off report $report_path has no '$key'"
        }
    }
    set run [dict create report $report_path values_path $values_path]
    foreach key {version name verdict figures inputs} {
        dict set run $key [dict get $report $key]
    }

    # Read the values, one row a line
    variable value_columns
    set lines [split [string trimright [read_text $values_path "the spec values"] \n] \n]
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    if {$header ne $value_columns} {
        error "$values_path has the columns '[join $header ,]', not '[join $value_columns ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != [llength $value_columns]} {
            error "$values_path line $number has [llength $fields] fields, not [llength $value_columns]"
        }
        set entry [dict create]
        foreach column $value_columns field $fields {
            dict set entry $column $field
        }
        finite "$values_path line $number value" [dict get $entry value]
        lappend values $entry
    }
    dict set run values $values
    return $run
}

# Return the corner of a value's place, the first word of where
proc mcml::char::corner_of {where} {
    if {![regexp {^[^\s,]+} $where corner]} {
        error "place '$where' names no corner"
    }
    return $corner
}

# Pick the least or greatest of a list of numbers
proc mcml::char::pick {choice numbers} {
    switch -- $choice {
        least { return [tcl::mathfunc::min {*}$numbers] }
        greatest { return [tcl::mathfunc::max {*}$numbers] }
    }
    error "no choice is named '$choice'"
}

# Return the value of a spec row at a corner
#
# A row measured at several points of the corner gives the least or the
# greatest of them, as asked. The result holds value, unit and netlist.
proc mcml::char::run_value {run row corner choice unit} {
    set found {}
    foreach entry [dict get $run values] {
        if {[dict get $entry row] eq $row && [corner_of [dict get $entry where]] eq $corner} {
            lappend found $entry
        }
    }
    if {[llength $found] == 0} {
        error "the run in [dict get $run values_path] has no value of $row at $corner"
    }
    foreach entry $found {
        if {[dict get $entry unit] ne $unit} {
            error "$row at $corner is in '[dict get $entry unit]', not $unit"
        }
    }
    set value [pick $choice [lmap entry $found {dict get $entry value}]]
    foreach entry $found {
        if {[dict get $entry value] == $value} {
            return [dict create value $value unit $unit netlist [dict get $entry netlist]]
        }
    }
}

# Return a figure of the run's report
proc mcml::char::run_figure {run name} {
    if {![dict exists $run figures $name]} {
        error "the sign-off report [dict get $run report] has no figure $name"
    }
    return [finite "figure $name" [dict get $run figures $name]]
}

# Refuse a file that the run did not judge in its present form
proc mcml::char::check_judged {run path root} {
    set full [file normalize $path]
    set base [file normalize $root]
    set key [string range $full [string length $base/] end]
    if {![string match $base/* $full] || ![dict exists $run inputs $key]} {
        error "the run in [dict get $run report] did not read $path"
    }
    if {[sha2::sha256 -hex -filename $full] ne [dict get $run inputs $key]} {
        error "$path has changed since the run in [dict get $run report]"
    }
}

# Return the kit cell's area, leakage and delay at one corner
#
# The delay is interpolated at the given input slew (s) and load (F),
# and is the slowest of the rise and fall delays of the arcs from the
# inputs.
proc mcml::char::kit_figures {path name inputs slew load corner} {
    set library [read_liberty $path]
    set conditions [mcml::char::corner $corner]
    set vdd [number_attribute $library nom_voltage]
    set temp [number_attribute $library nom_temperature]
    if {abs($vdd - [dict get $conditions vdd]) > 1e-6 || abs($temp - [dict get $conditions temp]) > 1e-6} {
        error "$path is at $vdd V and $temp C, not at the $corner corner ([dict get $conditions vdd] V, [dict get $conditions temp] C)"
    }
    set cell [liberty_cell $library $name]
    set time [unit_scale $library time]
    set capacitance [unit_scale $library capacitance]

    # Interpolate the arc from each input
    set delays [dict create cell_rise {} cell_fall {}]
    foreach input $inputs {
        set timing [arc_timing $cell $input]
        foreach kind {cell_rise cell_fall} {
            dict lappend delays $kind [expr {$time * [interpolate \
                [table [liberty_group $timing $kind] $library] \
                [expr {$slew / $time}] [expr {$load / $capacitance}]]}]
        }
    }
    dict for {kind values} $delays {
        dict set delays $kind [pick greatest $values]
    }

    return [dict create \
        library [lindex [dict get $library args] 0] \
        area [number_attribute $cell area] \
        leakage [expr {[number_attribute $cell cell_leakage_power] * [unit_scale $library leakage]}] \
        rise [dict get $delays cell_rise] fall [dict get $delays cell_fall] \
        delay [pick greatest [dict values $delays]]]
}

# Return an input pin's capacitance in F
proc mcml::char::pin_capacitance {library cell pin} {
    set group [liberty_group [liberty_cell $library $cell] pin $pin]
    return [expr {[number_attribute $group capacitance] * [unit_scale $library capacitance]}]
}

# Describe in words a load made of input pins
proc mcml::char::load_words {pins} {
    set counts [dict create]
    foreach pin $pins {
        dict incr counts $pin
    }
    set terms {}
    dict for {pin count} $counts {
        if {![dict exists {1 {} 2 {twice } 3 {three times }} $count]} {
            error "a load of $count $pin pins is not described"
        }
        lappend terms "[dict get {1 {} 2 {twice } 3 {three times }} $count]the capacitance of the $pin pin"
    }
    if {[llength $terms] == 0} {
        error "a load of no input pins is not described"
    }
    return [join $terms " plus "]
}

# Join words as a list in a sentence
proc mcml::char::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Describe the conditions of a corner in words
proc mcml::char::describe_corner {name} {
    set conditions [mcml::char::corner $name]
    set models [dict get {tt typical ss slow ff fast} [dict get $conditions process]]
    set text "The $name corner is [format %.2f [dict get $conditions vdd]] V and [dict get $conditions temp] °C with the kit's $models models"
    if {[dict get $conditions res] eq "wcs" || [dict get $conditions cap] eq "wcs"} {
        append text " and worst-case parasitics"
    }
    return $text.
}

# Format a number with a count of significant digits and no exponent
proc mcml::char::significant {value digits} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    return [format %.${decimals}f $value]
}

# Return the lines of a reStructuredText list table
proc mcml::char::rst_table {widths rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

# Return a section heading
proc mcml::char::rst_heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# Write the datasheet of one cell from one named sign-off run
#
# The settings are run_name, report, values, libs and kit_libs (a file
# of each corner), slew (the delay bench's input slew in s), load (F, or
# empty for twice the input pin's capacitance), root and generator.
proc mcml::char::datasheet {name settings} {
    variable sheets
    variable quantities
    variable pin_levels
    if {![dict exists $sheets $name]} {
        error "no datasheet is defined for $name; there are datasheets of [join [dict keys $sheets] {, }]"
    }
    set sheet [dict get $sheets $name]
    set prefix [dict get $sheet prefix]
    set kit [dict get $sheet kit]
    set inputs [dict get $sheet inputs]
    set loaded [dict get $sheet loads]
    set corners [corner_names]
    set run [read_run [dict get $settings report] [dict get $settings values]]
    set run_name [string trim [dict get $settings run_name]]
    if {$run_name eq ""} {
        error "the sign-off run has no name"
    }
    set slew [finite "input slew" [dict get $settings slew]]

    # Read the libraries that the run judged
    set libraries [dict create]
    foreach corner $corners {
        if {![dict exists $settings libs $corner]} {
            error "no Liberty file of $name is given for the $corner corner"
        }
        set path [dict get $settings libs $corner]
        check_judged $run $path [dict get $settings root]
        dict set libraries $corner [read_liberty $path]
    }
    set typical [dict get $libraries [lindex $corners 0]]
    set cell [liberty_cell $typical $name]

    # Gather the measured values of every corner
    set measured [dict create]
    set other_netlists {}
    foreach quantity $quantities {
        lassign $quantity key label figure unit shown choice rows
        foreach corner $corners {
            if {![dict exists $rows $corner]} {
                error "$key has no spec row at the $corner corner"
            }
            set row [format [dict get $rows $corner] $prefix]
            set found [run_value $run $row $corner $choice $unit]
            dict set measured $key $corner [dict get $found value]
            if {[dict get $found netlist] ne "layout"} {
                lappend other_netlists "$row at $corner was measured on the [dict get $found netlist] netlist"
            }
        }
    }
    set area [run_figure $run $name.area_um2]

    # Compare with the kit's cell at the same load and slew
    set compared [dict create]
    foreach corner $corners {
        if {![dict exists $settings kit_libs $corner]} {
            error "no kit Liberty file is given for the $corner corner"
        }
        set load [dict get $settings load]
        if {$load eq ""} {
            set load 0.0
            foreach pin $loaded {
                set load [expr {$load + [pin_capacitance [dict get $libraries $corner] $name $pin]}]
            }
        }
        finite "load" $load
        set figures [kit_figures [dict get $settings kit_libs $corner] $kit $inputs $slew $load $corner]
        dict set figures load $load
        dict set compared $corner $figures
    }

    # Head the sheet
    set lines [list ".. Generated by [dict get $settings generator] from the sign-off run named in it" ""]
    lappend lines {*}[rst_heading $name =]
    lappend lines "``$name`` is a [dict get $sheet summary]. While SLEEPB is high, the cell steers its tail current through one of its two loads and its outputs follow the functions below. While SLEEPB is low, its loads are off, the cell draws only leakage and both outputs fall towards VSS, so a sleeping cell drives no valid MCML level." ""

    # List the functions and pins
    lappend lines {*}[rst_heading Function -]
    set rows [list {Output Function}]
    foreach pin [signal_pins $cell] {
        if {[attribute $pin direction] eq "output"} {
            lappend rows [list "``[lindex [dict get $pin args] 0]``" "``[attribute $pin function]``"]
        }
    }
    lappend lines {*}[rst_table {20 80} $rows] ""
    lappend lines "The outputs of a sleeping cell may only drive cells of the same sleep group." ""
    lappend lines {*}[rst_heading Pins -]
    set rows [list {Pin Direction Level}]
    foreach pin [concat [liberty_groups $cell pin] [liberty_groups $cell pg_pin]] {
        set pin_name [lindex [dict get $pin args] 0]
        if {![dict exists $pin_levels $pin_name]} {
            error "$name pin $pin_name has no known signal level"
        }
        if {[dict get $pin type] eq "pg_pin"} {
            set direction supply
        } else {
            set direction [attribute $pin direction]
        }
        lappend rows [list "``$pin_name``" $direction [dict get $pin_levels $pin_name]]
    }
    lappend lines {*}[rst_table {20 30 50} $rows] ""
    lappend lines "Inputs must always be driven as a complementary pair." ""

    # Give the measured table
    lappend lines {*}[rst_heading "Measured performance" -]
    set netlist "the netlist extracted from the layout"
    lappend lines "Every figure in this section was measured in $run_name, by signoff [dict get $run version] on $netlist. That run ended SIGNOFF [dict get $run verdict]." ""
    set described [lmap corner $corners {describe_corner $corner}]
    lappend lines "[join $described { }] Where a row was measured at more than one point of a corner, the table gives the least swing and toggle rate and the greatest current, delay and wake-up settling time." ""
    set header [list Quantity Figure Unit {*}$corners]
    set rows [list $header]
    foreach quantity $quantities {
        lassign $quantity key label figure unit shown
        set row [list $label "``$prefix.$figure``" $shown]
        foreach corner $corners {
            lappend row [significant [dict get $measured $key $corner] 3]
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table [list 30 20 10 {*}[lrepeat [llength $corners] 20]] $rows] ""
    foreach note $other_netlists {
        lappend lines "Note that $note, not on the extracted layout." ""
    }
    set ends [lsort -unique [lmap direction {rise fall} {
        format %g [number_attribute $typical output_threshold_pct_$direction]
    }]]
    if {[llength $ends] != 1} {
        error "the Liberty file's rising and falling output thresholds differ, so the SLEEPB arc has no single end"
    }
    lappend lines "The wake-up settling time holds only when the cell and its two loads are all that wake on their bias cell. When a larger group wakes, the charge of its load gates lifts VRFP, and the cells settle only after the bias loop has brought VRFP back, so in a group of 64 cells they are not settled after this time. After SLEEPB rises, a block must wait until its group has settled before it clocks data. The SLEEPB arc in the Liberty files ends at the output threshold of $ends % of the swing and is shorter still." ""
    lappend lines "The cell covers [significant $area 4] µm² (figure ``$name.area_um2`` of the same run)." ""

    # Compare with the kit's cell
    lappend lines {*}[rst_heading "Comparison with $kit" -]
    set sources [lmap corner $corners {format "%s (%s)" [dict get $compared $corner library] $corner}]
    if {[dict get $settings load] eq ""} {
        set load_words "[load_words $loaded] of $name in the library of that corner"
    } else {
        set load_words "the load that the delay bench drives"
    }
    lappend lines "The kit's ``$kit`` is given beside ``$name`` at the same corner, load and input slew. Its figures are read from the kit's Liberty libraries [join_words $sources]. Its delay is interpolated in the kit's tables at an input slew of [significant [expr {$slew * 1e12}] 3] ps and at the load in the table, which is $load_words, and it is [expr {[llength $inputs] > 1 ? "the slowest of its rise and fall delays from [join_words [lmap pin $inputs {format ``%s`` $pin}]]" : "the slower of its rise and fall delays"}]." ""
    lappend lines "The power of ``$name`` is VDD times its tail current while active and VDD times its sleep current while asleep. The kit's cell has no sleep mode, so its leakage stands in both power rows, and its switching power, which grows with the toggle rate, is not included." ""
    set header [list Quantity Unit]
    foreach corner $corners {
        lappend header "``$name`` $corner" "``$kit`` $corner"
    }
    set rows [list $header]
    set row [list area µm²]
    foreach corner $corners {
        lappend row [significant $area 4] [significant [dict get $compared $corner area] 4]
    }
    lappend rows $row
    set row [list load fF]
    foreach corner $corners {
        set load [significant [expr {[dict get $compared $corner load] * 1e15}] 3]
        lappend row $load $load
    }
    lappend rows $row
    set row [list delay ps]
    foreach corner $corners {
        lappend row [significant [dict get $measured delay $corner] 3] \
            [significant [expr {[dict get $compared $corner delay] * 1e12}] 3]
    }
    lappend rows $row
    foreach {label key scale unit} {{power while active} tail 1e6 µW {power while asleep} sleep 1e9 nW} {
        set row [list $label $unit]
        foreach corner $corners {
            set vdd [dict get [mcml::char::corner $corner] vdd]
            set current [expr {[dict get $measured $key $corner] * ($key eq "tail" ? 1e-6 : 1e-9)}]
            lappend row [significant [expr {$vdd * $current * $scale}] 3] \
                [significant [expr {[dict get $compared $corner leakage] * $scale}] 3]
        }
        lappend rows $row
    }
    lappend lines {*}[rst_table [list 20 10 {*}[lrepeat [expr {2 * [llength $corners]}] 15]] $rows]
    return "[join $lines \n]\n"
}

# Return the value of one line of a limits file
#
# Only the plain forms of the limits file are taken: a string, a number,
# a boolean and an array on one line. Anything else fails, so that no
# limit is lost to a line the reader cannot follow.
proc mcml::char::toml_value {text where} {
    set string {"(?:[^"\\]|\\.)*"}
    set number {[+-]?[0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?}
    if {[regexp "^$string\$" $text]} {
        return [subst -nocommands -novariables [string range $text 1 end-1]]
    }
    if {[regexp "^$number\$" $text]} {
        return [finite "$where value" $text]
    }
    if {$text in {true false}} {
        return $text
    }

    # Split a one-line array
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        set rest [string trim $body]
        while {$rest ne ""} {
            if {![regexp "^($string|$number)\\s*(?:,\\s*|\$)(.*)\$" $rest -> item rest]} {
                error "$where has the array '$text', which cannot be read at '$rest'"
            }
            lappend items [toml_value $item $where]
        }
        return $items
    }
    error "$where has the value '$text', which is no string, number, boolean or one-line array"
}

# Read the spec rows of a limits file
#
# The result maps each row's name to its keys (figure, min, max, unit,
# corners and the rest).
proc mcml::char::read_limits {path} {
    set text [read_text $path "the specification"]
    set specs [dict create]
    set starts [dict create]
    set table {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # Skip blanks and comments
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Open a table
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $line -> table] || [regexp {^\[([A-Za-z0-9_.-]+)\]$} $line -> table]} {
            if {$table eq "spec"} {
                incr count
                dict set specs $count {}
                dict set starts $count $number
            }
            continue
        }

        # Read a key and its value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number cannot be read: '$line'"
        }
        set value [toml_value $value "$path line $number"]
        if {$table eq "spec"} {
            if {[dict exists $specs $count $key]} {
                error "$path line $number gives '$key' twice in one spec row"
            }
            dict set specs $count $key $value
        }
    }

    # Index the rows by name
    set rows [dict create]
    dict for {count entry} $specs {
        if {![dict exists $entry name]} {
            error "the spec row at $path line [dict get $starts $count] has no name"
        }
        set name [dict get $entry name]
        if {[dict exists $rows $name]} {
            error "$path gives the spec row $name twice"
        }
        dict set rows $name $entry
    }
    return $rows
}

# Return a spec row that holds a figure at every corner
proc mcml::char::spec_row {limits path row figure corners} {
    if {![dict exists $limits $row]} {
        error "the specification $path has no row $row"
    }
    set entry [dict get $limits $row]
    if {![dict exists $entry figure] || [dict get $entry figure] ne $figure} {
        error "the spec row $row of $path is not of the figure $figure"
    }
    if {![dict exists $entry unit]} {
        error "the spec row $row of $path has no unit"
    }
    if {[dict exists $entry corners]} {
        foreach corner $corners {
            if {$corner ni [dict get $entry corners]} {
                error "the spec row $row of $path does not hold at $corner"
            }
        }
    }
    return $entry
}

# Format a limit as short as it is exact, small ones with an exponent
proc mcml::char::limit_number {value} {
    if {$value == 0 || abs($value) >= 1e-3} {
        return [format %g $value]
    }
    set text [format %e $value]
    regsub {\.?0+e} $text e text
    regsub {e([+-])0*([0-9])} $text {e\1\2} text
    return $text
}

# Describe the limit of a spec row in words
proc mcml::char::limit_words {row entry} {
    set low [dict exists $entry min]
    set high [dict exists $entry max]
    if {$low && $high} {
        return "from [limit_number [dict get $entry min]] to [limit_number [dict get $entry max]]"
    }
    if {$low} {
        return "at least [limit_number [dict get $entry min]]"
    }
    if {$high} {
        return "at most [limit_number [dict get $entry max]]"
    }
    error "the spec row $row has no limit"
}

# Format a number with a count of significant digits, small ones with an exponent
proc mcml::char::plain_number {value digits} {
    if {$value == 0 || abs($value) >= 1e-3} {
        return [significant $value $digits]
    }
    set text [format %.[expr {$digits - 1}]e $value]
    regsub {e([+-])0*([0-9])} $text {e\1\2} text
    return $text
}

# Return a path inside the project relative to its root
proc mcml::char::project_path {path root} {
    set full [file normalize $path]
    set base [file normalize $root]
    if {[string match $base/* $full]} {
        return [string range $full [string length $base/] end]
    }
    return $path
}

# Write the datasheet of the bias cell from one named sign-off run
#
# The settings are run_name, report, values, libs (a Liberty file of
# each corner, of which the first gives the pins), limits (the locked
# specification), root and generator.
proc mcml::char::bias_datasheet {settings} {
    variable bias_quantities
    variable bias_pin_levels
    set name mcml_bias_1
    set corners [corner_names]
    set run [read_run [dict get $settings report] [dict get $settings values]]
    set run_name [string trim [dict get $settings run_name]]
    if {$run_name eq ""} {
        error "the sign-off run has no name"
    }
    set limits_path [dict get $settings limits]
    set limits [read_limits $limits_path]

    # Read the pins from the library that the run judged
    set typical [lindex $corners 0]
    if {![dict exists $settings libs $typical]} {
        error "no Liberty file of $name is given for the $typical corner"
    }
    set path [dict get $settings libs $typical]
    check_judged $run $path [dict get $settings root]
    set cell [liberty_cell [read_liberty $path] $name]
    set pins [concat [liberty_groups $cell pin] [liberty_groups $cell pg_pin]]
    set pin_names [lmap pin $pins {lindex [dict get $pin args] 0}]
    if {[lsort $pin_names] ne [lsort [dict keys $bias_pin_levels]]} {
        error "$name in $path has the pins [join $pin_names {, }], not [join [dict keys $bias_pin_levels] {, }]"
    }

    # Gather the measured values and limits
    set measured [dict create]
    set limit_text [dict create]
    set other_netlists {}
    foreach quantity $bias_quantities {
        lassign $quantity label row figure shown choice
        set entry [spec_row $limits $limits_path $row bias.$figure $corners]
        dict set limit_text $row [limit_words $row $entry]
        foreach corner $corners {
            set found [run_value $run $row $corner $choice [dict get $entry unit]]
            dict set measured $row $corner [dict get $found value]
            if {[dict get $found netlist] ne "layout"} {
                lappend other_netlists "$row at $corner was measured on the [dict get $found netlist] netlist"
            }
        }
    }
    set area [run_figure $run $name.area_um2]
    set volts [dict create]
    foreach corner $corners {
        if {![dict exists $settings bench_logs $corner]} {
            error "no log of the bias bench is given for the $corner corner"
        }
        dict set volts $corner [bias_volts [dict get $settings bench_logs $corner]]
    }

    # Head the sheet
    set lines [list ".. Generated by [dict get $settings generator] from the sign-off run named in it" ""]
    lappend lines {*}[rst_heading $name =]
    set text "``$name`` sets the bias voltages VRFP and VRFN of one sleep group of MCML cells. It has no logic"
    if {[has_attribute $cell dont_use] && [attribute $cell dont_use] eq "true"} {
        append text ", and its Liberty cell is marked ``dont_use``"
    }
    lappend lines "$text." ""

    # Describe the function
    lappend lines {*}[rst_heading Function -]
    lappend lines "The cell sinks 10 µA at IREF into a reference diode and mirrors it up five times into a diode of one unit tail, whose gate is VRFN. A replica of one unit (a unit load with its gate on VRFP over a two-level stack of fully switched devices and a unit tail on VRFN) is held one swing of 0.40 V below VDD by an amplifier that drives VRFP. Every cell of the group takes its load bias from VRFP and its tail bias from VRFN." ""

    # List the pins
    lappend lines {*}[rst_heading Pins -]
    set rows [list {Pin Direction Level}]
    foreach pin $pins {
        set pin_name [lindex [dict get $pin args] 0]
        if {[dict get $pin type] eq "pg_pin"} {
            set direction supply
        } else {
            set direction [attribute $pin direction]
        }
        lappend rows [list "``$pin_name``" $direction [dict get $bias_pin_levels $pin_name]]
    }
    lappend lines {*}[rst_table {20 30 50} $rows] ""
    lappend lines "The SLEEPB track of the cell lies at the height of the slices' SLEEPB track, so a block must not bridge the bias cell's track piece to a neighbouring slice's." ""

    # Give the modes and the sleep order
    lappend lines {*}[rst_heading Modes -]
    set rows [list {Mode {SLEEPB of the group} {SLEEPB of the bias cell} Current}]
    lappend rows {active high high {the cells' tails plus the bias cell's own}}
    lappend rows {{light sleep} low high {the bias cell only}}
    lappend rows {{deep sleep} low low {leakage only, IREF blocked}}
    lappend lines {*}[rst_table {20 20 20 40} $rows] ""
    lappend lines "While the bias cell's SLEEPB is low, a footer under the reference diode and its mirror is off, so IREF has no path to VSS. VRFN is then pulled to VSS and VRFP to VDD, and the cell draws only leakage." ""
    lappend lines "The bias cell may enter deep sleep only after its group's SLEEPB is low, and it must be awake again no later than the group. A cell that is awake while its bias cell sleeps sees VRFP at VDD and VRFN at VSS, so its loads and its tail are off, both its outputs fall towards VSS and its level is invalid. The bias cell's SLEEPB is a net of its own and must not be joined to the SLEEPB of its group." ""

    # Give the measured table
    lappend lines {*}[rst_heading "Measured performance" -]
    lappend lines "Every figure in this section was measured in $run_name, by signoff [dict get $run version] on the netlist extracted from the layout. That run ended SIGNOFF [dict get $run verdict]." ""
    set described [lmap corner $corners {describe_corner $corner}]
    lappend lines [join $described { }] ""
    lappend lines "The bias bench ``benches/bias.sp`` runs the cell with a group of 64 buffers on its bias nets. The deep-sleep wake-up is timed from the bias cell's SLEEPB with the group asleep, and the group wake-up from the group's SLEEPB with the bias cell awake. ``benches/bias_loop.tcl`` breaks the VRFP loop at the replica load's gate and reads its phase margin with one buffer and with the full group." ""
    lappend lines "The limits are the rows of the locked specification ``[project_path $limits_path [dict get $settings root]]``. Where a row was measured at more than one point of a corner, the table gives the least phase margin and the greatest value of every other quantity." ""
    set rows [list [list Quantity Figure Unit Limit {*}$corners]]
    foreach quantity $bias_quantities {
        lassign $quantity label row figure shown
        set cells [list $label "``bias.$figure``" $shown [dict get $limit_text $row]]
        foreach corner $corners {
            lappend cells [plain_number [dict get $measured $row $corner] 3]
        }
        lappend rows $cells
    }
    lappend lines {*}[rst_table [list 35 20 10 15 {*}[lrepeat [llength $corners] 10]] $rows] ""
    foreach note $other_netlists {
        lappend lines "Note that $note, not on the extracted layout." ""
    }
    lappend lines "In the same run the bias bench prints the bias nets awake with the group of 64 buffers on them, as below." ""
    set rows [list [list Net Unit {*}$corners]]
    foreach net {VRFP VRFN} {
        set cells [list "``$net``" V]
        foreach corner $corners {
            lappend cells [plain_number [dict get $volts $corner $net] 3]
        }
        lappend rows $cells
    }
    lappend lines {*}[rst_table [list 30 20 {*}[lrepeat [llength $corners] 25]] $rows] ""
    lappend lines "The cell covers [significant $area 4] µm² (figure ``$name.area_um2`` of the same run)."
    return "[join $lines \n]\n"
}

# Return VRFP and VRFN from the log of a bias bench run
#
# The bench prints one line of its operating point awake. A log without
# exactly one such line, or with a value that is not a number, fails.
proc mcml::char::bias_volts {path} {
    set text [read_text $path "the bias bench log"]
    set pattern {^bias: replica swing (\S+) V, VRFP (\S+) V, VRFN (\S+) V, bias current (\S+) A$}
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 5} {
        error "the bias bench log $path has [expr {[llength $found] / 5}] lines of the bias nets, not one"
    }
    lassign $found -> swing vrfp vrfn current
    foreach {net value} [list VRFP $vrfp VRFN $vrfn] {
        if {![string is double -strict $value] || $value != $value} {
            error "the bias bench log $path gives $net as '$value', which is not a number"
        }
    }
    return [dict create VRFP $vrfp VRFN $vrfn]
}
