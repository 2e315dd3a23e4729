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
| preamp | cells/preamp.spice | PMOS-input folded cascode with strong-inversion diode loads that carry about half of each branch, continuous-time common-mode feedback on the top sources and output capacitance, its outputs and fold nodes equalized from the latch's decision until a copy of a plate driver times the settled top plates in the next reset |
| latch | cells/latch.spice | regenerative latch with separate reset and set phases, an inverter a side between the regenerating nodes and the output latch, and EQUALIZE once it has decided |
| bias | cells/bias.spice | rsil beta multiplier with start-up, cascoded mirrors whose cascode bias comes from self-cascode copies of the cascodes, and VCMT as 3/7 of VREF from an rsil divider through a follower |
| jinbridge | cells/jinbridge.spice | top cell, wires the leaves only |
| jinbridge_sar | rtl/jinbridge_sar.sv | conversion timing, 32-period bias wait at the first calibration reset codes, calibration search of eight pairs a trial, 32 settling periods at the sampling codes, RST_N restart |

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

Every figure below comes from one whole run of .ci/run on a clean clone of revision aa36ceb with an empty HOME, 25.9 minutes of wall time on an 8-core machine, in which `signoff run signoff/dac_array.toml` and `signoff run signoff/jinbridge.toml` both ended SIGNOFF PASS. Later revisions change only the crossings script, the wording of one failure message of the logic bench and the documents. "schematic, extracted array" marks a bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, and "model, extracted array" the model with the weights of that extraction. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows and equalizer_release), and the _low_supply rows run at fast_hot with the supply at 1.08 V. The margin is the worst value's distance inside its limit, negative outside. Rows that are not met are listed with their reasons in signoff/pending. The tables are typed out by `python3 doc/results.py build/signoff`, which fills the same tables into the datasheet.

<!-- results: typed out by doc/results.py -->

The converter's configuration:

| row | limit | unit | typ | slow_cold | fast_hot | margin | view |
|---|---|---|---|---|---|---|---|
| calibration_typ | at least 1 | flag | 1 |  |  | 0 | schematic, extracted array |
| ramp_typ | at most 2 | LSB | 0.25 |  |  | 1.75 | schematic, extracted array |
| calibration_corners | at least 1 | flag | 1 | 1 | 1 | 0 | schematic, extracted array |
| ramp_corners | at most 2 | LSB | 0.25 | 0.25 | 0.25 | 1.75 | schematic, extracted array |
| model_agreement | at most 1 | LSB | 0 | 0 | 0 | 1 | schematic, extracted array |
| power | at most 200 | uW | 59.2 |  |  | 141 | schematic, extracted array |
| dnl | at most 0.7, 20 seeds | LSB | 0.09802 to 0.3758 over 20 seeds |  |  | 0.324 | model, extracted array |
| dnl_uncalibrated | printed (stretch), 20 seeds | LSB | 0.2413 to 0.5387 over 20 seeds |  |  |  | model, extracted array |
| sndr | at least 57 | dB | 60.68 | 60.74 | 60.62 | 3.62 | model, extracted array |
| sndr_stretch | at least 60 (stretch) | dB | 60.68 | 60.74 | 60.62 | 0.62 (stretch) | model, extracted array |
| comparator_noise | at most 250 | uVrms | 110.9 | 95.33 | 121.4 | 129 | schematic, extracted array |
| comparator_noise_stretch | at most 150 (stretch) | uVrms | 110.9 | 95.33 | 121.4 | 28.6 (stretch) | schematic, extracted array |
| comparator_speed | at most 12 | ns |  | 1.656 |  | 10.3 | schematic |
| comparator_offset | printed (stretch), 20 seeds | mV | -6.044 to 5.639 (mean ±3 sigma) |  |  |  | schematic |
| preamp_stability | at least 45 | deg | 79.49 | 83.31 | 76.5 | 31.5 | schematic |
| bias_startup | at most 1 | us | 0.2255 / 0.3077 | 0.4117 / 0.4719 | 0.1477 / 0.2153 | 0.528 | schematic |
| logic_bench | at most 0 | count | 0 |  |  | 0 | RTL |
| logic_reset | at most 0 | count | 0 |  |  | 0 | RTL |
| flow_violations | at most 0 | count | 0 |  |  | 0 | flow |
| flow_slack_slow | at least 0 | ns | 0.366 |  |  | 0.366 | flow |
| flow_slack_fast | at least 0 | ns | 0.125 |  |  | 0.125 | flow |
| plate_low | at least -0.15 | V | -0.03328 | -0.02449 | -0.02769 | 0.117 | schematic, extracted array |
| top_headroom | at least 0 | V | 0.3912 | 0.271 | 0.5147 | 0.271 | schematic, extracted array |
| boundary_error | at most 0.25 | LSB | 0.04939 | 0.02798 | 0.002457 | 0.201 | schematic, extracted array |
| calibration_reading | at most 0.25 | LSB | 0.07383 | 0.06488 | 0.1373 | 0.113 | schematic, extracted array |
| calibration_low_supply | at least 1 | flag |  |  | 1 | 0 | schematic, extracted array |
| ramp_low_supply | at most 2 | LSB |  |  | 0.25 | 1.75 | schematic, extracted array |
| power_target | at most 70 | uW | 59.2 |  |  | 10.8 | schematic, extracted array |
| vcmt_release_low | at least 0.3 | V | 0.3647 | 0.3663 | 0.3708 | 0.0647 | schematic, extracted array |
| vcmt_release_high | at most 0.4 | V | 0.3844 | 0.3877 | 0.3816 | 0.0123 | schematic, extracted array |
| vcmt_release_low_supply | at least 0.3 | V |  |  | 0.3678 | 0.0678 | schematic, extracted array |
| model_agreement_low_supply | at most 1 | LSB |  |  | 0 | 1 | schematic, extracted array |
| boundary_error_low_supply | at most 0.25 | LSB |  |  | 0.001477 | 0.249 | schematic, extracted array |
| preamp_headroom | at least 50 | mV | 114.9 | 61.39 | 127.2 | 11.4 | schematic |
| vcmt | at least 0.3, at most 0.4 | V | 0.3839 | 0.3861 | 0.3816 | 0.0139 | schematic |
| comparator_memory | at most 0.05 | mV | 0.0003 | 0.0039 | 0.0003 | 0.0461 | schematic |
| vcmt_stability | at least 45 | deg | 105.5 | 106.2 | 104.9 | 59.9 | schematic, extracted array |
| vcmt_recovery | at most 187.5 | ns | 15.78 | 122.5 | 11.13 | 65 | schematic, extracted array |
| preamp_headroom_supply | at least 50 | mV | 98.13 / 126.9 | 61.39 / 81.59 | 62.38 / 127.2 | 11.4 | schematic |
| vcmt_supply | at least 0.3, at most 0.4 | V | 0.3836 / 0.3842 | 0.3861 / 0.3866 | 0.3809 / 0.3816 | 0.0134 | schematic |
| vcmt_recovery_common | at most 2218.75 (stretch) | ns | 1948 | 2636 | 1496 | -418 (stretch) | schematic, extracted array |
| preamp_gain_seeds | at least 21.2, at most 33.1, 20 seeds | dB | 26.36 to 28.84 over 20 seeds |  |  | 4.26 | schematic, extracted array |
| preamp_headroom_seeds | at least 50, 20 seeds | mV | 83.79 to 129 over 20 seeds |  |  | 33.8 | schematic |
| preamp_stability_seeds | at least 45, 20 seeds | deg | 77.67 to 85.39 over 20 seeds |  |  | 32.7 | schematic |
| comparator_speed_seeds | at most 12, 20 seeds | ns |  | 1.387 to 2.289 over 20 seeds |  | 9.71 | schematic |
| equalizer_release | at least 1 | ns | 4.903 / 4.271 | 7.028 / 2.611 | 3.803 / 5.818 | 1.61 | schematic |
| sampler_bump | at most 150 | Ohm | 9.046 | 21.85 | 8.573 | 128 | schematic, extracted array |
| hold_droop | at most 0.25 | LSB | 0.003808 | 0.0004875 | 0.1811 | 0.0689 | schematic, extracted array |
| hold_droop_supply | at most 0.25 | LSB | 0.003276 / 0.004737 | 0.0004875 / 0.0007008 | 0.1724 / 0.1811 | 0.0689 | schematic, extracted array |
| trim_step | at most 0.25 | LSB | 0.1741 | 0.1753 | 0.1734 | 0.0747 | schematic, extracted array |
| trim_reach_light | at least 2 | LSB | 2.413 | 2.51 | 2.27 | 0.27 | schematic, extracted array |
| trim_reach_heavy | at least 2 | LSB | 2.182 | 2.12 | 2.283 | 0.12 | schematic, extracted array |
| trim_residue | at most 0.125, 20 seeds | LSB | 0.00052 to 0.0813 over 20 seeds |  |  | 0.0437 | schematic, extracted array |
| trim_best_inside | at least 1, at most 30, 20 seeds | code | 14 to 15 over 20 seeds |  |  | 13 | schematic, extracted array |
| plate_weights | at most 0.1 | LSB | 0.008744 | 0.007963 | 0.009696 | 0.0903 | schematic, extracted array |
| dnl_corners | at most 0.7 | LSB | 0.1167 | 0.05082 | 0.01993 | 0.583 | model, extracted array |
| model_trim | at most 1, 20 seeds | code | 0 to 1 over 20 seeds |  |  | 0 | model, extracted array |
| model_trim_spread | at most 1 (stretch), 20 seeds | code | 1 to 1 over 20 seeds |  |  | 0 (stretch) | model, extracted array |
| model_trim_far | at most 0, 20 seeds | draws | 0 to 0 over 20 seeds |  |  | 0 | model, extracted array |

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

The plots are typed out by `python3 doc/plots.py build/signoff/jinbridge/spec` from the same run: the model bench's seed with the largest DNL, its corner with the lowest SNDR, and the dac bench's table at typ on the extracted array. The crossings of the specified ranges beyond the three corners are in doc/crossings.rst, typed out by `make crossings`, which names the revision it ran at.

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
