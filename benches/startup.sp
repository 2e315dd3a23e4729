bias start-up on a fast and a slow supply ramp

.csparam vdd_level={vdd}
.param ramp=200n
vddb vddb 0 pwl(0 0 {ramp} {vdd})
* vref comes from outside the macro and ramps with the supply, in the dc sweep as in the transients
evref vref 0 vddb 0 {vref/vdd}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

* a preamp-sized load on each bias net
xcpb pbias 0 cparasitic c=400f
xcpc pcasc 0 cparasitic c=100f
xcnb nbias 0 cparasitic c=450f
xcnc ncasc 0 cparasitic c=100f

* one preamplifier tail unit, its drain held near the tail's operating point
xmunit unit_d pbias vddb vddb sg13_lv_pmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
vunit unit_d 0 {vdd-0.45}

* output on the print step, so a tran point and a dc point share one supply
.option interp

.control
save v(vddb) v(vcmt) i(vunit)
* nominal current of one tail unit, its value at typ
let unit_nominal = 1.9e-6
let unit_floor = 0.5 * unit_nominal
let current_band = 0.02
let vcmt_band = 2e-3
let points = 2000
let half = points / 2
let sweep_points = half + 1
let valid = 1
let worst = -1
let early = 0
let run = 0
let ramp = 200e-9
let step = 0
let stop = 0
let size = 0
let candidate = 0
let sweep_size = 0
let unit_reference = 0
let vcmt_reference = 0
let unit_last = 0
let vcmt_last = 0
let ramp_last = 0

* settled reference, from the full supply down to half of it
* ngspice's last resort for an operating point is a transient from zero, itself a start-up that
* can end in the zero-current state, so it is switched off and a failed point cuts the sweep short
optran 1 1 1 0 10u 0
let slow = 100e-6
let supply_step = vdd_level / points
let supply_down = -supply_step
let sweep_stop = (vdd_level - supply_step) / 2
dc vddb $&vdd_level $&sweep_stop $&supply_down
let sweep_size = length(v(vddb))
if sweep_size < sweep_points
  echo "reference sweep stopped after $&sweep_size of $&sweep_points points: no converged operating point"
  let valid = 0
else
  let unit_reference = i(vunit)[0]
  let vcmt_reference = v(vcmt)[0]
  let unit_sweep = i(vunit)[half, 0]
  let vcmt_sweep = v(vcmt)[half, 0]
  let reference_ua = unit_reference * 1e6
  echo "unit_reference_ua = $&reference_ua"
  echo "vcmt_reference_v = $&vcmt_reference"
  if unit_reference < unit_floor
    echo "reference tail unit current below half its nominal: the operating point is not a started bias"
    let valid = 0
  end
end

if valid < 1
  let run = 2
end
while run < 2
  let ramp = 200e-9
  if run > 0
    let ramp = slow
  end
  let step = ramp / points
  let stop = ramp + 3e-6
  alterparam ramp = $&ramp
  reset
  * from a discharged circuit, as at power-up
  tran $&step $&stop uic

  let size = length(time)
  let last_point = size - 1
  let unit = i(vunit)
  let vcmt_now = v(vcmt)
  let tail = 0.5e-6 / step
  let unit_final = mean(unit[last_point - tail, last_point])
  let vcmt_final = mean(vcmt_now[last_point - tail, last_point])
  let unit_ua = unit_final * 1e6
  if unit_final < unit_floor
    echo "run $&run: bias did not start, tail unit at $&unit_ua uA"
    let valid = 0
    break
  end

  let index = vector(size)
  let unit_error = abs(unit - unit_reference) - current_band * unit_reference
  let vcmt_error = abs(vcmt_now - vcmt_reference) - vcmt_band
  if unit_error[last_point] > 0
    echo "run $&run: tail unit current not settled at the end"
    let valid = 0
    break
  end
  if vcmt_error[last_point] > 0
    echo "run $&run: vcmt not settled at the end"
    let valid = 0
    break
  end
  let unit_last = vecmax((unit_error gt 0) * index)
  let vcmt_last = vecmax((vcmt_error gt 0) * index)

  * on the slow ramp, the reference at the same supply, because the bias follows the supply and a
  * final value would time the ramp itself. Points below half the supply count as unsettled.
  if run > 0
    let after_ramp = index gt points
    let unit_last = vecmax((unit_error gt 0) * after_ramp * index)
    let vcmt_last = vecmax((vcmt_error gt 0) * after_ramp * index)
    let ramp_index = index[half, points]
    let unit_ramp = abs(unit[half, points] - dc1.unit_sweep) - current_band * unit_reference
    let vcmt_ramp = abs(vcmt_now[half, points] - dc1.vcmt_sweep) - vcmt_band
    let ramp_last = vecmax((unit_ramp gt 0) * ramp_index)
    if ramp_last < half - 1
      let ramp_last = half - 1
    end
    if ramp_last > unit_last
      let unit_last = ramp_last
    end
    let ramp_last = vecmax((vcmt_ramp gt 0) * ramp_index)
    if ramp_last < half - 1
      let ramp_last = half - 1
    end
    if ramp_last > vcmt_last
      let vcmt_last = ramp_last
    end
  end

  * last point outside the band, against the supply's 90% point
  let supply_up = 0.9 * ramp
  let unit_us = (unit_last * step - supply_up) * 1e6
  let vcmt_us = (vcmt_last * step - supply_up) * 1e6
  if run eq 0
    echo "unit_fast_ua = $&unit_ua"
    echo "vcmt_fast_v = $&vcmt_final"
    echo "unit_fast_us = $&unit_us"
    echo "vcmt_fast_us = $&vcmt_us"
  else
    echo "unit_slow_ua = $&unit_ua"
    echo "vcmt_slow_v = $&vcmt_final"
    echo "unit_slow_us = $&unit_us"
    echo "vcmt_slow_us = $&vcmt_us"
  end
  foreach value unit_us vcmt_us
    let candidate = $value
    if candidate < 0
      let early = early + 1
    end
    if candidate > worst
      let worst = candidate
    end
  end
  let run = run + 1
end

if valid > 0
  * settled before the supply reached 90% is a true zero, and is counted here
  echo "settled_early = $&early"
  if worst < 0
    let worst = 0
  end
  echo "start_us = $&worst"
end
.endc

.end
