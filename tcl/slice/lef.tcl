# LEF clean-up after Magic

namespace eval mcml::slice {}

# Rewrite a LEF from Magic in the form of the kit's cells
#
# Magic marks every pin NOWIREEXTENSIONATPIN, which the kit's cells do
# not, writes the gates as GatPoly obstructions, which only slow the
# router's pin access, and gives the rails no SHAPE ABUTMENT. The rails
# gain that shape, and the poly obstructions and the old statement go.
proc mcml::slice::kit_lef {text} {
    set lines {}
    set pin ""
    set in_obs 0
    set in_poly 0
    set obs_start -1
    set obs_layers 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [lindex $words 0]

        # Drop the old statement
        if {$first eq "NOWIREEXTENSIONATPIN"} {
            continue
        }

        # Give the rails their shape
        if {$first eq "PIN"} {
            set pin [lindex $words 1]
        } elseif {$first eq "END" && [lindex $words 1] eq $pin} {
            set pin ""
        }
        lappend lines $line
        if {$first eq "USE" && [lindex $words 1] in {POWER GROUND} && $pin ne ""} {
            lappend lines "    SHAPE ABUTMENT ;"
        }

        # Drop the poly obstructions
        if {$first eq "OBS"} {
            set in_obs 1
            set obs_start [expr {[llength $lines] - 1}]
            set obs_layers 0
        } elseif {$in_obs && $first eq "LAYER"} {
            set in_poly [expr {[lindex $words 1] eq "GatPoly"}]
            if {$in_poly} {
                set lines [lrange $lines 0 end-1]
            } else {
                incr obs_layers
            }
        } elseif {$in_obs && $first eq "END"} {
            set in_obs 0
            set in_poly 0
            if {$obs_layers == 0} {
                set lines [lrange $lines 0 [expr {$obs_start - 1}]]
            }
        } elseif {$in_poly} {
            set lines [lrange $lines 0 end-1]
        }
    }
    return [join $lines \n]
}
