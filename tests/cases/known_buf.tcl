# Netlist test cell
package require mcml::slice

mcml::slice::cell {
    cell known_buf
    function buf
    drive 1
    pair {w 0.6 l 0.15 nf 2}
    g1 {w 0.4 l 0.13}
    g2 {w 0.4 l 0.13}
}
