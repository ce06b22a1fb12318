# Library unit half-circuit

namespace eval mcml::slice {
    # Every cell of drive n repeats this load, tail and current n times.
    # The tail is drawn as fingers because the NMOS band of the row is short.
    variable unit [dict create \
        load_w 0.8 load_l 0.13 \
        tail_w 2.0 tail_l 0.5 tail_fingers 4 \
        iref_ua 10.0 current_ratio 5 \
        swing_v 0.40]
}

# Return the library unit
proc mcml::slice::unit {} {
    variable unit
    return $unit
}

# Return the unit current in uA
proc mcml::slice::unit_current_ua {} {
    variable unit
    return [expr {[dict get $unit iref_ua] * [dict get $unit current_ratio]}]
}
