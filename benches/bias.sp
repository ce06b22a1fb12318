MCML replica bias mcml_bias_1 with a full group of 64 buffers

* Supply the bias cell, its reference and the group apart
vbias bvdd 0 {vdd}
vgroup gvdd 0 {vdd}

* Sink IREF from the fixture's reference
xref ref_out rvdd 0 mcml_bias_reference vdd={vdd}
viref ref_out iref 0

* Select the sleep states
*
* The selectors are 1 for the operating points. A transient starts with
* both asleep, wakes the bias cell at 10 ns and the group at 300 ns.
vbsel bsel 0 dc 1 pulse(0 1 10n 100p 100p 1 2)
vgsel gsel 0 dc 1 pulse(0 1 300n 100p 100p 1 2)
ebsleep bsleepb 0 bsel 0 {vdd}
egsleep gsleepb 0 gsel 0 {vdd}

* Place the bias cell
xbias iref bsleepb VRFP VRFN bvdd 0 mcml_bias_1

* Wire a group of 64 buffers in eight rows
*
* Each row is a 96 um Metal3 track of 0.103 ohm per square and 0.2 um
* width, so 49 ohm, and the rows are chained. The buffers' own track
* pieces are in their extracted netlists, so each row adds only 3 fF for
* its bridges and its share of the Metal4 spine.
.subckt bias_row P0 P1 N0 N1 SLEEPB A A_N VDD VSS
rp P0 P1 49
cp P1 VSS 3f
rn N0 N1 49
cn N1 VSS 3f
x1 A A_N y1 yn1 SLEEPB P1 N1 VDD VSS mcml_buf_1
x2 A A_N y2 yn2 SLEEPB P1 N1 VDD VSS mcml_buf_1
x3 A A_N y3 yn3 SLEEPB P1 N1 VDD VSS mcml_buf_1
x4 A A_N y4 yn4 SLEEPB P1 N1 VDD VSS mcml_buf_1
x5 A A_N y5 yn5 SLEEPB P1 N1 VDD VSS mcml_buf_1
x6 A A_N y6 yn6 SLEEPB P1 N1 VDD VSS mcml_buf_1
x7 A A_N y7 yn7 SLEEPB P1 N1 VDD VSS mcml_buf_1
x8 A A_N y8 yn8 SLEEPB P1 N1 VDD VSS mcml_buf_1
.ends bias_row

.subckt bias_group VRFP VRFN SLEEPB VDD VSS
va A VSS {vdd}
van A_N VSS {vdd - 0.4}
xr1 VRFP p1 VRFN n1 SLEEPB A A_N VDD VSS bias_row
xr2 p1 p2 n1 n2 SLEEPB A A_N VDD VSS bias_row
xr3 p2 p3 n2 n3 SLEEPB A A_N VDD VSS bias_row
xr4 p3 p4 n3 n4 SLEEPB A A_N VDD VSS bias_row
xr5 p4 p5 n4 n5 SLEEPB A A_N VDD VSS bias_row
xr6 p5 p6 n5 n6 SLEEPB A A_N VDD VSS bias_row
xr7 p6 p7 n6 n7 SLEEPB A A_N VDD VSS bias_row
xr8 p7 p8 n7 n8 SLEEPB A A_N VDD VSS bias_row
.ends bias_group

xgroup VRFP VRFN gsleepb gvdd 0 bias_group

.control
* Run on one thread
*
* This ngspice build starts two threads unless told otherwise, and
* OMP_NUM_THREADS does not reach it.
set num_threads=1

* Solve the active state
op
let active = -i(vbias) + i(viref)
set active = $&active
let swing = v(bvdd) - v(xbias.rep)
let swing_error_pct = abs(swing - 0.4) / 0.4 * 100
echo "bias: replica swing $&swing V, VRFP $&v(vrfp) V, VRFN $&v(vrfn) V, bias current $active A"
echo "swing_error_pct = $&swing_error_pct"

* Solve deep sleep and take the ratio of VDD and IREF currents
alter vbsel dc 0
alter vgsel dc 0
op
let asleep = -i(vbias) + i(viref)
let sleep_ratio = asleep / $active
echo "bias: deep-sleep current $&asleep A, IREF $&i(viref) A"
echo "sleep_ratio = $&sleep_ratio"

* Wake the bias cell, then the group
tran 100p 600n

* Refuse a window in which a bias net has not settled
meas tran p_end find v(vrfp) at=295n
meas tran n_end find v(vrfn) at=295n
meas tran p_before find v(vrfp) at=285n
meas tran n_before find v(vrfn) at=285n
meas tran g_end find v(vrfp) at=595n
meas tran g_before find v(vrfp) at=585n
let drift = max(abs(p_end - p_before), abs(n_end - n_before))
let drift_group = abs(g_end - g_before)
set settled = 1
if drift > 1m
  set settled = 0
  echo "bias: VRFP or VRFN still moves by $&drift V between 285 and 295 ns, so wake_ns is not measured"
end
if drift_group > 1m
  set settled = 0
  echo "bias: VRFP still moves by $&drift_group V between 585 and 595 ns, so group_wake_ns is not measured"
end

* Time the last exit from a 5 mV band about each final value
if $settled > 0
  let p_error = abs(v(vrfp) - p_end)
  let n_error = abs(v(vrfn) - n_end)
  let g_error = abs(v(vrfp) - g_end)
  meas tran p_last when p_error=5m fall=last from=10n to=295n
  meas tran n_last when n_error=5m fall=last from=10n to=295n
  meas tran g_last when g_error=5m fall=last from=300n to=595n
  let wake_ns = (max(p_last, n_last) - 10n) * 1e9
  let group_wake_ns = (g_last - 300n) * 1e9
  echo "wake_ns = $&wake_ns"
  echo "group_wake_ns = $&group_wake_ns"
end
.endc
.end
