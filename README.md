jinbridge
=========

jinbridge is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for IHP SG13G2. Each side has a split-capacitor DAC of 150 fF cap_cmim units whose bridge node carries a trim capacitor, and the sequencer measures the bridge weight at power-up and sets the trim by a binary search. The analog blocks are hand-written SPICE on sg13_lv MOS, cap_cmim and rsil. The sequencer is synthesisable SystemVerilog and runs inside ngspice through d_cosim and Verilator.

This is the first transistor cut. It calibrates and converts at the typical corner. The blocks are not yet polished, and nothing is drawn.

## Block diagram

```
VINP, VINN ──► sampler (bootstrapped input gates on the MSB plates and the sampling unit)
                  │ BP[13:0], BN[13:0]                   ▲ SAMPLE, SAMPLE_TOP
                  ▼                                       │
             dac_array ◄── dac_drivers ◄── VREF           │ DAC_P[13:0], DAC_N[13:0], TRIMP, TRIMN
   (MSB array ─ bridge + trim ─ LSB array, a side)        │
                  │ TOPP, TOPN                            │
               preamp ──► latch ──► DECISION ──► jinbridge_sar ──► CODE, VALID, CAL_DONE, TRIM
                  ▲
   bias (beta multiplier, start-up, VCMT replica)
```

| cell | file | contents |
|---|---|---|
| sampler | cells/sampler.spice | transmission gates with half-size dummies, one bootstrap circuit a side, NMOS reset gates of the top plates and bridge nodes |
| dac_array | cells/dac_array.spice | per side five MSB plates and the sampling unit, the bridge, five LSB plates, the split termination and four trim capacitors with their switches (typed out by cells/dac_array.py) |
| dac_drivers | cells/dac_drivers.spice | break-before-make plate switches to VREF and VSS, tri-stated on the sampled plates |
| preamp | cells/preamp.spice | PMOS-input folded cascode with continuous-time common-mode feedback |
| latch | cells/latch.spice | regenerative latch with separate reset and set phases and an output latch |
| bias | cells/bias.spice | rsil beta multiplier with start-up, cascoded mirrors and the VCMT replica |
| jinbridge | cells/jinbridge.spice | top cell, wires the leaves only |
| jinbridge_sar | rtl/jinbridge_sar.sv | conversion timing, 32-period bias wait, calibration search, RST_N restart |

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | analog in | input, common mode 0.45 V, each 0 to 0.9 V |
| VREF | analog in | 0.9 V reference |
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 16 MHz, 50% duty |
| RST_N | in | low holds the sequencer; rising starts the bias wait and calibration |
| CODE[9:0], VALID | out | result and its one-cycle strobe |
| CAL_DONE | out | high once calibration has ended |
| TRIM[4:0] | out | search code found; the P side uses TRIM[4:1], the N side TRIM[4:1] + TRIM[0], at most 15 |

## Results

Every figure below is from a schematic simulation (no extracted layout exists yet), at the typical corner unless the row says otherwise. The run is the command given, from the project's root.

| figure | value | limit | run |
|---|---|---|---|
| calibration settled (trim code / best code of the DAC table) | CONVERT_TRIM | settled, within one of best | `signoff sim signoff/jinbridge.toml convert --corner typ` |
| ramp error, six conversions from -0.85 to +0.85 V | CONVERT_RAMP LSB | 2 LSB | same run |
| power, VDD and VREF over the ramp | CONVERT_POWER uW | 200 uW | same run |
| comparator noise, estimate | 202.4 uVrms | 250 uVrms (150 stretch, not met) | `signoff sim signoff/jinbridge.toml comp_noise --corner typ` |
| comparator resolve time at slow_cold | 1.31 ns | 12 ns | `signoff sim signoff/jinbridge.toml comp_speed --corner slow_cold` |
| comparator offset, 20 seeds, mean ±3 sigma | -4.44 to 6.41 mV (sigma 1.81 mV) | reported | `signoff sim signoff/jinbridge.toml comp_offset --corner typ` |
| preamp common-mode loop phase margin | 59.4 deg | 45 deg | `signoff sim signoff/jinbridge.toml preamp_loop --corner typ` |
| preamp smallest saturation margin | 87.3 mV | 0 mV | same run |
| VCMT | 0.351 V | 0.30 to 0.40 V | same run |
| bias start-up at -40 and 85 C | 0 us (bias settles before the supply reaches 90%) | 1 us | `signoff sim signoff/jinbridge.toml startup --corner typ` |
| input gate Ron bump, 0 to 0.9 V | 8.39 Ohm | 150 Ohm | `signoff sim signoff/jinbridge.toml sampler --corner typ` |
| top plate droop over ten bit periods | 0.021 LSB | 0.25 LSB | `signoff sim signoff/jinbridge.toml hold --corner typ` |
| largest trim step | 0.183 LSB | 0.25 LSB | `signoff sim signoff/jinbridge.toml dac --corner typ` |
| trim reach, light and heavy bridge | 2.64 and 2.17 LSB | 2 LSB each | same run |

![Trim table](doc/plots/trim_table.png)
![Sampler on-resistance](doc/plots/sampler_ron.png)

The plots are typed out by doc/plots.py from the logs of the dac and sampler runs above. Open items, with their reasons and best figures, are listed in signoff/pending.

## Set-up

The required tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with the packages of requirements.txt, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make convert     # builds the cosimulated sequencer and runs the convert bench at typ
make test        # builds the sequencer and runs the pytest tests of the measurement code
```

`.ci/run` installs what it needs, builds everything from source, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

The design review with its findings and covering runs is doc/design_review.rst, and the failures met during the design are in doc/design_notes.rst.
