# Run one characterisation job

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::char

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh job.tcl FOLDER"
    exit 2
}
if {[catch {mcml::char::do_job [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
