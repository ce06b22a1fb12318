MCML gated AND2 mcml_and2_1 at a fan-out of two

* Solve all four A, B vectors asleep and awake for the swing and the
* currents, time every edge of A with B at 1 and of B with A at 1, and
* bisect the toggle rate of each input with the other at 1.

* Supply the cell under test and its loads apart
vdut vdd 0 {vdd}
vfan vfan 0 {vdd}

* Bias every cell from the bias cell on its own supply
xbias bias_iref bias_vdd VRFP VRFN bias_vdd 0 mcml_bias_1
xbiasref bias_iref bias_vdd 0 mcml_bias_reference vdd={vdd}

* Select the input levels and the sleep state
*
* All selectors run from 0 to 1, so the sweeps and the transients need
* no level that depends on the corner's supply. A pulse from 1 to 1
* holds an input while the other one toggles.
vsela sela 0 dc 1 pulse(0 1 50p 31p 31p 480p 1n)
vselb selb 0 dc 1 pulse(1 1 50p 31p 31p 480p 1n)
vwake wake 0 dc 1

* Drive A and B from vdd - 0.4 to vdd and their twins opposite
vlow low 0 {vdd - 0.4}
vsum sum 0 {2 * vdd - 0.4}
ea a low sela 0 0.4
ean a_n sum a 0 -1
eb b low selb 0 0.4
ebn b_n sum b 0 -1

* Drive SLEEPB at CMOS levels
esleep sleepb 0 wake 0 {vdd}

* Hold the loads' other inputs at 1
vhold hold 0 {vdd}
vhold_n hold_n 0 {vdd - 0.4}

* Place the AND2 under test
xdut a a_n b b_n y y_n sleepb VRFP VRFN vdd 0 mcml_and2_1

* Load each output with two AND2 inputs
*
* One load takes the pair on its upper A inputs and one on its lower B
* inputs, because a two-level cell offers a different input at each
* level. Each load's other input is held at 1, so its output follows the
* driven pair and its input carries the Miller charge of a switching
* output, the heavier of the two held levels.
xload1 y y_n hold hold_n q1 q1_n sleepb VRFP VRFN vfan 0 mcml_and2_1
xload2 hold hold_n y y_n q2 q2_n sleepb VRFP VRFN vfan 0 mcml_and2_1

.control
* Run on one thread
*
* This ngspice build starts two threads unless told otherwise, and
* OMP_NUM_THREADS does not reach it.
set num_threads=1

* Solve the four vectors asleep and keep the currents
*
* The sweep runs A inside B, so vector k = A + 2 B.
alter @vwake[dc] = 0
dc vsela 0 1 1 vselb 0 1 1
if length(v(y)) <> 4
  echo "Error: the sweep asleep gave the wrong number of points"
end
let current = -i(vdut)
set asleep = ( $&current )

* Solve the four vectors awake
alter @vwake[dc] = 1
dc vsela 0 1 1 vselb 0 1 1
if length(v(y)) <> 4
  echo "Error: the sweep awake gave the wrong number of points"
end
let current = -i(vdut)
set awake = ( $&current )
let level_y = v(y)
let level_yn = v(y_n)
set dc_y = ( $&level_y )
set dc_yn = ( $&level_yn )

* Check the function at every vector
*
* Y must stand at least 0.1 V above Y_N where the function is 1 and
* below it where it is 0, or no swing, delay or rate is valid.
compose want values 0 0 0 1
set logic_good = 1
foreach k 0 1 2 3
  let split = v(y)[$k] - v(y_n)[$k]
  let expected = want[$k]
  if expected > 0.5
    if split < 0.1
      set logic_good = 0
      echo "and2: Y stands $&split V from Y_N at vector $k, where the function is 1"
    end
  else
    if split > -0.1
      set logic_good = 0
      echo "and2: Y stands $&split V from Y_N at vector $k, where the function is 0"
    end
  end
end

* Gather the 1 and 0 levels of both outputs over every vector
let y_high_min = 10
let y_high_max = -10
let y_low_min = 10
let y_low_max = -10
let yn_high_min = 10
let yn_high_max = -10
let yn_low_min = 10
let yn_low_max = -10
foreach k 0 1 2 3
  let level = v(y)[$k]
  let level_n = v(y_n)[$k]
  let expected = want[$k]
  if expected > 0.5
    let y_high_min = min(y_high_min, level)
    let y_high_max = max(y_high_max, level)
    let yn_low_min = min(yn_low_min, level_n)
    let yn_low_max = max(yn_low_max, level_n)
  else
    let y_low_min = min(y_low_min, level)
    let y_low_max = max(y_low_max, level)
    let yn_high_min = min(yn_high_min, level_n)
    let yn_high_max = max(yn_high_max, level_n)
  end
end

* Take the smallest and largest swing of either output
*
* The smallest swing sets the lowest 1 against the highest 0 of an
* output, and the largest the highest 1 against the lowest 0.
if $logic_good > 0
  let swing_v = min(y_high_min - y_low_max, yn_high_min - yn_low_max)
  let swing_max_v = max(y_high_max - y_low_min, yn_high_max - yn_low_min)
  echo "swing_v = $&swing_v"
  echo "swing_max_v = $&swing_max_v"
