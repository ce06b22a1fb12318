MCML buffer at fanout two
.lib cornerMOSlv.lib mos_tt
.param vdd=1.20
.temp 25
.include sizes.sp
.include cells.sp

* Supply the cell, its loads and the bias apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vsleep sleepb 0 {vdd}

* Drive the input at MCML levels
.param ina=1
va a 0 {vdd - swing*(1-ina)}
van a_n 0 {vdd - swing*ina}

* Bias the cells
xbias vrfp vrfn vddb 0 bias

* Load each output with two buffer inputs
xdut a a_n y y_n sleepb vrfp vrfn vdd 0 buf
xload1 y y_n f1 f1_n sleepb vrfp vrfn vddl 0 buf
xload2 y y_n f2 f2_n sleepb vrfp vrfn vddl 0 buf

.control
* Solve with A high
op

* Read the bias and the tails
let vrfp = v(vrfp)
let vrfn = v(vrfn)
let tail_current_ua = @n.xdut.xtail.nsg13_lv_nmos[ids] * 1e6
let tail_vds = @n.xdut.xtail.nsg13_lv_nmos[vds]
let tail_vdsat = @n.xdut.xtail.nsg13_lv_nmos[vdss]
let tail_overdrive = @n.xdut.xtail.nsg13_lv_nmos[vgt]
let replica_current_ua = @n.xbias.xtail.nsg13_lv_nmos[ids] * 1e6
let replica_tail_vds = @n.xbias.xtail.nsg13_lv_nmos[vds]
echo "vrfp = $&vrfp"
echo "vrfn = $&vrfn"
echo "tail_current_ua = $&tail_current_ua"
echo "tail_vds = $&tail_vds"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_overdrive = $&tail_overdrive"
echo "replica_current_ua = $&replica_current_ua"
echo "replica_tail_vds = $&replica_tail_vds"

* Read the pair steering
let pair_overdrive = @n.xdut.xm1.nsg13_lv_nmos[vgt]
let steer_leak = @n.xdut.xm2.nsg13_lv_nmos[ids] / @n.xdut.xtail.nsg13_lv_nmos[ids]
let drop_y = v(vdd) - v(y)
echo "pair_overdrive = $&pair_overdrive"
echo "steer_leak = $&steer_leak"
echo "drop_y = $&drop_y"

* Read Y_N and its load at the low level
let swing_y_n = v(vdd) - v(y_n)
let load_vsd = @n.xdut.xp1.nsg13_lv_pmos[vds]
let load_vsg = @n.xdut.xp1.nsg13_lv_pmos[vgs]
let load_vth = @n.xdut.xp1.nsg13_lv_pmos[vth]
let load_vdsat = @n.xdut.xp1.nsg13_lv_pmos[vdss]
let load_margin_y_n = load_vsg - load_vth - load_vsd
let load_resistance_k = load_vsd / @n.xdut.xp1.nsg13_lv_pmos[ids] / 1e3
echo "swing_y_n = $&swing_y_n"
echo "load_vsd = $&load_vsd"
echo "load_vsg = $&load_vsg"
echo "load_vth = $&load_vth"
echo "load_vdsat = $&load_vdsat"
echo "load_margin_y_n = $&load_margin_y_n"
echo "load_resistance_k = $&load_resistance_k"

* Solve again with A low
alterparam ina=0
reset
op

* Read Y and its load at the low level
let swing_y = v(vdd) - v(y)
let drop_y_n = v(vdd) - v(y_n)
let load_margin_y = @n.xdut.xp2.nsg13_lv_pmos[vgs] - @n.xdut.xp2.nsg13_lv_pmos[vth] - @n.xdut.xp2.nsg13_lv_pmos[vds]
echo "swing_y = $&swing_y"
echo "drop_y_n = $&drop_y_n"
echo "load_margin_y = $&load_margin_y"
.endc
.end
