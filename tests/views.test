# Liberty reader, Verilog and datasheet writer tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::char
package require sha256

# Return the whole text of a file
proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Write a scratch file and return its path
set scratch_files {}
proc scratch {text} {
    global scratch_files
    set channel [file tempfile path views]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    lappend scratch_files $path
    return $path
}

# Make a scratch folder and return its path
proc scratch_folder {} {
    global scratch_files
    close [file tempfile path views]
    file delete $path
    file mkdir $path
    lappend scratch_files $path
    return $path
}

# Compare two numbers to a part in a million
proc near {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-30)}]
}

# Read the draft library once
set draft_path [file join $cases draft_tt.lib]
set draft_text [slurp $draft_path]
set draft [mcml::char::read_liberty $draft_path]
set buf [mcml::char::liberty_cell $draft mcml_buf_1]

# Read the draft library

test liberty-1 {draft library and its cell} -body {
    list [dict get $draft args] [mcml::char::cell_names $draft]
} -result {mcml_tt mcml_buf_1}

test liberty-2 {units and thresholds} -body {
    list [mcml::char::unit_scale $draft time] [mcml::char::unit_scale $draft capacitance] \
        [mcml::char::unit_scale $draft leakage] [mcml::char::unit_scale $draft current] \
        [mcml::char::attribute $draft slew_lower_threshold_pct_rise] \
        [mcml::char::attribute $draft slew_upper_threshold_pct_fall] \
        [mcml::char::attribute $draft input_threshold_pct_rise]
} -result {1e-9 1e-12 1e-12 1e-6 20 80 50}

test liberty-3 {signal pins in file order and power pins} -body {
    list [lmap pin [mcml::char::signal_pins $buf] {lindex [dict get $pin args] 0}] \
        [mcml::char::power_pin_names $buf]
} -result {{A A_N SLEEPB VRFP VRFN Y Y_N} {VDD VSS}}

test liberty-4 {functions, area and pin capacitance} -body {
    list [mcml::char::attribute [mcml::char::liberty_group $buf pin Y] function] \
        [mcml::char::attribute [mcml::char::liberty_group $buf pin Y_N] function] \
        [mcml::char::number_attribute $buf area] \
        [mcml::char::pin_capacitance $draft mcml_buf_1 A]
} -result {{A & SLEEPB} {!A & SLEEPB} 45.36 2e-15}

test liberty-5 {leakage groups keep their order} -body {
    lmap group [mcml::char::liberty_groups $buf leakage_power] {
        list [mcml::char::attribute $group when] [mcml::char::attribute $group value]
    }
} -result {{SLEEPB 58000000} {!SLEEPB 10}}

test liberty-6 {template indices} -body {
    set template [mcml::char::liberty_group $draft lu_table_template delay_5x5]
    list [mcml::char::attribute $template variable_1] \
        [mcml::char::numbers index_1 [mcml::char::complex_attribute $template index_1]]
} -result {input_net_transition {0.01 0.02 0.04 0.08 0.16}}

test liberty-7 {table shape and axes} -body {
    set pin [mcml::char::liberty_group $buf pin Y]
    set timing [lindex [mcml::char::liberty_groups $pin timing] 0]
    set table [mcml::char::table [mcml::char::liberty_group $timing cell_rise] $draft]
    list [dict get $table index_1] [dict get $table index_2] \
        [llength [dict get $table values]] [lsort -unique [lmap row [dict get $table values] {llength $row}]]
} -result {{0.01 0.02 0.04 0.08 0.16} {0.001 0.002 0.004 0.008 0.016} 5 5}

test liberty-8 {lookup returns single entries} -body {
    list [mcml::char::lookup $draft mcml_buf_1 Y A cell_rise 0 0] \
        [mcml::char::lookup $draft mcml_buf_1 Y A cell_rise 4 4] \
        [mcml::char::lookup $draft mcml_buf_1 Y A cell_rise 1 3] \
        [mcml::char::lookup $draft mcml_buf_1 Y_N SLEEPB rise_transition 2 0]
} -result {0.0500 0.1100 0.0850 0.0480}

test liberty-9 {lookup of a missing arc fails} -body {
    mcml::char::lookup $draft mcml_buf_1 Y A_N cell_rise 0 0
} -returnCodes error -result {mcml_buf_1 pin Y has 0 timing arcs from A_N}

test liberty-10 {lookup outside the table fails} -body {
    mcml::char::lookup $draft mcml_buf_1 Y A cell_rise 5 0
} -returnCodes error -result {table has no entry (5, 0) in 5 by 5}

# Interpolate a table

set grid [dict create index_1 {1 2 4} index_2 {10 20} values {{1 3} {5 7} {9 19}}]

test interpolate-1 {a grid point gives its entry} -body {
    list [mcml::char::interpolate $grid 2 20] [mcml::char::interpolate $grid 4 10]
} -result {7.0 9.0}

test interpolate-2 {halfway on both axes} -body {
    list [mcml::char::interpolate $grid 1.5 15] [mcml::char::interpolate $grid 3 15]
} -result {4.0 10.0}

test interpolate-3 {unequal steps} -body {
    mcml::char::interpolate $grid 3 20
} -result 13.0

test interpolate-4 {below the slew axis fails} -body {
    mcml::char::interpolate $grid 0.5 15
} -returnCodes error -result {index_1 0.5 lies outside the table's range 1 to 4}

test interpolate-5 {above the load axis fails} -body {
    mcml::char::interpolate $grid 2 25
} -returnCodes error -result {index_2 25 lies outside the table's range 10 to 20}

# Read the general Liberty forms of later cells

set latch_text {
/* Latch-like cell with the forms of later cells */
library (forms) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  define (clear_preset_note, cell, string);
  comment : "one line @CONTINUE@continued";
  lu_table_template (constraint_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("1, 2");
  }
  cell (latch_1) {
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
      clear : "!SLEEPB";
      preset : "!SLEEPB";
      clear_preset_var1 : X;
      clear_preset_var2 : X;
    }
    pin (Q) { direction : output; function : "IQ & SLEEPB"; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_2) { values ("3, 4"); }
        fall_constraint (scalar) { values ("5"); }
      }
    }
  }
}
}

# Put a real line continuation into the text, which braces would fold
set latch_text [string map [list @CONTINUE@ "\\\n"] $latch_text]

