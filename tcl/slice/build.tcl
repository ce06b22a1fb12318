# Batch build of one slice in Magic

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require mcml::slice

# Build one cell and write its views
proc build_cell {cell build} {
    foreach folder {gds lef} {
        file mkdir [file join $build $folder]
    }

    # Plan and draw the slice
    set params [mcml::slice::read_source [file join cells $cell $cell.tcl]]
    set function ""
    if {[dict exists $params function]} {
        set function [dict get $params function]
    }
    if {$function eq "bias"} {
        set plan [mcml::slice::bias_plan $params]
    } elseif {$function in [mcml::slice::stack_functions]} {
        set plan [mcml::slice::stack_plan $params]
    } else {
        set plan [mcml::slice::gated_plan $params]
    }
    mcml::slice::draw $plan

    # Write the views
    gds write [file join $build gds $cell.gds]
    set lef [file join $build lef $cell.lef]
    lef write $lef -pinonly

    # Bring the LEF to the kit's form
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    puts -nonewline $channel [mcml::slice::kit_lef $text]
    close $channel
    puts "built $cell, [dict get $plan width] um wide"
}

# Stop Magic with an error status on any failure
if {[catch {build_cell $env(MCML_CELL) $env(MCML_BUILD)} message]} {
    puts stderr "build of $env(MCML_CELL) failed: $message"
    exit 1
}
quit -noprompt
