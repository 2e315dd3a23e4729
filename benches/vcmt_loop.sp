vcmt buffer loop and its recovery from a reset kick

.csparam low_level={vref/4}
.csparam high_level={3*vref/4}
.csparam mid_level={vref/2}
.csparam quarter={vref/4}

* the bootstrap nodes of the reset gates have no dc path while SAMPLE_TOP is high
.option rshunt=1e13

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

* the reset load: sampler with its top-plate and bridge reset gates on, the
* array behind them, plates and trim gates at their levels while sampling
vinp inp_source 0 {vref/2}
vinn inn_source 0 {vref/2}
rinp inp_source vinp 100
rinn inn_source vinn 100
vsample sample 0 0
* high at the operating point, then low from 5 to 20 ns, as the sequencer holds it after reset,
* so the reset gates' bootstrap is charged before the kick
vsampletop sample_top 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
xsampler vinp vinn msb msb msb msb p9 msb msb_n msb_n msb_n msb_n n9 msb_n topp topn xp xn vcmt
+ sample sample_top vdd 0 sampler
xarray topp topn xp xn
+ low low low low vref msb msb msb msb p9 msb low low low
+ low low low low vref msb_n msb_n msb_n msb_n n9 msb_n low low low
+ low low low high low low low high
+ high high high low high high high low vcmt 0 dac_array

* comparator input estimate
xloadp topp 0 cparasitic c=20f
xloadn topn 0 cparasitic c=20f

* a second bias cell with VCMT on its own capacitor, as between resets
vddb_idle vddb_idle 0 {vdd}
xbias_idle vddb_idle 0 vref vcmt_idle pbias_idle pcasc_idle nbias_idle ncasc_idle bias

* loop break: open at dc, and at 1 F it holds the mirror gate still at ac,
* which removes the feedback from the output impedance; the two cells share
* only ideal supplies, so one ac run serves both
cbreak xbias.cm_d1 0 1e-18
cbreak_idle xbias_idle.cm_d1 0 1e-18
iprobe 0 vcmt dc 0 ac 1
iprobe_idle 0 vcmt_idle dc 0 ac 1

* reset kick: the largest step a sampled plate makes while its top plate is reset is half the
* full scale, so the MSB plates and sampling unit of both sides step by VREF/2 in opposite
* directions, as a full-scale input step between two samples moves them, about 2.2 pC through
* each top plate's reset gate
.param plate_from=0 plate_to=0
vmsb msb_source 0 pwl(0 {plate_from} 1500n {plate_from} 1500.5n {plate_to})
rmsb msb_source msb 50
vmsb_n msb_n_source 0 pwl(0 {vref - plate_from} 1500n {vref - plate_from} 1500.5n {vref - plate_to})
rmsb_n msb_n_source msb_n 50

* common-mode kick: plate 9 of both sides steps the same way by VREF/2 on top of the plate
* levels, about 1.1 pC through each side's top-plate reset gate, all of it drawn from VCMT;
* a mode change of the sequencer that moved plate 9 on one side made such a step
.param common_from=0 common_to=0
vp9 p9_source 0 pwl(0 {plate_from + common_from} 1500n {plate_from + common_from} 1500.5n {plate_to + common_to})
rp9 p9_source p9 50
vn9 n9_source 0 pwl(0 {vref - plate_from + common_from} 1500n {vref - plate_from + common_from}
+ 1500.5n {vref - plate_to + common_to})
rn9 n9_source n9 50

.control
save v(vcmt) v(vcmt_idle) v(xsampler.rst)
let margin = 1e6
let recovery = 0
let recovery_common = 0
let kick_time = 1500e-9
let kind = 0
let stop_time = 0
let last_time = 0
let sign = 1
let common_from = 0
let common_to = 0

op
let vcmt_v = v(vcmt)
let reset_gate_v = v(xsampler.rst)
echo "vcmt_v = $&vcmt_v"
echo "reset_gate_op_v = $&reset_gate_v"

