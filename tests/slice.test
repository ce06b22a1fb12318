# Slice template tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {body pass skip error}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require mcml::slice

# Read the committed cell once
set committed [mcml::slice::read_source [file join $root cells mcml_buf_1 mcml_buf_1.tcl]]

# Return the steps of a plan that match a pattern
proc steps_like {plan pattern} {
    set found {}
    foreach step [dict get $plan steps] {
        if {[string match $pattern $step]} {
            lappend found $step
        }
    }
    return $found
}

# Compare two lengths in um
proc same_um {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# Check constants and tracks

test slice-const-1 {site width and row height} -body {
    list [mcml::slice::const site_w] [mcml::slice::const height]
} -result {0.48 3.78}

test slice-const-2 {finger bands and gate length} -body {
    list [mcml::slice::const nmos_finger] [mcml::slice::const pmos_finger] \
        [mcml::slice::const gate_l]
} -result {{0.30 0.67} {0.30 1.00} {0.13 1.00}}

test slice-const-3 {unknown constant is refused} -body {
    mcml::slice::const pitch_x
} -returnCodes error -result {slice template has no constant 'pitch_x'}

test slice-const-4 {track heights} -body {
    lmap net {VRFN SLEEPB VRFP} {mcml::slice::track_y $net}
} -result {1.26 2.10 2.94}

test slice-const-5 {a supply is not a track} -body {
    mcml::slice::track_y VDD
} -returnCodes error -result {no Metal3 track is named 'VDD'}

# Check the cell width

test slice-width-1 {25 sites pass} -body {
    mcml::slice::check_width [expr {0.48 * 25}]
} -result 12.0

test slice-width-2 {25 sites and 5 nm fail} -body {
    mcml::slice::check_width [expr {0.48 * 25 + 0.005}]
} -returnCodes error -match glob -result {cell width 12.005 um is not a positive multiple*}

test slice-width-3 {zero width fails} -body {
    mcml::slice::check_width 0
} -returnCodes error -match glob -result {cell width 0 um is not a positive multiple*}

test slice-width-4 {negative width fails} -body {
    mcml::slice::check_width -0.48
} -returnCodes error -match glob -result {cell width -0.48 um is not a positive multiple*}

test slice-width-5 {width with a unit fails} -body {
    mcml::slice::check_width 12u
} -returnCodes error -result {cell width '12u' is not a number}

# Check tracks in a 12 um cell

set index 0
foreach net {VRFN SLEEPB VRFP} {
    test slice-track-[incr index] "$net from inset to inset passes" -body {
        mcml::slice::check_track $net 0.105 11.895 [mcml::slice::track_y $net] 12.0
    } -result 1
}

test slice-track-4 {start 5 nm past the inset fails} -body {
    mcml::slice::check_track VRFN 0.100 11.895 1.26 12.0
} -returnCodes error -match glob -result {track VRFN from 0.100 to 11.895 um crosses a cell edge*}

test slice-track-5 {end 5 nm past the inset fails} -body {
    mcml::slice::check_track VRFP 0.105 11.900 2.94 12.0
} -returnCodes error -match glob -result {track VRFP from 0.105 to 11.900 um crosses a cell edge*}

test slice-track-6 {track 5 nm off its height fails} -body {
    mcml::slice::check_track VRFN 0.105 11.895 1.265 12.0
} -returnCodes error -match glob -result {track VRFN at y = 1.265 um is not at its height*}

test slice-track-7 {track at another net's height fails} -body {
    mcml::slice::check_track SLEEPB 0.105 11.895 2.94 12.0
} -returnCodes error -match glob -result {track SLEEPB at y = 2.94 um is not at its height*}

test slice-track-8 {zero-length track fails} -body {
    mcml::slice::check_track SLEEPB 6.0 6.0 2.10 12.0
} -returnCodes error -result {track SLEEPB has no length}

test slice-track-9 {unknown net fails} -body {
    mcml::slice::check_track VDD 0.105 11.895 3.78 12.0
} -returnCodes error -result {no Metal3 track is named 'VDD'}

# Check signal pins in a 12 um cell

test slice-pin-1 {pin one site from the left edge passes} -body {
    mcml::slice::check_pin A 0.48 12.0
} -result 1

test slice-pin-2 {pin one site from the right edge passes} -body {
    mcml::slice::check_pin Y 11.52 12.0
} -result 1

test slice-pin-3 {pin at 0.475 fails} -body {
    mcml::slice::check_pin A 0.475 12.0
} -returnCodes error -match glob -result {pin A at x = 0.475 um is not on the 0.48 um grid}

test slice-pin-4 {pin at 0.965 is off the grid} -body {
    mcml::slice::check_pin A_N 0.965 12.0
} -returnCodes error -match glob -result {pin A_N at x = 0.965 um is not on the 0.48 um grid}

test slice-pin-5 {pin on the left edge fails} -body {
    mcml::slice::check_pin Y_N 0.0 12.0
} -returnCodes error -match glob -result {pin Y_N at x = 0.0 um is closer than 0.48 um*}

test slice-pin-6 {pin on the right edge fails} -body {
    mcml::slice::check_pin Y 12.0 12.0
} -returnCodes error -match glob -result {pin Y at x = 12.0 um is closer than 0.48 um*}

test slice-pin-7 {pin 5 nm too near the right edge fails} -body {
    mcml::slice::check_pin Y 11.52 11.995
} -returnCodes error -match glob -result {pin Y at x = 11.52 um is closer than 0.48 um*}

# Check finger width and length

set index 0
foreach {kind w} {nmos 0.30 nmos 0.67 pmos 0.30 pmos 1.00} {
    test slice-device-[incr index] "$kind finger width $w at the band edge passes" -body {
        mcml::slice::check_device M1 $kind $w 0.13
    } -result 1
}
foreach {kind w} {nmos 0.29 nmos 0.68 pmos 0.29 pmos 1.01} {
    test slice-device-[incr index] "$kind finger width $w past the band fails" -body {
        mcml::slice::check_device M1 $kind $w 0.13
    } -returnCodes error -match glob -result "M1 finger width $w um is outside * for the $kind band"
}
foreach l {0.13 1.00} {
    test slice-device-[incr index] "length $l at the limit passes" -body {
        mcml::slice::check_device TAIL nmos 0.50 $l
    } -result 1
}
foreach l {0.12 1.01} {
    test slice-device-[incr index] "length $l past the limit fails" -body {
        mcml::slice::check_device TAIL nmos 0.50 $l
    } -returnCodes error -match glob -result "TAIL length $l um is outside 0.13 to 1.00 um"
}

test slice-device-13 {width off the 10 nm step fails} -body {
    mcml::slice::check_device M1 nmos 0.505 0.13
} -returnCodes error -result {M1 size 0.505 um is not a multiple of 10 nm}

test slice-device-14 {length off the 10 nm step fails} -body {
    mcml::slice::check_device G1 pmos 0.50 0.135
} -returnCodes error -result {G1 size 0.135 um is not a multiple of 10 nm}

test slice-device-15 {garbled width fails} -body {
    mcml::slice::check_device M1 nmos 0.5u 0.13
} -returnCodes error -result {M1 width '0.5u' is not a number}

# Check finger counts

set index 0
foreach nf {2 4} {
    test slice-fingers-[incr index] "$nf fingers pass" -body {
        mcml::slice::check_fingers pair $nf
    } -result $nf
}
foreach nf {0 1 3 2.5} {
    test slice-fingers-[incr index] "$nf fingers fail" -body {
        mcml::slice::check_fingers pair $nf
    } -returnCodes error -result "pair finger count $nf is not an even number of at least 2"
}

test slice-fingers-7 {word as a finger count fails} -body {
    mcml::slice::check_fingers pair x
} -returnCodes error -result {pair finger count 'x' is not a number}

# Check numbers

test slice-number-1 {plain number passes} -body {
    mcml::slice::number size 0.5
} -result 0.5

set index 1
foreach value {0.5u abc {} nan} {
    test slice-number-[incr index] "'$value' is refused" -body {
        mcml::slice::number size $value
    } -returnCodes error -result "size '$value' is not a number"
}

# Expect Inf to be refused, because number promises a finite value
test slice-number-6 {infinity is refused} -body {
    mcml::slice::number size Inf
} -returnCodes error -result {size 'Inf' is not a number}

# Read dicts against a schema

set schema {cell word drive number pair {w number l number nf number}}
set good {cell mcml_buf_1 drive 1 pair {w 0.5 l 0.13 nf 4}}

test slice-params-1 {good dict passes} -body {
    mcml::slice::read_params cell $good $schema
} -result $good

test slice-params-2 {missing key is named} -body {
    mcml::slice::read_params cell [dict remove $good drive] $schema
} -returnCodes error -result {cell parameters lack 'drive'}

test slice-params-3 {unknown key is named} -body {
    mcml::slice::read_params cell [dict replace $good corner slow] $schema
} -returnCodes error -result {cell parameters have an unknown key 'corner'}

set index 3
foreach value {0.5u abc {} nan} {
    test slice-params-[incr index] "drive '$value' is refused" -body {
        mcml::slice::read_params cell [dict replace $good drive $value] $schema
    } -returnCodes error -result "cell drive '$value' is not a number"
}
foreach value {0.5u abc {} nan} {
    test slice-params-[incr index] "nested width '$value' is refused" -body {
        mcml::slice::read_params cell [dict replace $good pair [dict replace [dict get $good pair] w $value]] $schema
    } -returnCodes error -result "cell pair w '$value' is not a number"
}

test slice-params-12 {cell name that is not a word fails} -body {
    mcml::slice::read_params cell [dict replace $good cell {mcml buf}] $schema
} -returnCodes error -result {cell cell 'mcml buf' is not a word}

test slice-params-13 {odd element count is not a dict} -body {
    mcml::slice::read_params cell {cell mcml_buf_1 drive} $schema
} -returnCodes error -result {cell parameters are not a dict}

test slice-params-14 {nested odd element count names its key} -body {
    mcml::slice::read_params cell [dict replace $good pair {w 0.5 l}] $schema
} -returnCodes error -result {cell pair parameters are not a dict}

test slice-params-15 {nested missing key is named} -body {
    mcml::slice::read_params cell [dict replace $good pair {w 0.5 l 0.13}] $schema
} -returnCodes error -result {cell pair parameters lack 'nf'}

test slice-params-16 {nested unknown key is named} -body {
    mcml::slice::read_params cell [dict replace $good pair {w 0.5 l 0.13 nf 4 m 2}] $schema
} -returnCodes error -result {cell pair parameters have an unknown key 'm'}

# Check gated cell parameters

test slice-gated-1 {committed cell passes} -body {
    dict get [mcml::slice::gated_params $committed] cell
} -result mcml_buf_1

test slice-gated-2 {function and2 is refused} -body {
    mcml::slice::gated_params [dict replace $committed function and2]
} -returnCodes error -result {gated cell function 'and2' has no single-level generator}

test slice-gated-3 {drive 2 is refused} -body {
    mcml::slice::gated_params [dict replace $committed drive 2]
} -returnCodes error -match glob -result {gated cell drive 2 is not built yet*}

test slice-gated-4 {unequal G1 and G2 lengths are refused} -body {
    mcml::slice::gated_params [dict replace $committed g2 {w 0.5 l 0.15}]
} -returnCodes error -match glob -result {G1 and G2 must share one length*}

test slice-gated-5 {odd pair finger count is refused} -body {
    mcml::slice::gated_params [dict replace $committed pair {w 0.5 l 0.13 nf 3}]
} -returnCodes error -result {input pair finger count 3 is not an even number of at least 2}

test slice-gated-6 {pair width past the NMOS band is refused} -body {
    mcml::slice::gated_params [dict replace $committed pair {w 0.68 l 0.13 nf 4}]
} -returnCodes error -match glob -result {input pair finger width 0.68 um is outside*}

test slice-gated-7 {missing G2 is named} -body {
    mcml::slice::gated_params [dict remove $committed g2]
} -returnCodes error -result {gated cell parameters lack 'g2'}

# Plan the committed cell

set plan [mcml::slice::gated_plan $committed]
set width [dict get $plan width]

test slice-plan-1 {width is 12 um on the site grid} -body {
    list $width [mcml::slice::on_step $width 0.48]
} -result {12.0 1}

test slice-plan-2 {boundary spans the cell} -body {
    steps_like $plan {boundary *}
} -result {{boundary 0 0 12.0 3.78}}

test slice-plan-3 {every pin lies within the cell} -body {
    set outside {}
    lassign [mcml::slice::const vss_rail] bottom -
    lassign [mcml::slice::const vdd_rail] - top
    foreach step [steps_like $plan {pin *}] {
        lassign $step - net layer x0 y0 x1 y1 kind
        if {$x0 < -1e-6 || $x1 > $width + 1e-6 || $y0 < $bottom - 1e-6 || $y1 > $top + 1e-6} {
            lappend outside $net
        }
        # Only the rails may overhang the boundary, to abut the next row
        if {$kind ni {ground power} && ($y0 < -1e-6 || $y1 > [mcml::slice::const height] + 1e-6)} {
            lappend outside $net
        }
    }
    set outside
} -result {}

test slice-plan-4 {every port has a pin} -body {
    lsort [lmap step [steps_like $plan {pin *}] {lindex $step 1}]
} -result [lsort [mcml::slice::gated_ports]]

test slice-plan-5 {signal pins sit on the site grid away from the edges} -body {
    set wrong {}
    foreach step [steps_like $plan {pin * m2 *}] {
        lassign $step - net - x0 - x1
        set x [expr {($x0 + $x1) / 2.0}]
        if {[catch {mcml::slice::check_pin $net $x $width} message]} {
            lappend wrong $message
        }
    }
    set wrong
} -result {}

test slice-plan-6 {tracks run from inset to inset} -body {
    set wrong {}
    set tracks [steps_like $plan {paint m3 *}]
    foreach step $tracks {
        lassign $step - - x0 - x1
        if {![same_um $x0 0.105] || ![same_um $x1 [expr {$width - 0.105}]]} {
            lappend wrong $step
        }
    }
    list [llength $tracks] $wrong
} -result {3 {}}

test slice-plan-7 {tracks sit at their heights} -body {
    lmap step [steps_like $plan {paint m3 *}] {
        lassign $step - - - y0 - y1
        format %.2f [expr {($y0 + $y1) / 2.0}]
    }
} -result {1.26 2.10 2.94}

test slice-plan-8 {refused parameters give no plan} -body {
    mcml::slice::gated_plan [dict replace $committed function and2]
} -returnCodes error -result {gated cell function 'and2' has no single-level generator}

test slice-plan-9 {two-finger cell is narrower on the site grid} -body {
    set small [mcml::slice::gated_plan [mcml::slice::read_source [file join $cases known_buf.tcl]]]
    set narrow [dict get $small width]
    list [expr {$narrow < $width}] [mcml::slice::on_step $narrow 0.48]
} -result {1 1}

# Plan the bias cell

set bias [mcml::slice::read_source [file join $root cells mcml_bias_1 mcml_bias_1.tcl]]
set bias_plan [mcml::slice::bias_plan $bias]
set bias_width [dict get $bias_plan width]

test slice-bias-1 {width is on the site grid} -body {
    mcml::slice::check_width $bias_width
    mcml::slice::on_step $bias_width 0.48
} -result 1

test slice-bias-2 {track pins pass the template checks} -body {
    set wrong {}
    set tracks [steps_like $bias_plan {pin * m3 *}]
    foreach step $tracks {
        lassign $step - net - x0 y0 x1 y1
        if {[catch {mcml::slice::check_track $net $x0 $x1 [expr {($y0 + $y1) / 2.0}] $bias_width} message]} {
            lappend wrong $message
        }
    }
    list [lsort [lmap step $tracks {lindex $step 1}]] $wrong
} -result {{SLEEPB VRFN VRFP} {}}

test slice-bias-3 {IREF pin passes the template checks} -body {
    set wrong {}
    set pins [steps_like $bias_plan {pin * m2 *}]
    foreach step $pins {
        lassign $step - net - x0 - x1
        if {[catch {mcml::slice::check_pin $net [expr {($x0 + $x1) / 2.0}] $bias_width} message]} {
            lappend wrong $message
        }
    }
    list [lmap step $pins {lindex $step 1}] $wrong
} -result {IREF {}}

test slice-bias-4 {every port has a pin} -body {
    lsort [lmap step [steps_like $bias_plan {pin *}] {lindex $step 1}]
} -result [lsort [mcml::slice::bias_ports]]

test slice-bias-5 {every finger is drawn once, and the resistor in two parts} -body {
    set fingers 0
    foreach device [mcml::slice::bias_devices $bias] {
        if {[dict get $device kind] ne "rppd"} {
            incr fingers [dict get $device nf]
        }
    }
    set parts [steps_like $bias_plan {resistor *}]
    set length [tcl::mathop::+ {*}[lmap step $parts {lindex $step 3}]]
    list [expr {[llength [steps_like $bias_plan {device *}]] == $fingers}] [llength $parts] [format %.2f $length]
} -result {1 2 18.10}

test slice-bias-6 {garbled resistor length is refused} -body {
    mcml::slice::bias_plan [dict replace $bias resistor {w 0.5 l 18.1u}]
} -returnCodes error -result {bias cell resistor l '18.1u' is not a number}

test slice-bias-7 {unknown key is refused} -body {
    mcml::slice::bias_plan [dict replace $bias drive 1]
} -returnCodes error -result {bias cell parameters have an unknown key 'drive'}

test slice-bias-8 {mirror finger count that is not drawn is refused} -body {
    mcml::slice::bias_plan [dict replace $bias mirror {w 0.67 l 1.0 nf 4}]
} -returnCodes error -result {bias layout draws 6 fingers of the amplifier mirror, not 4}

test slice-bias-9 {resistor too wide for the NMOS band is refused} -body {
    mcml::slice::bias_plan [dict replace $bias resistor {w 0.8 l 18.1}]
} -returnCodes error -match glob -result {reference resistor width 0.8 um does not fit*}

# Plan the two-level cells

set stack_cases [dict create]
foreach cell {mcml_and2_1 mcml_xor2_1} {
    set params [mcml::slice::read_source [file join $root cells $cell $cell.tcl]]
    dict set stack_cases $cell $params
}
dict set stack_cases stack_small [mcml::slice::read_source [file join $cases stack_small.tcl]]
set stack_plans [dict map {cell params} $stack_cases {mcml::slice::stack_plan $params}]

# Return the widest gap between Metal2 steps of a plan, on a 5 nm scan
proc free_m2 {plan} {
    set covered [dict create]
    foreach step [dict get $plan steps] {
        set args [lassign $step op]
        set span {}
        switch -- $op {
            paint { if {[lindex $args 0] eq "m2"} { set span [list [lindex $args 1] [lindex $args 3]] } }
            pin { if {[lindex $args 1] eq "m2"} { set span [list [lindex $args 2] [lindex $args 4]] } }
            via { set span [list [expr {[lindex $args 1] - 0.1}] [expr {[lindex $args 1] + 0.1}]] }
            stack { set span [list [expr {[lindex $args 0] - 0.19}] [expr {[lindex $args 0] + 0.19}]] }
        }
        if {$span ne ""} {
            lassign $span x0 x1
            for {set k [expr {int(round($x0 / 0.005))}]} {$k < round($x1 / 0.005)} {incr k} {
                dict set covered $k 1
            }
        }
    }
    set keys [lsort -integer [dict keys $covered]]
    set best 0
    foreach a [lrange $keys 0 end-1] b [lrange $keys 1 end] {
        set best [expr {max($best, ($b - $a - 1) * 0.005)}]
    }
    return [format %.3f $best]
}

dict for {cell plan} $stack_plans {
    set params [dict get $stack_cases $cell]
    set width [dict get $plan width]

    test slice-stack-width-$cell "$cell is a whole number of sites" -body {
        mcml::slice::check_width $width
        mcml::slice::on_step $width 0.48
    } -result 1

    test slice-stack-pins-$cell "$cell has every port as a pin" -body {
        lsort [lmap step [steps_like $plan {pin *}] {lindex $step 1}]
    } -result [lsort [mcml::slice::stack_ports]]

    test slice-stack-grid-$cell "$cell's signal pins sit on the grid inside the margins" -body {
        set wrong {}
        foreach step [steps_like $plan {pin * m2 *}] {
            lassign $step - net - x0 - x1
            if {[catch {mcml::slice::check_pin $net [expr {($x0 + $x1) / 2.0}] $width} message]} {
                lappend wrong $message
            }
        }
        list [llength [steps_like $plan {pin * m2 *}]] $wrong
    } -result {6 {}}

    test slice-stack-fingers-$cell "$cell draws each device's fingers once" -body {
        set wrong {}
        foreach device [mcml::slice::stack_devices $params] {
            set name [dict get $device name]
            set drawn 0
            foreach step [steps_like $plan {device *}] {
                if {[regexp "^${name}_\\d+\$" [lindex $step 1]]} {
                    incr drawn [lindex $step 5]
                }
            }
            if {$drawn != [dict get $device nf]} {
                lappend wrong "$name $drawn of [dict get $device nf]"
            }
        }
        set wrong
    } -result {}

    test slice-stack-channel-$cell "$cell leaves a Metal2 channel of 0.62 um" -body {
        expr {[free_m2 $plan] >= 0.62}
    } -result 1

    test slice-stack-tracks-$cell "$cell's tracks pass the template checks" -body {
        set wrong {}
        set tracks [steps_like $plan {pin * m3 *}]
        foreach step $tracks {
            lassign $step - net - x0 y0 x1 y1
            if {[catch {mcml::slice::check_track $net $x0 $x1 [expr {($y0 + $y1) / 2.0}] $width} message]} {
                lappend wrong $message
            }
        }
        list [lsort [lmap step $tracks {lindex $step 1}]] $wrong
    } -result {{SLEEPB VRFN VRFP} {}}
}

test slice-stack-1 {the committed cells are 36 and 40 sites wide} -body {
    lmap cell {mcml_and2_1 mcml_xor2_1} {dict get $stack_plans $cell width}
} -result {17.28 19.20}

test slice-stack-2 {the channel scan agrees with the plan's own} -body {
    set plan [dict get $stack_plans mcml_and2_1]
    lassign [mcml::slice::m2_channel [dict get $plan steps] [dict get $plan width]] x0 x1
    format %.3f [expr {$x1 - $x0}]
} -result [free_m2 [dict get $stack_plans mcml_and2_1]]

test slice-stack-3 {the channel skips the cell edges} -body {
    mcml::slice::m2_channel {{paint m2 1.0 0 1.2 1} {via via1 2.0 0.5} {stack 3.0 1.0 2.1} {paint m1 1.2 0 1.9 1}} 5.0
} -result {2.1 2.81}

test slice-stack-4 {a function without a network is refused} -body {
    mcml::slice::stack_plan [dict replace [dict get $stack_cases mcml_and2_1] function mux2]
} -returnCodes error -result {two-level cell function 'mux2' has no network; the generator builds and2, xor2}

test slice-stack-5 {an odd finger count is refused} -body {
    mcml::slice::stack_plan [dict replace [dict get $stack_cases mcml_xor2_1] lower {w 0.5 l 0.13 nf 3}]
} -returnCodes error -result {lower pair finger count 3 is not an even number of at least 2}

test slice-stack-6 {pair fingers too narrow for two Metal2 lanes are refused} -body {
    mcml::slice::stack_plan [dict replace [dict get $stack_cases mcml_and2_1] upper {w 0.4 l 0.13 nf 4}]
} -returnCodes error -match glob -result {two-level layout needs upper fingers of at least 0.5 um, not 0.4,*}

test slice-stack-7 {fingers whose gate contacts crowd those above are refused} -body {
    mcml::slice::stack_plan [dict replace [dict get $stack_cases mcml_and2_1] g2 {w 0.68 l 0.13}]
} -returnCodes error -match glob -result {G2 finger width 0.68 um is outside 0.30 to 0.67 um*}

test slice-stack-8 {an XOR2 with two upper fingers is refused} -body {
    mcml::slice::stack_plan [dict replace [dict get $stack_cases mcml_xor2_1] upper {w 0.5 l 0.13 nf 2}]
} -returnCodes error -match glob -result {two-level layout of xor2 needs at least 4 upper fingers, not 2,*}

test slice-stack-9 {the small case splits its chains and stays narrower} -body {
    set small [dict get $stack_plans stack_small]
    list [expr {[dict get $small width] < [dict get $stack_plans mcml_and2_1 width]}] \
        [llength [steps_like $small {device *}]]
} -result {1 18}

# Read layout sources

test slice-source-1 {committed source declares its cell} -body {
    dict get $committed cell
} -result mcml_buf_1

test slice-source-2 {missing file fails} -body {
    mcml::slice::read_source [file join $cases absent.tcl]
} -returnCodes error -match glob -result {layout source *absent.tcl cannot be read}

test slice-source-3 {source without a cell fails} -body {
    mcml::slice::read_source [file join $cases no_cell.tcl]
} -returnCodes error -match glob -result {layout source *no_cell.tcl declares no cell}

test slice-source-4 {source with an open brace fails} -body {
    mcml::slice::gated_params [mcml::slice::read_source [file join $cases garbled_source.tcl]]
} -returnCodes error -match glob -result {missing close-brace*}

test slice-source-5 {source without G2 is read and then refused} -body {
    set params [mcml::slice::read_source [file join $cases missing_key_source.tcl]]
    mcml::slice::gated_params $params
} -returnCodes error -result {gated cell parameters lack 'g2'}

test slice-source-6 {a failed read leaves no earlier cell behind} -body {
    mcml::slice::read_source [file join $cases known_buf.tcl]
    mcml::slice::read_source [file join $cases no_cell.tcl]
} -returnCodes error -match glob -result {layout source *no_cell.tcl declares no cell}

# Bring a LEF from Magic to the kit's form

set magic_lef [join {
    {VERSION 5.7 ;}
    {  NOWIREEXTENSIONATPIN ON ;}
    {MACRO case}
    {  PIN VSS}
    {    DIRECTION INOUT ;}
    {    USE GROUND ;}
    {  END VSS}
    {  PIN A}
    {    USE SIGNAL ;}
    {  END A}
    {  OBS}
    {      LAYER GatPoly ;}
    {        RECT 0 0 1 1 ;}
    {      LAYER Metal1 ;}
    {        RECT 0 0 2 2 ;}
    {      LAYER GatPoly ;}
    {        RECT 3 3 4 4 ;}
    {  END}
    {END case}
} \n]

test lef-1 {the old statement and the poly obstructions go, and the rail gains its shape} -body {
    mcml::slice::kit_lef $magic_lef
} -result [join {
    {VERSION 5.7 ;}
    {MACRO case}
    {  PIN VSS}
    {    DIRECTION INOUT ;}
    {    USE GROUND ;}
    {    SHAPE ABUTMENT ;}
    {  END VSS}
    {  PIN A}
    {    USE SIGNAL ;}
    {  END A}
    {  OBS}
    {      LAYER Metal1 ;}
    {        RECT 0 0 2 2 ;}
    {  END}
    {END case}
} \n]

test lef-2 {an obstruction of poly alone goes whole} -body {
    mcml::slice::kit_lef [join {{MACRO case} {  OBS} {      LAYER GatPoly ;} {        RECT 0 0 1 1 ;} {  END} {END case}} \n]
} -result [join {{MACRO case} {END case}} \n]

test lef-3 {the committed LEFs are in the kit's form} -body {
    set found {}
    foreach cell {mcml_buf_1 mcml_and2_1 mcml_xor2_1 mcml_bias_1} {
        set channel [open [file join $root lef $cell.lef] r]
        set text [read $channel]
        close $channel
        lappend found [regexp {NOWIREEXTENSIONATPIN|GatPoly} $text] [regexp -all {SHAPE ABUTMENT} $text]
    }
    set found
} -result {0 2 0 2 0 2 0 2}

cleanupTests