test forms-1 {latch group, define and a continued string} -body {
    set library [mcml::char::parse_liberty $latch_text forms]
    set latch [mcml::char::liberty_group [mcml::char::liberty_cell $library latch_1] latch]
    list [dict get $latch args] [mcml::char::attribute $latch clear] \
        [mcml::char::attribute $latch clear_preset_var1] \
        [mcml::char::complex_attribute $library define] \
        [mcml::char::attribute $library comment] \
        [mcml::char::unit_scale $library time] [mcml::char::unit_scale $library capacitance]
} -result {{IQ IQN} !SLEEPB X {clear_preset_note cell string} {one line continued} 1e-12 1e-15}

test forms-2 {constraint arcs, a one-dimensional and a scalar table} -body {
    set library [mcml::char::parse_liberty $latch_text forms]
    set pin [mcml::char::liberty_group [mcml::char::liberty_cell $library latch_1] pin D]
    set arc [lindex [mcml::char::timing_arcs $pin] 0]
    set timing [dict get $arc timing]
    list [dict get $arc related] [dict get $arc type] \
        [mcml::char::table [mcml::char::liberty_group $timing rise_constraint] $library] \
        [mcml::char::table [mcml::char::liberty_group $timing fall_constraint] $library]
} -result {CK setup_falling {index_1 {1 2} index_2 {} values {{3 4}}} {index_1 {} index_2 {} values 5}}

# Refuse damaged files

