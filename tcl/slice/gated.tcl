# Single-level gated slice

namespace eval mcml::slice {
    # Parameters of a single-level gated cell
    variable gated_schema [dict create \
        cell word function word drive number \
        pair {w number l number nf number} \
        g1 {w number l number} \
        g2 {w number l number}]

    # Pins of every single-level cell, in netlist order
    variable gated_ports {A A_N Y Y_N SLEEPB VRFP VRFN VDD VSS}
}

# Return the port order of a single-level cell
proc mcml::slice::gated_ports {} {
    variable gated_ports
    return $gated_ports
}

# Read and check the parameters of a single-level cell
proc mcml::slice::gated_params {params} {
    variable gated_schema
    read_params "gated cell" $params $gated_schema
    if {[dict get $params function] ne "buf"} {
        error "gated cell function '[dict get $params function]' has no single-level generator"
    }
    if {[dict get $params drive] != 1} {
        error "gated cell drive [dict get $params drive] is not built yet; only drive 1 is drawn"
    }
    check_device "input pair" nmos [dict get $params pair w] [dict get $params pair l]
    check_fingers "input pair" [dict get $params pair nf]
    check_unit_and_control $params
    return $params
}

# Check the control stage of a gated cell and the library unit
proc mcml::slice::check_unit_and_control {params} {
    set unit [unit]
    check_device "G1" pmos [dict get $params g1 w] [dict get $params g1 l]
    check_device "G2" nmos [dict get $params g2 w] [dict get $params g2 l]
    check_device "load" pmos [dict get $unit load_w] [dict get $unit load_l]
    check_fingers "tail" [dict get $unit tail_fingers]
    check_device "tail" nmos [expr {[dict get $unit tail_w] / [dict get $unit tail_fingers]}] [dict get $unit tail_l]
    if {[dict get $params g1 l] != [dict get $params g2 l]} {
        error "G1 and G2 must share one length, because their gates are joined on one column"
    }
}

# Return the column pitch of a device of length l
proc mcml::slice::pitch {l} {
    return [snap [expr {$l + 0.38}]]
}

# Return the next site grid line at or above x
proc mcml::slice::grid_up {x} {
    set site [const site_w]
    return [snap [expr {ceil($x / $site - 1e-9) * $site}]]
}

