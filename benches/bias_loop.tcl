# Loop gain of the bias cell's VRFP loop
#
# Runs after benches/bias.sp in the same run folder. The replica load's
# gate is cut from VRFP in a copy of the simulated bias cell, and a test
# source between VRFP and that gate breaks the loop at a MOS gate, where
# the source's impedance is far below the load's.

# Stop the measurement with a message
proc fail {message} {
    error "bias_loop: $message"
}

# Return the whole text of a file, or fail naming it
proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Write a file in the run folder
proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Join continuation lines of a netlist
proc netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the lines of one subcircuit, from .subckt to .ends
proc subcircuit {lines name} {
    set first -1
    set index 0
    foreach line $lines {
        set words [string tolower [regexp -inline -all {\S+} $line]]
        if {$first < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set first $index
        } elseif {$first >= 0 && [lindex $words 0] eq ".ends"} {
            return [lrange $lines $first $index]
        }
        incr index
    }
    fail "no whole subcircuit $name was found"
}

# Cut the replica load's gate from VRFP in a copy of the bias cell
#
# The load is the one PMOS with its gate on VRFP and a drain or source
# on the replica output rep. Any other count means the netlist is not
# the cell that this bench knows, so it fails.
proc open_loop {lines} {
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set lower [string tolower $words]
        if {[lindex $lower 0] eq ".subckt"} {
            lset words 1 mcml_bias_1_open
            lappend words loop_gate
            lappend result [join $words]
            continue
        }
        if {[lindex $lower 0] eq ".ends"} {
            lappend result ".ends mcml_bias_1_open"
            continue
        }
        if {[lindex $lower 5] eq "sg13_lv_pmos" && [lindex $lower 2] eq "vrfp"
                && ([lindex $lower 1] eq "rep" || [lindex $lower 3] eq "rep")} {
            lset words 2 loop_gate
            incr found
            set line [join $words]
        }
        lappend result $line
    }
    if {$found != 1} {
        fail "the bias cell has $found PMOS devices from VRFP to rep, not one"
    }
    return $result
}

# Return the margin of a loop gain from its magnitude and phase
#
# The points are frequency, magnitude and phase in radians. The margin is
# the least of 180 degrees plus the phase at every unity crossing.
proc phase_margin {points} {
    if {[llength $points] < 2} {
        fail "the loop gain has [llength $points] points"
    }
    lassign [lindex $points 0] f0 m0 p0
    if {$m0 <= 1} {
        fail "the loop gain is [format %.3g $m0] at [format %.3g $f0] Hz, not above 1"
    }
    if {abs($p0) > acos(-1) / 18} {
        fail "the loop gain's phase is [format %.1f [expr {$p0 * 180 / acos(-1)}]] degrees at [format %.3g $f0] Hz, so its sense is wrong"
    }
    set margin {}
    foreach point [lrange $points 1 end] {
        lassign $point f1 m1 p1
        if {($m0 - 1) * ($m1 - 1) <= 0 && $m0 != $m1} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set here [expr {180 + $phase * 180 / acos(-1)}]
            if {$margin eq "" || $here < $margin} {
                set margin $here
            }
        }
        lassign $point f0 m0 p0
    }
    if {$margin eq ""} {
        fail "the loop gain never falls to 1"
    }
    return $margin
}

# Read the loop gain that ngspice wrote
proc read_gain {path} {
    set points {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != 4} {
            fail "line '$line' of $path does not hold frequency, magnitude, frequency and phase"
        }
        foreach word $words {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
                fail "line '$line' of $path holds '$word', which is not a number"
            }
        }
        lassign $words f magnitude f_again phase
        lappend points [list $f $magnitude $phase]
    }
    return $points
}

# Run the open loop with one load and print its margin
proc run_load {folder header cells groups name load} {
    set deck [join [list \
        "Loop gain of the VRFP loop, $name load" \
        $header \
        ".include \"$cells\"" \
        ".include \"[file join $folder open.spice]\"" \
        {*}$groups \
        "vbias bvdd 0 {vdd}" \
        "vgroup gvdd 0 {vdd}" \
        "xref ref_out rvdd 0 mcml_bias_reference vdd={vdd}" \
        "xbias ref_out bvdd VRFP VRFN bvdd 0 loop_gate mcml_bias_1_open" \
        "vinj loop_gate VRFP dc 0 ac 1" \
        $load \
        ".control" \
        "set num_threads=1" \
        "op" \
        "ac dec 50 1k 10g" \
        "let gain = -v(vrfp) / v(loop_gate)" \
        "wrdata loop_$name.txt mag(gain) cph(gain)" \
        ".endc" \
        ".end" ""] \n]
    spill [file join $folder loop_$name.sp] $deck
    set log [file join $folder loop_$name.log]
    puts "bias_loop: running the $name load"
    flush stdout
    if {[catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$folder ngspice -b loop_$name.sp > $log 2>@1} message]} {
        fail "ngspice failed on the $name load ($message); see $log"
    }
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            fail "ngspice reported '$line' on the $name load; see $log"
        }
    }
    set margin [phase_margin [read_gain [file join $folder loop_$name.txt]]]
    puts "pm_${name}_deg = [format %.2f $margin]"
}

# Return the deck's lines above its cells, which load the corner
proc deck_header {lines} {
    set index [lsearch -regexp $lines {^\.include\s+"?cells\.spice"?\s*$}]
    if {$index < 1} {
        fail "the bench's deck has no '.include cells.spice' line below its title"
    }
    return [join [lrange $lines 1 [expr {$index - 1}]] \n]
}

# Measure both loads in a run folder of the bias bench
proc main {} {
    global env

    # Find the run's files
    foreach key {SIGNOFF_DIR SIGNOFF_NETLIST} {
        if {![info exists env($key)] || $env($key) eq ""} {
            fail "$key is not set, so this script has no run to work on"
        }
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        fail "run folder $env(SIGNOFF_DIR) does not exist"
    }
    set folder [file join $env(SIGNOFF_DIR) loop]
    file mkdir $folder
    cd $folder

    # Start ngspice with the kit's models on one thread
    #
    # The start-up file is written here and named to ngspice, so the run
    # does not depend on what the caller's environment holds.
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set init [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    spill [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    set cells $env(SIGNOFF_NETLIST)

    # Copy the bias cell with its loop open, and the bench's group
    set lines [netlist_lines [slurp $cells]]
    spill [file join $folder open.spice] "[join [open_loop [subcircuit $lines mcml_bias_1]] \n]\n"
    set deck [netlist_lines [slurp [file join $env(SIGNOFF_DIR) run.sp]]]
    set header [deck_header $deck]
    set groups [concat [subcircuit $deck bias_row] [subcircuit $deck bias_group]]

    # Load VRFP with one buffer, then with the full group
    set small [join [list "va A 0 {vdd}" "van A_N 0 {vdd - 0.4}" \
        "xcell A A_N y y_n gvdd VRFP VRFN gvdd 0 mcml_buf_1"] \n]
    set large "xgroup VRFP VRFN gvdd gvdd 0 bias_group"
    run_load $folder $header $cells $groups small $small
    run_load $folder $header $cells $groups large $large
}

# Run when called as a script, not when a test sources the procedures
if {[file tail $argv0] eq "bias_loop.tcl"} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
