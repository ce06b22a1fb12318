# Netlist writer

package require mcml::slice

namespace eval mcml::loop {
    # Direction of each pin in .PININFO
    variable pin_info [dict create \
        A I A_N I Y O Y_N O SLEEPB I VRFP I VRFN I VDD B VSS B]
}

# Format a size in um for a device line
proc mcml::loop::um {value} {
    mcml::slice::number "device size" $value
    return [format %gu $value]
}

# Return one transistor line
proc mcml::loop::device {name d g s b kind w l} {
    return "M$name $d $g $s $b sg13_lv_$kind w=[um $w] l=[um $l]"
}

# Write the CDL of a single-level gated cell from its parameters
#
# Each finger and each unit is its own instance, so the schematic
# needs no multiplier.
proc mcml::loop::gated_cdl {params source} {
    variable pin_info
    mcml::slice::gated_params $params
    set unit [mcml::slice::unit]
    set cell [dict get $params cell]
    set drive [expr {int([dict get $params drive])}]
    set ports [mcml::slice::gated_ports]
    set lines {}

    # Head the file
    lappend lines "* $cell schematic, written by tcl/loop/netlist.tcl from $source"
    lappend lines ".SUBCKT $cell [join $ports]"
    set info {}
    foreach port $ports {
        lappend info $port:[dict get $pin_info $port]
    }
    lappend lines "*.PININFO [join $info]"

    # Add the control stage
    lappend lines [device G1 VP SLEEPB VDD VDD pmos [dict get $params g1 w] [dict get $params g1 l]]
    lappend lines [device G2 VP SLEEPB VRFP VSS nmos [dict get $params g2 w] [dict get $params g2 l]]

    # Add the unit loads and tails
    set wl [dict get $unit load_w]
    set ll [dict get $unit load_l]
    set nt [dict get $unit tail_fingers]
    set wt [expr {[dict get $unit tail_w] / $nt}]
    set lt [dict get $unit tail_l]
    for {set u 1} {$u <= $drive} {incr u} {
        lappend lines [device P1_$u Y_N VP VDD VDD pmos $wl $ll]
        lappend lines [device P2_$u Y VP VDD VDD pmos $wl $ll]
        for {set f 1} {$f <= $nt} {incr f} {
            lappend lines [device T${u}_$f CS VRFN VSS VSS nmos $wt $lt]
        }
    }

    # Add the input pair
    set wp [dict get $params pair w]
    set lp [dict get $params pair l]
    for {set f 1} {$f <= [dict get $params pair nf]} {incr f} {
        lappend lines [device M1_$f Y_N A CS VSS nmos $wp $lp]
        lappend lines [device M2_$f Y A_N CS VSS nmos $wp $lp]
    }

    lappend lines ".ENDS $cell"
    return "[join $lines \n]\n"
}

# Write the CDL of a cell from its device list
#
# Every finger is its own instance. A resistor is the kit's rppd
# subcircuit with its substrate as the third node.
proc mcml::loop::devices_cdl {cell ports directions devices source} {
    set lines {}

    # Head the file
    lappend lines "* $cell schematic, written by tcl/loop/netlist.tcl from $source"
    lappend lines ".SUBCKT $cell [join $ports]"
    set info {}
    foreach port $ports {
        lappend info $port:[dict get $directions $port]
    }
    lappend lines "*.PININFO [join $info]"

    # List every finger of every device
    foreach entry $devices {
        dict with entry {
            if {$kind eq "rppd"} {
                lappend lines "X$name $d $s $b rppd w=[um $w] l=[um $l]"
                continue
            }
            for {set f 1} {$f <= $nf} {incr f} {
                lappend lines [device ${name}_$f $d $g $s $b $kind $w $l]
            }
        }
    }

    lappend lines ".ENDS $cell"
    return "[join $lines \n]\n"
}

# Write the CDL of the bias cell from its parameters
proc mcml::loop::bias_cdl {params source} {
    return [devices_cdl [dict get $params cell] [mcml::slice::bias_ports] \
        [mcml::slice::bias_pin_info] [mcml::slice::bias_devices $params] $source]
}

# Write the CDL of a two-level cell from its parameters
proc mcml::loop::stack_cdl {params source} {
    return [devices_cdl [dict get $params cell] [mcml::slice::stack_ports] \
        [mcml::slice::stack_pin_info] [mcml::slice::stack_devices $params] $source]
}

# Write the CDL of any cell from its parameters
proc mcml::loop::cdl {params source} {
    if {[dict exists $params function] && [dict get $params function] eq "bias"} {
        return [bias_cdl $params $source]
    }
    if {[dict exists $params function] && [dict get $params function] in [mcml::slice::stack_functions]} {
        return [stack_cdl $params $source]
    }
    return [gated_cdl $params $source]
}