else
  echo "and2: the outputs do not follow Y = A & B, so swing_v and swing_max_v are not measured"
end

* Take the worst vector for each current
let awake_max = 0
let asleep_max = 0
let sleep_ratio = 0
foreach k 1 2 3 4
  let on = $awake[$k]
  let off = $asleep[$k]
  let awake_max = max(awake_max, on)
  let asleep_max = max(asleep_max, off)
  let sleep_ratio = max(sleep_ratio, off / on)
end
let tail_ua = awake_max * 1e6
let sleep_na = asleep_max * 1e9
echo "tail_ua = $&tail_ua"
echo "sleep_na = $&sleep_na"
echo "sleep_ratio = $&sleep_ratio"

* List the edges to time and the inputs to toggle
*
* Each case toggles one selector, holds the other at the level that
* makes the output follow, and names the vectors before and after the
* rising edge (list positions count from 1, vectors from 0).
set toggled = ( @vsela[pulse] @vselb[pulse] )
set held = ( @vselb[pulse] @vsela[pulse] )
set node = ( sela selb )
set level = ( 1 1 )
set before = ( 2 1 )
set after = ( 3 3 )
set timed = ( 1 2 )
set searched = ( 1 2 )

* Refuse every edge if the function is wrong
set bias_steady = 1
if $logic_good = 0
  set bias_steady = 0
  echo "and2: delay_ps and toggle_ghz are not measured, because the function is wrong"
end

* Step each input up and down with 31 ps edges
*
* A straight 31 ps edge has a 20 to 80 % slew of 18.6 ps, the smallest
* input slew of the kit's tables, so the kit's cells compare at the same.
* The measures print nothing, because every printed "name = value" is a
* figure.
set delay_worst = 0
if $bias_steady > 0
  foreach c $timed
    let from = $before[$c] + 1
    let to = $after[$c] + 1
    let y_mid = ($dc_y[$&from] + $dc_y[$&to]) / 2
    let yn_mid = ($dc_yn[$&from] + $dc_yn[$&to]) / 2
    set y_mid = $&y_mid
    set yn_mid = $&yn_mid
    alter $toggled[$c] = [ 0 1 50p 31p 31p 480p 1n ]
    alter $held[$c] = [ $level[$c] $level[$c] 50p 31p 31p 480p 1n ]
    tran 5p 1n

    * Refuse a transient in which the bias cell did not hold VRFP
    *
    * The edges of three cells move VRFP by about 1 mV, so a move past
    * 5 mV means that the bias loop rings, and then no edge is valid.
    let bias_drift = vecmax(v(vrfp)) - vecmin(v(vrfp))
    if bias_drift > 5m
      set bias_steady = 0
      echo "and2: VRFP moved by $&bias_drift V while $node[$c] toggled, so delay_ps and toggle_ghz are not measured"
    end

    * Time both crossings of each output after each input edge
    meas tran in_rise when v($node[$c])=0.5 rise=1 > /dev/null
    meas tran in_fall when v($node[$c])=0.5 fall=1 > /dev/null
    meas tran y_first when v(y)=$y_mid cross=1 > /dev/null
    meas tran y_second when v(y)=$y_mid cross=2 > /dev/null
    meas tran yn_first when v(y_n)=$yn_mid cross=1 > /dev/null
    meas tran yn_second when v(y_n)=$yn_mid cross=2 > /dev/null

    * Refuse a crossing that comes before its input edge
    if y_first < in_rise | yn_first < in_rise | y_first > in_fall | yn_first > in_fall | y_second < in_fall | yn_second < in_fall
      set bias_steady = 0
      echo "and2: an output crosses its middle out of step with $node[$c], so delay_ps and toggle_ghz are not measured"
    end

    * Keep the slowest edge
    let delay = max($delay_worst, y_first - in_rise)
    let delay = max(delay, yn_first - in_rise)
    let delay = max(delay, y_second - in_fall)
    let delay = max(delay, yn_second - in_fall)
    set delay_worst = $&delay
  end
end
if $bias_steady > 0
  let delay_ps = $delay_worst * 1e12
  echo "delay_ps = $&delay_ps"
end

