# Buffer bench hand checks

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::char

set bench [file join $root benches buf.sp]
set fixture [file join $root benches bias_fixture.sp]
set netlist [file join $root build extracted mcml_buf_1.spice]
set bias_netlist [file join $root build extracted mcml_bias_1.spice]
set config [file join $root signoff mcml.toml]
set work [file join $root build tests hand]

# Return the whole text of a file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file for a test case
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Print a progress line at once
proc say {text} {
    puts "hand: $text"
    flush stdout
}

# Refuse a value that is not a number
proc need_number {label value} {
    if {![string is double -strict $value] || $value != $value} {
        error "$label '$value' is not a number"
    }
    return $value
}

# Return the one value printed under a name
proc figure {values name} {
    if {![dict exists $values $name]} {
        error "no figure '$name' was printed"
    }
    set found [dict get $values $name]
    if {[llength $found] != 1} {
        error "figure '$name' was printed [llength $found] times"
    }
    return [need_number $name [lindex $found 0]]
}

# Tell whether two positive values agree within a ratio
proc within {actual expected ratio} {
    need_number actual $actual
    need_number expected $expected
    need_number ratio $ratio
    if {$actual <= 0 || $expected <= 0} {
        error "only positive values are compared, not $actual and $expected"
    }
    if {$ratio < 1} {
        error "ratio $ratio is below 1"
    }
    return [expr {max($actual / $expected, $expected / $actual) <= $ratio}]
}

# Return the smallest share of its DC swing that any output reaches
proc worst_reach {outputs} {
    if {[llength $outputs] == 0} {
        error "no output to judge"
    }
    set worst {}
    foreach output $outputs {
        if {[llength $output] != 2} {
            error "output '$output' is not a swing pair"
        }
        lassign $output reached swing
        need_number reached $reached
        need_number swing $swing
        if {$swing <= 0} {
            error "DC swing $swing is not positive"
        }
        set reach [expr {double($reached) / $swing}]
        if {$worst eq "" || $reach < $worst} {
            set worst $reach
        }
    }
    return $worst
}

# Tell whether every output reaches 90 % of its DC swing
proc toggles {outputs} {
    return [expr {[worst_reach $outputs] >= 0.9}]
}

# Return where a sweep first reaches a target, interpolated
proc crossing {points target} {
    need_number target $target
    if {[llength $points] < 2} {
        error "a sweep of [llength $points] points cannot be interpolated"
    }
    set previous {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "sweep point '$point' is not an x y pair"
        }
        lassign $point x y
        need_number x $x
        need_number y $y
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x <= $x0} {
                error "sweep is not in rising order at x $x"
            }
            if {$y != $y0 && ($y0 - $target) * ($y - $target) <= 0} {
                return [expr {$x0 + double($target - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous $point
    }
    error "the sweep never reaches $target"
}

# Read the two columns that wrdata wrote
proc read_sweep {path} {
    if {![file readable $path]} {
        error "no sweep was written at $path"
    }
    set points {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || [catch {lmap field $fields {need_number sweep $field}}]} {
            error "garbled sweep line '[string trim $line]' in $path"
        }
        lappend points $fields
    }
    if {[llength $points] == 0} {
        error "the sweep in $path is empty"
    }
    return $points
}

# Convert a SPICE length in um to a number
proc microns {value} {
    if {![regexp {^([0-9.eE+-]+)u$} $value -> number] || ![string is double -strict $number]} {
        error "length '$value' is not given in um"
    }
    return $number
}

# Return the transistors of a netlist
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^[XxMm]} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 4]] eq "rppd"} {
            continue
        }
        if {[llength $fields] < 6} {
            error "garbled device line '$line'"
        }
        lassign $fields name d g s b model
        set w {}
        set l {}
        foreach field [lrange $fields 6 end] {
            regexp {^w=(\S+)$} $field -> w
            regexp {^l=(\S+)$} $field -> l
        }
        if {$w eq "" || $l eq ""} {
            error "device $name has no w or l"
        }
        lappend found [dict create name $name d $d g $g s $s b $b model $model \
            w [microns $w] l [microns $l]]
    }
    if {[llength $found] == 0} {
        error "the netlist holds no device"
    }
    return $found
}

# Return the devices of one model whose gate is on a net
proc gated_by {found model net} {
    set picked {}
    foreach device $found {
        if {[dict get $device model] eq $model
                && [string equal -nocase [dict get $device g] $net]} {
            lappend picked $device
        }
    }
    return $picked
}

# Refuse to go on without a file that the build writes
proc need_file {path} {
    if {![file readable $path]} {
        error "$path is missing, so the check cannot run; run 'make all' and\
            'signoff extract signoff/mcml.toml mcml_buf_1' first"
    }
    return $path
}

# Put the corner header and the includes under a deck's title line
proc compose {corner body includes} {
    set lines [split $body \n]
    set top [list [lindex $lines 0] [mcml::char::header $corner]]
    foreach path $includes {
        lappend top ".include \"$path\""
    }
    return [join [concat $top [lrange $lines 1 end]] \n]
}

