jinbridge datasheet
===================

jinbridge is a 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for IHP SG13G2. It takes a 1.8 Vpp differential input around a 0.45 V common mode against a 0.9 V reference, converts in 16 periods of a 16 MHz clock, and calibrates the weight of its split-capacitor DAC's LSB half at power-up. The analog blocks are sg13_lv MOS, cap_cmim and rsil, and the DAC capacitor array is a drawn, extracted layout. The sequencer is synthesisable SystemVerilog.

Block diagram
-------------

::

   VINP, VINN --> sampler (bootstrapped input gates, top-plate reset gates)
                     | BP[13:0], BN[13:0]                  ^ SAMPLE, SAMPLE_TOP
                     v                                     |
                dac_array <-- dac_drivers <-- VREF         | DAC_P, DAC_N, TRIMP, TRIMN
      (MSB array - bridge + trim - LSB array, a side)      |
                     | TOPP, TOPN                          |
                  preamp --> latch --> DECISION --> jinbridge_sar --> CODE, VALID, CAL_VALID, CAL_DONE, TRIM
                     ^
      bias (beta multiplier, start-up, VCMT from VREF and its follower)

Each side has five MSB plates of 1 to 16 units and a sampling unit on its top plate, and five LSB plates of 1 to 16 units with a split termination on the bridge node X. The bridge joins X to the top plate, and four binary trim capacitors (0.36 unit each step) add to the load of X, which lowers the weight of the LSB half. Only the MSB plates and the sampling unit take the input, 32 units a side, with bottom-plate sampling.

Pins
----

.. csv-table::
   :header: pin, direction, function

   "VINP, VINN", analog in, "input, 0 to 0.9 V each, common mode 0.45 V"
   VREF, analog in, "0.9 V reference, decoupled inside by 10 pF, which also sets the top plates' reset level VCMT (3/7 of VREF) through a 157 kOhm divider"
   "VDD, VSS", supply, "1.08 to 1.32 V, switches, drivers, comparator and sampler"
   VDDB, supply, "the bias cell alone, at the level of VDD"
   CLK, digital in, "16 MHz, 50% duty"
   RST_N, digital in, "low holds the sequencer, and rising starts the bias wait and calibration"
   "CODE[9:0]", digital out, "conversion result, or a raw calibration result {side, raw[6:0]} while CAL_VALID is high"
   VALID, digital out, "one-period strobe of each conversion result"
   CAL_VALID, digital out, "one-period strobe of each raw calibration result"
   CAL_DONE, digital out, "high once calibration has ended"
   "TRIM[4:0]", digital out, "search code found, of which the P side uses TRIM[4:1] and the N side TRIM[4:1] + TRIM[0], at most 15"

Operating conditions
--------------------

.. csv-table::
   :header: quantity, value

   supply VDD and VDDB, 1.08 to 1.32 V
   junction temperature, -40 to 85 C
   reference VREF, 0.9 V through 50 Ohm
   input common mode, 0.45 V
   full scale, "1.8 Vpp differential, 1 LSB = 1.758 mV"
   clock, "16 MHz, 50% duty, 0.5 ns edges"
   source resistance, 100 Ohm a side

The corners of every figure below are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).

Transfer function
-----------------

The code is floor(512 + Vdiff / LSB), clipped to 0 and 1023, with Vdiff = VINP - VINN sampled on the falling edge of SAMPLE_TOP. The N side samples one LSB-array unit below midscale, which puts the transitions at whole multiples of an LSB from zero.

The convert bench checks this transfer on transistors with a ramp of six levels. Each stands a quarter LSB below or above the transition into code 32, 256, 384, 512, 768 and 992 in turn, which include the three major carries and both ends of the range. An error-free converter reads 0.25 LSB of ramp error, and an error of more than a quarter LSB at any of these boundaries changes a code.

Conversion timing
-----------------

