# Chain bench package index
package ifneeded mcml::chain 0.1 [list apply {{dir} {
    foreach name {chain timing} {
        source [file join $dir $name.tcl]
    }
    package provide mcml::chain 0.1
}} $dir]
