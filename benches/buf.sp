MCML gated buffer mcml_buf_1 at a fan-out of two

* Supply the buffer under test and its loads apart
vdut vdd 0 {vdd}
vfan vfan 0 {vdd}

* Bias every cell from the bias cell on its own supply
xbias bias_iref bias_vdd VRFP VRFN bias_vdd 0 mcml_bias_1
xbiasref bias_iref bias_vdd 0 mcml_bias_reference vdd={vdd}

* Select the input level and the sleep state
*
* Both selectors run from 0 to 1, so the sweeps and the toggle search
* need no level that depends on the corner's supply.
vsel sel 0 dc 1 pulse(0 1 50p 31p 31p 480p 1n)
vwake wake 0 dc 1

* Drive A from vdd - 0.4 to vdd and A_N opposite
vlow low 0 {vdd - 0.4}
ea a low sel 0 0.4
vsum sum 0 {2 * vdd - 0.4}
ean a_n sum a 0 -1

* Drive SLEEPB at CMOS levels
esleep sleepb 0 wake 0 {vdd}

* Place the buffer under test
xdut a a_n y y_n sleepb VRFP VRFN vdd 0 mcml_buf_1

* Load each output with two buffer inputs
xload1 y y_n q1 q1_n sleepb VRFP VRFN vfan 0 mcml_buf_1
xload2 y y_n q2 q2_n sleepb VRFP VRFN vfan 0 mcml_buf_1

.control
* Run on one thread
*
* This ngspice build starts two threads unless told otherwise, and
* OMP_NUM_THREADS does not reach it.
set num_threads=1

* Solve both input vectors asleep, then awake
dc vsel 0 1 1 vwake 0 1 1
if length(v(y)) <> 4
  echo "Error: the sweep gave the wrong number of points"
end

* Read the levels of both outputs
let y_high = v(y)[3]
let y_low = v(y)[2]
let yn_high = v(y_n)[2]
let yn_low = v(y_n)[3]
let swing_y = y_high - y_low
let swing_yn = yn_high - yn_low
let swing_v = swing_y
let swing_max_v = swing_yn
if swing_yn < swing_y
  let swing_v = swing_yn
  let swing_max_v = swing_y
end
echo "swing_v = $&swing_v"
echo "swing_max_v = $&swing_max_v"

* Take the worse input vector for each current
let awake = -i(vdut)[2]
let asleep = -i(vdut)[0]
let sleep_ratio = asleep / awake
if -i(vdut)[3] > awake
  let awake = -i(vdut)[3]
end
if -i(vdut)[1] > asleep
  let asleep = -i(vdut)[1]
end
if -i(vdut)[1] / -i(vdut)[3] > sleep_ratio
  let sleep_ratio = -i(vdut)[1] / -i(vdut)[3]
end
let tail_ua = awake * 1e6
let sleep_na = asleep * 1e9
echo "tail_ua = $&tail_ua"
echo "sleep_na = $&sleep_na"
echo "sleep_ratio = $&sleep_ratio"

* Keep the output midpoints and swings for the transients
let y_mid = (y_high + y_low) / 2
let yn_mid = (yn_high + yn_low) / 2
set y_mid = $&y_mid
set yn_mid = $&yn_mid
set swing_y = $&swing_y
set swing_yn = $&swing_yn

* Keep the low output's level and the swing of each vector awake
*
* Y stands low with A at 0 and Y_N with A at 1.
let wake_level_0 = v(y)[2]
let wake_level_1 = v(y_n)[3]
let wake_swing_0 = v(y_n)[2] - v(y)[2]
let wake_swing_1 = v(y)[3] - v(y_n)[3]
set wake_level = ( $&wake_level_0 $&wake_level_1 )
set wake_swing = ( $&wake_swing_0 $&wake_swing_1 )
set wake_node = ( y y_n )
set wake_select = ( 0 1 )

* Step A up and down with 31 ps edges
*
* A straight 31 ps edge has a 20 to 80 % slew of 18.6 ps, the smallest
* input slew of the kit's tables, so the kit's cells compare at the same.
tran 5p 1n

* Refuse a transient in which the bias cell did not hold VRFP
*
* The edges of three buffers move VRFP by about 1 mV, so a move past
* 5 mV means that the bias loop rings, and then no edge of the
* buffer is valid.
let bias_drift = vecmax(v(vrfp)) - vecmin(v(vrfp))
set bias_steady = 1
if bias_drift > 5m
  set bias_steady = 0
  echo "buf: VRFP moved by $&bias_drift V during the delay transient, so the bias cell is not steady and delay_ps and toggle_ghz are not measured"
end