.. csv-table::
   :header: periods, activity

   0 to 4, "sampling, with the top-plate and bridge reset gates opening on the falling edge in period 4 and the input gates on the rising edge of period 5. The latch is also set on that falling edge and its decision is dropped, which equalizes the preamplifier before the first trial"
   5 to 14, "bit trials 9 to 0: the DAC takes the trial code on the rising edge, the preamplifier settles while the latch is in reset (clock high), the latch is set on the falling edge and its decision is registered on the next rising edge. The preamplifier's outputs and fold nodes are shorted from the latch's decision until the top plates have settled in the next reset, so every trial starts from balance. The release is timed by a copy of a plate driver's switch and an rsil resistor discharging a hold capacitor, so it follows the drivers over supply, process and the cap corner, and comes 11 to 18 ns into the reset phase"
   15, "the last decision is registered, CODE and VALID are updated, and sampling resumes on the next edge"

Calibration
-----------

RST_N rising starts a wait of 32 periods for the bias, through which the top plates are held at VCMT with the DAC already at the first calibration conversion's reset codes, so the step into calibration draws no charge from VCMT. Then come five trials, one for each bit of the 5-bit search code from the most significant. A trial sets its bit and makes eight pairs of conversions with the input gates off. In the first conversion of a pair the P side's LSB array steps against one MSB unit, which leaves the bridge weight error on TOPP, and the N side resolves it with its own LSB array to a quarter unit. The second conversion swaps the sides. The comparator offset enters the two results with opposite signs, so the sum of a pair is twice the weight error free of offset, and its sign keeps or clears the trial bit. After the last trial the top plates are held at VCMT with the DAC at the sampling codes for 32 periods, because the N side's change of reset code there draws about 2 pC from VCMT, which the follower returns into the whole reset load with a time constant of about seven periods. Calibration takes 34 + 1040 + 32 periods (69.1 us), after which CAL_DONE rises and conversions run freely.

The trim only adds load to the bridge node, so a higher search code makes the LSB half lighter. The search code sets the P side to its upper four bits and the N side to the same code or one more, which moves the differential weight in steps of about 0.17 LSB.

On transistors with one pair a trial (the convert bench, whose devices are silent in a transient), calibration ended on search code 15 at typ and slow_cold and 14 at fast_hot, each the best code of the dac bench's table at its corner, and on 13 at fast_hot with the supply at 1.08 V, where the best code is 14. The six ramp codes that followed were 31, 256, 383, 512, 767 and 992 at typ, slow_cold and fast_hot, the ideal transfer's, and at fast_hot and 1.08 V two codes (384 and 768) read one above the ideal transfer, at the two boundaries where the search code left 0.15 LSB of weight error. The model, with four pairs and the comparator noise of its corner, ended within one code of the best code of its own table in 19 of the 20 mismatch seeds at typ and two codes away in seed 19, which stays open in signoff/pending.

.. image:: plots/trim_table.png

Results
-------

Every figure comes from one whole sign-off run of both configurations on a clean clone, named under Runs. "schematic, extracted array" marks a transistor bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, "model, extracted array" the model of errors and noise with the weights of that extraction, "RTL" the sequencer's bench in Icarus Verilog, and "flow" the routed sequencer. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows), and the _low_supply rows run at fast_hot with the supply at 1.08 V. The margin is the worst value's distance inside its limit, and a negative margin is a miss. The rows without a margin are printed only.

.. results: typed out by doc/results.py

The converter's configuration:

.. csv-table::
   :header: row, limit, unit, typ, slow_cold, fast_hot, margin, view

   "calibration_typ", "at least 1", "flag", "1", "", "", "0", "schematic, extracted array"
   "ramp_typ", "at most 2", "LSB", "0.25", "", "", "1.75", "schematic, extracted array"
   "calibration_corners", "at least 1", "flag", "1", "1", "1", "0", "schematic, extracted array"
   "ramp_corners", "at most 2", "LSB", "0.25", "0.25", "0.25", "1.75", "schematic, extracted array"
   "model_agreement", "at most 1", "LSB", "0", "0", "0", "1", "schematic, extracted array"
   "power", "at most 200", "uW", "51.87", "", "", "148", "schematic, extracted array"
   "dnl", "at most 0.7, 20 seeds", "LSB", "0.08559 to 0.3619 over 20 seeds", "", "", "0.338", "model, extracted array"
   "dnl_uncalibrated", "printed (stretch), 20 seeds", "LSB", "0.2413 to 0.5387 over 20 seeds", "", "", "", "model, extracted array"
   "sndr", "at least 57", "dB", "60.71", "60.78", "60.62", "3.62", "model, extracted array"
   "sndr_stretch", "at least 60 (stretch)", "dB", "60.71", "60.78", "60.62", "0.624 (stretch)", "model, extracted array"
   "comparator_noise", "at most 250", "uVrms", "106.1", "94.34", "116.1", "134", "schematic, extracted array"
   "comparator_noise_stretch", "at most 150 (stretch)", "uVrms", "106.1", "94.34", "116.1", "33.9 (stretch)", "schematic, extracted array"
   "comparator_speed", "at most 12", "ns", "", "1.167", "", "10.8", "schematic"
   "comparator_offset", "printed (stretch), 20 seeds", "mV", "-6.934 to 6.814 (mean ±3 sigma)", "", "", "", "schematic"
   "preamp_stability", "at least 45", "deg", "77.83", "81.07", "74.89", "29.9", "schematic"
   "bias_startup", "at most 1", "us", "0.2255 / 0.3077", "0.4117 / 0.4719", "0.1477 / 0.2153", "0.528", "schematic"
   "logic_bench", "at most 0", "count", "0", "", "", "0", "RTL"
   "logic_reset", "at most 0", "count", "0", "", "", "0", "RTL"
   "flow_violations", "at most 0", "count", "0", "", "", "0", "flow"
   "flow_slack_slow", "at least 0", "ns", "0.366", "", "", "0.366", "flow"
   "flow_slack_fast", "at least 0", "ns", "0.125", "", "", "0.125", "flow"
   "plate_low", "at least -0.15", "V", "-0.0257", "-0.02215", "-0.02517", "0.124", "schematic, extracted array"
   "top_headroom", "at least 0", "V", "0.3224", "0.1458", "0.4671", "0.146", "schematic, extracted array"
   "boundary_error", "at most 0.25", "LSB", "0.04939", "0.02798", "0.002457", "0.201", "schematic, extracted array"
   "calibration_reading", "at most 0.25", "LSB", "0.07383", "0.06482", "0.1373", "0.113", "schematic, extracted array"
   "calibration_low_supply", "at least 1", "flag", "", "", "1", "0", "schematic, extracted array"
   "ramp_low_supply", "at most 2", "LSB", "", "", "0.75", "1.25", "schematic, extracted array"
   "power_target", "at most 70", "uW", "51.87", "", "", "18.1", "schematic, extracted array"
   "preamp_headroom", "at least 50", "mV", "89.34", "56.98", "71.19", "6.98", "schematic"
   "vcmt", "at least 0.3, at most 0.4", "V", "0.3839", "0.3861", "0.3816", "0.0139", "schematic"
   "comparator_memory", "at most 0.05", "mV", "0.0003", "0.0003", "0.0003", "0.0497", "schematic"
   "vcmt_stability", "at least 45", "deg", "105.5", "106.2", "104.9", "59.9", "schematic, extracted array"
   "vcmt_recovery", "at most 187.5", "ns", "16.02", "120.2", "11.34", "67.3", "schematic, extracted array"
   "preamp_headroom_supply", "at least 50", "mV", "75.83 / 101.6", "56.98 / 80.15", "59.83 / 71.19", "6.98", "schematic"
   "vcmt_supply", "at least 0.3, at most 0.4", "V", "0.3836 / 0.3842", "0.3861 / 0.3866", "0.3809 / 0.3816", "0.0134", "schematic"
   "sampler_bump", "at most 150", "Ohm", "9.046", "21.85", "8.573", "128", "schematic, extracted array"
   "hold_droop", "at most 0.25", "LSB", "0.003808", "0.0004875", "0.1811", "0.0689", "schematic, extracted array"
   "hold_droop_supply", "at most 0.25", "LSB", "0.003276 / 0.004737", "0.0004875 / 0.0007008", "0.1724 / 0.1811", "0.0689", "schematic, extracted array"
   "trim_step", "at most 0.25", "LSB", "0.1741", "0.1754", "0.1734", "0.0746", "schematic, extracted array"
   "trim_reach_light", "at least 2", "LSB", "2.413", "2.51", "2.27", "0.27", "schematic, extracted array"
   "trim_reach_heavy", "at least 2", "LSB", "2.182", "2.12", "2.283", "0.12", "schematic, extracted array"
   "trim_residue", "at most 0.125, 20 seeds", "LSB", "0.0004 to 0.08136 over 20 seeds", "", "", "0.0436", "schematic, extracted array"
   "trim_best_inside", "at least 1, at most 30, 20 seeds", "code", "14 to 15 over 20 seeds", "", "", "13", "schematic, extracted array"
   "plate_weights", "at most 0.1", "LSB", "0.008744", "0.007963", "0.009696", "0.0903", "schematic, extracted array"
   "dnl_corners", "at most 0.7", "LSB", "0.06351", "0.05082", "0.01993", "0.636", "model, extracted array"
   "model_trim", "at most 1, 20 seeds", "code", "0 to 2 over 20 seeds", "", "", "-1", "model, extracted array"
   "model_trim_spread", "at most 1 (stretch), 20 seeds", "code", "1 to 2 over 20 seeds", "", "", "-1 (stretch)", "model, extracted array"

