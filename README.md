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
   bias (beta multiplier, start-up, VCMT replica)
```

| cell | file | contents |
|---|---|---|
| sampler | cells/sampler.spice | transmission gates with half-size dummies and one bootstrap circuit a side, NMOS reset gates of the top plates and bridge nodes with one bootstrap circuit of their own |
| dac_array | cells/dac_array.spice, layout/dac_array.py | per side five MSB plates and the sampling unit, the bridge, five LSB plates, the split termination and four trim capacitors with their switches (netlist typed out by cells/dac_array.py); drawn in common centroid with a ring of dummy units, bottom-plate tracks under a grounded shield |
| dac_drivers | cells/dac_drivers.spice | break-before-make plate switches to VREF and VSS, tri-stated on the sampled plates |
| preamp | cells/preamp.spice | PMOS-input folded cascode with continuous-time common-mode feedback |
| latch | cells/latch.spice | regenerative latch with separate reset and set phases, an inverter a side between the regenerating nodes and the output latch |
| bias | cells/bias.spice | rsil beta multiplier with start-up, cascoded mirrors, the VCMT replica and its follower buffer |
| jinbridge | cells/jinbridge.spice | top cell, wires the leaves only |
| jinbridge_sar | rtl/jinbridge_sar.sv | conversion timing, 32-period bias wait, calibration search, RST_N restart |

![DAC array layout](doc/plots/dac_array_layout.png)

The layout is typed out by `make layout` (build/layout/dac_array.gds, never committed) and its picture by `make layout_plot`.

## Ports

| port | direction | function |
|---|---|---|
| VINP, VINN | analog in | input, common mode 0.45 V, each 0 to 0.9 V |
| VREF | analog in | 0.9 V reference |
| VDD, VSS | supply | 1.08 to 1.32 V, the switches, drivers, comparator and sampler |
| VDDB | supply | the bias cell alone, at the level of VDD |
| CLK | in | 16 MHz, 50% duty |
| RST_N | in | low holds the sequencer; rising starts the bias wait and calibration |
| CODE[9:0], VALID | out | result and its one-cycle strobe; VALID strobes conversions only |
| CAL_VALID | out | one-cycle strobe of each raw calibration result, which CODE carries as {side, raw[6:0]} |
| CAL_DONE | out | high once calibration has ended |
| TRIM[4:0] | out | search code found; the P side uses TRIM[4:1], the N side TRIM[4:1] + TRIM[0], at most 15 |

## Results

Every figure below comes from one whole run of .ci/run on a clean clone (`signoff run signoff/jinbridge.toml` and `signoff run signoff/dac_array.toml`). "schematic, extracted array" marks a bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, and "model, extracted array" the model with the weights of that extraction. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows). The margin is the worst value's distance inside its limit, negative outside. Rows that are not met are listed with their reasons in signoff/pending. The tables are typed out by `python3 doc/results.py build/signoff`, which fills the same tables into the datasheet.

<!-- results: typed out by doc/results.py -->
<!-- end of results -->

## Set-up

The required tools are ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout with its Python module in $PYTHON_EXE, Yosys, OpenROAD and OpenSTA with the OpenROAD flow scripts in $FLOW_HOME, Python 3 with the packages of requirements.txt, the IHP SG13G2 PDK in $PDK_ROOT, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

```
make all         # builds the cosimulated sequencer and draws the DAC array
make convert     # runs the convert bench at typ
make model       # runs the model bench at typ, nominal draw
make flow        # takes the sequencer through the stock OpenROAD flow and times it
make test        # runs the pytest tests of the measurement code and the layout rule scripts
make crossings   # runs each block's shortest bench at the crossings of the specified ranges, outside CI
```


`.ci/run` installs what it needs, builds everything from source, runs `make test`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

The design review with its findings and covering runs is doc/design_review.rst, and the failures met during the design are in doc/design_notes.rst.