* Time the crossings of every output edge
if $bias_steady > 0
  meas tran in_rise when v(sel)=0.5 rise=1
  meas tran in_fall when v(sel)=0.5 fall=1
  meas tran y_rise when v(y)=$y_mid rise=1
  meas tran y_fall when v(y)=$y_mid fall=1
  meas tran yn_fall when v(y_n)=$yn_mid fall=1
  meas tran yn_rise when v(y_n)=$yn_mid rise=1

  * Keep the slowest of the four output edges
  let delay = y_rise - in_rise
  if yn_fall - in_rise > delay
    let delay = yn_fall - in_rise
  end
  if y_fall - in_fall > delay
    let delay = y_fall - in_fall
  end
  if yn_rise - in_fall > delay
    let delay = yn_rise - in_fall
  end
  let delay_ps = delay * 1e12
  echo "delay_ps = $&delay_ps"
end

* Bisect the toggle rate between 0.5 and 32 GHz in eight steps
*
* Each step runs three periods with edges of a twentieth of the period
* and judges the last period, by which time the output has settled.
set f_pass = 0.5
set f_fail = 32
set passed = 0
set failed = 0
if $bias_steady > 0
  repeat 8
    let f = sqrt($f_pass * $f_fail)
    let period = 1n / f
    let edge = period / 20
    let width = period / 2 - edge
    let tstep = period / 25
    let tstop = 3 * period
    let tfrom = 2 * period
    set f_try = $&f
    alter @vsel[pulse] = [ 0 1 0 $&edge $&edge $&width $&period ]
    tran $&tstep $&tstop $&tfrom

    * Judge the worse output against its DC swing
    let reach = (vecmax(v(y)) - vecmin(v(y))) / $swing_y
    let reach_n = (vecmax(v(y_n)) - vecmin(v(y_n))) / $swing_yn
    if reach_n < reach
      let reach = reach_n
    end
    let bias_drift = vecmax(v(vrfp)) - vecmin(v(vrfp))
    if bias_drift > 5m
      set bias_steady = 0
      echo "buf: VRFP moved by $&bias_drift V at $f_try GHz, so toggle_ghz is not measured"
    end
    if reach >= 0.9
      set f_pass = $f_try
      set passed = 1
    else
      set f_fail = $f_try
      set failed = 1
    end
    echo "buf: toggle step at $f_try GHz reaches $&reach of the DC swing"
  end
end

* Print the rate only inside a bracket that the search has seen
if $bias_steady > 0
  if $passed > 0
    if $failed > 0
      echo "toggle_ghz = $f_pass"
    else
      echo "buf: the output still reaches 90 % at $f_pass GHz, above the search range"
    end
  else
    echo "buf: the output misses 90 % even at $f_fail GHz, below the search range"
  end
end

* Wake the buffer at each A and time the output that stands low
*
* Each transient starts from the operating point asleep with A held at
* its MCML level, and SLEEPB rises over 31 ps at 100 ps, a CMOS edge as
* fast as the input edges of the delay transient. The DC values are set
* to the same held state, so the operating point is asleep whichever of
* the two ngspice takes for it. The low output climbs from VSS and
* overshoots while VRFP recovers from the load gates' charge, so the
* last sample outside 10 % of the swing is taken. It must come in the
* first half of the 12 ns, so that the output is seen to stay settled
* for the second half.
set wake_worst = 0
set wake_timed = 1
foreach k 1 2
  alter @vsel[dc] = $wake_select[$k]
  alter @vsel[pulse] = [ $wake_select[$k] $wake_select[$k] 0 31p 31p 1n 2n ]
  alter @vwake[dc] = 0
  alter @vwake[pulse] = [ 0 1 100p 31p 31p 1 2 ]
  tran 10p 12n

  * Find the last sample outside the band
  let band = 0.1 * $wake_swing[$k]
  let distance = abs(v($wake_node[$k]) - $wake_level[$k])
  let outside = distance gt band
  let last = vecmax(outside * vector(length(time)))
  let halfway = time[length(time) - 1] / 2

  * Refuse a start awake or an output that has not settled
  if outside[0] = 0
    set wake_timed = 0
    echo "buf: $wake_node[$k] stands within 10 % of its level awake before SLEEPB rises with A at $wake_select[$k], so the transient does not start from sleep and wake_ns is not measured"
  else
    if time[last] >= halfway
      set wake_timed = 0
      echo "buf: $wake_node[$k] is outside 10 % of its swing in the second half of the transient with A at $wake_select[$k], so it is not seen to settle and wake_ns is not measured"
    else
      * Time the entry into the band from the SLEEPB edge
      meas tran wake_edge when v(wake)=0.5 rise=1 > /dev/null
      let next = last + 1
      let entry = time[last] + (time[next] - time[last]) * (distance[last] - band) / (distance[last] - distance[next])
      let settle_ns = (entry - wake_edge) * 1e9
      let slowest = max($wake_worst, entry - wake_edge)
      set wake_worst = $&slowest
      echo "buf: $wake_node[$k] settles $&settle_ns ns after SLEEPB rises with A at $wake_select[$k]"
    end
  end
end
if $wake_timed > 0
  let wake_ns = $wake_worst * 1e9
  echo "wake_ns = $&wake_ns"
end
.endc
.end
