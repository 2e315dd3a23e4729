jinbridge
=========

jinbridge is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for IHP SG13G2. Each side has a split-capacitor DAC of 150 fF cap_cmim units whose bridge node carries a trim capacitor, and the sequencer measures the bridge weight at power-up and sets the trim by a binary search. The analog blocks are hand-written SPICE on sg13_lv MOS, cap_cmim and rsil. The sequencer is synthesisable SystemVerilog and runs inside ngspice through d_cosim and Verilator.

The DAC core is drawn by a klayout.db script and signed off on its own (DRC, LVS and a capacitance-only extraction), and every bench of the converter simulates the extracted array with the other blocks as schematics. The converter calibrates to the best trim code of the DAC table and converts the ramp at the typical, slow_cold and fast_hot corners on transistors. A Python model of errors and noise takes its parameters from block simulations at each corner and gives the DNL over 20 mismatch seeds and the SNDR, and the sequencer goes through the kit's stock OpenROAD flow. The datasheet is doc/datasheet.rst.

## Block diagram

```
VINP, VINN ──► sampler (bootstrapped input gates and top-plate reset gates)
                  │ BP[13:0], BN[13:0]                   ▲ SAMPLE, SAMPLE_TOP
                  ▼                                       │
             dac_array ◄── dac_drivers ◄── VREF           │ DAC_P[13:0], DAC_N[13:0], TRIMP, TRIMN
   (MSB array ─ bridge + trim ─ LSB array, a side)        │
                  │ TOPP, TOPN                            │
               preamp ──► latch ──► DECISION ──► jinbridge_sar ──► CODE, VALID, CAL_VALID, CAL_DONE, TRIM
                  ▲
   bias (beta multiplier, start-up, VCMT from VREF)
```

| cell | file | contents |
|---|---|---|
| sampler | cells/sampler.spice | transmission gates with half-size dummies and one bootstrap circuit a side, NMOS reset gates of the top plates and bridge nodes with one bootstrap circuit of their own |
| dac_array | cells/dac_array.spice, layout/dac_array.py | per side five MSB plates and the sampling unit, the bridge, five LSB plates, the split termination and four trim capacitors with their switches (netlist typed out by cells/dac_array.py); drawn in common centroid with a ring of dummy units, bottom-plate tracks under a grounded shield |
| dac_drivers | cells/dac_drivers.spice | break-before-make plate switches to VREF and VSS, tri-stated on the sampled plates |
| preamp | cells/preamp.spice | PMOS-input folded cascode with continuous-time common-mode feedback and output capacitance, its outputs and fold nodes equalized from the latch's decision until a few ns into the next reset |
| latch | cells/latch.spice | regenerative latch with separate reset and set phases, an inverter a side between the regenerating nodes and the output latch, and EQUALIZE once it has decided |
| bias | cells/bias.spice | rsil beta multiplier with start-up, cascoded mirrors whose cascode bias comes from self-cascode copies of the cascodes, and VCMT as 3/7 of VREF from an rsil divider through a follower |
| jinbridge | cells/jinbridge.spice | top cell, wires the leaves only |
| jinbridge_sar | rtl/jinbridge_sar.sv | conversion timing, 32-period bias wait, calibration search, RST_N restart |

![DAC array layout](doc/plots/dac_array_layout.png)

The layout is typed out by `make layout` (build/layout/dac_array.gds, never committed) and its picture by `make layout_plot`.

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | analog in | input, common mode 0.45 V, each 0 to 0.9 V |
| VREF | analog in | 0.9 V reference, which also sets VCMT through a 157 kOhm divider |
| VDD, VSS | supply | 1.08 to 1.32 V, the switches, drivers, comparator and sampler |
| VDDB | supply | the bias cell alone, at the level of VDD |
| CLK | in | 16 MHz, 50% duty |
| RST_N | in | low holds the sequencer; rising starts the bias wait and calibration |
| CODE[9:0], VALID | out | result and its one-cycle strobe; VALID strobes conversions only |
| CAL_VALID | out | one-cycle strobe of each raw calibration result, which CODE carries as {side, raw[6:0]} |
| CAL_DONE | out | high once calibration has ended |
| TRIM[4:0] | out | search code found; the P side uses TRIM[4:1], the N side TRIM[4:1] + TRIM[0], at most 15 |

