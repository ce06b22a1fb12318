# Characterisation jobs and their workers

namespace eval mcml::char {
    variable here [file dirname [file normalize [info script]]]
}

# Write a job's description into its run folder
proc mcml::char::write_job {folder job} {
    file mkdir $folder
    set channel [open [file join $folder job.tcl] w]
    puts $channel [list $job]
    close $channel
}

# Read a dict that a job or a result file holds
proc mcml::char::read_dict {path} {
    set text [read_text $path file]
    if {[catch {lindex $text 0} value] || [catch {dict size $value}]} {
        error "$path does not hold a dict"
    }
    return $value
}

# Carry out one job in its folder and write its result
proc mcml::char::do_job {folder} {
    set job [read_dict [file join $folder job.tcl]]
    set corner [dict get $job corner]
    set netlist [dict get $job netlist]
    set cell [dict get $job cell]
    if {[dict get $job kind] eq "bias"} {
        set result [run_bias $folder $corner $netlist $cell]
    } elseif {[dict get $job kind] eq "static"} {
        set spec [function [dict get $job function]]
        set result [run_static $folder $corner $netlist $cell $spec]
    } else {
        set spec [function [dict get $job function]]
        variable slews_ns
        variable loads_pf
        set slews [lmap x $slews_ns {expr {$x * 1e-9}}]
        set loads [lmap x $loads_pf {expr {$x * 1e-12}}]
        set arc [dict get $job arc]
        set points [run_arc $folder $corner $netlist $cell $spec $arc $slews $loads]
        set result [dict create arc $arc points $points]
    }
    set channel [open [file join $folder result.tcl] w]
    puts $channel [list $result]
    close $channel
}

# Run jobs in a fixed number of worker processes
#
# Each job runs in a tclsh of its own, so one that fails cannot take the
# others with it, and its output is kept in the job's folder. The result
# maps each folder to the time its job took, in ms.
proc mcml::char::run_jobs {folders workers} {
    variable pending
    variable running 0
    variable failed {}
    variable started
    variable elapsed [dict create]
    set pending $folders
    set total [llength $folders]
    set done 0
    variable here
    set script [file join $here job.tcl]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $workers && [llength $pending] > 0} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set channel [open |[list [info nameofexecutable] $script $folder 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list mcml::char::job_output $channel $folder]
            set started($folder) [clock milliseconds]
            incr running
        }
        vwait mcml::char::running
        incr done
        puts "characterised [expr {$total - [llength $pending] - $running}] of $total jobs"
        flush stdout
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] of $total jobs failed: [join $failed {; }]"
    }
    return $elapsed
}

# Collect a worker's output and note its end
proc mcml::char::job_output {channel folder} {
    variable running
    variable failed
    variable text
    variable started
    variable elapsed
    append text($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    dict set elapsed $folder [expr {[clock milliseconds] - $started($folder)}]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed "$folder: [string trim $text($folder)]"
    }
    incr running -1
}
