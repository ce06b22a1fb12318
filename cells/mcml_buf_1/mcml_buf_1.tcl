# mcml_buf_1 layout source, sized from the unit sizing study; the sizing loop has not chosen it yet
package require mcml::slice

mcml::slice::cell {
    cell mcml_buf_1
    function buf
    drive 1
    pair {w 0.5 l 0.13 nf 4}
    g1 {w 0.5 l 0.13}
    g2 {w 0.5 l 0.13}
}
