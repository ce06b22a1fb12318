# Write a cell's Verilog model from a Liberty file

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::char

# Read the arguments
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh write_verilog.tcl LIB.lib cells/CELL/CELL.cdl OUT.v"
    exit 2
}
lassign $argv source cdl out

# Take the port order from the schematic
lassign [mcml::char::cdl_ports $cdl] name ports

# Write the model
set library [mcml::char::read_liberty $source]
set text [mcml::char::verilog_model $library $name $ports $source tcl/char/write_verilog.tcl]
file mkdir [file dirname $out]
set channel [open $out w]
puts -nonewline $channel $text
close $channel
puts "wrote $out"
