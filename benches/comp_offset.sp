comparator offset and memory from two-way input ramps

* a 10 TOhm shunt on every node: seed 14 stopped on a vanishing timestep at xbias.core_a
* without it, and ran clean with the same offset to 1 uV with it
.option rshunt=1e13

.csparam half={vdd/2}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

* one pass: two decisions at bottom, one at low_up, up in steps decisions to
* high_up, one at top, one at high_down, down in steps decisions to low_down,
* one at bottom; every break falls on a set edge, so each decision sees a
* known input, and top and bottom lie beyond both trip points
.param period=62.5n edge=31.5n
.param bottom=-16m low_up=-16m high_up=16m top=16m high_down=16m low_down=-16m steps=16
vdiff diff 0 pwl(0 {bottom} {edge+period} {bottom} {edge+2*period} {low_up}
+ {edge+(2+steps)*period} {high_up} {edge+(3+steps)*period} {top}
+ {edge+(4+steps)*period} {high_down} {edge+(4+2*steps)*period} {low_down}
+ {edge+(5+2*steps)*period} {bottom})
bp src_p 0 v=v(vcmt)+v(diff)/2
bn src_n 0 v=v(vcmt)-v(diff)/2
rsp src_p topp 100
rsn src_n topn 100

* stands for the array's top plate
xctp topp 0 cap_cmim w=58.9u l=58.9u
xctn topn 0 cap_cmim w=58.9u l=58.9u

vset set_src 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rset set_src latch_set 100

xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision equalize vdd 0 latch

.control
save v(decision)
let period = 62.5e-9
let edge = 31.5e-9

* the first pass sweeps the whole window; each later pass spans one step of
* the pass before around each trip point, widened for the lag of a moving input
let bottom = -16e-3
let low_up = -16e-3
let high_up = 16e-3
let top = 16e-3
let high_down = 16e-3
let low_down = -16e-3
let steps = 16
let pass = 0
let valid = 1

while pass < 4
  alterparam bottom = $&bottom
  alterparam low_up = $&low_up
  alterparam high_up = $&high_up
  alterparam top = $&top
  alterparam high_down = $&high_down
  alterparam low_down = $&low_down
  alterparam steps = $&steps
  reset
  let stop = edge + (5 + 2 * steps) * period + 20e-9
  * a coarse largest step leaves the solver free between decisions; 0.5 and
  * 0.4 ns each stopped a run with a vanishing timestep just after a set edge
  tran 0.5n $&stop 0 0.25n

  * window checks: the decisions at both ends of each ramp, and at top and
  * bottom, must be the settled ones
  let step_up = (high_up - low_up) / steps
  let step_down = (high_down - low_down) / steps
  let probe_bottom = edge + period + 30e-9
  let probe_low = edge + 2 * period + 30e-9
  let probe_top = edge + (3 + steps) * period + 30e-9
  let probe_high_down = edge + (4 + steps) * period + 30e-9
  let probe_end = stop - 1e-9
  meas tran at_bottom find v(decision) at=$&probe_bottom
  meas tran at_low find v(decision) at=$&probe_low
  meas tran at_top find v(decision) at=$&probe_top
  meas tran at_high_down find v(decision) at=$&probe_high_down
  meas tran at_end find v(decision) at=$&probe_end
  if at_bottom > half
    echo "pass $&pass: decision high at the bottom of the window"
    let valid = 0
    break
  end
  if at_low > half
    echo "pass $&pass: upward trip at or below the ramp start"
    let valid = 0
    break
  end
  if at_top < half
    echo "pass $&pass: decision low at the top of the window"
    let valid = 0
    break
  end
  if at_high_down < half
    echo "pass $&pass: downward trip at or above the ramp start"
    let valid = 0
    break
  end
  if at_end > half
    echo "pass $&pass: decision high at the end of the window"
    let valid = 0
    break
  end

  * each decision leaves the latch a few ns after its set edge; a comparator
  * that favours the other decision toggles after its first trip
  meas tran rise_at when v(decision)=half rise=1 from=$&probe_low
  meas tran fall_at when v(decision)=half fall=1 from=$&probe_high_down
  let index_up = floor((rise_at - edge) / period)
  let index_down = floor((fall_at - edge) / period)
  if index_up > 2 + steps
    echo "pass $&pass: no upward trip inside the window"
    let valid = 0
    break
  end
  if index_down > 4 + 2 * steps
    echo "pass $&pass: no downward trip inside the window"
    let valid = 0
    break
  end
  let first_up = low_up + (index_up - 2) * step_up
  let first_down = high_down - (index_down - 4 - steps) * step_down
  let trip_up = first_up - step_up / 2
  let trip_down = first_down + step_down / 2
  echo "pass $&pass: up $&trip_up down $&trip_down, steps $&step_up $&step_down"

  let margin_up = 0.3 * step_up
  let margin_down = 0.3 * step_down
  let low_up = first_up - step_up - margin_up
  let high_up = first_up + margin_up
  let high_down = first_down + step_down + margin_down
  let low_down = first_down - margin_down
  let top = high_up
  if high_down > high_up
    let top = high_down
  end
  let bottom = low_down - 1e-3
  if low_up < low_down
    let bottom = low_up - 1e-3
  end
  let steps = 10
  let pass = pass + 1
end

if valid > 0
  let offset_mv = (trip_up + trip_down) / 2 * 1e3
  let memory_signed = (trip_up - trip_down) / 2 * 1e3
  * rounded to 0.1 uV, far below the resolution, so floating-point residue prints as 0
  let memory_mv = floor(abs(memory_signed) * 1e4 + 0.5) / 1e4
  let resolution_mv = (step_up + step_down) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
  echo "resolution_mv = $&resolution_mv"
  * memory_mv is a magnitude; a comparator that favours the opposite of its last
  * decision is as wrong, and shows as memory_favours_last = 0
  echo "memory_mv = $&memory_mv"
  if memory_signed < 0
    echo "memory_favours_last = 0"
  else
    echo "memory_favours_last = 1"
  end
end
.endc

.end
