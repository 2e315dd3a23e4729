comparator recovery from an opposite full-scale decision, 1 mV beyond the seed's own offset

.param first=0 second=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

* first for two periods, then second from the latch_set falling edge at 125 ns
vdiff diff 0 pwl(0 {first} 125n {first} 125.5n {second})
bp src_p 0 v=v(vcmt)+v(diff)/2
bn src_n 0 v=v(vcmt)-v(diff)/2
rsp src_p topp 100
rsn src_n topn 100

* stands for the array's top plate
xctp topp 0 cap_cmim w=58.9u l=58.9u
xctn topn 0 cap_cmim w=58.9u l=58.9u

* pwl rather than pulse, as in comp_speed
vset set_src 0 pwl(0 0 31.25n 0 31.75n {vdd} 62.5n {vdd} 63n 0 93.75n 0 94.25n {vdd}
+ 125n {vdd} 125.5n 0 156.25n 0 156.75n {vdd} 187.5n {vdd} 188n 0)
rset set_src latch_set 100

xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision equalize vdd 0 latch

.control
save v(decision) v(latch_set)

* offset by bisection; each probe holds its input for two periods and reads
* the second decision, 16 ns after its set edge
let low = -16e-3
let high = 16e-3
let step = 0
let low_moved = 0
let high_moved = 0
while step < 7
  let probe = (low + high) / 2
  alterparam first = $&probe
  alterparam second = $&probe
  reset
  tran 50p 110n
  meas tran decided find v(decision) at=110n
  if decided > half
    let high = probe
    let high_moved = 1
  else
    let low = probe
    let low_moved = 1
  end
  let step = step + 1
end

* a trip point outside the window leaves one end unmoved and gives no figure
if low_moved * high_moved > 0
  let offset = (low + high) / 2
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"

  * +0.43 V for two periods, then 1 mV below the trip point
  let small = offset - 1e-3
  alterparam first = 0.43
  alterparam second = $&small
  reset
  tran 20p 190n
  meas tran first_high find v(decision) at=120n
  meas tran set_edge when v(latch_set)=half rise=3
  meas tran reset_edge when v(latch_set)=half fall=3
  meas tran held find v(decision) at=$&set_edge
  meas tran last find v(decision) at=189n
  if first_high < half
    echo "first decision wrong"
  else
    if held < half
      echo "decision flipped before the set edge"
    else
      if last > half
        echo "decision did not flip, or flipped back"
      else
        meas tran flip when v(decision)=half fall=1 from=125n
        let resolve = (flip - set_edge) * 1e9
        if flip > reset_edge
          echo "decision flipped after the set phase"
        else
          echo "resolve_ns = $&resolve"
        end
      end
    end
  end
else
  echo "trip point outside -16 to 16 mV"
end
.endc

.end