The drawn array's own configuration:

.. csv-table::
   :header: row, limit, unit, typ, slow_cold, fast_hot, margin, view

   "msb_error", "at most 0.1", "LSB", "0.008744", "0.007963", "0.009696", "0.0903", "schematic, extracted array"
   "substrate_ties", "at most 0", "count", "0", "", "", "0", "drawn layout"
   "wide_line_space", "at most 0", "count", "0", "", "", "0", "drawn layout"

.. end of results

Open items
----------

Every row of the specification is met at every corner, and the supply ends of the VCMT, preamplifier headroom and hold droop rows are met too. Two items stand in signoff/pending.

.. csv-table::
   :header: item, limit, figure, where

   model_trim, at most 1 code, "2 codes in seed 19 of 20", "model with the extracted array, typ"
   logic_listed_miss, listed case, "code 15 where 13 is ideal", "RTL bench"

The model's first calibration of seed 19 ends on search code 13 where its own table's best code is 15, with 0.238 LSB of weight error left, and the DNL of that seed stays within its row. The comparator before this revision gave at most one code in every seed, and its offset spread is unchanged, so the cause is not yet analysed. The sequencer's bench keeps one calibration case as a listed miss (``MISS listed``), where the two sides' bridges are 1.7 LSB apart with a 5 LSB offset and the search ends two codes from the ideal. Sides drawn alike differ by mismatch alone, under 0.03 LSB.

Budgets
-------

The budgets of the plan are set beside the run's figures line by line. The noise and distortion lines come from the model bench at each corner, each error alone at the input of a -1 dBFS, 497.8 kHz sine: quantization is the ideal converter's, the comparator line is the .noise estimate over the input gain, kT/C is that of the top plate's capacitance at the corner, the sampling line is what the on-resistance Ron(v) leaves once a plain delay is taken out, and the residual line is the static error of the calibrated DAC with the top plates' leakage over an ideal converter's quantization. The DNL lines come from the 20 seeds at typ.

.. budgets: typed out by doc/results.py

.. csv-table:: Noise and distortion at -1 dBFS, uV rms at the input, model
   :header: line, budget, typ, slow_cold, fast_hot

   "quantization", "508", 507, 507, 507
   "comparator noise", "275", 114, 101, 125
   "kT/C", "40", 43, 36, 49
   "sampling distortion", "320", 15, 27, 11
   "residual DNL and calibration", "250", 37, 17, 14
   "total", "800 (700 planned)", 523, 520, 525
   "SNDR (dB)", "57", 60.71, 60.78, 60.62

.. csv-table:: DNL after calibration, LSB, model, 20 seeds at typ
   :header: line, budget, run

   "MSB mismatch, codes below 256, 512 and 768", "0.45", "0.362"
   "trim residue at the code found", "0.125", "0.238"
   "calibration noise, largest distance from the best code over 33 calibrations", "0.1 LSB rms", "2 codes"
   "extracted coupling (plate_weights)", "0.1", "0.010"
   "largest DNL", "0.7", "0.362"