## Results

Every figure below comes from one whole run of .ci/run on a clean clone of revision bba9a56 with an empty HOME (`signoff run signoff/dac_array.toml`, SIGNOFF PASS, and `signoff run signoff/jinbridge.toml`, SIGNOFF OPEN with every failing row in signoff/pending), 22.7 minutes of wall time on an 8-core machine. A second run at revision 299474b, which names the records of three attempts for each open row, gave the same value for every row in 19.2 minutes. "schematic, extracted array" marks a bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, and "model, extracted array" the model with the weights of that extraction. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows), and the _low_supply rows run at fast_hot with the supply at 1.08 V. The margin is the worst value's distance inside its limit, negative outside. Rows that are not met are listed with their reasons in signoff/pending. The tables are typed out by `python3 doc/results.py build/signoff`, which fills the same tables into the datasheet.

<!-- results: typed out by doc/results.py -->

The converter's configuration:

| row | limit | unit | typ | slow_cold | fast_hot | margin | view |
|---|---|---|---|---|---|---|---|
| calibration_typ | at least 1 | flag | 1 |  |  | 0 | schematic, extracted array |
| ramp_typ | at most 2 | LSB | 0.3667 |  |  | 1.63 | schematic, extracted array |
| calibration_corners | at least 1 | flag | 1 | 1 | 1 | 0 | schematic, extracted array |
| ramp_corners | at most 2 | LSB | 0.3667 | 0.3667 | 0.3667 | 1.63 | schematic, extracted array |
| model_agreement | at most 1 | LSB | 0 | 0 | 0 | 1 | schematic, extracted array |
| power | at most 200 | uW | 139.8 |  |  | 60.2 | schematic, extracted array |
| dnl | at most 0.7, 20 seeds | LSB | 0.1126 to 0.3212 over 20 seeds |  |  | 0.379 | model, extracted array |
| dnl_uncalibrated | printed (stretch), 20 seeds | LSB | 0.2186 to 0.6275 over 20 seeds |  |  |  | model, extracted array |
| sndr | at least 57 | dB | 60.19 | 60.24 | 60.05 | 3.05 | model, extracted array |
| sndr_stretch | at least 60 (stretch) | dB | 60.19 | 60.24 | 60.05 | 0.0529 (stretch) | model, extracted array |
| comparator_noise | at most 250 | uVrms | 202.4 | 198.9 | 213.7 | 36.3 | schematic, extracted array |
| comparator_noise_stretch | at most 150 (stretch) | uVrms | 202.4 | 198.9 | 213.7 | -63.7 (stretch) | schematic, extracted array |
| comparator_speed | at most 12 | ns |  | 1.539 |  | 10.5 | schematic |
| comparator_offset | printed (stretch), 20 seeds | mV | -6.636 to 6.182 (mean ±3 sigma) |  |  |  | schematic |
| preamp_stability | at least 45 | deg | 53.38 | 63 | 46.73 | 1.73 | schematic |
| bias_startup | at most 1 | us | 0.2282 / 0.1889 | 0.4403 / 0.459 | 0.1705 / 0.27 | 0.541 | schematic |
| logic_bench | at most 0 | count | 0 |  |  | 0 | RTL |
| logic_reset | at most 0 | count | 0 |  |  | 0 | RTL |
| flow_violations | at most 0 | count | 0 |  |  | 0 | flow |
| flow_slack_slow | at least 0 | ns | 0.372 |  |  | 0.372 | flow |
| flow_slack_fast | at least 0 | ns | 0.128 |  |  | 0.128 | flow |
| plate_low | at least -0.15 | V | -0.0648 | -0.02846 | -0.07436 | 0.0756 | schematic, extracted array |
| top_headroom | at least 0 | V | 0.4216 | 0.2021 | 0.5623 | 0.202 | schematic, extracted array |
| boundary_error | at most 0.25 | LSB | 0.04931 | 0.02821 | 0.00264 | 0.201 | schematic, extracted array |
| calibration_reading | at most 0.25 | LSB | 0.07394 | 0.06531 | 0.1371 | 0.113 | schematic, extracted array |
| preamp_headroom | at least 50 | mV | 87.27 | 98.52 | 65.21 | 15.2 | schematic |
| vcmt | at least 0.3, at most 0.4 | V | 0.3503 | 0.3809 | 0.3312 | 0.0191 | schematic |
| comparator_memory | at most 0.05 | mV | 0.0039 | 0.0039 | 0.0039 | 0.0461 | schematic |
| vcmt_stability | at least 45 | deg | 99.84 | 101.7 | 97.62 | 52.6 | schematic, extracted array |
| vcmt_recovery | at most 187.5 | ns | 80.6 | 148.2 | 44.16 | 39.3 | schematic, extracted array |
| preamp_headroom_supply | at least 50 | mV | 20.76 / 158.2 | 98.52 / 130.9 | -60.8 / 65.21 | -111 | schematic |
| vcmt_supply | at least 0.3, at most 0.4 | V | 0.3318 / 0.3675 | 0.3809 / 0.4131 | 0.2935 / 0.3312 | -0.0131 | schematic |
| sampler_bump | at most 150 | Ohm | 8.829 | 22.03 | 8.631 | 128 | schematic, extracted array |
| hold_droop | at most 0.25 | LSB | 0.009061 | 0.0001036 | 0.7006 | -0.451 | schematic, extracted array |
| trim_step | at most 0.25 | LSB | 0.1742 | 0.1754 | 0.1734 | 0.0746 | schematic, extracted array |
| trim_reach_light | at least 2 | LSB | 2.413 | 2.51 | 2.27 | 0.27 | schematic, extracted array |
| trim_reach_heavy | at least 2 | LSB | 2.182 | 2.12 | 2.283 | 0.12 | schematic, extracted array |
| trim_residue | at most 0.125, 20 seeds | LSB | 0.02917 to 0.0805 over 20 seeds |  |  | 0.0445 | schematic, extracted array |
| trim_best_inside | at least 1, at most 30, 20 seeds | code | 14 to 15 over 20 seeds |  |  | 13 | schematic, extracted array |
| plate_weights | at most 0.1 | LSB | 0.008744 | 0.007963 | 0.009696 | 0.0903 | schematic, extracted array |
| dnl_corners | at most 0.7 | LSB | 0.06364 | 0.05078 | 0.02208 | 0.636 | model, extracted array |
| model_trim | at most 1, 20 seeds | code | 0 to 1 over 20 seeds |  |  | 0 | model, extracted array |
| model_trim_spread | at most 1 (stretch), 20 seeds | code | 1 to 2 over 20 seeds |  |  | -1 (stretch) | model, extracted array |

