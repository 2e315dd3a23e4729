equalizer release against the top-plate settling in the bit trials

* the bootstrap nodes of the reset gates have no dc path while SAMPLE_TOP is high
.option rshunt=1e13

.csparam half={vdd/2}
.csparam lsb={1.8/1024}

* supplies, reference and bias
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 50
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias
.nodeset v(pbias)={vdd-0.44} v(pcasc)={vdd-0.74} v(nbias)=0.31 v(ncasc)=0.56 v(vcmt)=0.385

* Two conversions. The top plates are reset with the LSB arrays at their sampling codes and
* the other plates at codes that stand for a sampled level, then step through the bit trials
* as the sequencer would. TOPP - TOPN ends each trial near (code - level) LSB.
* First, a quarter LSB below transition 384: P codes 512, 256 and 384 for bits 9, 8 and 7,
* where plate 7 alone steps against a small residual (the worst crossing of the convert bench).
* Then a quarter LSB below transition 256: P codes 512 and 256, where plate 9 falls and plate
* 8 rises, the largest swing that ends at a small residual.
* Plates 5 to 7 take their reset codes at 25 ns, with the top plates already held, because
* no operating point was found from the reset codes at slow_cold and 1.08 V. The LSB arrays
* start at their sampling codes: a step of theirs during the reset drags VCMT down through
* the bridge nodes for over 100 ns.
.param edge=0.1n
.param a9=125n a8=187.5n a7=250n b0=312.5n b9=500n b8=562.5n
vp4 p4 0 pwl(0 {vdd} {a9} {vdd} {a9+edge} 0 {b0} 0 {b0+edge} {vdd} {b9} {vdd} {b9+edge} 0)
vp7 p7 0 pwl(0 0 25n 0 {25n+edge} {vdd} {a9} {vdd} {a9+edge} 0 {a7} 0 {a7+edge} {vdd} {b0} {vdd} {b0+edge} 0)
vp8 p8 0 pwl(0 {vdd} {a9} {vdd} {a9+edge} 0 {a8} 0 {a8+edge} {vdd} {b9} {vdd} {b9+edge} 0
+ {b8} 0 {b8+edge} {vdd})
vp9 p9 0 pwl(0 0 {a9} 0 {a9+edge} {vdd} {a8} {vdd} {a8+edge} 0 {b9} 0 {b9+edge} {vdd}
+ {b8} {vdd} {b8+edge} 0)
vn4 n4 0 pwl(0 0 {a9} 0 {a9+edge} {vdd} {b0} {vdd} {b0+edge} 0 {b9} 0 {b9+edge} {vdd})
vn56 n56 0 pwl(0 {vdd} 25n {vdd} {25n+edge} 0 {a9} 0 {a9+edge} {vdd} {b0} {vdd} {b0+edge} 0
+ {b9} 0 {b9+edge} {vdd})
vn7 n7 0 pwl(0 0 25n 0 {25n+edge} {vdd} {a7} {vdd} {a7+edge} 0 {b9} 0 {b9+edge} {vdd})
vn8 n8 0 pwl(0 0 {a9} 0 {a9+edge} {vdd} {a8} {vdd} {a8+edge} 0 {b0} 0 {b0+edge} {vdd}
+ {b8} {vdd} {b8+edge} 0)
vn9 n9 0 pwl(0 {vdd} {a9} {vdd} {a9+edge} 0 {a8} 0 {a8+edge} {vdd} {b9} {vdd} {b9+edge} 0
+ {b8} 0 {b8+edge} {vdd})
vn11 n11 0 pwl(0 0 25n 0 {25n+edge} {vdd} {a9} {vdd} {a9+edge} 0 {b0} 0 {b0+edge} {vdd}
+ {b9} {vdd} {b9+edge} 0)
vearly early 0 pwl(0 {vdd} 25n {vdd} {25n+edge} 0)
vhigh high 0 {vdd}
vlow low 0 0

* the latch fires in the last reset period and in each trial
vset latch_set 0 pwl(0 0 93.75n 0 {93.75n+edge} {vdd} {a9} {vdd} {a9+edge} 0
+ 156.25n 0 {156.25n+edge} {vdd} {a8} {vdd} {a8+edge} 0
+ 218.75n 0 {218.75n+edge} {vdd} {a7} {vdd} {a7+edge} 0
+ 281.25n 0 {281.25n+edge} {vdd} {b0} {vdd} {b0+edge} 0
+ 468.75n 0 {468.75n+edge} {vdd} {b9} {vdd} {b9+edge} 0
+ 531.25n 0 {531.25n+edge} {vdd} {b8} {vdd} {b8+edge} 0
+ 593.75n 0 {593.75n+edge} {vdd})

