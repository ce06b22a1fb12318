# Characteriser package index
package ifneeded mcml::char 0.1 [list apply {{dir} {
    foreach name {spice cells measure decks run library jobs liberty verilog datasheet} {
        source [file join $dir $name.tcl]
    }
    package provide mcml::char 0.1
}} $dir]
