# mcml_and2_1 layout source, with the pairs of the bias cell's replica stack; the sizing loop has not chosen it yet
package require mcml::slice

mcml::slice::cell {
    cell mcml_and2_1
    function and2
    drive 1
    upper {w 0.5 l 0.13 nf 4}
    lower {w 0.5 l 0.13 nf 4}
    g1 {w 0.5 l 0.13}
    g2 {w 0.5 l 0.13}
}
