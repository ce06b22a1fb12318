# Characterise cells into Liberty files

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::slice
package require mcml::char

# Read the arguments
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh characterise.tcl RUNDIR LIBDIR CELL ..."
    exit 2
}
set cells [lassign $argv rundir libdir]
set workers 2
if {[info exists env(MCML_WORKERS)]} {
    set workers $env(MCML_WORKERS)
}
if {![string is integer -strict $workers] || $workers < 1} {
    puts stderr "MCML_WORKERS '$workers' is not a positive whole number"
    exit 2
}

# Return a cell's area from its LEF
proc lef_area {path} {
    if {![file readable $path]} {
        error "LEF $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "LEF $path gives no SIZE"
    }
    return [expr {$width * $height}]
}

# Plan one job a cell, corner and arc
set folders {}
set plan {}
foreach cell $cells {
    set params [mcml::slice::read_source [file join cells $cell $cell.tcl]]
    set function [dict get $params function]
    set netlist [file normalize [file join build extracted $cell.spice]]
    mcml::char::subckt_ports $netlist $cell

    # Take only the static figures of the bias cell
    if {$function eq "bias"} {
        foreach corner [mcml::char::corner_names] {
            set folder [file join $rundir $cell $corner bias]
            mcml::char::write_job $folder [dict create cell $cell function $function corner $corner \
                netlist $netlist kind bias]
            lappend folders $folder
            dict lappend plan [list $cell $corner] bias $folder
        }
        continue
    }

    set spec [mcml::char::function $function]
    foreach corner [mcml::char::corner_names] {
        set base [file join $rundir $cell $corner]
        set job [dict create cell $cell function $function corner $corner netlist $netlist]
        set folder [file join $base static]
        mcml::char::write_job $folder [dict replace $job kind static]
        lappend folders $folder
        dict lappend plan [list $cell $corner] static $folder
        foreach arc [mcml::char::arcs $spec] {
            set folder [file join $base [mcml::char::arc_name $arc]]
            mcml::char::write_job $folder [dict replace $job kind arc arc $arc]
            lappend folders $folder
            dict lappend plan [list $cell $corner] arc $folder
        }
    }
}

# Run the jobs
puts "characterising [join $cells {, }] in [llength $folders] jobs on $workers workers"
flush stdout
set start [clock seconds]
if {[catch {mcml::char::run_jobs $folders $workers} elapsed]} {
    puts stderr "characterisation failed: $elapsed"
    exit 1
}
puts "ran [llength $folders] jobs in [expr {[clock seconds] - $start}] s"

# Keep each job's time for the cost of a transient
set times [dict create]
dict for {folder ms} $elapsed {
    dict set times [file join {*}[lrange [file split $folder] end-2 end]] $ms
}
set channel [open [file join $rundir times.tcl] w]
puts $channel [list $times]
close $channel

# Write one Liberty file a corner
file mkdir $libdir
foreach corner [mcml::char::corner_names] {
    set described {}
    foreach cell $cells {
        set params [mcml::slice::read_source [file join cells $cell $cell.tcl]]
        set area [lef_area [file join build lef $cell.lef]]
        if {[dict get $params function] eq "bias"} {
            set folder [dict get $plan [list $cell $corner] bias]
            lappend described [dict create name $cell kind bias area $area \
                static [mcml::char::read_dict [file join $folder result.tcl]]]
            continue
        }
        set arcs {}
        foreach {kind folder} [dict get $plan [list $cell $corner]] {
            set result [mcml::char::read_dict [file join $folder result.tcl]]
            if {$kind eq "static"} {
                set static $result
            } else {
                lappend arcs $result
            }
        }
        lappend described [dict create name $cell kind logic spec [mcml::char::function [dict get $params function]] \
            area $area static $static arcs $arcs]
    }
    set path [file join $libdir mcml_$corner.lib]
    set channel [open $path w]
    puts -nonewline $channel [mcml::char::liberty $corner $described tcl/char/characterise.tcl]
    close $channel
    puts "wrote $path"
}
