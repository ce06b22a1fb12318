XOR2 chain through A, first stage rising, measured by ngspice

* Supply the chain and its bias cell apart
vdd vdd 0 {vdd}
xbias iref bias_vdd vrfp vrfn bias_vdd 0 mcml_bias_1
xbiasref iref bias_vdd 0 mcml_bias_reference vdd={vdd}

* Drive A up once with a 31 ps ramp and hold B low
vin in 0 dc {vdd - 0.4} pwl(0 {vdd - 0.4} 100p {vdd - 0.4} 131p {vdd})
vin_n in_n 0 dc {vdd} pwl(0 {vdd} 100p {vdd} 131p {vdd - 0.4})
vlow lo 0 {vdd - 0.4}

* Place three stages, each output loaded by two A pairs
x1 in in_n lo vdd n1 n1_n vdd vrfp vrfn vdd 0 mcml_xor2_1
xl1 n1 n1_n lo vdd l1 l1_n vdd vrfp vrfn vdd 0 mcml_xor2_1
x2 n1 n1_n lo vdd n2 n2_n vdd vrfp vrfn vdd 0 mcml_xor2_1
xl2 n2 n2_n lo vdd l2 l2_n vdd vrfp vrfn vdd 0 mcml_xor2_1
x3 n2 n2_n lo vdd n3 n3_n vdd vrfp vrfn vdd 0 mcml_xor2_1
xl3 n3 n3_n lo vdd l3 l3_n vdd vrfp vrfn vdd 0 mcml_xor2_1
xl4 n3 n3_n lo vdd l4 l4_n vdd vrfp vrfn vdd 0 mcml_xor2_1

.control
set num_threads=1

* Read the first output's levels before and after the edge
*
* Each analysis opens a plot of its own, so the levels are kept in
* variables rather than vectors.
op
let node = v(n1)
set low = $&node
let node = v(vdd)
set top = $&node
let node = v(lo)
set bottom = $&node
alter vin dc = $top
alter vin_n dc = $bottom
op
let node = v(n1)
set high = $&node
alter vin dc = $bottom
alter vin_n dc = $top

* Time the output at 65 % of its swing from the input's middle
tran 2.5p 3n
let level = $low + 0.65 * ($high - $low)
let middle = ($top + $bottom) / 2
meas tran t_in when v(in)=$&middle rise=1
meas tran t_out when v(n1)=$&level rise=1
let chain_delay_ps = (t_out - t_in) * 1e12
echo "chain_delay_ps = $&chain_delay_ps"
.endc
.end
