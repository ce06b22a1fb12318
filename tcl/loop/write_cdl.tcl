# Write a cell's CDL from its layout source

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::loop

# Read the arguments
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh write_cdl.tcl cells/CELL/CELL.tcl OUT.cdl"
    exit 2
}
lassign $argv source out

# Write the netlist
set params [mcml::slice::read_source $source]
set text [mcml::loop::cdl $params $source]
file mkdir [file dirname $out]
set channel [open $out w]
puts -nonewline $channel $text
close $channel
puts "wrote $out"
