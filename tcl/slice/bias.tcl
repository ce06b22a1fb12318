# Replica bias cell

namespace eval mcml::slice {
    # Parameters of the bias cell
    variable bias_schema [dict create \
        cell word function word \
        resistor {w number l number} \
        reference {w number l number} \
        shifter {w number l number} \
        sink {w number l number} \
        pair {w number l number nf number} \
        mirror {w number l number nf number} \
        tail {w number l number nf number} \
        cap {w number l number nf number}]

    # Pins of the bias cell, in netlist order, with their directions
    variable bias_ports {IREF SLEEPB VRFP VRFN VDD VSS}
    variable bias_pin_info [dict create \
        IREF I SLEEPB I VRFP O VRFN O VDD B VSS B]
}

# Return the port order of the bias cell
proc mcml::slice::bias_ports {} {
    variable bias_ports
    return $bias_ports
}

# Return the pin directions of the bias cell
proc mcml::slice::bias_pin_info {} {
    variable bias_pin_info
    return $bias_pin_info
}

# Read and check the parameters of the bias cell
proc mcml::slice::bias_params {params} {
    variable bias_schema
    read_params "bias cell" $params $bias_schema
    if {[dict get $params function] ne "bias"} {
        error "bias cell function '[dict get $params function]' is not 'bias'"
    }
    check_device "IREF diode" nmos [dict get $params reference w] [dict get $params reference l]
    check_device "level shifter" nmos [dict get $params shifter w] [dict get $params shifter l]
    check_device "shifter sink" nmos [dict get $params sink w] [dict get $params sink l]
    check_device "amplifier pair" pmos [dict get $params pair w] [dict get $params pair l]
    check_device "amplifier tail" pmos [dict get $params tail w] [dict get $params tail l]
    check_device "amplifier mirror" nmos [dict get $params mirror w] [dict get $params mirror l]
    foreach part {pair mirror tail} {
        check_count "amplifier $part" [dict get $params $part nf]
    }
    check_count "VRFP capacitor" [dict get $params cap nf]

    # Check the capacitor, whose length is past the logic band's
    lassign [const pmos_finger] wmin wmax
    set w [dict get $params cap w]
    set l [dict get $params cap l]
    if {$w < $wmin - 1e-9 || $w > $wmax + 1e-9 || $l < 1.0 - 1e-9 || $l > 10.0 + 1e-9} {
        error "VRFP capacitor finger $w by $l um is outside $wmin to $wmax um by 1 to 10 um"
    }

    # Check the reference resistor against the kit's rppd limits
    set w [dict get $params resistor w]
    set l [dict get $params resistor l]
    if {$w < 0.5 - 1e-9 || $l < 0.5 - 1e-9 || ![on_step $w 0.01] || ![on_step $l 0.01]} {
        error "reference resistor $w by $l um is below 0.5 um or off the 10 nm step"
    }
    return $params
}

# Refuse a finger count that is not a positive whole number
proc mcml::slice::check_count {what nf} {
    number "$what finger count" $nf
    if {$nf < 1 || $nf != int($nf)} {
        error "$what finger count $nf is not a positive whole number"
    }
    return $nf
}

