# Layout source with an open brace
package require mcml::slice

mcml::slice::cell {
    cell garbled_source
    function buf
    drive 1
    pair {w 0.5 l 0.13 nf 4
    g1 {w 0.5 l 0.13}
    g2 {w 0.5 l 0.13}
}
