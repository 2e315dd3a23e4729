sampler on-resistance across the input range

* the bootstrap nodes of the reset gates have no dc path while SAMPLE_TOP is high
.option rshunt=1e13

* supplies, reference and the bias cell's VCMT
vvdd VDD 0 {vdd}
vvddb VDDB 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 50
xbias VDDB 0 VREF VCMT pbias pcasc nbias ncasc bias

* input staircase, 0 to 0.9 V in 50 mV steps of 100 ns from 60 ns; the drop across the gates
* settles in about 100 ns at slow_cold, and each level is read 2 ns before the next step
vinp inp_source 0 pwl(0 0
+ 160n 0.00 161n 0.05 260n 0.05 261n 0.10 360n 0.10 361n 0.15 460n 0.15 461n 0.20
+ 560n 0.20 561n 0.25 660n 0.25 661n 0.30 760n 0.30 761n 0.35 860n 0.35 861n 0.40
+ 960n 0.40 961n 0.45 1060n 0.45 1061n 0.50 1160n 0.50 1161n 0.55 1260n 0.55 1261n 0.60
+ 1360n 0.60 1361n 0.65 1460n 0.65 1461n 0.70 1560n 0.70 1561n 0.75 1660n 0.75 1661n 0.80
+ 1760n 0.80 1761n 0.85 1860n 0.85 1861n 0.90)
vinn inn_source 0 0.45
rinp inp_source VINP 100
rinn inn_source VINN 100

* controls: bootstrap charges while SAMPLE is low, then the gates track with the top plates held
vsample SAMPLE 0 pwl(0 0 20n 0 20.1n {vdd})
* high at the operating point, then low from 2 to 10 ns, as the sequencer holds it after reset,
* so the reset gates' bootstrap is charged
vsampletop SAMPLE_TOP 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vhigh code_high 0 {vdd}
vlow code_low 0 0

* test current into each plate, 2 uA a unit, so every gate carries the same drop when R*C is equal
ip5 0 BP5 pwl(0 0 30n 0 31n 2u)
ip6 0 BP6 pwl(0 0 30n 0 31n 4u)
ip7 0 BP7 pwl(0 0 30n 0 31n 8u)
ip8 0 BP8 pwl(0 0 30n 0 31n 16u)
ip9 0 BP9 pwl(0 0 30n 0 31n 32u)
ip10 0 BP10 pwl(0 0 30n 0 31n 2u)

xsampler VINP VINN BP5 BP6 BP7 BP8 BP9 BP10 BN5 BN6 BN7 BN8 BN9 BN10 TOPP TOPN XP XN VCMT SAMPLE SAMPLE_TOP VDD 0 sampler

* sampling code: plate 4 at VREF, the rest at VSS
xdrivers VREF
+ code_low code_low code_low code_low code_high code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_high code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low
+ SAMPLE SAMPLE_TOP
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ TGP0 TGP1 TGP2 TGP3 TGN0 TGN1 TGN2 TGN3 TRP0 TRP1 TRP2 TRP3 TRN0 TRN1 TRN2 TRN3
+ VDD 0 dac_drivers

xarray TOPP TOPN XP XN
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13
+ BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13
+ TGP0 TGP1 TGP2 TGP3 TGN0 TGN1 TGN2 TGN3 TRP0 TRP1 TRP2 TRP3 TRN0 TRN1 TRN2 TRN3
+ VCMT 0 dac_array

.control
set num_threads=1
save v(vinp) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9) v(bp10)
tran 0.2n 2000n

* combined resistance of the six gates in parallel, at the end of each step
let units = vector(6)
let units[0] = 1
let units[1] = 2
let units[2] = 4
let units[3] = 8
let units[4] = 16
let units[5] = 1
let ron = vector(19)
let step = 0
while step < 19
  let when = 158n + step * 100n
  meas tran d5 find v(bp5) at=$&when
  meas tran d6 find v(bp6) at=$&when
  meas tran d7 find v(bp7) at=$&when
  meas tran d8 find v(bp8) at=$&when
  meas tran d9 find v(bp9) at=$&when
  meas tran d10 find v(bp10) at=$&when
  meas tran din find v(vinp) at=$&when
  let conductance = (1 / (d5 - din)) + (2 / (d6 - din)) + (4 / (d7 - din)) + (8 / (d8 - din)) + (16 / (d9 - din)) + (1 / (d10 - din))
  let ron[step] = 1 / (2u * conductance)
  let r = ron[step]
  let millivolts = step * 50
  if millivolts < 10
    echo "ron_00$&millivolts = $&r"
  else
  if millivolts < 100
    echo "ron_0$&millivolts = $&r"
  else
    echo "ron_$&millivolts = $&r"
  end
  end
  let step = step + 1
end
let bump = vecmax(ron) - vecmin(ron)
echo "ron_bump_ohm = $&bump"
.endc

.end
