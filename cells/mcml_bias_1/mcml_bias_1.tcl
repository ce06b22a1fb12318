# mcml_bias_1 layout source, sized from schematic simulations; the sizing loop has not chosen it yet
package require mcml::slice

mcml::slice::cell {
    cell mcml_bias_1
    function bias
    resistor {w 0.5 l 18.1}
    reference {w 0.67 l 1.0}
    shifter {w 0.67 l 0.5}
    sink {w 0.4 l 0.5}
    pair {w 1.0 l 0.5 nf 2}
    mirror {w 0.67 l 1.0 nf 6}
    tail {w 1.0 l 0.5 nf 4}
    cap {w 1.0 l 5.0 nf 4}
}