* the second reset lasts three periods, for VCMT to recover from the plates' common step
vsample_top sample_top 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 20n 0 {20n+edge} {vdd}
+ 93.75n {vdd} {93.75n+edge} 0 {b0} 0 {b0+edge} {vdd} 468.75n {vdd} {468.75n+edge} 0)

* dac codes: P plates 0 to 13, then N plates 0 to 13; trims at code 0
xdrivers vref
+ low low low low p4 early early p7 p8 p9 low low low low
+ high high high high n4 n56 n56 n7 n8 n9 low n11 low low
+ low low low low low low low low low sample_top
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13
+ tgp0 tgp1 tgp2 tgp3 tgn0 tgn1 tgn2 tgn3 trp0 trp1 trp2 trp3 trn0 trn1 trn2 trn3
+ vdd 0 dac_drivers

xarray topp topn xp xn
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13
+ tgp0 tgp1 tgp2 tgp3 tgn0 tgn1 tgn2 tgn3 trp0 trp1 trp2 trp3 trn0 trn1 trn2 trn3
+ vcmt 0 dac_array

* input gates stay open and only the reset gates act
vinp inp_source 0 0.45
vinn inn_source 0 0.45
rinp inp_source vinp 100
rinn inn_source vinn 100
xsampler vinp vinn bp5 bp6 bp7 bp8 bp9 bp10 bn5 bn6 bn7 bn8 bn9 bn10 topp topn xp xn vcmt
+ low sample_top vdd 0 sampler

xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision equalize vdd 0 latch

.control
save v(topp) v(topn) v(xpre.switch) v(decision)
tran 0.1n 625n
let diff = v(topp) - v(topn)
let tolerance = 0.1 * lsb

* each trial: the value at the set edge, the last time the plates stood more than a tenth of
* an LSB from it, and the release of the equalizing switches
* Only the two trials that end at a small residual give the margin. In the others the
* preamplifier saturates after the release and its kickback moves the plates for a further
* 10 ns or so, which no decision depends on.
let rising = vector(5)
let rising[0] = 125e-9
let rising[1] = 187.5e-9
let rising[2] = 250e-9
let rising[3] = 500e-9
let rising[4] = 562.5e-9
let small = vector(5) * 0
let small[2] = 1
let small[4] = 1
let margin_ns = 1e3
let settle_ns = 0
let release_ns = 1e3
let residual_lsb = 0
let index = 0
foreach trial 384_bit9 384_bit8 384_bit7 256_bit9 256_bit8
  let start = rising[index]
  let set_edge = start + 31.2e-9
  let decide_at = start + 60e-9
  meas tran final find diff at=$&set_edge
  let error = abs(diff - final)
  meas tran settled when error=$&tolerance cross=last from=$&start to=$&set_edge
  meas tran released when v(xpre.switch)=half fall=1 from=$&start to=$&set_edge
  meas tran at_release find diff at=$&released
  meas tran decided find v(decision) at=$&decide_at
  let trial_release = (released - start) * 1e9
  let trial_settle = (settled - start) * 1e9
  let trial_margin = trial_release - trial_settle
  let trial_residual = (at_release - final) / lsb
  let final_lsb = final / lsb
  echo "$trial: release $&trial_release ns, settled $&trial_settle ns, residual $&trial_residual LSB, final $&final_lsb LSB, decision $&decided V"
  if trial_release < release_ns
    let release_ns = trial_release
  end
  if small[index] > 0
    if trial_margin < margin_ns
      let margin_ns = trial_margin
    end
    if trial_settle > settle_ns
      let settle_ns = trial_settle
    end
    if abs(trial_residual) > abs(residual_lsb)
      let residual_lsb = trial_residual
    end
  end
  let index = index + 1
end
echo "margin_ns = $&margin_ns"
echo "release_ns = $&release_ns"
echo "settle_ns = $&settle_ns"
echo "residual_lsb = $&residual_lsb"
.endc

.end
