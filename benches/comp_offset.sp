comparator offset from a slow input ramp

.csparam half={vdd/2}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 vcmt pbias pcasc nbias ncasc bias

* -16 mV to +16 mV over 64 decisions, 0.5 mV a decision
vdiff diff 0 pwl(0 -16m 200n -16m 4.2u 16m)
bp src_p 0 v=v(vcmt)+v(diff)/2
bn src_n 0 v=v(vcmt)-v(diff)/2
rsp src_p topp 100
rsn src_n topn 100

* stands for the array's top plate
xctp topp 0 cap_cmim w=58.9u l=58.9u
xctn topn 0 cap_cmim w=58.9u l=58.9u

vset set_src 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
rset set_src latch_set 100

xpre topp topn outp outn pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision vdd 0 latch

.control
* a 0.5 ns step leaves the solver free between decisions; 50 ps gave the same offset
* (0.65747 against 0.65749 mV, typical, no mismatch) in 4.5 times the time
tran 0.5n 4.3u
meas tran early find v(decision) at=190n
meas tran trip when v(decision)=half rise=1 from=200n
meas tran offset find v(diff) at=trip
* a comparator that already says 1 at -16 mV is out of range, not a figure
if early > half
  echo "offset beyond -16 mV"
else
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc

.end
