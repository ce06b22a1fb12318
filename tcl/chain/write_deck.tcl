# Write the chain bench's deck

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require mcml::char
package require mcml::chain

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/chain/write_deck.tcl DECK"
    exit 2
}
set path [lindex $argv 0]

# Write the deck from the chains and the configuration's fixture
set fixture [mcml::char::fixture [file join $root signoff mcml.toml]]
set text [mcml::chain::deck $root $fixture tcl/chain/write_deck.tcl]
set channel [open $path w]
puts -nonewline $channel $text
close $channel
puts "wrote $path"