The drawn array's own configuration:

| row | limit | unit | typ | slow_cold | fast_hot | margin | view |
|---|---|---|---|---|---|---|---|
| msb_error | at most 0.1 | LSB | 0.008744 | 0.007963 | 0.009696 | 0.0903 | schematic, extracted array |
| substrate_ties | at most 0 | count | 0 |  |  | 0 | drawn layout |
| wide_line_space | at most 0 | count | 0 |  |  | 0 | drawn layout |

<!-- end of results -->

![DNL and INL of the worst seed](doc/plots/model_linearity.png)
![Spectrum at the corner with the lowest SNDR](doc/plots/model_spectrum.png)
![Trim table](doc/plots/trim_table.png)

The plots are typed out by `python3 doc/plots.py build/signoff/jinbridge/spec` from the same run: the model bench's seed with the largest DNL, its corner with the lowest SNDR, and the dac bench's table at typ on the extracted array. The crossings of the specified ranges beyond the three corners are in doc/crossings.rst.

## Set-up

The required tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout with its Python module in $PYTHON_EXE, Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts in $FLOW_HOME, Python 3 with the packages of requirements.txt, the IHP SG13G2 PDK in $PDK_ROOT, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make all         # builds the cosimulated sequencer and draws the DAC array
make convert     # runs the convert bench at typ
make model       # runs the model bench at typ, nominal draw
make flow        # takes the sequencer through the stock OpenROAD flow and times it
make test        # runs the pytest tests of the measurement code and the layout rule scripts
make crossings   # runs each block's shortest bench at the crossings of the specified ranges, outside CI
make spectrum    # runs the whole converter on a sine near Nyquist at the three corners, outside CI
```


`.ci/run` installs what it needs, builds everything from source, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

The design review with its findings and covering runs is doc/design_review.rst, and the failures met during the design are in doc/design_notes.rst.
