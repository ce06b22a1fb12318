# Write a cell's datasheet from one named sign-off run

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::char

set usage "usage: tclsh write_datasheet.tcl -slew_ps PS \[-load_ff FF\] \[-run FOLDER\] CELL \"RUN NAME\" OUT.rst"

# Read the options
lassign [mcml::char::command_line $argv [dict create -slew_ps {} -load_ff {} -run build/signoff/mcml] 3 $usage] options words
lassign $words cell run_name out

# Refuse a missing or bad slew or load
if {[dict get $options -slew_ps] eq ""} {
    puts stderr "give the input slew of the delay bench with -slew_ps"
    exit 2
}
foreach option {-slew_ps -load_ff} {
    set value [dict get $options $option]
    if {$value ne "" && (![string is double -strict $value] || $value <= 0)} {
        puts stderr "$option '$value' is not a positive number"
        exit 2
    }
}

# Gather the settings
set run [dict get $options -run]
set libs [dict create]
foreach corner [mcml::char::corner_names] {
    dict set libs $corner lib/mcml_$corner.lib
}
set load [dict get $options -load_ff]
if {$load ne ""} {
    set load [expr {$load * 1e-15}]
}
set settings [dict create \
    run_name $run_name \
    report [file join $run report.json] \
    values [file join $run spec values.csv] \
    libs $libs \
    slew [expr {[dict get $options -slew_ps] * 1e-12}] \
    load $load \
    root [pwd] \
    generator tcl/char/write_datasheet.tcl]

# Write the sheet
if {[catch {
    dict set settings kit_libs [mcml::char::kit_libraries]
    mcml::char::datasheet $cell $settings
} text]} {
    puts stderr "no datasheet of $cell: $text"
    exit 1
}
file mkdir [file dirname $out]
set channel [open $out w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel $text
close $channel
puts "wrote $out"
