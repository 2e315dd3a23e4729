hold of the lowest top plate over ten bit periods

* the bootstrap nodes of the reset gates have no dc path while SAMPLE_TOP is high
.option rshunt=1e13

* supplies, reference and the bias cell's VCMT at this corner
vvdd VDD 0 {vdd}
vvddb VDDB 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source VREF 50
xbias VDDB 0 VREF VCMT pbias pcasc nbias ncasc bias

* full-scale input, so the first trial leaves TOPP about 0.43 V below VCMT
vinp inp_source 0 0.9
vinn inn_source 0 0
rinp inp_source VINP 100
rinn inn_source VINN 100

* sampling ends as in period 4 and 5 of a conversion; the first trial code then holds
* high at the operating point, then low from 5 to 20 ns, as the sequencer holds it after reset,
* so the reset gates' bootstrap is charged
vsampletop SAMPLE_TOP 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)
* the input gates close at 25 ns, once the reset holds the top plates, so the operating point
* has no bootstrap node without a dc path
vsample SAMPLE 0 pwl(0 0 25n 0 25.1n {vdd} 231.25n {vdd} 231.35n 0)
vhigh code_high 0 {vdd}
vlow code_low 0 0
vplate5 code_plate5 0 pwl(0 0 890n 0 890.1n {vdd})

xsampler VINP VINN BP5 BP6 BP7 BP8 BP9 BP10 BN5 BN6 BN7 BN8 BN9 BN10 TOPP TOPN XP XN VCMT SAMPLE SAMPLE_TOP VDD 0 sampler

* P side at trial code 512, N side complementary; LSB plates keep their sampling code
xdrivers VREF
+ code_low code_low code_low code_low code_high code_plate5 code_low code_low code_low code_high code_low code_low code_low code_low
+ code_low code_low code_low code_low code_high code_high code_high code_high code_high code_low code_low code_low code_low code_low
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

* comparator input estimate
xloadp TOPP 0 cparasitic c=20f
xloadn TOPN 0 cparasitic c=20f

.control
set num_threads=1
save v(topp) v(topn) v(xp) v(vcmt)
tran 0.1n 930n

meas tran held find v(topp) at=256.25n
meas tran released find v(topp) at=881.25n
meas tran stepped find v(topp) at=920n
meas tran vcmt_at_hold find v(vcmt) at=256.25n
echo "topp_low_v = $&held"
echo "vcmt_v = $&vcmt_at_hold"

* One P-side MSB unit moves the differential input by 16 LSB, because a bit trial moves both
* sides, so 1 LSB on one top plate is a sixteenth of the plate-5 step that ends the run.
let lsb = (stepped - released) / 16
let droop = abs(released - held) / lsb
let lsb_uv = lsb * 1e6
echo "top_lsb_uv = $&lsb_uv"
echo "droop_lsb = $&droop"
.endc

.end