* blackman: t = z_open / z_closed - 1
ac dec 40 1k 10G
let z_closed = v(vcmt)
let z_closed_idle = v(vcmt_idle)
alter cbreak 1
alter cbreak_idle 1
ac dec 40 1k 10G
let loop = v(vcmt) / ac1.z_closed - 1
let loop_idle = v(vcmt_idle) / ac1.z_closed_idle - 1
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_idle_db = db(loop_idle)
let loop_idle_phase = 180 / pi * cph(loop_idle)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
meas ac crossover_idle when loop_idle_db=0 fall=1
meas ac phase_idle_at find loop_idle_phase at=crossover_idle
let margin_reset = 180 + phase_at
let margin_idle = 180 + phase_idle_at
let dc_loop_db = loop_db[0]
echo "loop_gain_db = $&dc_loop_db"
echo "crossover_reset_hz = $&crossover"
echo "phase_margin_reset_deg = $&margin_reset"
echo "crossover_idle_hz = $&crossover_idle"
echo "phase_margin_idle_deg = $&margin_idle"
let margin = margin_reset
if margin_idle < margin
  let margin = margin_idle
end
echo "phase_margin_deg = $&margin"

* kicks of both signs, each timed from its start to the last point 1 mV away; the first reset
* after the operating point moves VCMT by tens of mV, so the kick waits until VCMT is still.
* kinds 0 and 1 are the differential kicks, 2 and 3 the common-mode ones
while kind < 4
  let sign = 1
  if kind = 1 | kind = 3
    let sign = -1
  end
  if kind < 2
    alterparam common_from = 0
    alterparam common_to = 0
    if sign > 0
      alterparam plate_from = $&low_level
      alterparam plate_to = $&high_level
    else
      alterparam plate_from = $&high_level
      alterparam plate_to = $&low_level
    end
  else
    let common_from = -sign * quarter
    let common_to = sign * quarter
    alterparam plate_from = $&mid_level
    alterparam plate_to = $&mid_level
    alterparam common_from = $&common_from
    alterparam common_to = $&common_to
  end
  reset
  let stop_time = 2300e-9
  if kind > 1
    let stop_time = 6500e-9
  end
  let last_time = stop_time - 1e-9
  tran 0.2n $&stop_time
  meas tran before find v(vcmt) at=1499n
  meas tran earlier find v(vcmt) at=1399n
  let drift = abs(before - earlier)
  let away = abs(v(vcmt) - before) - 1e-3
  meas tran at_end find away at=$&last_time
  let recovery_now = 1e6
  if drift > 0.2e-3
    echo "vcmt still moving before kick $&kind"
  else
  if at_end > 0
    echo "vcmt not back within 1 mV after kick $&kind"
  else
    meas tran back when away=0 cross=last
    let recovery_now = (back - kick_time) * 1e9
    let swing_mv = vecmax(abs(v(vcmt) - before)) * 1e3
    if kind = 0
      echo "recovery_up_ns = $&recovery_now"
      echo "swing_up_mv = $&swing_mv"
    end
    if kind = 1
      echo "recovery_down_ns = $&recovery_now"
      echo "swing_down_mv = $&swing_mv"
    end
    if kind = 2
      echo "recovery_common_up_ns = $&recovery_now"
      echo "swing_common_up_mv = $&swing_mv"
    end
    if kind = 3
      echo "recovery_common_down_ns = $&recovery_now"
      echo "swing_common_down_mv = $&swing_mv"
    end
  end
  end
  if kind < 2
    if recovery_now > recovery
      let recovery = recovery_now
    end
  else
    if recovery_now > recovery_common
      let recovery_common = recovery_now
    end
  end
  let kind = kind + 1
end
if recovery < 1e6
  echo "recovery_ns = $&recovery"
end
if recovery_common < 1e6
  echo "recovery_common_ns = $&recovery_common"
end
.endc

.end
