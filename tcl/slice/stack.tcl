# Two-level gated slice

namespace eval mcml::slice {
    # Parameters of a two-level gated cell
    variable stack_schema [dict create \
        cell word function word drive number \
        upper {w number l number nf number} \
        lower {w number l number nf number} \
        g1 {w number l number} \
        g2 {w number l number}]

    # Pins of every two-level cell, in netlist order, with their directions
    variable stack_ports {A A_N B B_N Y Y_N SLEEPB VRFP VRFN VDD VSS}
    variable stack_pin_info [dict create \
        A I A_N I B I B_N I Y O Y_N O SLEEPB I VRFP I VRFN I VDD B VSS B]

    # Switching network of each function
    #
    # Each entry is a pair device with its drain, gate and source, and
    # whether it sits on the upper or the lower level. The lower pair
    # takes B and steers the tail current into an upper pair on A. The
    # AND2's B_N current passes an upper device held on (MD), so every
    # vector sees two levels, as the bias cell's replica does, and the
    # common source no longer steps with B.
    variable stack_networks [dict create \
        and2 {
            MA  upper Y_N A   MID
            MAN upper Y   A_N MID
            MD  upper Y   VDD MIDN
            MB  lower MID  B   CS
            MBN lower MIDN B_N CS
        } \
        xor2 {
            MA1  upper Y   A   MIDB
            MAN1 upper Y_N A_N MIDB
            MA2  upper Y_N A   MIDBN
            MAN2 upper Y   A_N MIDBN
            MB   lower MIDB  B   CS
            MBN  lower MIDBN B_N CS
        }]
}

# Return the port order of a two-level cell
proc mcml::slice::stack_ports {} {
    variable stack_ports
    return $stack_ports
}

# Return the pin directions of a two-level cell
proc mcml::slice::stack_pin_info {} {
    variable stack_pin_info
    return $stack_pin_info
}

# Return the functions that the two-level generator builds
proc mcml::slice::stack_functions {} {
    variable stack_networks
    return [dict keys $stack_networks]
}

# Read and check the parameters of a two-level cell
proc mcml::slice::stack_params {params} {
    variable stack_schema
    variable stack_networks
    read_params "two-level cell" $params $stack_schema
    set function [dict get $params function]
    if {![dict exists $stack_networks $function]} {
        error "two-level cell function '$function' has no network; the generator builds [join [stack_functions] {, }]"
    }
    if {[dict get $params drive] != 1} {
        error "two-level cell drive [dict get $params drive] is not built yet; only drive 1 is drawn"
    }
    foreach level {upper lower} {
        check_device "$level pair" nmos [dict get $params $level w] [dict get $params $level l]
        check_fingers "$level pair" [dict get $params $level nf]
    }
    check_unit_and_control $params
    return $params
}

# Return the devices of a two-level cell
#
# Each entry is a dict with name, kind, the nets d g s b, the finger
# width w and length l in um, and the finger count nf, as bias_devices
# gives them. The schematic and the layout are both drawn from it.
proc mcml::slice::stack_devices {params} {
    variable stack_networks
    stack_params $params
    set unit [unit]
    set nt [dict get $unit tail_fingers]
    set devices {}

    # Add the control stage
    lappend devices [list G1 pmos VP SLEEPB VDD VDD [dict get $params g1 w] [dict get $params g1 l] 1]
    lappend devices [list G2 nmos VP SLEEPB VRFP VSS [dict get $params g2 w] [dict get $params g2 l] 1]

    # Add the unit loads
    lappend devices [list P1 pmos Y_N VP VDD VDD [dict get $unit load_w] [dict get $unit load_l] 1]
    lappend devices [list P2 pmos Y VP VDD VDD [dict get $unit load_w] [dict get $unit load_l] 1]

    # Add the switching network and the unit tail
    foreach {name level d g s} [dict get $stack_networks [dict get $params function]] {
        set pair [dict get $params $level]
        lappend devices [list $name nmos $d $g $s VSS [dict get $pair w] [dict get $pair l] [dict get $pair nf]]
    }
    lappend devices [list TAIL nmos CS VRFN VSS VSS [expr {[dict get $unit tail_w] / $nt}] [dict get $unit tail_l] $nt]

    # Name the fields of each entry
    set result {}
    foreach entry $devices {
        lassign $entry name kind d g s b w l nf
        lappend result [dict create name $name kind $kind d $d g $g s $s b $b w $w l $l nf $nf]
    }
    return $result
}