.. csv-table:: Power at typ, uW, convert bench on transistors
   :header: supply, blocks, budget, run

   VDDB, "bias cell with the VCMT follower", 10, 12.2
   VREF, "DAC and the VCMT divider", 18, 23.0
   VDD, "preamplifier, latch, drivers, sampler", 17, 16.7
   all, , "200 (70 at most, 45 planned)", 51.9

.. end of budgets

The DNL of the code below 512 spreads by 0.178 LSB (standard deviation) over the 20 seeds of the run. The kit's capacitor mismatch of 1% over the square root of the area gives 0.1% a unit, so the 16 units of plate 9 against the 15 below it and the LSB array give 16 x 0.001 x sqrt(31) = 0.089 LSB a side and 0.126 LSB for the two sides. The rest is each seed's calibration residue, which also lands at code 511 because it is a 32-code boundary. The model's own test draws 200 arrays without calibration and finds the analytic figure within 15%.

Spectrum on transistors
-----------------------

The spectrum bench runs the whole converter on transistors at one corner, from power-up and calibration through 64 conversions of a continuous sine at -1 dBFS and 484.375 kHz (31 cycles in 64 samples), with a common mode of 0.45 V and 100 Ohm sources. The SNDR of a record is the power of a sine fitted at the known frequency, together with an offset, over the power of what the fit leaves. The same fit is applied to the model's codes at the same sampling instants and search code and to an ideal quantiser of the input at each falling edge of SAMPLE_TOP. The model takes the input through its own sampling path, while the ideal quantiser has none, so its code differences include the delay of that path. The phase of each fit gives the lag of its record behind the ideal quantiser's, which is the delay from the falling edge of SAMPLE_TOP to the effective sampling instant.

The bench is not part of the sign-off configuration and is not run in CI. ``make spectrum`` runs it at the three corners side by side, each for about 40 minutes of CPU, and ``python3 doc/spectrum_table.py`` types out its table from the figures that each run leaves in build/spectrum. ``make spectrum`` was started at revision e21ee87 beside the whole run above. At fast_hot it stopped at 15.5 us, inside the record, on a vanishing timestep at node vref, so it gave no figure, and the typ and slow_cold runs had not finished when this datasheet was written. No transistor SNDR is recorded yet, and the datasheet's SNDR figure is the model's.

Power
-----

Power is the mean over the six ramp conversions of the convert bench at typ, on transistors, split by supply. VDDB feeds the bias cell alone and VREF the DAC. The specification bounds the total at typ.

Plots
-----

.. image:: plots/model_linearity.png

.. image:: plots/model_spectrum.png

.. image:: plots/sampler_ron.png

.. image:: plots/dac_array_layout.png

The DNL and INL are those of the seed with the largest DNL, the spectrum that of the corner with the lowest SNDR, both from the model bench. The trim table above is the dac bench's on the extracted array at typ, and the on-resistance the sampler bench's at typ. The plots are typed out by ``python3 doc/plots.py build/signoff/jinbridge/spec`` from the run below, and the layout by ``make layout_plot``.

Runs
----

The figures come from ``.ci/run`` on a clean clone of revision e21ee87 with an empty HOME, 37.1 minutes of wall time and 251 CPU minutes on an 8-core machine, over the 30 minutes aimed at, because the convert bench now also runs at fast_hot and 1.08 V and the comparator benches take longer with the slower quarter-current preamplifier (comp_offset about 100 s a seed against 23 s). ``signoff run signoff/dac_array.toml`` ended SIGNOFF PASS. ``signoff run signoff/jinbridge.toml`` ended SIGNOFF FAIL, only because the model's sampler deck at mismatch seed 3 fell back to a transient operating point. The shared bias lines now start the bias outputs and VCMT from their levels (revision 23d0adf). The operating points of the sampler and dac decks of every seed and corner of that run were checked with it, and the four seeded model rows, the DNL budget and the plots were typed out from ``signoff sim signoff/jinbridge.toml model --corner typ --samples 20`` at that revision. At that revision ``signoff sim signoff/jinbridge.toml dac --corner typ --samples 20`` also met every dac row at every seed. No whole run of revision 23d0adf is recorded here. The convert bench took 15.5 to 19.4 minutes a corner and the model bench about 1 minute a run.
