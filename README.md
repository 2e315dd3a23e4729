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

Every figure below comes from one whole run of .ci/run on a clean clone of revision e21ee87 with an empty HOME, 37.1 minutes of wall time and 251 CPU minutes on an 8-core machine (`signoff run signoff/dac_array.toml` SIGNOFF PASS, `signoff run signoff/jinbridge.toml` SIGNOFF FAIL). That run failed only because the operating point of the model's sampler deck at mismatch seed 3 fell back to a transient one, so the four seeded model rows (dnl, dnl_uncalibrated, model_trim, model_trim_spread), the DNL budget and the plots come from `signoff sim signoff/jinbridge.toml model --corner typ --samples 20` at revision 23d0adf, which starts the bias outputs and VCMT of the shared bias lines from their levels. That revision's operating points were checked on the sampler and dac decks of every seed and corner of the whole run, not by another whole run. "schematic, extracted array" marks a bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, and "model, extracted array" the model with the weights of that extraction. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows), and the _low_supply rows run at fast_hot with the supply at 1.08 V. The margin is the worst value's distance inside its limit, negative outside. Rows that are not met are listed with their reasons in signoff/pending. The tables are typed out by `python3 doc/results.py build/signoff`, which fills the same tables into the datasheet.

<!-- results: typed out by doc/results.py -->

The converter's configuration:

