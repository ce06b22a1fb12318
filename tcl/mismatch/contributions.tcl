# Measure each device group's share of the replica's swing spread

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::mismatch

# Read the arguments
if {[llength $argv] < 4 || [llength $argv] > 5} {
    puts stderr "usage: tclsh contributions.tcl RUN_FOLDER cells/mcml_bias_1/mcml_bias_1.tcl EXTRACTED.spice FIXTURE.sp ?SAMPLES?"
    exit 2
}
lassign $argv folder source netlist fixture samples
if {$samples ne ""} {
    if {![string is integer -strict $samples] || $samples < 2} {
        puts stderr "sample count '$samples' is not a whole number of 2 or more"
        exit 2
    }
    set mcml::mismatch::seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend mcml::mismatch::seeds $seed
    }
}
set workers 1
if {[info exists env(MCML_WORKERS)]} {
    set workers $env(MCML_WORKERS)
}
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "MCML_WORKERS '$workers' is not a positive whole number"
    exit 2
}

# Sample every group
set params [mcml::slice::read_source $source]
set devices [mcml::slice::bias_devices $params]
set swings [mcml::mismatch::measure $folder $devices \
    [mcml::char::read_text $netlist netlist] [mcml::char::read_text $fixture fixture] $workers]

# Report the groups and the whole cell
set every [dict get $swings "every device"]
set rows [mcml::mismatch::contributions [dict remove $swings "every device"]]
set lines {}
lappend lines [format "%-24s %9s %9s %9s" group sigma_mV sigma_pct share_pct]
foreach row $rows {
    lassign $row group mv pct share
    lappend lines [format "%-24s %9.2f %9.2f %9.1f" $group $mv $pct $share]
}
set summed [expr {sqrt([tcl::mathop::+ {*}[lmap row $rows {expr {[lindex $row 1] ** 2}}]])}]
lappend lines [format "%-24s %9.2f %9.2f" "groups summed" $summed [expr {$summed / 1e3 / $mcml::mismatch::target * 100}]]
lappend lines [format "%-24s %9.2f %9.2f" "every device" [expr {[mcml::mismatch::sigma $every] * 1e3}] [mcml::mismatch::total_pct $every]]
set mean [expr {[tcl::mathop::+ {*}$every] / [llength $every]}]
lappend lines [format "every device, mean swing error: %+.2f %%" [expr {($mean - $mcml::mismatch::target) / $mcml::mismatch::target * 100}]]
lappend lines "largest contributor: [lindex [mcml::mismatch::largest $rows] 0]"
lappend lines "every device, swing error in %: [join [lmap s $every {format %+.2f [expr {($s - 0.4) / 0.4 * 100}]}] {, }]"
set channel [open [file join $folder contributions.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
