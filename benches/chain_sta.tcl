# Chain timing in OpenSTA against the chain bench's transient
#
# Runs after benches/chain.sp in the same run folder. Each chain's
# single-ended edges are timed from the transient at the thresholds of
# its family's Liberty file at the corner, and OpenSTA times the same
# chains from that file.

set root [pwd]
lappend auto_path [file join $root tcl]
package require mcml::char
package require mcml::chain

# Read the run's corner and folder
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "chain: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# Compare both families
if {[catch {
    set wave [mcml::char::read_wave [file join $folder chain.txt]]
    set levels [mcml::chain::read_levels [file join $folder chain_levels.txt]]
    set libraries [dict create \
        mcml [file join $root lib mcml_$corner.lib] \
        kit [dict get [mcml::char::kit_libraries] $corner]]
    set figures {}
    dict for {family liberty} $libraries {
        puts "chain: timing the $family chains from $liberty"
        set compared [mcml::chain::time_chains $root $folder $family $liberty $wave $levels $vdd]
        puts [join [mcml::chain::report_lines $family $compared] \n]
        set prefix [expr {$family eq "mcml" ? "" : "kit_"}]
        dict for {end edge} [mcml::chain::extremes $compared] {
            puts "chain: the $family chains' [expr {$end eq "min" ? "most optimistic" : "most pessimistic"}] edge is [mcml::chain::describe $edge]"
            lappend figures ${prefix}sta_error_${end}_pct [format %.2f [dict get $edge error_pct]]
        }
    }
} message]} {
    puts stderr "chain: $message"
    exit 1
}

# Print the figures
foreach {name value} $figures {
    puts "$name = $value"
}
