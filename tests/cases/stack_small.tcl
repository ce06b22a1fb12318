# Two-level test cell with two fingers a pair and unequal pair widths
package require mcml::slice

mcml::slice::cell {
    cell stack_small
    function and2
    drive 1
    upper {w 0.6 l 0.13 nf 2}
    lower {w 0.5 l 0.15 nf 2}
    g1 {w 0.4 l 0.13}
    g2 {w 0.4 l 0.13}
}