# Return the devices of the bias cell
#
# Each entry is a dict with name, kind, the nets d g s b, the finger
# width w and length l in um, and the finger count nf. The resistor's
# nets are its two ends and its substrate. The schematic and the layout
# are both drawn from this one list.
proc mcml::slice::bias_devices {params} {
    bias_params $params
    set unit [unit]
    set wl [dict get $unit load_w]
    set ll [dict get $unit load_l]
    set nt [dict get $unit tail_fingers]
    set wt [expr {[dict get $unit tail_w] / $nt}]
    set lt [dict get $unit tail_l]
    set ratio [dict get $unit current_ratio]
    set devices {}

    # Invert SLEEPB for the VRFN switch
    lappend devices [list INVP pmos SLEEP SLEEPB VDD VDD 0.5 0.13 1]
    lappend devices [list INVN nmos SLEEP SLEEPB VSS VSS 0.5 0.13 1]

    # Sink IREF in its diode over a footer that opens in sleep
    #
    # Only NMOS devices touch IREF, so none conducts in deep sleep when
    # the IREF source's supply is above VDD. The mirror shares the
    # footer, so both sources see the same drop across it.
    set r [dict get $params reference]
    lappend devices [list REFD nmos IREF IREF NS VSS [dict get $r w] [dict get $r l] 1]
    lappend devices [list FOOT nmos NS SLEEPB VSS VSS 0.67 0.13 3]

    # Mirror IREF up to one unit current in the VRFN diode
    lappend devices [list UPN nmos PG IREF NS VSS [dict get $r w] [dict get $r l] 1]
    lappend devices [list UPD pmos PG PG VDD VDD 1.0 0.5 1]
    lappend devices [list UPS pmos VRFN PG VDD VDD 1.0 0.5 $ratio]
    lappend devices [list PGOFF pmos PG SLEEPB VDD VDD 0.5 0.13 1]
    lappend devices [list VRFND nmos VRFN VRFN VSS VSS $wt $lt $nt]
    lappend devices [list VRFNOFF nmos VRFN SLEEP VSS VSS 0.5 0.13 1]

    # Draw the replica unit over a fully switched two-level stack
    lappend devices [list LOAD pmos REP VRFP VDD VDD $wl $ll 1]
    lappend devices [list UPPER nmos REP VDD MID VSS 0.5 0.13 4]
    lappend devices [list LOWER nmos MID VDD CS VSS 0.5 0.13 4]
    lappend devices [list TAIL nmos CS VRFN VSS VSS $wt $lt $nt]

    # Set the target one swing below VDD
    lappend devices [list R1 rppd VDD {} REF VSS [dict get $params resistor w] [dict get $params resistor l] 1]
    lappend devices [list REFSINK nmos REF VRFN VSS VSS 0.4 $lt 4]

    # Shift the replica and the target down to the PMOS pair
    set f [dict get $params shifter]
    lappend devices [list REPF nmos VDD REP REPS VSS [dict get $f w] [dict get $f l] 2]
    lappend devices [list REFF nmos VDD REF REFS VSS [dict get $f w] [dict get $f l] 2]
    set k [dict get $params sink]
    lappend devices [list REPFS nmos REPS VRFN VSS VSS [dict get $k w] [dict get $k l] 1]
    lappend devices [list REFFS nmos REFS VRFN VSS VSS [dict get $k w] [dict get $k l] 1]

    # Bias the amplifier's PMOS tail
    lappend devices [list PBN nmos PB VRFN VSS VSS 0.4 $lt 1]
    lappend devices [list PBD pmos PB PB VDD VDD 1.0 0.5 1]
    set t [dict get $params tail]
    lappend devices [list ATAIL pmos TL PB VDD VDD [dict get $t w] [dict get $t l] [dict get $t nf]]

    # Drive VRFP from the pair and its NMOS mirror
    set p [dict get $params pair]
    lappend devices [list PAIRA pmos DA REPS TL VDD [dict get $p w] [dict get $p l] [dict get $p nf]]
    lappend devices [list PAIRB pmos VRFP REFS TL VDD [dict get $p w] [dict get $p l] [dict get $p nf]]
    set m [dict get $params mirror]
    lappend devices [list MIRD nmos DA DA MS VSS [dict get $m w] [dict get $m l] [dict get $m nf]]
    lappend devices [list MIRO nmos VRFP DA MS VSS [dict get $m w] [dict get $m l] [dict get $m nf]]
    lappend devices [list MIRSW nmos MS SLEEPB VSS VSS [dict get $m w] 0.13 [dict get $m nf]]

    # Hold VRFP, the tail bias and the pair off in sleep
    lappend devices [list VRFPOFF pmos VRFP SLEEPB VDD VDD 0.5 0.13 1]
    lappend devices [list PBOFF pmos PB SLEEPB VDD VDD 0.5 0.13 1]
    lappend devices [list REPSOFF pmos REPS SLEEPB VDD VDD 0.5 0.13 1]
    lappend devices [list REFSOFF pmos REFS SLEEPB VDD VDD 0.5 0.13 1]

    # Load VRFP with a gate capacitor to VDD
    set c [dict get $params cap]
    lappend devices [list CAP pmos VDD VRFP VDD VDD [dict get $c w] [dict get $c l] [dict get $c nf]]

    # Name the fields of each entry
    set result {}
    foreach entry $devices {
        lassign $entry name kind d g s b w l nf
        lappend result [dict create name $name kind $kind d $d g $g s $s b $b w $w l $l nf $nf]
    }
    return $result
}
