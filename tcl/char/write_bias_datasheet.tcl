# Write the bias cell's datasheet from one named sign-off run

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::char

set usage "usage: tclsh write_bias_datasheet.tcl \[-run FOLDER\] \[-limits FILE\] \"RUN NAME\" OUT.rst"

# Read the options
lassign [mcml::char::command_line $argv [dict create -run build/signoff/mcml -limits signoff/mcml.limits.toml] 2 $usage] options words
lassign $words run_name out

# Gather the settings
set run [dict get $options -run]
set libs [dict create]
set logs [dict create]
foreach corner [mcml::char::corner_names] {
    dict set libs $corner lib/mcml_$corner.lib
    dict set logs $corner [file join $run spec bias $corner run.log]
}
set settings [dict create \
    run_name $run_name \
    report [file join $run report.json] \
    values [file join $run spec values.csv] \
    libs $libs \
    bench_logs $logs \
    limits [dict get $options -limits] \
    root [pwd] \
    generator tcl/char/write_bias_datasheet.tcl]

# Write the sheet
if {[catch {mcml::char::bias_datasheet $settings} text]} {
    puts stderr "no datasheet of mcml_bias_1: $text"
    exit 1
}
file mkdir [file dirname $out]
set channel [open $out w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel $text
close $channel
puts "wrote $out"
