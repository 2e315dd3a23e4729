bias start-up on a fast and a slow supply ramp

.csparam vdd_level={vdd}
.param ramp=200n
vddb vddb 0 pwl(0 0 {ramp} {vdd})
vref vref 0 pwl(0 0 {ramp} {vref})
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
let current_band = 0.02
let vcmt_band = 2e-3
let points = 2000
let valid = 1
let worst = -1
let early = 0
let run = 0
let ramp = 200e-9
let step = 0
let stop = 0
let size = 0
let candidate = 0

* the slow ramp is compared with the dc value at the same supply, because the
* bias outputs follow the supply and a final value would time the ramp itself
let slow = 100e-6
let supply_step = vdd_level / points
let supply_stop = vdd_level * (slow + 3e-6) / slow
dc vddb 0 $&supply_stop $&supply_step
let unit_dc = i(vunit)
let vcmt_dc = v(vcmt)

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
  if run > 0
    if length(dc1.unit_dc) < size
      let size = length(dc1.unit_dc)
    end
  end
  let last_point = size - 1
  let unit = i(vunit)[0, last_point]
  let vcmt_now = v(vcmt)[0, last_point]
  let tail = 0.5e-6 / step
  let unit_final = mean(unit[last_point - tail, last_point])
  let vcmt_final = mean(vcmt_now[last_point - tail, last_point])
  * a core stuck off leaves the tail unit with leakage alone, far below this floor
  if unit_final < 0.5e-6
    echo "run $&run: bias did not start"
    let valid = 0
    break
  end

  let index = vector(size)
  let on_ramp = index le points
  let unit_target = unit_final
  let vcmt_target = vcmt_final
  if run > 0
    let unit_target = on_ramp * dc1.unit_dc[0, last_point] + (1 - on_ramp) * unit_final
    let vcmt_target = on_ramp * dc1.vcmt_dc[0, last_point] + (1 - on_ramp) * vcmt_final
  end
  let unit_error = abs(unit - unit_target) - current_band * unit_final
  let vcmt_error = abs(vcmt_now - vcmt_target) - vcmt_band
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

  * last point outside the band, against the supply's 90% point
  let supply_up = 0.9 * ramp
  let unit_settled = vecmax((unit_error gt 0) * index) * step
  let vcmt_settled = vecmax((vcmt_error gt 0) * index) * step
  let unit_us = (unit_settled - supply_up) * 1e6
  let vcmt_us = (vcmt_settled - supply_up) * 1e6
  let unit_ua = unit_final * 1e6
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
