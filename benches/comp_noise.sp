comparator noise, preamplifier with its bias, the array and the latch load

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

vin drive 0 dc 0 ac 1
bp src_p 0 v=v(vcmt)+v(drive)/2
bn src_n 0 v=v(vcmt)-v(drive)/2
rsp src_p topp 100
rsn src_n topn 100

* the array in the first bit trial: P at code 512, N complementary, plate 4
* at its sampling code, trim resets off; every trim bit is set and the bridge
* nodes are left without their off reset gates, because a plate or node held
* only by an off gate stopped the operating point
vref vref 0 {vref}
vlow low 0 0
vhigh high 0 {vdd}
xarray topp topn xp xn
+ low low low low vref low low low low vref low low low low
+ low low low low vref vref vref vref vref low low low low low
+ high high high high high high high high
+ low low low low low low low low vcmt 0 dac_array

* latch held in reset, as while the preamplifier settles
vset latch_set 0 0
xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision equalize vdd 0 latch

.control
* load currents
op
let load_p_na = @n.xpre.xmdp.nsg13_lv_nmos[ids] * 1e9
let load_n_na = @n.xpre.xmdn.nsg13_lv_nmos[ids] * 1e9
echo "load_p_na = $&load_p_na"
echo "load_n_na = $&load_n_na"

* a .noise estimate: devices are silent in transient, and the clocked
* comparator has no periodic noise analysis here
noise v(outp, outn) vin dec 20 1k 1G

ac dec 10 1k 1G
let gain = mag(v(outp) - v(outn))
let gain_lf = gain[0]
let gain_db = 20 * log10(gain_lf)
let noise_uv = noise2.onoise_total / gain_lf * 1e6
echo "gain_db = $&gain_db"
echo "noise_uv = $&noise_uv"
.endc

.end
