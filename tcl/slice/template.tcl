# Slice template

namespace eval mcml::slice {
    # NMOS fingers stop at 0.67 um, because wider ones bring their gate
    # contacts within 0.18 um (Gat.b) of the PMOS gate contacts above them.
    variable template [dict create \
        site_w 0.48 height 3.78 grid 0.005 \
        vss_rail {-0.22 0.22} vdd_rail {3.56 4.00} \
        ptap_strip {-0.15 0.15} ntap_strip {3.63 3.93} \
        psd_band {1.76 3.60} psd_overhang 0.065 \
        nwell_bottom 1.75 nwell_top 4.17 nwell_overhang 0.24 \
        track_w 0.20 track_inset 0.105 \
        pin_w 0.20 pin_margin 0.48 \
        nmos_bottom 0.71 pmos_bottom 2.30 cs_bar {0.44 0.60} \
        nmos_finger {0.30 0.67} pmos_finger {0.30 1.00} gate_l {0.13 1.00}]

    # Bias and sleep tracks on Metal3, centre heights in um
    variable tracks [dict create VRFN 1.26 SLEEPB 2.10 VRFP 2.94]
}

# Return one template constant
proc mcml::slice::const {key} {
    variable template
    if {![dict exists $template $key]} {
        error "slice template has no constant '$key'"
    }
    return [dict get $template $key]
}

# Return the centre height of a track
proc mcml::slice::track_y {net} {
    variable tracks
    if {![dict exists $tracks $net]} {
        error "no Metal3 track is named '$net'"
    }
    return [dict get $tracks $net]
}

# Return the names of the tracks
proc mcml::slice::track_nets {} {
    variable tracks
    return [dict keys $tracks]
}

# Test whether a value is a whole multiple of a step
proc mcml::slice::on_step {value step} {
    set ratio [expr {$value / $step}]
    return [expr {abs($ratio - round($ratio)) < 1e-6}]
}

# Round a coordinate to the manufacturing grid
proc mcml::slice::snap {value} {
    set grid [const grid]
    return [expr {round($value / $grid) * $grid}]
}

# Refuse a value that is not a finite number
proc mcml::slice::number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Refuse a cell width off the site grid
proc mcml::slice::check_width {width} {
    number "cell width" $width
    set site [const site_w]
    if {$width <= 0 || ![on_step $width $site]} {
        error "cell width $width um is not a positive multiple of the $site um site"
    }
    return $width
}

# Refuse a track that is off its height or crosses an edge
proc mcml::slice::check_track {net x0 x1 y width} {
    number "track start" $x0
    number "track end" $x1
    number "track height" $y
    set expected [track_y $net]
    if {abs($y - $expected) > 1e-6} {
        error "track $net at y = $y um is not at its height of $expected um"
    }
    set inset [const track_inset]
    if {$x0 < $inset - 1e-6 || $x1 > $width - $inset + 1e-6} {
        error "track $net from $x0 to $x1 um crosses a cell edge (ends must lie $inset um inside 0 and $width)"
    }
    if {$x1 <= $x0} {
        error "track $net has no length"
    }
    return 1
}

# Return each track's rectangle in a cell of a given width
#
# Each track runs from one inset to the other, so that abutted pieces of
# two sleep groups stay apart. The result maps each net to x0 y0 x1 y1.
proc mcml::slice::track_rects {width} {
    set inset [const track_inset]
    set half [expr {[const track_w] / 2.0}]
    set end [snap [expr {$width - $inset}]]
    set rects [dict create]
    foreach net [track_nets] {
        set y [track_y $net]
        check_track $net $inset $end $y $width
        dict set rects $net [list $inset [expr {$y - $half}] $end [expr {$y + $half}]]
    }
    return $rects
}

# Refuse a signal pin off the site grid or near an edge
proc mcml::slice::check_pin {name x width} {
    number "pin $name position" $x
    set site [const site_w]
    if {![on_step $x $site]} {
        error "pin $name at x = $x um is not on the $site um grid"
    }
    set margin [const pin_margin]
    if {$x < $margin - 1e-6 || $x > $width - $margin + 1e-6} {
        error "pin $name at x = $x um is closer than $margin um to a cell edge"
    }
    return 1
}

# Refuse a finger width or length outside the template's band
proc mcml::slice::check_device {what kind w l} {
    number "$what width" $w
    number "$what length" $l
    lassign [const ${kind}_finger] wmin wmax
    if {$w < $wmin - 1e-9 || $w > $wmax + 1e-9} {
        error "$what finger width $w um is outside $wmin to $wmax um for the $kind band"
    }
    lassign [const gate_l] lmin lmax
    if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
        error "$what length $l um is outside $lmin to $lmax um"
    }
    foreach value [list $w $l] {
        if {![on_step $value 0.01]} {
            error "$what size $value um is not a multiple of 10 nm"
        }
    }
    return 1
}

# Read a parameter dict against its schema
#
# The schema maps each key to "number", "word" or a nested schema.
# Missing keys, unknown keys and garbled values are refused.
proc mcml::slice::read_params {what params schema} {
    if {[catch {dict size $params}]} {
        error "$what parameters are not a dict"
    }
    foreach key [dict keys $params] {
        if {![dict exists $schema $key]} {
            error "$what parameters have an unknown key '$key'"
        }
    }
    dict for {key kind} $schema {
        if {![dict exists $params $key]} {
            error "$what parameters lack '$key'"
        }
        set value [dict get $params $key]
        switch -- $kind {
            number { number "$what $key" $value }
            word {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                    error "$what $key '$value' is not a word"
                }
            }
            default { read_params "$what $key" $value $kind }
        }
    }
    return $params
}

# Refuse a finger count that is not even and positive
#
# An even count puts the same net on both outer columns.
proc mcml::slice::check_fingers {what nf} {
    number "$what finger count" $nf
    if {$nf < 2 || $nf != int($nf) || int($nf) % 2 != 0} {
        error "$what finger count $nf is not an even number of at least 2"
    }
    return $nf
}