* Bisect each input's toggle rate between 0.125 and 32 GHz in nine steps
*
* Each step runs three periods with edges of a twentieth of the period
* and judges the last period, by which time the output has settled.
* Each output is judged against its own DC swing between the two
* vectors that the toggling input joins.
set rates = ( )
set bracketed = 1
if $bias_steady > 0
  foreach c $searched
    let from = $before[$c] + 1
    let to = $after[$c] + 1
    let swing_y = abs($dc_y[$&to] - $dc_y[$&from])
    let swing_yn = abs($dc_yn[$&to] - $dc_yn[$&from])
    set swing_y = $&swing_y
    set swing_yn = $&swing_yn
    set f_pass = 0.125
    set f_fail = 32
    set passed = 0
    set failed = 0
    repeat 9
      let f = sqrt($f_pass * $f_fail)
      let period = 1n / f
      let edge = period / 20
      let width = period / 2 - edge
      let tstep = period / 25
      let tstop = 3 * period
      let tfrom = 2 * period
      set f_try = $&f
      alter $toggled[$c] = [ 0 1 0 $&edge $&edge $&width $&period ]
      alter $held[$c] = [ $level[$c] $level[$c] 0 $&edge $&edge $&width $&period ]
      tran $&tstep $&tstop $&tfrom

      * Judge the worse output against its DC swing
      let reach = (vecmax(v(y)) - vecmin(v(y))) / $swing_y
      let reach_n = (vecmax(v(y_n)) - vecmin(v(y_n))) / $swing_yn
      let reach = min(reach, reach_n)
      let bias_drift = vecmax(v(vrfp)) - vecmin(v(vrfp))
      if bias_drift > 5m
        set bias_steady = 0
        echo "and2: VRFP moved by $&bias_drift V at $f_try GHz on $node[$c], so toggle_ghz is not measured"
      end
      if reach >= 0.9
        set f_pass = $f_try
        set passed = 1
      else
        set f_fail = $f_try
        set failed = 1
      end
      echo "and2: toggle step of $node[$c] at $f_try GHz reaches $&reach of the DC swing"
    end

    * Keep the rate only inside a bracket that the search has seen
    if $passed > 0
      if $failed > 0
        set rates = ( $rates $f_pass )
      else
        set bracketed = 0
        echo "and2: the output still reaches 90 % at $f_pass GHz on $node[$c], above the search range"
      end
    else
      set bracketed = 0
      echo "and2: the output misses 90 % even at $f_fail GHz on $node[$c], below the search range"
    end
  end
end

* Print the lower of the two rates
if $bias_steady > 0
  if $bracketed > 0
    let toggle_ghz = min($rates[1], $rates[2])
    echo "toggle_ghz = $&toggle_ghz"
  end
end

* Wake the cell at every vector and time the output that stands low
*
* Each transient starts from the operating point asleep with A and B
* held at their MCML levels, and SLEEPB rises over 31 ps at 100 ps, a
* CMOS edge as fast as the input edges of the delay transients. The DC
* values are set to the same held state, so the operating point is
* asleep whichever of the two ngspice takes for it. The function check
* above has passed, so the lower output of a vector's DC solution awake
* is the one that should stand low. It climbs from VSS and overshoots
* while VRFP recovers from the load gates' charge, so the last sample
* outside 10 % of the vector's swing is taken. It must come in the first
* half of the 12 ns, so that the output is seen to stay settled for the
* second half.
set held_a = ( 0 1 0 1 )
set held_b = ( 0 0 1 1 )
set wake_worst = 0
set wake_timed = 1
if $logic_good = 0
  set wake_timed = 0
  echo "and2: wake_ns is not measured, because the function is wrong"
end
if $wake_timed > 0
  foreach k 1 2 3 4
    alter @vsela[dc] = $held_a[$k]
    alter @vsela[pulse] = [ $held_a[$k] $held_a[$k] 0 31p 31p 1n 2n ]
    alter @vselb[dc] = $held_b[$k]
    alter @vselb[pulse] = [ $held_b[$k] $held_b[$k] 0 31p 31p 1n 2n ]
    alter @vwake[dc] = 0
    alter @vwake[pulse] = [ 0 1 100p 31p 31p 1 2 ]
    tran 10p 12n

    * Pick the output that stands low
    if $dc_y[$k] < $dc_yn[$k]
      set low_node = y
      set low_level = $dc_y[$k]
    else
      set low_node = y_n
      set low_level = $dc_yn[$k]
    end

    * Find the last sample outside the band
    let band = 0.1 * abs($dc_y[$k] - $dc_yn[$k])
    let distance = abs(v($low_node) - $low_level)
    let outside = distance gt band
    let last = vecmax(outside * vector(length(time)))
    let halfway = time[length(time) - 1] / 2

    * Refuse a start awake or an output that has not settled
    if outside[0] = 0
      set wake_timed = 0
      echo "and2: $low_node stands within 10 % of its level awake before SLEEPB rises with A at $held_a[$k] and B at $held_b[$k], so the transient does not start from sleep and wake_ns is not measured"
    else
      if time[last] >= halfway
        set wake_timed = 0
        echo "and2: $low_node is outside 10 % of its swing in the second half of the transient with A at $held_a[$k] and B at $held_b[$k], so it is not seen to settle and wake_ns is not measured"
      else
        * Time the entry into the band from the SLEEPB edge
        meas tran wake_edge when v(wake)=0.5 rise=1 > /dev/null
        let next = last + 1
        let entry = time[last] + (time[next] - time[last]) * (distance[last] - band) / (distance[last] - distance[next])
        let settle_ns = (entry - wake_edge) * 1e9
        let slowest = max($wake_worst, entry - wake_edge)
        set wake_worst = $&slowest
        echo "and2: $low_node settles $&settle_ns ns after SLEEPB rises with A at $held_a[$k] and B at $held_b[$k]"
      end
    end
  end
end
if $wake_timed > 0
  let wake_ns = $wake_worst * 1e9
  echo "wake_ns = $&wake_ns"
end
.endc
.end