# Run a deck once and keep its log, or its error, for every later call
proc cached {key script} {
    global cache
    if {![info exists cache($key)]} {
        set code [catch {uplevel #0 $script} result]
        set cache($key) [list $code $result]
    }
    lassign $cache($key) code result
    return -code $code $result
}

# Return the extracted cell's devices
proc cell_devices {} {
    global netlist
    return [devices [slurp [need_file $netlist]]]
}

# Run the bench at one corner and return its log
proc bench_log {corner} {
    return [cached bench.$corner [list run_bench $corner]]
}

# Run the bench deck under the corner header
proc run_bench {corner} {
    global bench fixture netlist bias_netlist work
    need_file $netlist
    need_file $bias_netlist
    say "running benches/buf.sp at $corner"
    set deck [compose $corner [slurp $bench] [list $fixture $bias_netlist $netlist]]
    return [mcml::char::run [file join $work bench_$corner] $deck]
}

# Return one figure of the bench at one corner
proc bench_figure {corner name} {
    set log [bench_log $corner]
    if {[catch {figure [mcml::char::values $log] $name} value]} {
        set notes [lsearch -all -inline -regexp [split $log \n] {^buf: }]
        error "$value at $corner[expr {[llength $notes] ? " ([join $notes {; }])" : ""}]"
    }
    return $value
}

# Run the unit load sweep and the leakage devices at one corner
proc hand_log {corner} {
    return [cached hand.$corner [list run_hand $corner]]
}

# Run the single devices beside the fixture
proc run_hand {corner} {
    global fixture bias_netlist config work
    need_file $bias_netlist
    set found [cell_devices]
    set g1 [gated_by $found sg13_lv_pmos SLEEPB]
    set g2 [gated_by $found sg13_lv_nmos SLEEPB]
    if {[llength $g1] != 1 || [llength $g2] != 1} {
        error "the cell has [llength $g1] G1 and [llength $g2] G2 devices, not one each"
    }
    set g1 [lindex $g1 0]
    set g2 [lindex $g2 0]
    say "running the unit load and the leakage devices at $corner"
    set body [join [list \
        "Buffer hand check devices" \
        "" \
        "* Supply every device from VDD and bias from the fixture" \
        "vsup vdd 0 {vdd}" \
        {*}[mcml::char::fixture $config] \
        "" \
        "* Sweep the drop across one unit load" \
        "vdrop vdd d 0.4" \
        "xload d VRFP vdd vdd sg13_lv_pmos w=0.8u l=0.13u" \
        "" \
        "* Hold one unit load off with its output at VSS" \
        "voff off 0 {vdd}" \
        "xoff 0 off off off sg13_lv_pmos w=0.8u l=0.13u" \
        "" \
        "* Hold G1 on with its gate at VSS" \
        "vg1 g1 0 {vdd}" \
        "xg1 g1 0 g1 g1 sg13_lv_pmos w=[dict get $g1 w]u l=[dict get $g1 l]u" \
        "" \
        "* Hold G2 off between VP at VDD and VRFP" \
        "vg2 g2 0 {vdd}" \
        "xg2 g2 0 VRFP 0 sg13_lv_nmos w=[dict get $g2 w]u l=[dict get $g2 l]u" \
        "" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let off_na = -i(voff) * 1e9" \
        "let g1_na = -i(vg1) * 1e9" \
        "let g2_na = -i(vg2) * 1e9" \
        "echo \"off_na = \$&off_na\"" \
        "echo \"g1_na = \$&g1_na\"" \
        "echo \"g2_na = \$&g2_na\"" \
        "dc vdrop 0.05 0.8 0.005" \
        "let load_a = -i(vdrop)" \
        "wrdata load.txt load_a" \
        ".endc" \
        ".end" \
        ""] \n]
    set folder [file join $work hand_$corner]
    file delete -force [file join $folder load.txt]
    set log [mcml::char::run $folder [compose $corner $body [list $fixture $bias_netlist]]]
    return [list $log [read_sweep [file join $folder load.txt]]]
}

# Return the number of unit loads on each output
proc loads_per_side {} {
    set count [dict create Y 0 Y_N 0]
    foreach load [gated_by [cell_devices] sg13_lv_pmos vp] {
        foreach output {Y Y_N} {
            if {$output in [list [dict get $load d] [dict get $load s]]} {
                dict incr count $output
            }
        }
    }
    if {[dict get $count Y] == 0 || [dict get $count Y] != [dict get $count Y_N]} {
        error "the cell has [dict get $count Y] loads on Y and [dict get $count Y_N] on Y_N"
    }
    return [dict get $count Y]
}

# Predict the swing from the tail current and one load's resistance
#
# The load carrying the tail current sets the low level, and the other
# output stays at VDD, so the swing is that load's drop. Its chord
# resistance is read at the point of the sweep where it carries its
# share of the tail current.
proc hand_swing {corner} {
    set tail [expr {[bench_figure $corner tail_ua] * 1e-6}]
    set share [expr {$tail / [loads_per_side]}]
    set sweep [lindex [hand_log $corner] 1]
    set drop [crossing $sweep $share]
    set resistance [expr {$drop / $share}]
    say "$corner load resistance [format %.0f $resistance] ohm at [format %.1f [expr {$share * 1e6}]] uA"
    return [expr {$share * $resistance}]
}

# Predict the VDD current of the sleeping buffer
#
# While asleep the current from VDD leaks through every load held off
# with its output at VSS, through G1's gate oxide while G1 holds VP at
# VDD, and through G2 from VP at VDD into VRFP and the substrate. The
# pair and the tail hang from outputs near VSS and draw nothing from VDD.
proc hand_sleep_na {corner} {
    set values [mcml::char::values [lindex [hand_log $corner] 0]]
    set loads [expr {2 * [loads_per_side]}]
    return [expr {$loads * [figure $values off_na] + [figure $values g1_na] + [figure $values g2_na]}]
}

# Return the summed W/L of devices
proc strength {found} {
    set total 0.0
    foreach device $found {
        set total [expr {$total + [dict get $device w] / [dict get $device l]}]
    }
    return $total
}

# Return the devices of one kind with a gate and a drain or source net
proc gate_drain {found model gate drain} {
    set result {}
    foreach device [gated_by $found $model $gate] {
        if {[string equal -nocase [dict get $device d] $drain] || [string equal -nocase [dict get $device s] $drain]} {
            lappend result $device
        }
    }
    if {[llength $result] == 0} {
        error "no $model has its gate on $gate and a drain on $drain"
    }
    return $result
}

# Predict a unit tail's current from IREF and the mirror ratios
#
# IREF flows into the reference diode REFD, which the NMOS UPN mirrors
# into the PMOS diode PG, which the PMOS sources mirror into the VRFN
# diode. REFD and UPN share one footer, so its drop cancels. Each ratio
# is the summed W/L of the extracted devices, all of one length, and the
# buffer's tails mirror the VRFN diode.
proc hand_tail_ua {} {
    global fixture bias_netlist
    if {![regexp -line {^iset\s+\S+\s+\S+\s+([0-9.]+)u\s*$} [slurp $fixture] -> iref]} {
        error "the fixture's IREF line is not found in $fixture"
    }
    set bias [devices [slurp [need_file $bias_netlist]]]
    set reference [gate_drain $bias sg13_lv_nmos IREF IREF]
    set up [gate_drain $bias sg13_lv_nmos IREF pg]
    set diode [gate_drain $bias sg13_lv_pmos pg pg]
    set sources [gate_drain $bias sg13_lv_pmos pg VRFN]
    set vrfn [gate_drain $bias sg13_lv_nmos VRFN VRFN]
    set tails [gated_by [cell_devices] sg13_lv_nmos VRFN]
    set ratio [expr {[strength $up] / [strength $reference] * [strength $sources] / [strength $diode] \
        * [strength $tails] / [strength $vrfn]}]
    say "unit tail by mirror ratios: [format %.3g $iref] uA times [format %.3f $ratio]"
    return [expr {$iref * $ratio}]
}

# Return the worst reach of a square wave at one frequency
#
# The bench's own circuit is simulated over four periods, one more than
# its search uses, and only the last period is judged.
proc reach_at {corner ghz} {
    return [cached reach.$corner.$ghz [list run_reach $corner $ghz]]
}

# Run the bench's circuit with a square wave of its own
proc run_reach {corner ghz} {
    global bench fixture netlist bias_netlist work
    need_file $netlist
    need_file $bias_netlist
    set text [slurp $bench]
    set cut [string first "\n.control" $text]
    if {$cut < 0} {
        error "benches/buf.sp has no control section"
    }
    set period [expr {1e-9 / $ghz}]
    set edge [expr {$period / 20}]
    set width [expr {$period / 2 - $edge}]
    set control [join [list \
        ".control" \
        "set num_threads=1" \
        "dc vsel 0 1 1" \
        "let dc_y = v(y)\[1\] - v(y)\[0\]" \
        "let dc_yn = v(y_n)\[0\] - v(y_n)\[1\]" \
        "echo \"dc_y = \$&dc_y\"" \
        "echo \"dc_yn = \$&dc_yn\"" \
        "alter @vsel\[pulse\] = \[ 0 1 0 $edge $edge $width $period \]" \
        "tran [expr {$period / 50}] [expr {4 * $period}] [expr {3 * $period}]" \
        "let pp_y = vecmax(v(y)) - vecmin(v(y))" \
        "let pp_yn = vecmax(v(y_n)) - vecmin(v(y_n))" \
        "let pp_vrfp = vecmax(v(vrfp)) - vecmin(v(vrfp))" \
        "echo \"pp_y = \$&pp_y\"" \
        "echo \"pp_yn = \$&pp_yn\"" \
        "echo \"pp_vrfp = \$&pp_vrfp\"" \
        ".endc" \
        ".end" \
        ""] \n]
    say "running a square wave at [format %.4g $ghz] GHz at $corner"
    set deck [compose $corner "[string range $text 0 $cut]$control" [list $fixture $bias_netlist $netlist]]
    set values [mcml::char::values [mcml::char::run [file join $work reach_${corner}_$ghz] $deck]]
    if {[figure $values pp_vrfp] > 5e-3} {
        error "VRFP moved by [figure $values pp_vrfp] V at $ghz GHz, so the fixture is not steady"
    }
    return [list [list [figure $values pp_y] [figure $values dc_y]] \
        [list [figure $values pp_yn] [figure $values dc_yn]]]
}

# Check the helpers

test hand-figure-1 {a figure printed once is read} -body {
    figure [dict create swing_v 0.43] swing_v
} -result 0.43

test hand-figure-2 {a missing figure fails} -body {
    figure [dict create swing_v 0.43] tail_ua
} -returnCodes error -result {no figure 'tail_ua' was printed}

test hand-figure-3 {a figure printed twice fails} -body {
    figure [dict create swing_v {0.43 0.41}] swing_v
} -returnCodes error -result {figure 'swing_v' was printed 2 times}

test hand-figure-4 {a garbled figure fails} -body {
    figure [dict create swing_v nan] swing_v
} -returnCodes error -result {swing_v 'nan' is not a number}

test hand-figure-5 {a garbled log line fails} -body {
    mcml::char::values "swing_v = 0.43\ntail_ua = failed\n"
} -returnCodes error -result {ngspice printed tail_ua = failed, which is not a number}

test hand-within-1 {values just inside the ratio agree} -body {
    list [within 1.249 1 1.25] [within 0.801 1 1.25]
} -result {1 1}

test hand-within-2 {values just past the ratio disagree} -body {
    list [within 1.251 1 1.25] [within 0.799 1 1.25]
} -result {0 0}

test hand-within-3 {the ratio holds in both orders} -body {
    list [within 1 1.251 1.25] [within 1 0.799 1.25] [within 1 1.249 1.25]
} -result {0 0 1}

test hand-within-4 {a factor of two disagrees} -body {
    list [within 2 1 1.25] [within 1 2 1.25]
} -result {0 0}

test hand-within-5 {a garbled value fails} -body {
    within abc 1 1.25
} -returnCodes error -result {actual 'abc' is not a number}

test hand-within-6 {a zero value fails} -body {
    within 0 1 1.25
} -returnCodes error -result {only positive values are compared, not 0 and 1}

test hand-within-7 {a ratio below one fails} -body {
    within 1 1 0.8
} -returnCodes error -result {ratio 0.8 is below 1}

test hand-reach-1 {the worse output is picked in either order} -body {
    list [worst_reach {{0.45 0.5} {0.40 0.5}}] [worst_reach {{0.40 0.5} {0.45 0.5}}]
} -result {0.8 0.8}

test hand-reach-2 {reach is taken against each output's own swing} -body {
    list [worst_reach {{0.36 0.4} {0.4 0.5}}] [worst_reach {{0.4 0.5} {0.36 0.4}}]
} -result {0.8 0.8}

test hand-reach-3 {90 % toggles and just below does not} -body {
    list [toggles {{0.9 1} {0.95 1}}] [toggles {{0.95 1} {0.8999 1}}] [toggles {{0.8999 1} {0.95 1}}]
} -result {1 0 0}

test hand-reach-4 {a zero swing fails} -body {
    worst_reach {{0.4 0}}
} -returnCodes error -result {DC swing 0 is not positive}

test hand-reach-5 {a garbled output fails} -body {
    worst_reach {{0.4 0.5 0.6}}
} -returnCodes error -result {output '0.4 0.5 0.6' is not a swing pair}

test hand-reach-6 {no output fails} -body {
    worst_reach {}
} -returnCodes error -result {no output to judge}

test hand-crossing-1 {a rising sweep is interpolated} -body {
    crossing {{0 0} {1 10} {2 20}} 15
} -result 1.5

test hand-crossing-2 {a falling sweep is interpolated} -body {
    crossing {{0 20} {1 10} {2 0}} 15
} -result 0.5

test hand-crossing-3 {a target outside the sweep fails} -body {
    crossing {{0 0} {1 10}} 10.5
} -returnCodes error -result {the sweep never reaches 10.5}

test hand-crossing-4 {a sweep out of order fails} -body {
    crossing {{1 0} {0 10}} 5
} -returnCodes error -result {sweep is not in rising order at x 0}

test hand-crossing-5 {a garbled point fails} -body {
    crossing {{0 0} {1 x}} 5
} -returnCodes error -result {y 'x' is not a number}

test hand-crossing-6 {a single point fails} -body {
    crossing {{0 0}} 0
} -returnCodes error -result {a sweep of 1 points cannot be interpolated}

set scratch [file join $work cases]

test hand-sweep-1 {a written sweep is read} -body {
    read_sweep [spill [file join $scratch good.txt] " 5.0e-02  1.17e-05 \n 1.0e-01  2.14e-05 \n"]
} -result {{5.0e-02 1.17e-05} {1.0e-01 2.14e-05}}

test hand-sweep-2 {a garbled sweep line fails} -body {
    read_sweep [spill [file join $scratch garbled.txt] " 5.0e-02  1.17e-05 \n 1.0e-01  nan \n"]
} -returnCodes error -match glob -result {garbled sweep line '1.0e-01  nan' in *garbled.txt}

test hand-sweep-3 {an empty sweep fails} -body {
    read_sweep [spill [file join $scratch empty.txt] "\n"]
} -returnCodes error -match glob -result {the sweep in *empty.txt is empty}

test hand-sweep-4 {a missing sweep fails} -body {
    read_sweep [file join $scratch missing.txt]
} -returnCodes error -match glob -result {no sweep was written at *missing.txt}

test hand-devices-1 {a device line is read} -body {
    set found [devices "X4 Y vp VDD VDD sg13_lv_pmos ad=0.27p w=0.8u l=0.13u\nCw0 A B 1f\n"]
    list [llength $found] [lmap key {d g s b model w l} {dict get [lindex $found 0] $key}]
} -result {1 {Y vp VDD VDD sg13_lv_pmos 0.8 0.13}}

test hand-devices-2 {a device without a width fails} -body {
    devices "X4 Y vp VDD VDD sg13_lv_pmos l=0.13u\n"
} -returnCodes error -result {device X4 has no w or l}

test hand-devices-3 {a short device line fails} -body {
    devices "X4 Y vp VDD\n"
} -returnCodes error -result {garbled device line 'X4 Y vp VDD'}

test hand-devices-4 {a length not in um fails} -body {
    devices "X4 Y vp VDD VDD sg13_lv_pmos w=800n l=0.13u\n"
} -returnCodes error -result {length '800n' is not given in um}

test hand-devices-6 {a resistor line is passed over} -body {
    llength [devices "X1 a b VSS rppd w=0.5u l=18.1u\nX2 d g s b sg13_lv_nmos w=0.5u l=0.13u"]
} -result 1

test hand-devices-5 {a netlist with no device fails} -body {
    devices "* nothing\n"
} -returnCodes error -result {the netlist holds no device}

test hand-need-1 {a missing build file fails with its remedy} -body {
    need_file [file join $scratch mcml_missing.spice]
} -returnCodes error -match glob -result {*mcml_missing.spice is missing, so the check cannot run; run 'make all' and 'signoff extract*}


# Run the bench's circuit for its delay transient and keep the waves
proc delay_waves {corner} {
    return [cached waves.$corner [list run_delay_waves $corner]]
}

# Write the bench's delay transient with wrdata
proc run_delay_waves {corner} {
    global bench fixture netlist bias_netlist work
    need_file $netlist
    need_file $bias_netlist
    set text [slurp $bench]
    set cut [string first "\n.control" $text]
    if {$cut < 0} {
        error "benches/buf.sp has no control section"
    }
    set control [join [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 5p 1n" "wrdata delay.txt v(sel) v(y) v(y_n)" ".endc" ".end" ""] \n]
    say "running the delay transient at $corner"
    set folder [file join $work delay_$corner]
    set deck [compose $corner "[string range $text 0 $cut]$control" [list $fixture $bias_netlist $netlist]]
    mcml::char::run $folder $deck
    return [mcml::char::read_wave [file join $folder delay.txt]]
}

# Measure the slowest output edge of the delay transient again
#
# The input crosses its middle when the selector passes 0.5. The middle
# of the DC swing is taken from the settled start of the transient,
# where one output stands at its 1 and the other at its 0.
proc slowest_delay_ps {corner} {
    set wave [delay_waves $corner]
    set rise [mcml::char::crossing $wave v(sel) 0.5 rise 0]
    set fall [mcml::char::crossing $wave v(sel) 0.5 fall 0]
    if {$rise eq "" || $fall eq ""} {
        error "the selector never crosses 0.5 in the delay transient at $corner"
    }
    set middle [expr {([mcml::char::value_at $wave v(y) 0] + [mcml::char::value_at $wave v(y_n) 0]) / 2.0}]
    set worst 0.0
    foreach {output first second} {v(y) rise fall v(y_n) fall rise} {
        foreach {reference direction} [list $rise $first $fall $second] {
            set time [mcml::char::crossing $wave $output $middle $direction $reference]
            if {$time eq ""} {
                error "$output never makes its $direction through [format %.4f $middle] V at $corner"
            }
            set worst [expr {max($worst, $time - $reference)}]
        }
    }
    return [expr {$worst * 1e12}]
}

# Return the slowest A delay of the built Liberty at the bench's point
#
# The bench's 31 ps edge is an 18.6 ps slew, and each output carries the
# A pin capacitance of two buffers.
proc liberty_delay_ps {corner} {
    global root
    set lib [mcml::char::read_liberty [need_file [file join $root build lib mcml_$corner.lib]]]
    set cell [mcml::char::liberty_cell $lib mcml_buf_1]
    set load [expr {2 * [mcml::char::number_attribute [mcml::char::liberty_group $cell pin A] capacitance]}]
    set worst 0.0
    foreach output {Y Y_N} {
        foreach kind {cell_rise cell_fall} {
            set group [mcml::char::liberty_group [mcml::char::arc_timing $cell A $output] $kind]
            set delay [mcml::char::interpolate [mcml::char::table $group $lib] 0.0186 $load]
            set worst [expr {max($worst, $delay)}]
        }
    }
    return [expr {$worst * 1e3}]
}

# Imply a phase margin from the overshoot of a step response
#
# A loop of two poles whose step overshoots by a share Mp has a damping
# factor zeta = -ln(Mp) / sqrt(pi^2 + ln(Mp)^2), and its phase margin is
# atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
proc implied_margin {overshoot} {
    need_number overshoot $overshoot
    if {$overshoot <= 0 || $overshoot >= 1} {
        error "overshoot $overshoot is outside 0 to 1, so no margin can be implied"
    }
    set pi [expr {acos(-1)}]
    set ln [expr {log($overshoot)}]
    set zeta [expr {-$ln / sqrt($pi * $pi + $ln * $ln)}]
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $root) * 180 / $pi}]
}

# Measure the overshoot of a falling step from its wave
#
# The step starts at 20 ns. The level before it is read at 19 ns, the
# settled level at 99 ns and the undershoot anywhere between.
proc step_overshoot {wave name} {
    set before [mcml::char::value_at $wave $name 19e-9]
    set after [mcml::char::value_at $wave $name 99e-9]
    if {$before - $after < 1e-4} {
        error "the step moves $name by [format %.3g [expr {$before - $after}]] V, too little to judge"
    }
    set lowest $after
    foreach time [mcml::char::column $wave time] value [mcml::char::column $wave $name] {
        if {$time > 20e-9 && $time < 99e-9} {
            set lowest [expr {min($lowest, $value)}]
        }
    }
    return [expr {($after - $lowest) / ($before - $after)}]
}

# Write a run folder of the bias bench as signoff lays it out
proc bias_folder {corner} {
    global root fixture netlist bias_netlist work
    set folder [file join $work bias_$corner]
    file mkdir $folder
    spill [file join $folder cells.spice] "[slurp [need_file $bias_netlist]]\n[slurp [need_file $netlist]]"
    spill [file join $folder run.sp] [compose $corner [slurp [file join $root benches bias.sp]] [list $fixture cells.spice]]
    return $folder
}

# Return the bench's phase margin with one buffer on VRFP
proc bench_margin {corner} {
    return [cached margin.$corner [list run_margin $corner]]
}

# Run the bench's loop-gain script on a run folder of its own
proc run_margin {corner} {
    global root
    set folder [bias_folder $corner]
    say "running benches/bias_loop.tcl at $corner"
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[file join $folder cells.spice] \
        tclsh [file join $root benches bias_loop.tcl] 2>@1]
    return [figure [mcml::char::values $output] pm_small_deg]
}

# Return the VRFP wave after a small current step, with one buffer on VRFP
proc step_wave {corner} {
    return [cached step.$corner [list run_step $corner]]
}

# Pull 0.5 uA from VRFP and keep its wave
proc run_step {corner} {
    global fixture netlist bias_netlist work
    need_file $netlist
    need_file $bias_netlist
    set body [join [list \
        "Bias loop step with one buffer" \
        "vbias bvdd 0 {vdd}" \
        "vgroup gvdd 0 {vdd}" \
        "xref iref rvdd 0 mcml_bias_reference vdd={vdd}" \
        "xbias iref bvdd VRFP VRFN bvdd 0 mcml_bias_1" \
        "va A 0 {vdd}" \
        "van A_N 0 {vdd - 0.4}" \
        "xcell A A_N y y_n gvdd VRFP VRFN gvdd 0 mcml_buf_1" \
        "istep VRFP 0 pulse(0 0.5u 20n 100p 100p 1 2)" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 20p 100n" \
        "wrdata step.txt v(vrfp)" \
        ".endc" \
        ".end" ""] \n]
    say "running the VRFP step at $corner"
    set folder [file join $work step_$corner]
    mcml::char::run $folder [compose $corner $body [list $fixture $bias_netlist $netlist]]
    return [mcml::char::read_wave [file join $folder step.txt]]
}

# Return the header of a condition outside the sign-off corners
#
# The typical corner's lines are taken and its models, resistor corner,
# temperature and supply are swapped.
proc condition_header {process res temp vdd} {
    set text [mcml::char::header tt]
    foreach {from to} [list " mos_tt" " mos_$process" " dio_tt" " dio_$process" " res_typ" " res_$res" \
            "\n.temp 25\n" "\n.temp $temp\n"] {
        if {[string first $from $text] < 0} {
            error "the typical header has no '[string trim $from]' to swap"
        }
        set text [string map [list $from $to] $text]
    }
    if {![regsub {\n\.param vdd=1\.2$} $text "\n.param vdd=$vdd" text]} {
        error "the typical header does not end with its supply"
    }
    return $text
}

# Return the replica's swing error in % and the sleep ratio at one condition
#
# The reference sits on a supply of its own, which can be set apart
# from the bias cell's VDD.
proc bias_condition {name header reference_vdd} {
    return [cached condition.$name [list run_bias_condition $name $header $reference_vdd]]
}

# Solve the bias cell awake and in deep sleep
proc run_bias_condition {name header reference_vdd} {
    global fixture bias_netlist work
    need_file $bias_netlist
    set lines [list "Bias replica swing and sleep current at $name" $header \
        ".include \"$fixture\"" ".include \"$bias_netlist\"" \
        "vbias bvdd 0 {vdd}" \
        "vsleep bsleepb 0 {vdd}" \
        "xref ref_out rvdd 0 mcml_bias_reference vdd=$reference_vdd" \
        "viref ref_out iref 0" \
        "xbias iref bsleepb VRFP VRFN bvdd 0 mcml_bias_1" \
        ".control" "set num_threads=1" "op" \
        "let swing = v(bvdd) - v(xbias.rep)" "echo \"swing = \$&swing\"" \
        "let awake = -i(vbias) + i(viref)" "echo \"awake = \$&awake\"" \
        "alter vsleep dc 0" "op" \
        "let asleep = -i(vbias) + i(viref)" "echo \"asleep = \$&asleep\"" \
        ".endc" ".end" ""]
    say "solving the bias cell at $name"
    set values [mcml::char::values [mcml::char::run [file join $work condition_$name] [join $lines \n]]]
    set swing [figure $values swing]
    set awake [figure $values awake]
    if {$awake <= 0} {
        error "the bias cell draws [format %.3g $awake] A awake at $name"
    }
    return [dict create swing_error [expr {($swing - 0.4) / 0.4 * 100}] \
        sleep_ratio [expr {[figure $values asleep] / $awake}]]
}

# Return the replica's swing error in % at one mismatch sample
proc mismatch_error {seed} {
    set header [string map [list " mos_tt" " mos_tt_mismatch" " res_typ" " res_typ_mismatch" \
        ".option seed=1" ".option seed=$seed"] [mcml::char::header tt]]
    if {[string first " mos_tt_mismatch" $header] < 0 || [string first ".option seed=$seed" $header] < 0} {
        error "the typical header has no models or seed to swap for mismatch"
    }
    return [dict get [bias_condition mismatch_$seed $header 1.2] swing_error]
}

# Check the margin formula and the overshoot reader

test hand-margin-1 {an overshoot of 16.3 % implies 51.8 degrees} -body {
    format %.1f [implied_margin 0.163]
} -result 51.8

test hand-margin-2 {a smaller overshoot implies a larger margin} -body {
    expr {[implied_margin 0.05] > [implied_margin 0.2]}
} -result 1

test hand-margin-3 {no overshoot fails} -body {
    implied_margin 0
} -returnCodes error -result {overshoot 0 is outside 0 to 1, so no margin can be implied}

test hand-margin-4 {a garbled overshoot fails} -body {
    implied_margin x
} -returnCodes error -result {overshoot 'x' is not a number}

test hand-step-1 {the undershoot is taken against the settled step} -body {
    set wave [dict create time {0 19e-9 21e-9 30e-9 99e-9 100e-9} v(x) {1.0 1.0 0.8 0.85 0.9 0.9}]
    format %.2f [step_overshoot $wave v(x)]
} -result 1.00

test hand-step-2 {a step too small to judge fails} -body {
    set wave [dict create time {0 19e-9 99e-9 100e-9} v(x) {1.0 1.0 0.99995 0.99995}]
    step_overshoot $wave v(x)
} -returnCodes error -match glob -result {the step moves v(x) by *too little to judge}

# Check the extracted cell against the hand model

test hand-cell-1 {every load of the cell is a unit load} -body {
    set sizes {}
    foreach load [gated_by [cell_devices] sg13_lv_pmos vp] {
        lappend sizes [list [dict get $load w] [dict get $load l]]
    }
    list [loads_per_side] [lsort -unique $sizes]
} -result {1 {{0.8 0.13}}}

# Check the bench's figures at each corner

foreach corner {tt ss} {
    test hand-bench-$corner "bench prints every DC figure once at $corner" -body {
        lmap name {swing_v swing_max_v tail_ua sleep_na sleep_ratio} {
            string is double -strict [bench_figure $corner $name]
        }
    } -result {1 1 1 1 1}

    test hand-swing-$corner "smallest swing is tail current times load resistance at $corner" -body {
        set hand [hand_swing $corner]
        set measured [bench_figure $corner swing_v]
        say "$corner swing [format %.4f $measured] V, by hand [format %.4f $hand] V"
        within $measured $hand 1.03
    } -result 1

    test hand-swing-max-$corner "largest swing is tail current times load resistance at $corner" -body {
        within [bench_figure $corner swing_max_v] [hand_swing $corner] 1.03
    } -result 1

    test hand-tail-$corner "tail current follows IREF through the bias cell's mirrors at $corner" -body {
        set hand [hand_tail_ua]
        set measured [bench_figure $corner tail_ua]
        say "$corner tail [format %.2f $measured] uA, by mirror ratios [format %.2f $hand] uA"
        within $measured $hand 1.15
    } -result 1

    test hand-sleep-$corner "sleep current is the leakage of single devices at $corner" -body {
        set hand [hand_sleep_na $corner]
        set measured [bench_figure $corner sleep_na]
        say "$corner sleep [format %.4g $measured] nA, by devices [format %.4g $hand] nA"
        within $measured $hand 1.25
    } -result 1

    test hand-ratio-$corner "sleep ratio is device leakage over tail current at $corner" -body {
        set hand [expr {[hand_sleep_na $corner] / ([bench_figure $corner tail_ua] * 1e3)}]
        within [bench_figure $corner sleep_ratio] $hand 1.25
    } -result 1
}


# Check the bench's delay by a second measurement and against Liberty

foreach corner {tt ss} {
    test hand-delay-$corner "bench delay agrees with a second measurement of its transient at $corner" -body {
        set again [slowest_delay_ps $corner]
        set measured [bench_figure $corner delay_ps]
        say "$corner delay [format %.1f $measured] ps, measured again [format %.1f $again] ps"
        within $measured $again 1.03
    } -result 1

    test hand-delay-liberty-$corner "bench delay with buffer loads agrees with Liberty at their pin capacitance at $corner" -body {
        set table [liberty_delay_ps $corner]
        set measured [bench_figure $corner delay_ps]
        say "$corner delay [format %.1f $measured] ps, Liberty at the loads' pin capacitance [format %.1f $table] ps"
        within $measured $table 1.15
    } -result 1
}

# Check the toggle rate by transients on either side of it
#
# The falling output has a slow tail, because the load is close to
# saturation at the low level, so one time constant fitted to a step
# misses the rate by about a quarter. Square waves 4 % either side of
# the figure bracket it tightly instead, since the bench's search steps
# are 1.6 % apart.

test hand-toggle-tt-1 {bench prints a toggle rate at tt} -body {
    string is double -strict [bench_figure tt toggle_ghz]
} -result 1

test hand-toggle-tt-2 {output toggles 4 % below the rate at tt} -body {
    set ghz [expr {0.96 * [bench_figure tt toggle_ghz]}]
    set reach [worst_reach [reach_at tt $ghz]]
    say "tt reach [format %.4f $reach] at [format %.4g $ghz] GHz"
    toggles [reach_at tt $ghz]
} -result 1

test hand-toggle-tt-3 {output misses 90 % 4 % above the rate at tt} -body {
    set ghz [expr {1.04 * [bench_figure tt toggle_ghz]}]
    set reach [worst_reach [reach_at tt $ghz]]
    say "tt reach [format %.4f $reach] at [format %.4g $ghz] GHz"
    toggles [reach_at tt $ghz]
} -result 0

# Check the bias loop's margin by the overshoot of a step

test hand-pm-tt {the bench's margin with one buffer agrees with its step overshoot at tt} -body {
    set margin [bench_margin tt]
    set overshoot [step_overshoot [step_wave tt] v(vrfp)]
    set implied [implied_margin $overshoot]
    say "tt loop margin [format %.1f $margin] degrees, step overshoot [format %.1f [expr {$overshoot * 100}]] % implies [format %.1f $implied] degrees"
    expr {abs($margin - $implied) <= 8}
} -result 1

# Probe the bias cell off the sign-off corners
#
# The swing target mixes a resistor drop with the amplifier's offset, so
# it moves with the supply and the resistor corner alone. These
# conditions are not sign-off corners, and the bench's limits are applied
# to them as probes.

foreach {name process res temp vdd} {
    low_supply tt typ 25 1.08
    ff_hot ff bcs 125 1.32
    tt_res_wcs tt wcs 25 1.2
    tt_res_bcs tt bcs 25 1.2
    ss_res_typ ss typ 125 1.08
} {
    test hand-bias-swing-$name "the replica's swing is within 5 % of 0.40 V at $name" -body {
        set error [dict get [bias_condition $name [condition_header $process $res $temp $vdd] $vdd] swing_error]
        say "$name ($process, $vdd V, $temp C, resistors $res) replica swing error [format %+.2f $error] %"
        expr {abs($error) <= 5}
    } -result 1
}

test hand-bias-sleep-ff_hot {the bias cell's sleep ratio is at most 5e-4 at ff_hot} -body {
    set ratio [dict get [bias_condition ff_hot [condition_header ff bcs 125 1.32] 1.32] sleep_ratio]
    say "ff_hot bias sleep ratio [format %.3g $ratio]"
    expr {$ratio <= 5e-4}
} -result 1

test hand-bias-sleep-high-reference {IREF stays blocked with the reference 10 % above VDD at ss} -body {
    set header [condition_header ss wcs 125 1.08]
    set header [string map [list " cap_typ" " cap_wcs"] $header]
    set ratio [dict get [bias_condition ss_high_reference $header 1.188] sleep_ratio]
    say "ss bias sleep ratio [format %.3g $ratio] with the reference on 1.188 V"
    expr {$ratio <= 1e-4}
} -result 1

test hand-bias-mismatch-tt {at most one of 20 mismatch samples puts the replica's swing past 5 % at tt} -body {
    set outside 0
    set errors {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        set error [mismatch_error $seed]
        lappend errors [format %+.1f $error]
        if {abs($error) > 5} {
            incr outside
        }
    }
    say "tt mismatch swing errors in %: [join $errors {, }]"
    expr {$outside <= 1}
} -result 1

cleanupTests
