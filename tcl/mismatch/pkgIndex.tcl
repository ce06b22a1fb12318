# Mismatch package index
package ifneeded mcml::mismatch 0.1 [list apply {{dir} {
    source [file join $dir mismatch.tcl]
    package provide mcml::mismatch 0.1
}} $dir]
