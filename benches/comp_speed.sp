comparator recovery from an opposite full-scale decision

.param fullscale=0.43
.param small=-1m
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

* +fullscale for two periods, then the small input of the other sign from the
* latch_set falling edge at 125 ns
vdiff diff 0 pwl(0 {fullscale} 125n {fullscale} 125.5n {small})
bp src_p 0 v=v(vcmt)+v(diff)/2
bn src_n 0 v=v(vcmt)-v(diff)/2
rsp src_p topp 100
rsn src_n topn 100

* stands for the array's top plate
xctp topp 0 cap_cmim w=58.9u l=58.9u
xctn topn 0 cap_cmim w=58.9u l=58.9u

* pwl rather than pulse: the pulse source's own breakpoints stopped the run
* with a vanishing timestep at its third rising edge
vset set_src 0 pwl(0 0 31.25n 0 31.75n {vdd} 62.5n {vdd} 63n 0 93.75n 0 94.25n {vdd}
+ 125n {vdd} 125.5n 0 156.25n 0 156.75n {vdd} 187.5n {vdd} 188n 0)
rset set_src latch_set 100

xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision equalize vdd 0 latch

.control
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
      * only a flip inside the set phase that follows the small input counts
      meas tran flip when v(decision)=half fall=1 from=125n
      let resolve = (flip - set_edge) * 1e9
      if flip < set_edge
        echo "decision flipped before the set edge"
      else
        if flip > reset_edge
          echo "decision flipped after the set phase"
        else
          echo "resolve_ns = $&resolve"
        end
      end
    end
  end
end
.endc

.end
