array_weights: single-ended plate weights of the DAC array on its top plates
* the lsb is fitted from plates 5 to 9 alone, which hold 992 lsb; trim code 8 on both sides

.param vcmt = 0.35

xdac topp topn xp xn
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13
+ tgp0 tgp1 tgp2 tgp3 tgn0 tgn1 tgn2 tgn3 trp0 trp1 trp2 trp3 trn0 trn1 trn2 trn3
+ vcmt 0 dac_array

* plates
vbp0 bp0 0 dc 0 ac 0
vbp1 bp1 0 dc 0 ac 0
vbp2 bp2 0 dc 0 ac 0
vbp3 bp3 0 dc 0 ac 0
vbp4 bp4 0 dc 0 ac 0
vbp5 bp5 0 dc 0 ac 0
vbp6 bp6 0 dc 0 ac 0
vbp7 bp7 0 dc 0 ac 0
vbp8 bp8 0 dc 0 ac 0
vbp9 bp9 0 dc 0 ac 0
vbp10 bp10 0 dc 0 ac 0
vbp11 bp11 0 dc 0 ac 0
vbp12 bp12 0 dc 0 ac 0
vbp13 bp13 0 dc 0 ac 0
vbn0 bn0 0 dc 0 ac 0
vbn1 bn1 0 dc 0 ac 0
vbn2 bn2 0 dc 0 ac 0
vbn3 bn3 0 dc 0 ac 0
vbn4 bn4 0 dc 0 ac 0
vbn5 bn5 0 dc 0 ac 0
vbn6 bn6 0 dc 0 ac 0
vbn7 bn7 0 dc 0 ac 0
vbn8 bn8 0 dc 0 ac 0
vbn9 bn9 0 dc 0 ac 0
vbn10 bn10 0 dc 0 ac 0
vbn11 bn11 0 dc 0 ac 0
vbn12 bn12 0 dc 0 ac 0
vbn13 bn13 0 dc 0 ac 0

* trim code 8: bit 3 to VSS, bits 0 to 2 held at VCMT
vtgp0 tgp0 0 0
vtgp1 tgp1 0 0
vtgp2 tgp2 0 0
vtgp3 tgp3 0 {vdd}
vtrp0 trp0 0 {vdd}
vtrp1 trp1 0 {vdd}
vtrp2 trp2 0 {vdd}
vtrp3 trp3 0 0
vtgn0 tgn0 0 0
vtgn1 tgn1 0 0
vtgn2 tgn2 0 0
vtgn3 tgn3 0 {vdd}
vtrn0 trn0 0 {vdd}
vtrn1 trn1 0 {vdd}
vtrn2 trn2 0 {vdd}
vtrn3 trn3 0 0
vvcmt vcmt 0 {vcmt}

* dc paths for the floating top plates and bridge nodes, far below the array's admittance at 1 MHz
rtopp topp vcmt 1e12
rtopn topn vcmt 1e12
rxp xp vcmt 1e12
rxn xn vcmt 1e12

.control
set base = $curplot
foreach side p n
  foreach plate 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    alter @vb{$side}{$plate}[acmag] = 1
    ac lin 1 1meg 1meg
    let weight = mag(v(top{$side}))
    set last = $curplot
    setplot $base
    let w{$side}{$plate} = {$last}.weight
    destroy {$last}
    alter @vb{$side}{$plate}[acmag] = 0
  end
end

let worst = 0
foreach side p n
  let lsb = (w{$side}5 + w{$side}6 + w{$side}7 + w{$side}8 + w{$side}9) / 992
  foreach plate 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let lsbs = w{$side}{$plate} / lsb
    echo "weight_{$side}{$plate}_lsb = $&lsbs"
  end
  foreach plate 5 6 7 8 9
    let error = abs(w{$side}{$plate} / lsb - 32 * 2 ^ ({$plate} - 5))
    let worst = worst * (worst ge error) + error * (error gt worst)
  end
end
echo "msb_error_lsb = $&worst"
.endc

.end
