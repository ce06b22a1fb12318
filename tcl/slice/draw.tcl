# Slice drawing in Magic

namespace eval mcml::slice {}

# Set the box to a rectangle in um
proc mcml::slice::box_um {x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

# Paint one rectangle
#
# Magic only prints a message for an unknown layer and paints nothing,
# so the name is checked first.
proc mcml::slice::paint_rect {layer x0 y0 x1 y1} {
    if {[tech layers $layer] eq ""} {
        error "Magic's technology has no layer '$layer'"
    }
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Paint one via with its square centred on x, y
proc mcml::slice::paint_via {layer x y} {
    paint_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a device with the kit's generator in a cell of its own
#
# x is the centre of the leftmost diffusion column and bottom is the lower
# edge of the active area. The generator draws about the cell's origin, so
# the device cell is placed by its origin.
proc mcml::slice::draw_device {parent name kind w l nf x bottom pad} {
    set origin_x [snap [expr {$x + $nf * [pitch $l] / 2.0}]]
    if {$pad eq "top"} {
        set origin_y [snap [expr {$bottom + $w / 2.0 + 0.095}]]
        set topc 1
        set botc 0
    } else {
        set origin_y [snap [expr {$bottom + $w / 2.0 - 0.095}]]
        set topc 0
        set botc 1
    }
    set params [sg13g2::sg13_lv_${kind}_defaults]
    foreach {key value} [list w $w l $l nf $nf topc $topc botc $botc doports 0 viasrc 0 viadrn 0 viagate 0] {
        dict set params $key $value
    }

    # Draw the device alone
    set device ${parent}_$name
    load $device -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw $params

    # Place it in the parent
    load $parent -silent
    box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    getcell $device child 0 0 parent ${origin_x}um ${origin_y}um
}

# Draw a poly resistor along x with the kit's generator
#
# The generator draws the body along y about the cell's origin, so the
# cell is turned a quarter and placed by the body's centre at x, y. Bar
# contacts fail CntB.h1, so square ones are drawn, and the cell's own
# wiring stands in for the generator's guard ring and vias.
proc mcml::slice::draw_resistor {parent name w l x y} {
    set params [sg13g2::rppd_defaults]
    foreach {key value} [list w $w l $l guard 0 bar 0 vias 0 doports 0] {
        dict set params $key $value
    }

    # Draw the resistor alone
    set device ${parent}_$name
    load $device -silent
    box values 0 0 0 0
    sg13g2::rppd_draw $params

    # Place it in the parent
    load $parent -silent
    set cx [snap $x]
    set cy [snap $y]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $device 90 child 0 0 parent ${cx}um ${cy}um
}

# Draw a tie strip with one contact at each site centre
#
# Magic would place the cuts of a long contact on its own 0.34 um grid,
# which mirrored neighbours and the kit's cells do not share. Each cut is
# drawn alone, and the strip is marked as holding contact bars, so they
# are written as drawn. One mark covers the strip because Magic refuses
# a command longer than 2048 characters.
proc mcml::slice::draw_tap {type contact x0 y0 y1 x1} {
    variable hints
    paint_rect $type $x0 $y0 $x1 $y1
    set site [const site_w]
    set yc [expr {($y0 + $y1) / 2.0}]
    set count [expr {int(round(($x1 - $x0) / $site))}]
    for {set k 0} {$k < $count} {incr k} {
        set xc [expr {$x0 + ($k + 0.5) * $site}]
        paint_rect $contact [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
    }
    set first [expr {$x0 + 0.5 * $site - 0.08}]
    set last [expr {$x0 + ($count - 0.5) * $site + 0.08}]
    box_um $first [expr {$yc - 0.08}] $last [expr {$yc + 0.08}]
    dict lappend hints CONTBAR {*}[box values]
}

# Mark an implant rectangle for the GDS writer
proc mcml::slice::draw_hint {name x0 y0 x1 y1} {
    variable hints
    box_um $x0 $y0 $x1 $y1
    dict lappend hints $name {*}[box values]
}

# Stack Via1 and Via2 on one Metal2 landing
proc mcml::slice::draw_stack {x y1 y2} {
    paint_via via1 $x $y1
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    if {$hi - $lo < 0.38} {
        set hi [expr {$lo + 0.38}]
    }
    paint_rect m2 [expr {$x - 0.19}] $lo [expr {$x + 0.19}] $hi
    paint_via via2 $x $y2
}

# Paint a pin and label it as a port
proc mcml::slice::draw_pin {net layer x0 y0 x1 y1 kind} {
    paint_rect $layer $x0 $y0 $x1 $y1
    box_um $x0 $y0 $x1 $y1
    label $net c $layer
    port make
    switch -- $kind {
        power  { port class inout; port use power }
        ground { port class inout; port use ground }
        output { port class output; port use signal }
        bias   { port class input; port use analog }
        bias_output { port class output; port use analog }
        default { port class input; port use signal }
    }
}

# Draw a planned slice into a flat cell and keep it open
proc mcml::slice::draw {plan} {
    set cell [dict get $plan cell]
    set draft ${cell}_draft

    # Place the devices in a draft and flatten it
    load $draft -silent
    foreach step [dict get $plan steps] {
        set args [lassign $step op]
        switch -- $op {
            device   { draw_device $draft {*}$args }
            resistor { draw_resistor $draft {*}$args }
        }
    }
    load $draft -silent
    flatten $cell
    load $cell -silent

    # Paint wiring, ties and pins
    variable hints
    set hints [dict create]
    foreach step [dict get $plan steps] {
        set args [lassign $step op]
        switch -- $op {
            device   {}
            resistor {}
            paint    { paint_rect {*}$args }
            via      { paint_via {*}$args }
            tap      { draw_tap {*}$args }
            hint     { draw_hint {*}$args }
            stack    { draw_stack {*}$args }
            pin      { draw_pin {*}$args }
            boundary {
                # Take the abutment box in Magic's internal units
                box_um {*}$args
                property FIXED_BBOX [box values]
            }
            default  { error "unknown drawing step '$op'" }
        }
    }
    dict for {name rects} $hints {
        property MASKHINTS_$name $rects
    }
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select top cell
    return $cell
}
