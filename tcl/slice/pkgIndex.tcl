# Slice package index
package ifneeded mcml::slice 0.1 [list apply {{dir} {
    foreach name {template unit gated stack bias chain bias_layout stack_layout draw lef} {
        source [file join $dir $name.tcl]
    }
    package provide mcml::slice 0.1
}} $dir]
