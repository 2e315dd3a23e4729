bias start-up on a supply ramp

.csparam vdd_level={vdd}
vddb vddb 0 pwl(0 0 200n {vdd})
xbias vddb 0 vcmt pbias pcasc nbias ncasc bias

* a preamp-sized load on each bias net
xcpb pbias 0 cparasitic c=400f
xcpc pcasc 0 cparasitic c=100f
xcnb nbias 0 cparasitic c=450f
xcnc ncasc 0 cparasitic c=100f

.control
tran 1n 3u
let drawn = -i(vddb)
meas tran supply_up when v(vddb)=0.9*vdd_level rise=1
meas tran final avg drawn from=2.5u to=3u
let threshold = 0.9 * final
meas tran settled when drawn=threshold cross=last
* a core stuck off draws only the start-up leg, far below this floor
if final < 5e-6
  echo "bias did not start"
else
  let start = (settled - supply_up) * 1e6
  if start < 0
    let start = 0
  end
  let bias_ua = final * 1e6
  echo "bias_ua = $&bias_ua"
  echo "start_us = $&start"
end
.endc

.end