set garbles {
    {missing semicolon} {capacitance : 0.002;} {capacitance : 0.002}
    {stray brace} {direction : output;} "direction : output; \}"
    {lost brace} "pin (A) \{" {pin (A) }
    {unclosed string} {function : "A & SLEEPB";} {function : "A & SLEEPB;}
    {unclosed comment} {delay_model : table_lookup;} {/* delay_model : table_lookup;}
    {missing bracket} {index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");} {index_1 ("0.01, 0.02, 0.04, 0.08, 0.16";}
    {doubled attribute} {area : 45.36;} {area : 45.36; area : 45.37;}
    {stray backslash} {voltage_unit : "1V";} {voltage_unit : "1V"; \\}
    {empty argument} {capacitive_load_unit (1,pf);} {capacitive_load_unit (1,,pf);}
    {second library} "library (mcml_tt) \{" "library (other) \{ \}\nlibrary (mcml_tt) \{"
    {garbled number} {"0.0600, 0.0700, 0.0800, 0.0900, 0.1000"} {"0.0600, 0.07x0, 0.0800, 0.0900, 0.1000"}
    {short row} {"0.0600, 0.0700, 0.0800, 0.0900, 0.1000"} {"0.0600, 0.0700, 0.0800, 0.0900"}
    {falling index} {index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");} {index_2 ("0.001, 0.002, 0.004, 0.003, 0.016");}
}

set index 0
foreach {name old new} $garbles {
    test garbled-[incr index] "$name fails" -body {
        if {[string first $old $draft_text] < 0} {
            error "the draft no longer holds '$old'"
        }
        set path [scratch [string map [list $old $new] $draft_text]]
        set status [catch {mcml::char::read_liberty $path} message]
        list $status [string match $path* $message]
    } -result {1 1}
}

test garbled-[incr index] {a missing file fails} -body {
    mcml::char::read_liberty [file join $cases no_such.lib]
} -returnCodes error -match glob -result {cannot read the Liberty file *no_such.lib*}

test truncated-1 {every cut of the draft fails} -body {
    set length [string length [string trimright $draft_text]]
    set passed {}
    for {set k 1} {$k < 40} {incr k} {
        set cut [expr {$length * $k / 40}]
        if {![catch {mcml::char::parse_liberty [string range $draft_text 0 $cut] cut}]} {
            lappend passed $cut
        }
    }
    set passed
} -result {}

test truncated-2 {a copy without its last brace fails on reading} -body {
    set path [scratch [string range [string trimright $draft_text] 0 end-1]]
    mcml::char::read_liberty $path
} -returnCodes error -match glob -result {* ends inside library (mcml_tt), opened at line 2}

test truncated-3 {a copy cut inside a table fails on reading} -body {
    set cut [string first {"0.0650, 0.0750} $draft_text]
    set path [scratch [string range $draft_text 0 [expr {$cut + 8}]]]
    mcml::char::read_liberty $path
} -returnCodes error -match glob -result {*line 59: unexpected '"'*}

# Convert each operator form of a function

set forms {
    {A} {$A}
    {!A} {!$A}
    {A'} {!$A}
    {A''} {$A}
    {A & B} {$A && $B}
    {A * B} {$A && $B}
    {A B} {$A && $B}
    {A | B} {$A || $B}
    {A + B} {$A || $B}
    {A ^ B} {$A != $B}
    {(A + B) C'} {($A || $B) && !$C}
    {A ^ B & C} {($A != $B) && $C}
    {A | B ^ C} {$A || ($B != $C)}
    {A B + C D} {($A && $B) || ($C && $D)}
    {(A ^ B)' + !C} {!($A != $B) || !$C}
    {S B + S' A} {$S ? $B : $A}
    {!(A & B & C) ^ D} {(!($A && $B && $C)) != $D}
    {A*B'+C} {($A && !$B) || $C}
    {A & 1 | 0} {$A}
    {0} {0}
}
set names {A B C D S}

# Evaluate a Tcl expression of the pins
proc oracle {expression values} {
    dict with values {}
    return [expr "($expression) ? 1 : 0"]
}

# Return every combination of values of some pins
proc combinations {pins} {
    set all {}
    for {set k 0} {$k < (1 << [llength $pins])} {incr k} {
        set values {}
        foreach pin $pins bit [lrange [split [format %0*b [llength $pins] $k] {}] 0 end] {
            dict set values $pin $bit
        }
        lappend all $values
    }
    return $all
}

set index 0
foreach {form expected} $forms {
    test function-[incr index] "'$form' agrees with its truth table" -body {
        set tree [mcml::char::parse_function $form]
        set wrong {}
        foreach values [combinations $names] {
            if {[mcml::char::evaluate_function $tree $values] != [oracle $expected $values]} {
                lappend wrong $values
            }
        }
        set wrong
    } -result {}
}

test function-pins {pins that a function reads} -body {
    list [mcml::char::function_pins [mcml::char::parse_function {S B + S' A}]] \
        [mcml::char::function_pins [mcml::char::parse_function {1}]]
} -result {{A B S} {}}

test function-gates-1 {an inverted input becomes a not gate before the and} -body {
    mcml::char::function_gates Y_N [mcml::char::parse_function {!A & SLEEPB}]
} -result {wires Y_N_1 gates {{not (Y_N_1, A);} {and (Y_N, Y_N_1, SLEEPB);}}}

test function-gates-2 {a bare input and a constant get a buffer} -body {
    list [dict get [mcml::char::function_gates Y [mcml::char::parse_function A]] gates] \
        [dict get [mcml::char::function_gates Y [mcml::char::parse_function 1]] gates]
} -result {{{buf (Y, A);}} {{buf (Y, 1'b1);}}}

test function-gates-3 {chains of one operator share a gate} -body {
    dict get [mcml::char::function_gates Y [mcml::char::parse_function {A & B & C | D | S}]] gates
} -result {{and (Y_1, A, B, C);} {or (Y, Y_1, D, S);}}

set index 0
foreach {text message} {
    {A &} {function 'A &' ends where a term is due}
    {(A | B} {function '(A | B' has an unclosed bracket}
    {A # B} {function 'A # B' holds '#', which is no Liberty operator or name}
    {} {function '' is empty}
    {A )} {function 'A )' cannot be read at ')'}
    {& A} {function '& A' has '&' where a term is due}
} {
    test function-bad-[incr index] "'$text' fails" -body {
        mcml::char::parse_function $text
    } -returnCodes error -result $message
}

# Simulate every form in Icarus Verilog
#
# Each form becomes a module of gates, and one bench prints its output
# for every combination of the five inputs, in the order of combinations.
proc simulate_forms {forms names} {
    set text "`timescale 1ns/1ps\n"
    set count 0
    foreach {form expected} $forms {
        incr count
        set built [mcml::char::function_gates Y [mcml::char::parse_function $form]]
        append text "module form_$count ([join $names {, }], Y);\n"
        append text "  input [join $names {, }];\n  output Y;\n"
        if {[llength [dict get $built wires]] > 0} {
            append text "  wire [join [dict get $built wires] {, }];\n"
        }
        foreach gate [dict get $built gates] {
            append text "  $gate\n"
        }
        append text "endmodule\n"
    }
    append text "module bench;\n  reg [join $names {, }];\n  wire \[$count:1\] Y;\n"
    for {set k 1} {$k <= $count} {incr k} {
        append text "  form_$k f$k ([join $names {, }], Y\[$k\]);\n"
    }
    append text "  integer k;\n  initial begin\n"
    append text "    for (k = 0; k < [expr {1 << [llength $names]}]; k = k + 1) begin\n"
    append text "      {[join $names {, }]} = k;\n      #1 \$display(\"%b\", Y);\n    end\n  end\nendmodule\n"
    return [run_icarus $text]
}

# Compile and run one Verilog text, returning the lines it printed
proc run_icarus {text} {
    set source [scratch $text]
    set binary [scratch {}]
    exec iverilog -gspecify -o $binary $source
    return [split [string trim [exec vvp -n $binary]] \n]
}

set printed [simulate_forms $forms $names]
set index 0
foreach {form expected} $forms {
    incr index
    test verilog-form-$index "gates of '$form' agree in Icarus" -body {
        set wrong {}
        set column [expr {[llength $forms] / 2 - $index}]
        foreach values [combinations $names] line $printed {
            if {[string index $line $column] ne [oracle $expected $values]} {
                lappend wrong $values
            }
        }
        set wrong
    } -result {}
}

# Write the buffer's model from the draft

lassign [mcml::char::cdl_ports [file join $root cells mcml_buf_1 mcml_buf_1.cdl]] cell ports
set model [mcml::char::verilog_model $draft $cell $ports lib/mcml_tt.lib tcl/char/write_verilog.tcl]
set model_lines [split $model \n]

test verilog-1 {first line names the generator and the library} -body {
    lindex $model_lines 0
} -result {// Generated by tcl/char/write_verilog.tcl from lib/mcml_tt.lib}

test verilog-2 {ports in the order of the cell, power pins left out} -body {
    list $cell $ports [lsearch -inline $model_lines {module *}]
} -result {mcml_buf_1 {A A_N Y Y_N SLEEPB VRFP VRFN VDD VSS} {module mcml_buf_1 (A, A_N, Y, Y_N, SLEEPB, VRFP, VRFN);}}

test verilog-3 {inputs, outputs and timescale} -body {
    list [lsearch -inline $model_lines {  input *}] [lsearch -inline $model_lines {  output *}] \
        [lindex $model_lines 1]
} -result {{  input A, A_N, SLEEPB, VRFP, VRFN;} {  output Y, Y_N;} {`timescale 1ns/1ps}}

test verilog-4 {Y_N is built from the function of A, not from A_N} -body {
    lsearch -all -inline -regexp $model_lines {^  (and|not|buf|or|xor) }
} -result {{  and (Y, A, SLEEPB);} {  not (Y_N_1, A);} {  and (Y_N, Y_N_1, SLEEPB);}}

test verilog-5 {one path per timing arc} -body {
    lmap line [lsearch -all -inline $model_lines {    (*}] {lindex $line 0}
} -result {(A (SLEEPB (A (SLEEPB}

test verilog-6 {every specify delay is the middle entry and lies within its tables} -body {
    set faults {}
    set count 0
    foreach line $model_lines {
        if {![regexp {^\s+\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$} $line -> related output rise fall]} {
            continue
        }
        incr count
        foreach arc [mcml::char::timing_arcs [mcml::char::liberty_group $buf pin $output]] {
            if {[dict get $arc related] eq $related} {
                set timing [dict get $arc timing]
            }
        }
        set low Inf
        set high -Inf
        foreach kind {cell_rise cell_fall} {
            lassign [mcml::char::table_range [mcml::char::table [mcml::char::liberty_group $timing $kind] $draft]] a b
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $b)}]
        }
        foreach {edge value kind} [list rise $rise cell_rise fall $fall cell_fall] {
            set middle [mcml::char::table_entry [mcml::char::table [mcml::char::liberty_group $timing $kind] $draft] 2 2]
            if {$value < $low || $value > $high || abs($value - $middle) > 0.0005} {
                lappend faults "$related to $output $edge $value (tables $low to $high, middle $middle)"
            }
        }
    }
    list $count $faults
} -result {4 {}}

test verilog-7 {the model agrees with the Liberty functions in Icarus} -body {
    set inputs {A A_N SLEEPB VRFP VRFN}
    set bench "`timescale 1ns/1ps\nmodule bench;\n  reg [join $inputs {, }];\n  wire Y, Y_N;\n"
    append bench "  mcml_buf_1 dut ([join [lmap pin [concat $inputs Y Y_N] {format .%s(%s) $pin $pin}] {, }]);\n"
    append bench "  integer k;\n  initial begin\n    for (k = 0; k < 32; k = k + 1) begin\n"
    append bench "      {[join $inputs {, }]} = k;\n      #1 \$display(\"%b%b\", Y, Y_N);\n    end\n  end\nendmodule\n"
    set lines [run_icarus "$model$bench"]
    set trees [lmap output {Y Y_N} {
        mcml::char::parse_function [mcml::char::attribute [mcml::char::liberty_group $buf pin $output] function]
    }]
    set wrong {}
    foreach values [combinations $inputs] line $lines {
        set expected [join [lmap tree $trees {mcml::char::evaluate_function $tree $values}] {}]
        if {$line ne $expected} {
            lappend wrong "$values: $line, not $expected"
        }
    }
    list [llength $lines] $wrong
} -result {32 {}}

test verilog-8 {a port that Liberty lacks fails} -body {
    mcml::char::verilog_model $draft $cell {A A_N Y Y_N SLEEPB VRFP VDD VSS} lib tcl
} -returnCodes error -result {mcml_buf_1 ports (A, A_N, Y, Y_N, SLEEPB, VRFP) are not its Liberty pins (A, A_N, SLEEPB, VRFP, VRFN, Y, Y_N)}

test verilog-9 {a sequential arc fails} -body {
    set text [string map {{timing_type : combinational;} {timing_type : rising_edge;}} $draft_text]
    mcml::char::verilog_model [mcml::char::parse_liberty $text draft] $cell $ports lib tcl
} -returnCodes error -result {mcml_buf_1 arc A to Y is rising_edge, and only combinational arcs are written}

test verilog-10 {a function of a state variable fails} -body {
    set text [string map {{"A & SLEEPB"} {"IQ & SLEEPB"}} $draft_text]
    mcml::char::verilog_model [mcml::char::parse_liberty $text draft] $cell $ports lib tcl
} -returnCodes error -result {mcml_buf_1 function of Y reads IQ, which is not an input pin}

test verilog-11 {the command writes the same model} -body {
    set out [scratch {}]
    set said [exec [info nameofexecutable] [file join $root tcl char write_verilog.tcl] \
        $draft_path [file join $root cells mcml_buf_1 mcml_buf_1.cdl] $out]
    list [string equal [lrange [split [slurp $out] \n] 1 end] [lrange $model_lines 1 end]] \
        [string match "wrote *" $said] [string match "// Generated by tcl/char/write_verilog.tcl from *draft_tt.lib" [lindex [split [slurp $out] \n] 0]]
} -result {1 1 1}

# Write the datasheet from the fixture run

set fixture [dict create \
    run_name {signoff run signoff/mcml.toml on the cases in tests/cases} \
    report [file join $cases sheet_report.json] \
    values [file join $cases sheet_values.csv] \
    libs [dict create tt $draft_path ss [file join $cases sheet_ss.lib]] \
    kit_libs [dict create tt [file join $cases kit_buf_tt.lib] ss [file join $cases kit_buf_ss.lib]] \
    slew 15e-12 load {} root $root generator tcl/char/write_datasheet.tcl]
set run [mcml::char::read_run [dict get $fixture report] [dict get $fixture values]]
set sheet [mcml::char::datasheet mcml_buf_1 $fixture]
set values_text [slurp [dict get $fixture values]]
set report_text [slurp [dict get $fixture report]]

test sheet-1 {the sheet matches its expected text} -body {
    string equal $sheet [slurp [file join $cases sheet_buf.rst]]
} -result 1

test sheet-2 {first line names the generator and the run is named} -body {
    list [lindex [split $sheet \n] 0] [string match "*measured in [dict get $fixture run_name], by signoff 1.6c*" $sheet]
} -result {{.. Generated by tcl/char/write_datasheet.tcl from the sign-off run named in it} 1}

test sheet-3 {no table cell is empty} -body {
    lsearch -all -inline -regexp [split $sheet \n] {^\s+(\* )?- ?$}
} -result {}

test sheet-4 {report keys of the run} -body {
    list [dict get $run name] [dict get $run verdict] [mcml::char::run_figure $run mcml_buf_1.area_um2] \
        [llength [dict get $run values]]
} -result {mcml OPEN 45.36 40}

test sheet-5 {a value from the schematic is noted} -body {
    set text [string map {buf_sleep_na,ss,0.52,nA,layout buf_sleep_na,ss,0.52,nA,schematic} $values_text]
    set path [scratch $text]
    lsearch -all -inline [split [mcml::char::datasheet mcml_buf_1 [dict replace $fixture values $path]] \n] {Note that *}
} -result {{Note that buf_sleep_na at ss was measured on the schematic netlist, not on the extracted layout.}}

# Pick least and greatest values in both orders

set index 0
foreach {name row corner choice unit expected} {
    {least comes second} buf_swing_tt tt least V 0.39
    {least comes first} buf_swing_ss ss least V 0.33
    {greatest comes second} buf_delay_ps tt greatest ps 95
    {greatest comes first} buf_delay_ps ss greatest ps 120
    {greatest current comes second} buf_tail_ua ss greatest uA 49.5
    {least toggle rate comes second} buf_toggle_ghz tt least GHz 5.8
    {least toggle rate comes first} buf_toggle_ghz ss least GHz 4.1
    {greatest wake-up settling comes second} buf_wake_ns tt greatest ns 1.9
    {greatest wake-up settling comes first} buf_wake_ns ss greatest ns 3.2
    {least bias margin comes second} bias_stability_small tt least degree 50
    {least bias margin comes first} bias_stability_small ss least degree 55
    {greatest bias wake-up comes second} bias_wake tt greatest ns 25
    {greatest bias wake-up comes first} bias_wake ss greatest ns 40
} {
    test pick-[incr index] "$name ($row at $corner)" -body {
        dict get [mcml::char::run_value $run $row $corner $choice $unit] value
    } -result $expected
}

test pick-place {a place with a comma names its corner} -body {
    list [mcml::char::corner_of {tt, mean of 3 samples}] [mcml::char::corner_of {ss cload=4f}]
} -result {tt ss}

# Compare with the kit's cell in both orders of rise and fall

test kit-1 {rise is the slower at tt} -body {
    set figures [mcml::char::kit_figures [file join $cases kit_buf_tt.lib] sg13g2_buf_1 {A} 15e-12 4e-15 tt]
    lmap key {rise fall delay area leakage} {format %.6g [dict get $figures $key]}
} -result {5.4e-11 5e-11 5.4e-11 7.2576 1.1e-10}

test kit-2 {fall is the slower at ss, with indices from the template} -body {
    set figures [mcml::char::kit_figures [file join $cases kit_buf_ss.lib] sg13g2_buf_1 {A} 15e-12 10e-15 ss]
    lmap key {rise fall delay leakage} {format %.6g [dict get $figures $key]}
} -result {1.44e-10 1.54e-10 1.54e-10 2.5e-09}

test kit-3 {off-grid on both axes} -body {
    set figures [mcml::char::kit_figures [file join $cases kit_buf_tt.lib] sg13g2_buf_1 {A} 15e-12 2.5e-15 tt]
    lmap key {rise fall} {format %.6g [dict get $figures $key]}
} -result {4.8e-11 4.4e-11}

test kit-xor-1 {the arc without a side state is taken, and B's slower rise wins} -body {
    set figures [mcml::char::kit_figures [file join $cases kit_xor_tt.lib] sg13g2_xor2_1 {A B} 10e-12 1e-15 tt]
    lmap key {rise fall delay} {format %.6g [dict get $figures $key]}
} -result {7e-11 5e-11 7e-11}

test kit-xor-2 {the same with the inputs the other way round} -body {
    set figures [mcml::char::kit_figures [file join $cases kit_xor_tt.lib] sg13g2_xor2_1 {B A} 10e-12 1e-15 tt]
    lmap key {rise fall delay} {format %.6g [dict get $figures $key]}
} -result {7e-11 5e-11 7e-11}

test kit-xor-3 {A alone gives its own plain arc} -body {
    set figures [mcml::char::kit_figures [file join $cases kit_xor_tt.lib] sg13g2_xor2_1 {A} 10e-12 16e-15 tt]
    lmap key {rise fall delay} {format %.6g [dict get $figures $key]}
} -result {9e-11 8e-11 9e-11}

test kit-xor-4 {two arcs of one pin without a side state fail} -body {
    set text [string map {{when : "B";} {}} [slurp [file join $cases kit_xor_tt.lib]]]
    set path [file join [temporaryDirectory] kit_xor_plain.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    mcml::char::kit_figures $path sg13g2_xor2_1 {A} 10e-12 1e-15 tt
} -cleanup {
    file delete $path
} -returnCodes error -result {sg13g2_xor2_1 has 3 timing arcs from A}

test load-words-1 {two loads on one pin} -body {
    mcml::char::load_words {A A}
} -result {twice the capacitance of the A pin}

test load-words-2 {one load on each of two pins} -body {
    mcml::char::load_words {A B}
} -result {the capacitance of the A pin plus the capacitance of the B pin}

test load-words-3 {no pin fails} -body {
    mcml::char::load_words {}
} -returnCodes error -result {a load of no input pins is not described}

test kit-4 {a kit file of another corner fails} -body {
    mcml::char::kit_figures [file join $cases kit_buf_tt.lib] sg13g2_buf_1 {A} 15e-12 4e-15 ss
} -returnCodes error -match glob -result {*kit_buf_tt.lib is at 1.2 V and 25 C, not at the ss corner (1.08 V, 125 C)}

test kit-5 {a load outside the kit's table fails} -body {
    mcml::char::datasheet mcml_buf_1 [dict replace $fixture load 1e-12]
} -returnCodes error -result {index_2 1.0 lies outside the table's range 0.001 to 0.016}

test kit-6 {a given load is used at both corners} -body {
    set text [mcml::char::datasheet mcml_buf_1 [dict replace $fixture load 8e-15]]
    set at [lsearch [split $text \n] {   \* - load}]
    list [lrange [split $text \n] [expr {$at + 2}] [expr {$at + 5}]] \
        [string match {*which is the load that the delay bench drives*} $text]
} -result {{{     - 8.00} {     - 8.00} {     - 8.00} {     - 8.00}} 1}

# Refuse a run that lacks something

# Return the fixture with one file replaced by changed text
proc changed {fixture key text} {
    return [dict replace $fixture $key [scratch $text]]
}

test missing-1 {a missing figure fails} -body {
    set text [join [lsearch -all -inline -not [split $values_text \n] buf_tail_ua,*] \n]
    mcml::char::datasheet mcml_buf_1 [changed $fixture values $text]
} -returnCodes error -match glob -result {the run in * has no value of buf_tail_ua at tt}

test missing-2 {a missing corner fails} -body {
    set text [join [lsearch -all -inline -not [split $values_text \n] buf_delay_ps,ss*] \n]
    mcml::char::datasheet mcml_buf_1 [changed $fixture values $text]
} -returnCodes error -match glob -result {the run in * has no value of buf_delay_ps at ss}

test missing-3 {a missing area fails} -body {
    set text [string map {{"mcml_buf_1.area_um2": 45.36,} {}} $report_text]
    mcml::char::datasheet mcml_buf_1 [changed $fixture report $text]
} -returnCodes error -match glob -result {the sign-off report * has no figure mcml_buf_1.area_um2}

test missing-4 {an unreadable report fails} -body {
    mcml::char::datasheet mcml_buf_1 [dict replace $fixture report [file join $cases no_such.json]]
} -returnCodes error -match glob -result {cannot read the sign-off report *no_such.json*}

test missing-5 {a report that is not JSON fails} -body {
    mcml::char::datasheet mcml_buf_1 [changed $fixture report [string range $report_text 0 100]]
} -returnCodes error -match glob -result {the sign-off report * is not JSON*}

test missing-6 {a report without figures fails} -body {
    mcml::char::datasheet mcml_buf_1 [changed $fixture report {{"version": "1.6c", "name": "mcml", "verdict": "OPEN", "inputs": {}}}]
} -returnCodes error -match glob -result {the sign-off report * has no 'figures'}

test missing-7 {values with other columns fail} -body {
    mcml::char::datasheet mcml_buf_1 [changed $fixture values [string map {row,where, row,place,} $values_text]]
} -returnCodes error -match glob -result {* has the columns 'row,place,value,unit,netlist', not 'row,where,value,unit,netlist'}

test missing-8 {a value that is not a number fails} -body {
    mcml::char::datasheet mcml_buf_1 [changed $fixture values [string map {,0.52, ,, ,0.006, ,nan,} $values_text]]
} -returnCodes error -match glob -result {* line 12 value is 'nan', which is not a number}

test missing-9 {a value in another unit fails} -body {
    mcml::char::datasheet mcml_buf_1 [changed $fixture values [string map {,0.52,nA ,520,pA} $values_text]]
} -returnCodes error -result {buf_sleep_na at ss is in 'pA', not nA}

test missing-10 {a library changed since the run fails} -body {
    set hash [sha2::sha256 -hex -filename [file join $cases sheet_ss.lib]]
    mcml::char::datasheet mcml_buf_1 [changed $fixture report [string map [list $hash [string repeat 0 64]] $report_text]]
} -returnCodes error -match glob -result {*sheet_ss.lib has changed since the run in *}

test missing-11 {a library that the run did not read fails} -body {
    mcml::char::datasheet mcml_buf_1 [dict replace $fixture libs [dict create tt $draft_path ss [file join $cases kit_buf_ss.lib]]]
} -returnCodes error -match glob -result {the run in * did not read *kit_buf_ss.lib}

test missing-12 {a cell without a datasheet fails} -body {
    mcml::char::datasheet mcml_dlat_1 $fixture
} -returnCodes error -result {no datasheet is defined for mcml_dlat_1; there are datasheets of mcml_buf_1, mcml_and2_1, mcml_xor2_1}

test missing-13 {a run without a name fails} -body {
    mcml::char::datasheet mcml_buf_1 [dict replace $fixture run_name { }]
} -returnCodes error -result {the sign-off run has no name}

test missing-14 {a kit file missing for a corner fails} -body {
    mcml::char::datasheet mcml_buf_1 [dict replace $fixture kit_libs [dict create tt [file join $cases kit_buf_tt.lib]]]
} -returnCodes error -result {no kit Liberty file is given for the ss corner}

test missing-15 {a missing wake-up settling time fails} -body {
    set text [join [lsearch -all -inline -not [split $values_text \n] buf_wake_ns,ss*] \n]
    mcml::char::datasheet mcml_buf_1 [changed $fixture values $text]
} -returnCodes error -match glob -result {the run in * has no value of buf_wake_ns at ss}

# Run the command on the kit's own Liberty files

test command-1 {the command wants the slew of the bench} -body {
    catch {exec [info nameofexecutable] [file join $root tcl char write_datasheet.tcl] mcml_buf_1 run out.rst} message
    set message
} -match glob -result {give the input slew of the delay bench with -slew_ps*}

test command-2 {the kit's buffer at 18.6 ps and twice the input capacitance} -body {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's Liberty files cannot be read"
    }
    set folder [scratch_folder]
    file mkdir [file join $folder lib] [file join $folder build signoff mcml spec]
    file copy $draft_path [file join $folder lib mcml_tt.lib]
    file copy [file join $cases sheet_ss.lib] [file join $folder lib mcml_ss.lib]
    file copy [dict get $fixture values] [file join $folder build signoff mcml spec values.csv]
    set inputs [lmap corner {tt ss} {
        format {"lib/mcml_%s.lib": "%s"} $corner [sha2::sha256 -hex -filename [file join $folder lib mcml_$corner.lib]]
    }]
    set channel [open [file join $folder build signoff mcml report.json] w]
    puts $channel "{\"version\": \"1.6c\", \"name\": \"mcml\", \"verdict\": \"OPEN\", \"figures\": {\"mcml_buf_1.area_um2\": 45.36}, \"inputs\": {[join $inputs {, }]}}"
    close $channel
    set here [pwd]
    cd $folder
    try {
        exec [info nameofexecutable] [file join $root tcl char write_datasheet.tcl] -slew_ps 18.6 \
            mcml_buf_1 {the command test} out.rst
    } finally {
        cd $here
    }
    set lines [split [slurp [file join $folder out.rst]] \n]
    set at [lsearch $lines {   \* - delay}]
    list [lindex $lines 0] [lindex $lines [expr {$at + 3}]] \
        [string match {*sg13g2_stdcell_typ_1p20V_25C (tt) and sg13g2_stdcell_slow_1p08V_125C (ss)*} [join $lines]]
} -result {{.. Generated by tcl/char/write_datasheet.tcl from the sign-off run named in it} {     - 60.1} 1}

test command-3 {the kit's own file gives the figures of the kit notes} -body {
    set path [dict get [mcml::char::kit_libraries] tt]
    set figures [mcml::char::kit_figures $path sg13g2_buf_1 A 18.6e-12 1e-15 tt]
    list [format %.4g [dict get $figures area]] [format %.3g [dict get $figures rise]] \
        [format %.3g [dict get $figures leakage]]
} -result {7.258 4.97e-11 1.1e-10}

# Write the bias cell's datasheet from the fixture run

set limits_path [file join $root signoff mcml.limits.toml]
set limits_text [slurp $limits_path]
set bias_fixture [dict create \
    run_name [dict get $fixture run_name] \
    report [dict get $fixture report] \
    values [dict get $fixture values] \
    libs [dict create tt [file join $cases sheet_bias_tt.lib]] \
    limits $limits_path root $root generator tcl/char/write_bias_datasheet.tcl]
set bias_sheet [mcml::char::bias_datasheet $bias_fixture]

test bias-sheet-1 {the bias sheet matches its expected text} -body {
    string equal $bias_sheet [slurp [file join $cases sheet_bias.rst]]
} -result 1

test bias-sheet-2 {first line names the generator and the run is named} -body {
    list [lindex [split $bias_sheet \n] 0] \
        [string match "*measured in [dict get $bias_fixture run_name], by signoff 1.6c*" $bias_sheet]
} -result {{.. Generated by tcl/char/write_bias_datasheet.tcl from the sign-off run named in it} 1}

test bias-sheet-3 {no table cell is empty} -body {
    lsearch -all -inline -regexp [split $bias_sheet \n] {^\s+(\* )?- ?$}
} -result {}

test bias-sheet-4 {each limit is read from the specification} -body {
    set limits [mcml::char::read_limits $limits_path]
    lmap row {bias_swing bias_stability_small bias_stability_large bias_wake bias_group_wake bias_sleep} {
        mcml::char::limit_words $row [dict get $limits $row]
    }
} -result {{at most 5} {at least 45} {at least 45} {at most 100} {at most 50} {at most 1e-4}}

test bias-sheet-5 {a value from the schematic is noted} -body {
    set text [string map {bias_group_wake,ss,33,ns,layout bias_group_wake,ss,33,ns,schematic} $values_text]
    lsearch -all -inline [split [mcml::char::bias_datasheet [changed $bias_fixture values $text]] \n] {Note that *}
} -result {{Note that bias_group_wake at ss was measured on the schematic netlist, not on the extracted layout.}}

test limit-words-1 {a row with both bounds} -body {
    mcml::char::limit_words sta_chain_error_min {min -5 max 30}
} -result {from -5 to 30}

test limit-words-2 {a stretch row has no limit} -body {
    mcml::char::limit_words buf_wake_ns {stretch true unit ns}
} -returnCodes error -result {the spec row buf_wake_ns has no limit}

test toml-1 {strings with escapes, numbers and arrays} -body {
    list [mcml::char::toml_value {"a \"b\" c"} here] [mcml::char::toml_value 1e-4 here] \
        [mcml::char::toml_value {["tt", "ss"]} here] [mcml::char::toml_value {[]} here]
} -result {{a "b" c} 1e-4 {tt ss} {}}

test toml-2 {a value the reader does not take fails} -body {
    mcml::char::toml_value {{min = 5}} here
} -returnCodes error -result {here has the value '{min = 5}', which is no string, number, boolean or one-line array}

# Refuse a bias run or specification that lacks something

# Return the bias fixture with one row's lines left out of the values
proc without {pattern} {
    global bias_fixture values_text
    set text [join [lsearch -all -inline -not [split $values_text \n] $pattern] \n]
    return [changed $bias_fixture values $text]
}

# Return the bias fixture with the specification's text changed
proc respecified {old new} {
    global bias_fixture limits_text
    if {[string first $old $limits_text] < 0} {
        error "the specification no longer holds '$old'"
    }
    return [changed $bias_fixture limits [string map [list $old $new] $limits_text]]
}

test bias-missing-1 {an unreadable report fails} -body {
    mcml::char::bias_datasheet [dict replace $bias_fixture report [file join $cases no_such.json]]
} -returnCodes error -match glob -result {cannot read the sign-off report *no_such.json*}

test bias-missing-2 {a report that is not JSON fails} -body {
    mcml::char::bias_datasheet [changed $bias_fixture report [string range $report_text 0 100]]
} -returnCodes error -match glob -result {the sign-off report * is not JSON*}

test bias-missing-3 {a missing row fails} -body {
    mcml::char::bias_datasheet [without bias_wake,*]
} -returnCodes error -match glob -result {the run in * has no value of bias_wake at tt}

test bias-missing-4 {a missing corner fails} -body {
    mcml::char::bias_datasheet [without bias_group_wake,ss*]
} -returnCodes error -match glob -result {the run in * has no value of bias_group_wake at ss}

test bias-missing-5 {a missing area fails} -body {
    set text [string map {{"mcml_bias_1.area_um2": 228.614,} {}} $report_text]
    mcml::char::bias_datasheet [changed $bias_fixture report $text]
} -returnCodes error -match glob -result {the sign-off report * has no figure mcml_bias_1.area_um2}

test bias-missing-6 {a value that is not a number fails} -body {
    mcml::char::bias_datasheet [changed $bias_fixture values [string map {bias_sleep,ss,6e-5 bias_sleep,ss,6e-5x} $values_text]]
} -returnCodes error -match glob -result {* line 41 value is '6e-5x', which is not a number}

test bias-missing-7 {a value in another unit fails} -body {
    mcml::char::bias_datasheet [changed $bias_fixture values [string map {bias_wake,ss,40,ns bias_wake,ss,0.04,us} $values_text]]
} -returnCodes error -result {bias_wake at ss is in 'us', not ns}

test bias-missing-8 {a library changed since the run fails} -body {
    set hash [sha2::sha256 -hex -filename [file join $cases sheet_bias_tt.lib]]
    mcml::char::bias_datasheet [changed $bias_fixture report [string map [list $hash [string repeat 0 64]] $report_text]]
} -returnCodes error -match glob -result {*sheet_bias_tt.lib has changed since the run in *}

test bias-missing-9 {a run without a name fails} -body {
    mcml::char::bias_datasheet [dict replace $bias_fixture run_name {}]
} -returnCodes error -result {the sign-off run has no name}

test bias-missing-10 {a missing specification fails} -body {
    mcml::char::bias_datasheet [dict replace $bias_fixture limits [file join $cases no_such.toml]]
} -returnCodes error -match glob -result {cannot read the specification *no_such.toml*}

test bias-missing-11 {a specification without the row fails} -body {
    mcml::char::bias_datasheet [respecified {name = "bias_group_wake"} {name = "bias_group_wake_old"}]
} -returnCodes error -match glob -result {the specification * has no row bias_group_wake}

test bias-missing-12 {a row of another figure fails} -body {
    mcml::char::bias_datasheet [respecified {figure = "bias.wake_ns"} {figure = "bias.wake_us"}]
} -returnCodes error -match glob -result {the spec row bias_wake of * is not of the figure bias.wake_ns}

test bias-missing-13 {a row without its limit fails} -body {
    mcml::char::bias_datasheet [respecified "figure = \"bias.wake_ns\"\nmax = 100\n" "figure = \"bias.wake_ns\"\n"]
} -returnCodes error -result {the spec row bias_wake has no limit}

test bias-missing-14 {a row held at one corner fails} -body {
    mcml::char::bias_datasheet [respecified "figure = \"bias.wake_ns\"\n" "figure = \"bias.wake_ns\"\ncorners = \[\"tt\"\]\n"]
} -returnCodes error -match glob -result {the spec row bias_wake of * does not hold at ss}

test bias-garbled-1 {an unclosed string in the specification fails} -body {
    mcml::char::bias_datasheet [respecified {name = "bias_wake"} {name = "bias_wake}]
} -returnCodes error -match glob -result {* line * has the value '"bias_wake', which is no string, number, boolean or one-line array}

test bias-garbled-2 {a line without a key fails} -body {
    mcml::char::bias_datasheet [respecified "max = 100\n" "max 100\n"]
} -returnCodes error -match glob -result {* line * cannot be read: 'max 100'}

test bias-garbled-3 {a limit that is not a number fails} -body {
    mcml::char::bias_datasheet [respecified "max = 100\n" "max = 1OO\n"]
} -returnCodes error -match glob -result {* line * has the value '1OO', which is no string, number, boolean or one-line array}

test bias-garbled-4 {a row given twice fails} -body {
    mcml::char::bias_datasheet [respecified {name = "bias_group_wake"} {name = "bias_wake"}]
} -returnCodes error -match glob -result {* gives the spec row bias_wake twice}

test bias-garbled-5 {a key given twice in one row fails} -body {
    mcml::char::bias_datasheet [respecified "max = 100\n" "max = 100\nmax = 90\n"]
} -returnCodes error -match glob -result {* line * gives 'max' twice in one spec row}

# Run the bias command in a copy of the project's files

# Lay out a project folder with a run, its libraries and the specification
proc bias_project {lib_text} {
    global cases limits_path values_text
    set folder [scratch_folder]
    file mkdir [file join $folder lib] [file join $folder signoff] [file join $folder build signoff mcml spec]
    set channel [open [file join $folder lib mcml_tt.lib] w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $lib_text
    close $channel
    file copy $limits_path [file join $folder signoff mcml.limits.toml]
    file copy [file join $cases sheet_values.csv] [file join $folder build signoff mcml spec values.csv]
    set hash [sha2::sha256 -hex -filename [file join $folder lib mcml_tt.lib]]
    set channel [open [file join $folder build signoff mcml report.json] w]
    puts $channel "{\"version\": \"1.6c\", \"name\": \"mcml\", \"verdict\": \"OPEN\", \"figures\": {\"mcml_bias_1.area_um2\": 228.614}, \"inputs\": {\"lib/mcml_tt.lib\": \"$hash\"}}"
    close $channel
    return $folder
}

# Run the bias command in a folder and return its status and what it said
proc bias_command {folder args} {
    global root
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec [info nameofexecutable] [file join $root tcl char write_bias_datasheet.tcl] {*}$args
        } said options]
        if {$status} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        }
    } finally {
        cd $here
    }
    return [list $status $said]
}

set bias_lib_text [slurp [file join $cases sheet_bias_tt.lib]]

test bias-command-1 {the command writes the expected sheet from the run folder} -body {
    set folder [bias_project $bias_lib_text]
    set result [bias_command $folder [dict get $bias_fixture run_name] out.rst]
    list $result [string equal [slurp [file join $folder out.rst]] [slurp [file join $cases sheet_bias.rst]]]
} -result {{0 {wrote out.rst}} 1}

test bias-command-2 {a library without VRFN fails and writes nothing} -body {
    set folder [bias_project [regsub {\n *pin \(VRFN\)[^\n]*} $bias_lib_text {}]]
    list [bias_command $folder {a run} out.rst] [file exists [file join $folder out.rst]]
} -result {{1 {no datasheet of mcml_bias_1: mcml_bias_1 in lib/mcml_tt.lib has the pins IREF, SLEEPB, VRFP, VDD, VSS, not IREF, SLEEPB, VRFP, VRFN, VDD, VSS}} 0}

test bias-command-3 {a missing run fails with a plain message} -body {
    set folder [bias_project $bias_lib_text]
    lassign [bias_command $folder -run build/signoff/other {a run} out.rst] status said
    list $status [string match {no datasheet of mcml_bias_1: cannot read the sign-off report build/signoff/other/report.json*} $said]
} -result {1 1}

test bias-command-4 {the command wants a run name and an output} -body {
    bias_command [pwd] out.rst
} -match glob -result {2 {usage: tclsh write_bias_datasheet.tcl *}}

test bias-make-1 {make datasheets writes the three logic sheets and the bias sheet} -body {
    set printed [exec make -n -C $root datasheets {SIGNOFF_RUN=a run} SLEW_PS=18.6]
    list [regexp {for c in mcml_buf_1 mcml_and2_1 mcml_xor2_1; do} $printed] \
        [regexp {tclsh tcl/char/write_bias_datasheet.tcl "a run" doc/datasheets/mcml_bias_1.rst} $printed]
} -result {1 1}

# Remove the scratch files
foreach path $scratch_files {
    file delete -force $path
}

# Write and model the bias cell, which has no logic

set bias_cell [dict create name mcml_bias_1 kind bias area 228.614 \
    static [dict create power_0 1.0e-9 power_1 2.4e-4 cap_sleepb 3.0e-15 cap_iref 13.0e-15]]
set bias_text "library (case) \{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n[mcml::char::bias_group $bias_cell]\n\}\n"
set bias_library [mcml::char::parse_liberty $bias_text bias]
set bias_ports {IREF SLEEPB VRFP VRFN VDD VSS}

test bias-liberty-1 {the bias cell is kept out of synthesis} -body {
    set group [mcml::char::liberty_cell $bias_library mcml_bias_1]
    list [mcml::char::attribute $group dont_use] [mcml::char::attribute $group dont_touch]
} -result {true true}

test bias-liberty-2 {leakage is given asleep and awake, in pW} -body {
    lsearch -all -inline -regexp [split $bias_text \n] {when|value}
} -result {{      when : "!SLEEPB";} {      value : 1000;} {      when : "SLEEPB";} {      value : 2.4e+08;}}

test bias-liberty-3 {inputs have their capacitance in pF and outputs no function} -body {
    set group [mcml::char::liberty_cell $bias_library mcml_bias_1]
    list [mcml::char::attribute [mcml::char::liberty_group $group pin IREF] capacitance] \
        [mcml::char::attribute [mcml::char::liberty_group $group pin SLEEPB] capacitance] \
        [mcml::char::has_attribute [mcml::char::liberty_group $group pin VRFP] function]
} -result {0.013 0.003 0}

test bias-verilog-1 {analog outputs are declared and left undriven} -body {
    lrange [split [mcml::char::verilog_model $bias_library mcml_bias_1 $bias_ports lib tcl] \n] 3 8
} -result {{module mcml_bias_1 (IREF, SLEEPB, VRFP, VRFN);} {  input IREF, SLEEPB;} {  output VRFP, VRFN;} {} {  // VRFP and VRFN are analog outputs with no function in the Liberty file, so they are left undriven} endmodule}

test bias-verilog-2 {outputs with and without a function fail} -body {
    set text [string map {{direction : output;
      related_power_pin : VDD;} {direction : output;
      function : "SLEEPB";
      related_power_pin : VDD;}} $bias_text]
    set text [regsub {function : "SLEEPB";} $text {}]
    mcml::char::verilog_model [mcml::char::parse_liberty $text bias] mcml_bias_1 $bias_ports lib tcl
} -returnCodes error -result {mcml_bias_1 has outputs with and without a function, which this writer does not mix}

cleanupTests
