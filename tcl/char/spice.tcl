# ngspice runner for the characteriser and the tests

namespace eval mcml::char {
    # Corners of the library, as the kit's standard-cell Liberty files
    variable corners [dict create \
        tt {process tt vdd 1.2 temp 25 res typ cap typ} \
        ss {process ss vdd 1.08 temp 125 res wcs cap wcs}]
}

# Return the parameters of one corner
proc mcml::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no corner is named '$name'; the corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Return the names of the corners
proc mcml::char::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# Return the model and condition lines of a deck at one corner
#
# The kit's corner libraries are loaded as signoff loads them, so that
# the characteriser and the benches simulate with the same models.
proc mcml::char::header {name} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $models]} {
        error "the kit's ngspice models are not under $models"
    }
    set c [corner $name]
    set process [dict get $c process]
    set lines [list "* [string toupper $name] corner, [dict get $c vdd] V, [dict get $c temp] C"]
    foreach {library section} [list \
            cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_[dict get $c res] cornerCAP.lib cap_[dict get $c cap] \
            cornerHBT.lib hbt_typ cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $library] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".param vdd=[dict get $c vdd]"
    return [join $lines \n]
}

# Return the whole text of a file, or fail naming it
proc mcml::char::read_text {path what} {
    if {[catch {open $path r} channel]} {
        error "cannot read $what $path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Run one deck in its own folder and return what ngspice printed
#
# The kit's .spiceinit is copied beside the deck with one thread set,
# because this ngspice starts two threads unless told otherwise and
# OMP_NUM_THREADS does not reach it. A run that fails or prints an error
# raises an error that names its log.
proc mcml::char::run {folder deck} {
    set path [prepare $folder $deck]
    return [finish $folder [catch {
        exec {*}[list sh -c "cd \"\$1\" && shift && exec \"\$@\" > run.log 2>&1" sh $folder {*}[command]]
    } message] $message]
}

# Return the command line that runs run.sp in a prepared folder
proc mcml::char::command {} {
    return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp]
}

# Write a deck and the kit's .spiceinit into a run folder
proc mcml::char::prepare {folder deck} {
    global env
    file mkdir $folder
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit's .spiceinit is not at $init"
    }
    set channel [open $init r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel "$text\nset num_threads=1\n"
    close $channel
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    return $path
}

# Read a finished run's log, or fail naming it
proc mcml::char::finish {folder status message} {
    set path [file join $folder run.sp]
    set log [file join $folder run.log]
    set text ""
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status != 0} {
        error "ngspice failed on $path (see $log): [string trim $message]"
    }
    check_log $text $log
    return $text
}

# Refuse a log that reports an error or an incomplete run
#
# An operating point that first meets a singular matrix and then
# completes dynamic gmin stepping has converged, as the two notes right
# after the warning show. The bias cell's node between its two resistor
# parts does this at some starts. Any other singular matrix fails.
proc mcml::char::check_log {text log} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
                || [regexp {(timestep too small|no convergence|simulation\(s\) aborted)} $line]} {
            error "ngspice reported a failure in $log: [string trim $line]"
        }
        if {[regexp {singular matrix} $line]} {
            set notes [lmap next [lrange $lines $i+1 $i+2] {string trim $next}]
            if {$notes ne {{Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}}} {
                error "ngspice reported a failure in $log: [string trim $line]"
            }
            incr i 2
        }
    }
    return 1
}

# Read every "name = value" line that a deck printed
#
# A name printed twice keeps its values in order. A value that is not a
# number raises an error, so a failed measurement is never read as zero.
proc mcml::char::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_.\[\]]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "ngspice printed $name = $value, which is not a number"
        }
        dict lappend found [string tolower $name] $value
    }
    return $found
}
