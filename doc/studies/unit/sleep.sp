MCML buffer sleep current
.lib cornerMOSlv.lib mos_tt
.param vdd=1.20
.temp 25
.include sizes.sp
.include cells.sp

* Supply the cell, its loads and the bias apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* Hold the input high
va a 0 {vdd}
van a_n 0 {vdd - swing}

* Gate every cell from one sleep line
.param awake=1
vsleep sleepb 0 {vdd*awake}

* Bias the cells
xbias vrfp vrfn vddb 0 bias

* Load each output with two buffer inputs
xdut a a_n y y_n sleepb vrfp vrfn vdd 0 buf
xload1 y y_n f1 f1_n sleepb vrfp vrfn vddl 0 buf
xload2 y y_n f2 f2_n sleepb vrfp vrfn vddl 0 buf

.control
* Measure the awake supply current
op
let awake_current_ua = -i(vdd) * 1e6
echo "awake_current_ua = $&awake_current_ua"

* Keep the value, because the next solution replaces the vectors
set awake_value = $&awake_current_ua

* Measure the asleep supply current
alterparam awake=0
reset
op
let sleep_current_na = -i(vdd) * 1e9
let sleep_ratio = sleep_current_na / ($awake_value * 1e3)
let sleep_vp = v(xdut.vp)
let sleep_y = v(y)
let sleep_y_n = v(y_n)
echo "sleep_current_na = $&sleep_current_na"
echo "sleep_ratio = $&sleep_ratio"
echo "sleep_vp = $&sleep_vp"
echo "sleep_y = $&sleep_y"
echo "sleep_y_n = $&sleep_y_n"
.endc
.end