| row | limit | unit | typ | slow_cold | fast_hot | margin | view |
|---|---|---|---|---|---|---|---|
| calibration_typ | at least 1 | flag | 1 |  |  | 0 | schematic, extracted array |
| ramp_typ | at most 2 | LSB | 0.25 |  |  | 1.75 | schematic, extracted array |
| calibration_corners | at least 1 | flag | 1 | 1 | 1 | 0 | schematic, extracted array |
| ramp_corners | at most 2 | LSB | 0.25 | 0.25 | 0.25 | 1.75 | schematic, extracted array |
| model_agreement | at most 1 | LSB | 0 | 0 | 0 | 1 | schematic, extracted array |
| power | at most 200 | uW | 51.87 |  |  | 148 | schematic, extracted array |
| dnl | at most 0.7, 20 seeds | LSB | 0.08559 to 0.3619 over 20 seeds |  |  | 0.338 | model, extracted array |
| dnl_uncalibrated | printed (stretch), 20 seeds | LSB | 0.2413 to 0.5387 over 20 seeds |  |  |  | model, extracted array |
| sndr | at least 57 | dB | 60.71 | 60.78 | 60.62 | 3.62 | model, extracted array |
| sndr_stretch | at least 60 (stretch) | dB | 60.71 | 60.78 | 60.62 | 0.624 (stretch) | model, extracted array |
| comparator_noise | at most 250 | uVrms | 106.1 | 94.34 | 116.1 | 134 | schematic, extracted array |
| comparator_noise_stretch | at most 150 (stretch) | uVrms | 106.1 | 94.34 | 116.1 | 33.9 (stretch) | schematic, extracted array |
| comparator_speed | at most 12 | ns |  | 1.167 |  | 10.8 | schematic |
| comparator_offset | printed (stretch), 20 seeds | mV | -6.934 to 6.814 (mean ±3 sigma) |  |  |  | schematic |
| preamp_stability | at least 45 | deg | 77.83 | 81.07 | 74.89 | 29.9 | schematic |
| bias_startup | at most 1 | us | 0.2255 / 0.3077 | 0.4117 / 0.4719 | 0.1477 / 0.2153 | 0.528 | schematic |
| logic_bench | at most 0 | count | 0 |  |  | 0 | RTL |
| logic_reset | at most 0 | count | 0 |  |  | 0 | RTL |
| flow_violations | at most 0 | count | 0 |  |  | 0 | flow |
| flow_slack_slow | at least 0 | ns | 0.366 |  |  | 0.366 | flow |
| flow_slack_fast | at least 0 | ns | 0.125 |  |  | 0.125 | flow |
| plate_low | at least -0.15 | V | -0.0257 | -0.02215 | -0.02517 | 0.124 | schematic, extracted array |
| top_headroom | at least 0 | V | 0.3224 | 0.1458 | 0.4671 | 0.146 | schematic, extracted array |
| boundary_error | at most 0.25 | LSB | 0.04939 | 0.02798 | 0.002457 | 0.201 | schematic, extracted array |
| calibration_reading | at most 0.25 | LSB | 0.07383 | 0.06482 | 0.1373 | 0.113 | schematic, extracted array |
| calibration_low_supply | at least 1 | flag |  |  | 1 | 0 | schematic, extracted array |
| ramp_low_supply | at most 2 | LSB |  |  | 0.75 | 1.25 | schematic, extracted array |
| power_target | at most 70 | uW | 51.87 |  |  | 18.1 | schematic, extracted array |
| preamp_headroom | at least 50 | mV | 89.34 | 56.98 | 71.19 | 6.98 | schematic |
| vcmt | at least 0.3, at most 0.4 | V | 0.3839 | 0.3861 | 0.3816 | 0.0139 | schematic |
| comparator_memory | at most 0.05 | mV | 0.0003 | 0.0003 | 0.0003 | 0.0497 | schematic |
| vcmt_stability | at least 45 | deg | 105.5 | 106.2 | 104.9 | 59.9 | schematic, extracted array |
| vcmt_recovery | at most 187.5 | ns | 16.02 | 120.2 | 11.34 | 67.3 | schematic, extracted array |
| preamp_headroom_supply | at least 50 | mV | 75.83 / 101.6 | 56.98 / 80.15 | 59.83 / 71.19 | 6.98 | schematic |
| vcmt_supply | at least 0.3, at most 0.4 | V | 0.3836 / 0.3842 | 0.3861 / 0.3866 | 0.3809 / 0.3816 | 0.0134 | schematic |
| sampler_bump | at most 150 | Ohm | 9.046 | 21.85 | 8.573 | 128 | schematic, extracted array |
| hold_droop | at most 0.25 | LSB | 0.003808 | 0.0004875 | 0.1811 | 0.0689 | schematic, extracted array |
| hold_droop_supply | at most 0.25 | LSB | 0.003276 / 0.004737 | 0.0004875 / 0.0007008 | 0.1724 / 0.1811 | 0.0689 | schematic, extracted array |
| trim_step | at most 0.25 | LSB | 0.1741 | 0.1754 | 0.1734 | 0.0746 | schematic, extracted array |
| trim_reach_light | at least 2 | LSB | 2.413 | 2.51 | 2.27 | 0.27 | schematic, extracted array |
| trim_reach_heavy | at least 2 | LSB | 2.182 | 2.12 | 2.283 | 0.12 | schematic, extracted array |
| trim_residue | at most 0.125, 20 seeds | LSB | 0.0004 to 0.08136 over 20 seeds |  |  | 0.0436 | schematic, extracted array |
| trim_best_inside | at least 1, at most 30, 20 seeds | code | 14 to 15 over 20 seeds |  |  | 13 | schematic, extracted array |
| plate_weights | at most 0.1 | LSB | 0.008744 | 0.007963 | 0.009696 | 0.0903 | schematic, extracted array |
| dnl_corners | at most 0.7 | LSB | 0.06351 | 0.05082 | 0.01993 | 0.636 | model, extracted array |
| model_trim | at most 1, 20 seeds | code | 0 to 2 over 20 seeds |  |  | -1 | model, extracted array |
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

The plots are typed out by `python3 doc/plots.py build/signoff/jinbridge/spec` from the same run: the model bench's seed with the largest DNL, its corner with the lowest SNDR, and the dac bench's table at typ on the extracted array. The crossings of the specified ranges beyond the three corners are in doc/crossings.rst, which was typed out before this revision's bias, VCMT and comparator and has not been rerun since.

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
