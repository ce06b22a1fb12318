MCML series-gated AND2 at fanout two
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

* Drive both pairs at the same MCML levels
.param ina=0 inb=0
va a 0 {vdd - swing*(1-ina)}
van a_n 0 {vdd - swing*ina}
vb b 0 {vdd - swing*(1-inb)}
vbn b_n 0 {vdd - swing*inb}

* Bias the cells
xbias vrfp vrfn vddb 0 bias

* Load each output with two buffer inputs
xdut a a_n b b_n y y_n sleepb vrfp vrfn vdd 0 and2
xload1 y y_n f1 f1_n sleepb vrfp vrfn vddl 0 buf
xload2 y y_n f2 f2_n sleepb vrfp vrfn vddl 0 buf

.control
* Step through the four input vectors
foreach vector 00 01 10 11
  if $vector eq 00
    alterparam ina=0
    alterparam inb=0
  end
  if $vector eq 01
    alterparam ina=0
    alterparam inb=1
  end
  if $vector eq 10
    alterparam ina=1
    alterparam inb=0
  end
  if $vector eq 11
    alterparam ina=1
    alterparam inb=1
  end
  reset
  op

  * Split the outputs into the low and the high one
  let swing_y = v(vdd) - v(y)
  let swing_y_n = v(vdd) - v(y_n)
  let swing = (swing_y + swing_y_n + abs(swing_y - swing_y_n)) / 2
  let drop = (swing_y + swing_y_n - abs(swing_y - swing_y_n)) / 2
  echo "and2_swing_$vector = $&swing"
  echo "and2_drop_$vector = $&drop"
end
.endc
.end
