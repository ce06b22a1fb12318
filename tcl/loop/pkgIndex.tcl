# Loop package index
package ifneeded mcml::loop 0.1 [list apply {{dir} {
    source [file join $dir netlist.tcl]
    package provide mcml::loop 0.1
}} $dir]