# Plan the layout of a single-level gated cell
#
# The result is a dict with the cell width and a list of drawing steps
# in um, which draw.tcl carries out in Magic. The pair and the tail are
# drawn as fingers. A pair's outer columns are its drains, and its inner
# columns meet on a Metal1 bar under the fingers. The tail's outer columns
# go to VSS, so the common source crosses the tail on Metal2.
proc mcml::slice::gated_plan {params} {
    gated_params $params
    set unit [unit]
    set wp [dict get $params pair w]
    set lp [dict get $params pair l]
    set np [dict get $params pair nf]
    set w1 [dict get $params g1 w]
    set w2 [dict get $params g2 w]
    set lg [dict get $params g1 l]
    set wl [dict get $unit load_w]
    set ll [dict get $unit load_l]
    set nt [dict get $unit tail_fingers]
    set wt [expr {[dict get $unit tail_w] / $nt}]
    set lt [dict get $unit tail_l]
    set pp [pitch $lp]
    set pt [pitch $lt]
    set pl [pitch $ll]
    set pg [pitch $lg]
    set nbot [const nmos_bottom]
    set pbot [const pmos_bottom]
    set site [const site_w]
    set steps {}

    # Place the pairs, tail and sleep column along x
    #
    # Pair and tail columns are 0.88 um apart, so the common-source via
    # landing between them keeps 0.18 um of Metal1 space on each side.
    set xYN $site
    set xLast [snap [expr {$xYN + $np * $pp}]]
    set xT0 [snap [expr {$xLast + 0.88}]]
    set xTn [snap [expr {$xT0 + $nt * $pt}]]
    set xY [grid_up [expr {$xTn + 0.88 + $np * $pp}]]
    set xR0 [snap [expr {$xY - $np * $pp}]]
    set xA [snap [expr {$xYN + $site}]]
    set xAN [snap [expr {$xY - $site}]]
    set xGd [snap [expr {$xY + 0.62}]]
    set xG [snap [expr {$xGd + $pg / 2.0}]]
    set xGs [snap [expr {$xGd + $pg}]]
    set xV [snap [expr {$xGs + 0.305}]]
    set width [grid_up [expr {$xV + 0.145 + 0.18}]]
    check_width $width
    foreach {name x} [list Y_N $xYN A $xA A_N $xAN Y $xY] {
        check_pin $name $x $width
    }

    # Find the heights of pads, columns and vias
    set padN [snap [expr {$nbot + $wp + 0.22}]]
    set padT [snap [expr {$nbot + $wt + 0.22}]]
    set padG2 [snap [expr {$nbot + $w2 + 0.22}]]
    set padP [snap [expr {$pbot - 0.22}]]
    set colN0 [snap [expr {$nbot + 0.07}]]
    set colP0 [snap [expr {$pbot + 0.07}]]
    set viaN [snap [expr {$colN0 + 0.145}]]
    set topP [snap [expr {$pbot + $wl - 0.07}]]
    set viaP [snap [expr {($colP0 + $topP) / 2.0}]]
    lassign [const cs_bar] bar0 bar1
    lassign [const vss_rail] vss0 vss1
    lassign [const vdd_rail] vdd0 vdd1

    # Draw the supplies, ties, well and tracks
    lappend steps [list boundary 0 0 $width [const height]]
    lappend steps [list paint m1 0 $vss0 $width $vss1]
    lappend steps [list paint m1 0 $vdd0 $width $vdd1]
    lappend steps [list tap psd psc 0 {*}[const ptap_strip] $width]
    lappend steps [list tap nsd nsc 0 {*}[const ntap_strip] $width]
    set edge [const psd_overhang]
    lassign [const psd_band] y0 y1
    lappend steps [list hint PSD -$edge $y0 [expr {$width + $edge}] $y1]
    set over [const nwell_overhang]
    lappend steps [list paint nwell -$over [const nwell_bottom] [expr {$width + $over}] [const nwell_top]]
    set tracks [track_rects $width]
    dict for {net rect} $tracks {
        lappend steps [list paint m3 {*}$rect]
    }

    # Place the devices
    lappend steps [list device M1 nmos $wp $lp $np $xYN $nbot top]
    lappend steps [list device TAIL nmos $wt $lt $nt $xT0 $nbot top]
    lappend steps [list device M2 nmos $wp $lp $np $xR0 $nbot top]
    lappend steps [list device G2 nmos $w2 $lg 1 $xGd $nbot top]
    lappend steps [list device P1 pmos $wl $ll 1 $xYN $pbot bottom]
    lappend steps [list device P2 pmos $wl $ll 1 [snap [expr {$xY - $pl}]] $pbot bottom]
    lappend steps [list device G1 pmos $w1 $lg 1 $xGd $pbot bottom]

    # Join the drains of each pair on Metal2
    foreach x0 [list $xYN $xR0] {
        for {set i 0} {$i <= $np} {incr i 2} {
            lappend steps [list via via1 [snap [expr {$x0 + $i * $pp}]] $viaN]
        }
        set x1 [snap [expr {$x0 + $np * $pp}]]
        lappend steps [list paint m2 [expr {$x0 - 0.1}] [expr {$viaN - 0.1}] [expr {$x1 + 0.1}] [expr {$viaN + 0.1}]]
        foreach x [list $x0 $x1] {
            lappend steps [list paint m2 [expr {$x - 0.1}] [expr {$viaN - 0.145}] [expr {$x + 0.1}] [expr {$viaN + 0.145}]]
        }
    }

    # Join each pair's sources on a bar under its fingers
    set viaS [snap [expr {$bar0 + 0.145}]]
    set linkL [snap [expr {$xLast + 0.44}]]
    set linkR [snap [expr {$xTn + 0.44}]]
    foreach {x0 xlink} [list $xYN $linkL $xR0 $linkR] {
        for {set i 1} {$i < $np} {incr i 2} {
            set x [snap [expr {$x0 + $i * $pp}]]
            lappend steps [list paint m1 [expr {$x - 0.13}] $bar0 [expr {$x + 0.13}] $colN0]
        }
        set lo [expr {min($x0 + $pp - 0.13, $xlink - 0.13)}]
        set hi [expr {max($x0 + ($np - 1) * $pp + 0.13, $xlink + 0.13)}]
        lappend steps [list paint m1 $lo $bar0 $hi $bar1]
        lappend steps [list paint m1 [expr {$xlink - 0.13}] $bar0 [expr {$xlink + 0.13}] [expr {$viaS + 0.145}]]
        lappend steps [list via via1 $xlink $viaS]
    }

    # Tie the tail's even columns to VSS
    for {set i 0} {$i <= $nt} {incr i 2} {
        set x [snap [expr {$xT0 + $i * $pt}]]
        lappend steps [list paint m1 [expr {$x - 0.13}] $vss1 [expr {$x + 0.13}] $colN0]
    }

    # Join the tail's odd columns and both pairs on Metal2
    for {set i 1} {$i < $nt} {incr i 2} {
        set x [snap [expr {$xT0 + $i * $pt}]]
        lappend steps [list paint m1 [expr {$x - 0.13}] $bar0 [expr {$x + 0.13}] $colN0]
        lappend steps [list via via1 $x $viaS]
    }
    lappend steps [list paint m2 [expr {$linkL - 0.1}] [expr {$viaS - 0.1}] [expr {$linkR + 0.1}] [expr {$viaS + 0.1}]]
    foreach x [list $linkL $linkR] {
        lappend steps [list paint m2 [expr {$x - 0.1}] [expr {$viaS - 0.145}] [expr {$x + 0.1}] [expr {$viaS + 0.145}]]
    }

    # Join the tail gates to the VRFN track
    set gl [snap [expr {$xT0 + $pt / 2.0 - max(0.13, $lt / 2.0 - 0.02)}]]
    set gr [snap [expr {$xT0 + ($nt - 0.5) * $pt + max(0.13, $lt / 2.0 - 0.02)}]]
    lappend steps [list paint m1 $gl [expr {$padT - 0.08}] $gr [expr {$padT + 0.08}]]
    set xTc [snap [expr {$xT0 + ($nt / 2) * $pt}]]
    lappend steps [list paint m1 [expr {$xTc - 0.15}] [expr {$padT - 0.09}] [expr {$xTc + 0.15}] [expr {$padT + 0.13}]]
    lappend steps [list stack $xTc [expr {$padT + 0.02}] [track_y VRFN]]

    # Bring the inputs to their pins
    foreach {net x0 xpin} [list A $xYN $xA A_N $xR0 $xAN] {
        set lo [expr {min($x0 + $pp / 2.0 - 0.13, $xpin - 0.145)}]
        set hi [expr {max($x0 + ($np - 0.5) * $pp + 0.13, $xpin + 0.145)}]
        lappend steps [list paint m1 $lo [expr {$padN - 0.09}] $hi [expr {$padN + 0.13}]]
        lappend steps [list via via1 $xpin [expr {$padN + 0.02}]]
        lappend steps [list pin $net m2 [expr {$xpin - 0.1}] [expr {$padN - 0.13}] [expr {$xpin + 0.1}] [expr {$padN + 0.67}] input]
    }

    # Bring each output up to its load on a Metal2 pin
    foreach {net x} [list Y_N $xYN Y $xY] {
        lappend steps [list via via1 $x $viaP]
        lappend steps [list pin $net m2 [expr {$x - 0.1}] [expr {$viaN - 0.1}] [expr {$x + 0.1}] [expr {$viaP + 0.145}] output]
    }

    # Tie the load and G1 sources to VDD
    foreach x [list [snap [expr {$xYN + $pl}]] [snap [expr {$xY - $pl}]] $xGs] {
        lappend steps [list paint m1 [expr {$x - 0.13}] $colP0 [expr {$x + 0.13}] $vdd0]
    }

    # Join the load gates, G1 and G2 on VP
    set topG1 [snap [expr {$pbot + $w1 - 0.07}]]
    lappend steps [list paint m1 [snap [expr {$xYN + $pl / 2.0 - 0.13}]] [expr {$padP - 0.08}] [expr {$xGd - 0.13}] [expr {$padP + 0.08}]]
    lappend steps [list paint m1 [expr {$xGd - 0.31}] $colN0 [expr {$xGd - 0.13}] $topG1]

    # Join G1 and G2 gates to the SLEEPB track
    lappend steps [list paint m1 [expr {$xG - 0.13}] [expr {$padG2 - 0.08}] [expr {$xG + 0.13}] [expr {$padP + 0.08}]]
    lappend steps [list stack $xG [expr {$padP - 0.07}] [track_y SLEEPB]]

    # Bring G2's source to the VRFP track
    set topG2 [snap [expr {$nbot + $w2 - 0.07}]]
    set midG2 [snap [expr {($colN0 + $topG2) / 2.0}]]
    lappend steps [list paint m1 [expr {$xGs - 0.13}] $colN0 [expr {$xV + 0.145}] $topG2]
    lappend steps [list via via1 $xV $midG2]
    set yV [track_y VRFP]
    lappend steps [list paint m2 [expr {$xV - 0.1}] [expr {$midG2 - 0.15}] [expr {$xV + 0.1}] [expr {$yV + 0.15}]]
    lappend steps [list via via2 $xV $yV]

    # Label the rails and tracks
    lappend steps [list pin VSS m1 0 $vss0 $width $vss1 ground]
    lappend steps [list pin VDD m1 0 $vdd0 $width $vdd1 power]
    foreach {net kind} {SLEEPB input VRFP bias VRFN bias} {
        lappend steps [list pin $net m3 {*}[dict get $tracks $net] $kind]
    }

    return [dict create cell [dict get $params cell] width $width steps $steps]
}

# Declare a cell in a layout source
proc mcml::slice::cell {params} {
    variable declared
    set declared $params
    return $params
}

# Read a layout source and return its parameters
proc mcml::slice::read_source {path} {
    variable declared
    set declared ""
    if {![file readable $path]} {
        error "layout source $path cannot be read"
    }
    uplevel #0 [list source $path]
    if {$declared eq ""} {
        error "layout source $path declares no cell"
    }
    return $declared
}
