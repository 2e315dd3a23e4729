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
   5 to 14, "bit trials 9 to 0: the DAC takes the trial code on the rising edge, the preamplifier settles while the latch is in reset (clock high), the latch is set on the falling edge and its decision is registered on the next rising edge. The preamplifier's outputs and fold nodes are shorted from the latch's decision until the top plates have settled in the next reset, so every trial starts from balance. The release is timed by a copy of a plate driver's switch and an rsil resistor discharging a hold capacitor, so it follows the drivers over supply, process and the cap corner, and comes 12 to 20 ns into the reset phase"
   15, "the last decision is registered, CODE and VALID are updated, and sampling resumes on the next edge"

Calibration
-----------

RST_N rising starts a wait of 32 periods for the bias, through which the top plates are held at VCMT with the DAC already at the first calibration conversion's reset codes, so the step into calibration draws no charge from VCMT. Then come five trials, one for each bit of the 5-bit search code from the most significant. A trial sets its bit and makes eight pairs of conversions with the input gates off. In the first conversion of a pair the P side's LSB array steps against one MSB unit, which leaves the bridge weight error on TOPP, and the N side resolves it with its own LSB array to a quarter unit. The second conversion swaps the sides. The comparator offset enters the two results with opposite signs, so the sum of a pair is twice the weight error free of offset, and its sign keeps or clears the trial bit. After the last trial the top plates are held at VCMT with the DAC at the sampling codes for 32 periods, because the N side's change of reset code there draws about 2 pC from VCMT, which the follower returns into the whole reset load with a time constant of about seven periods. Calibration takes 34 + 1040 + 32 periods (69.1 us), after which CAL_DONE rises and conversions run freely.

The trim only adds load to the bridge node, so a higher search code makes the LSB half lighter. The search code sets the P side to its upper four bits and the N side to the same code or one more, which moves the differential weight in steps of about 0.17 LSB.

On transistors with one pair a trial (the convert bench, whose devices are silent in a transient), calibration ended on search code 15 at typ and slow_cold and 14 at fast_hot, with the supply at 1.32 and at 1.08 V, each the best code of the dac bench's table at its corner and supply. The six ramp codes that followed were 31, 256, 383, 512, 767 and 992 at every corner and at fast_hot and 1.08 V, the ideal transfer's and the model's. VCMT at the top-plate releases, from the first calibration conversion through the first conversion after it, stayed from 0.365 to 0.388 V. The model, with eight pairs and the comparator noise of its corner, ends within one code of the best code of its own table at every one of the 20 mismatch seeds at typ, and none of 100 noisy calibrations a seed ends more than one code away.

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
   "power", "at most 200", "uW", "59.2", "", "", "141", "schematic, extracted array"
   "dnl", "at most 0.7, 20 seeds", "LSB", "0.09802 to 0.3758 over 20 seeds", "", "", "0.324", "model, extracted array"
   "dnl_uncalibrated", "printed (stretch), 20 seeds", "LSB", "0.2413 to 0.5387 over 20 seeds", "", "", "", "model, extracted array"
   "sndr", "at least 57", "dB", "60.68", "60.74", "60.62", "3.62", "model, extracted array"
   "sndr_stretch", "at least 60 (stretch)", "dB", "60.68", "60.74", "60.62", "0.62 (stretch)", "model, extracted array"
   "comparator_noise", "at most 250", "uVrms", "110.9", "95.33", "121.4", "129", "schematic, extracted array"
   "comparator_noise_stretch", "at most 150 (stretch)", "uVrms", "110.9", "95.33", "121.4", "28.6 (stretch)", "schematic, extracted array"
   "comparator_speed", "at most 12", "ns", "", "1.656", "", "10.3", "schematic"
   "comparator_offset", "printed (stretch), 20 seeds", "mV", "-6.044 to 5.639 (mean ±3 sigma)", "", "", "", "schematic"
   "preamp_stability", "at least 45", "deg", "79.49", "83.31", "76.5", "31.5", "schematic"
   "bias_startup", "at most 1", "us", "0.2255 / 0.3077", "0.4117 / 0.4719", "0.1477 / 0.2153", "0.528", "schematic"
   "logic_bench", "at most 0", "count", "0", "", "", "0", "RTL"
   "logic_reset", "at most 0", "count", "0", "", "", "0", "RTL"
   "flow_violations", "at most 0", "count", "0", "", "", "0", "flow"
   "flow_slack_slow", "at least 0", "ns", "0.366", "", "", "0.366", "flow"
   "flow_slack_fast", "at least 0", "ns", "0.125", "", "", "0.125", "flow"
   "plate_low", "at least -0.15", "V", "-0.03328", "-0.02449", "-0.02769", "0.117", "schematic, extracted array"
   "top_headroom", "at least 0", "V", "0.3912", "0.271", "0.5147", "0.271", "schematic, extracted array"
   "boundary_error", "at most 0.25", "LSB", "0.04939", "0.02798", "0.002457", "0.201", "schematic, extracted array"
   "calibration_reading", "at most 0.25", "LSB", "0.07383", "0.06488", "0.1373", "0.113", "schematic, extracted array"
   "calibration_low_supply", "at least 1", "flag", "", "", "1", "0", "schematic, extracted array"
   "ramp_low_supply", "at most 2", "LSB", "", "", "0.25", "1.75", "schematic, extracted array"
   "power_target", "at most 70", "uW", "59.2", "", "", "10.8", "schematic, extracted array"
   "vcmt_release_low", "at least 0.3", "V", "0.3647", "0.3663", "0.3708", "0.0647", "schematic, extracted array"
   "vcmt_release_high", "at most 0.4", "V", "0.3844", "0.3877", "0.3816", "0.0123", "schematic, extracted array"
   "vcmt_release_low_supply", "at least 0.3", "V", "", "", "0.3678", "0.0678", "schematic, extracted array"
   "model_agreement_low_supply", "at most 1", "LSB", "", "", "0", "1", "schematic, extracted array"
   "boundary_error_low_supply", "at most 0.25", "LSB", "", "", "0.001477", "0.249", "schematic, extracted array"
   "preamp_headroom", "at least 50", "mV", "114.9", "61.39", "127.2", "11.4", "schematic"
   "vcmt", "at least 0.3, at most 0.4", "V", "0.3839", "0.3861", "0.3816", "0.0139", "schematic"
   "comparator_memory", "at most 0.05", "mV", "0.0003", "0.0039", "0.0003", "0.0461", "schematic"
   "vcmt_stability", "at least 45", "deg", "105.5", "106.2", "104.9", "59.9", "schematic, extracted array"
   "vcmt_recovery", "at most 187.5", "ns", "15.78", "122.5", "11.13", "65", "schematic, extracted array"
   "preamp_headroom_supply", "at least 50", "mV", "98.13 / 126.9", "61.39 / 81.59", "62.38 / 127.2", "11.4", "schematic"
   "vcmt_supply", "at least 0.3, at most 0.4", "V", "0.3836 / 0.3842", "0.3861 / 0.3866", "0.3809 / 0.3816", "0.0134", "schematic"
   "vcmt_recovery_common", "at most 2218.75 (stretch)", "ns", "1948", "2636", "1496", "-418 (stretch)", "schematic, extracted array"
   "preamp_gain_seeds", "at least 21.2, at most 33.1, 20 seeds", "dB", "26.36 to 28.84 over 20 seeds", "", "", "4.26", "schematic, extracted array"
   "preamp_headroom_seeds", "at least 50, 20 seeds", "mV", "83.79 to 129 over 20 seeds", "", "", "33.8", "schematic"
   "preamp_stability_seeds", "at least 45, 20 seeds", "deg", "77.67 to 85.39 over 20 seeds", "", "", "32.7", "schematic"
   "comparator_speed_seeds", "at most 12, 20 seeds", "ns", "", "1.387 to 2.289 over 20 seeds", "", "9.71", "schematic"
   "equalizer_release", "at least 1", "ns", "4.903 / 4.271", "7.028 / 2.611", "3.803 / 5.818", "1.61", "schematic"
   "sampler_bump", "at most 150", "Ohm", "9.046", "21.85", "8.573", "128", "schematic, extracted array"
   "hold_droop", "at most 0.25", "LSB", "0.003808", "0.0004875", "0.1811", "0.0689", "schematic, extracted array"
   "hold_droop_supply", "at most 0.25", "LSB", "0.003276 / 0.004737", "0.0004875 / 0.0007008", "0.1724 / 0.1811", "0.0689", "schematic, extracted array"
   "trim_step", "at most 0.25", "LSB", "0.1741", "0.1753", "0.1734", "0.0747", "schematic, extracted array"
   "trim_reach_light", "at least 2", "LSB", "2.413", "2.51", "2.27", "0.27", "schematic, extracted array"
   "trim_reach_heavy", "at least 2", "LSB", "2.182", "2.12", "2.283", "0.12", "schematic, extracted array"
   "trim_residue", "at most 0.125, 20 seeds", "LSB", "0.00052 to 0.0813 over 20 seeds", "", "", "0.0437", "schematic, extracted array"
   "trim_best_inside", "at least 1, at most 30, 20 seeds", "code", "14 to 15 over 20 seeds", "", "", "13", "schematic, extracted array"
   "plate_weights", "at most 0.1", "LSB", "0.008744", "0.007963", "0.009696", "0.0903", "schematic, extracted array"
   "dnl_corners", "at most 0.7", "LSB", "0.1167", "0.05082", "0.01993", "0.583", "model, extracted array"
   "model_trim", "at most 1, 20 seeds", "code", "0 to 1 over 20 seeds", "", "", "0", "model, extracted array"
   "model_trim_spread", "at most 1 (stretch), 20 seeds", "code", "1 to 1 over 20 seeds", "", "", "0 (stretch)", "model, extracted array"
   "model_trim_far", "at most 0, 20 seeds", "draws", "0 to 0 over 20 seeds", "", "", "0", "model, extracted array"

The drawn array's own configuration:

.. csv-table::
   :header: row, limit, unit, typ, slow_cold, fast_hot, margin, view

   "msb_error", "at most 0.1", "LSB", "0.008744", "0.007963", "0.009696", "0.0903", "schematic, extracted array"
   "substrate_ties", "at most 0", "count", "0", "", "", "0", "drawn layout"
   "wide_line_space", "at most 0", "count", "0", "", "", "0", "drawn layout"

.. end of results

Open items
----------

Every row of the specification is met at every corner, and so is every row of the project's own, at the supply ends and over the seeds where it has them, but the stretch row vcmt_recovery_common at slow_cold. Two items stand in signoff/pending.

.. csv-table::
   :header: item, limit, figure, where

   logic_listed_miss, listed case, "code 15 where 13 is ideal", "RTL bench"
   vcmt_recovery_common, "at most 2218.75 ns (stretch)", "2636 ns at slow_cold", "schematic, extracted array"

The sequencer's bench keeps one calibration case as a listed miss (``MISS listed``), where the two sides' bridges are 1.7 LSB apart with a 5 LSB offset and the search ends two codes from the ideal. Sides drawn alike differ by mismatch alone, under 0.03 LSB.

The common-mode recovery of VCMT (vcmt_recovery_common) is printed only. After 2.2 pC of common-mode charge VCMT is back within 1 mV in 1.5 to 2.6 us, longer at slow_cold than the 35.5 periods from the top plates' first connection in the bias wait to the first calibration release. No later top-plate release follows such a step, and the VCMT at every release is held to its window by the convert rows. At slow_cold the follower sources no more than its tail into about 24 pF of reset load, so VCMT climbs at about 85 mV/us and then settles with a time constant of about 500 ns (vcmt_loop at revision 7c1ca24, schematic with the extracted array).

Budgets
-------

The budgets of the plan are set beside the run's figures line by line. The noise and distortion lines come from the model bench at each corner, each error alone at the input of a -1 dBFS, 497.8 kHz sine: quantization is the ideal converter's, the comparator line is the .noise estimate over the input gain, kT/C is that of the top plate's capacitance at the corner, the sampling line is what the on-resistance Ron(v) leaves once a plain delay is taken out, and the residual line is the static error of the calibrated DAC with the top plates' leakage over an ideal converter's quantization. The DNL lines come from the 20 seeds at typ.

.. budgets: typed out by doc/results.py

.. csv-table:: Noise and distortion at -1 dBFS, uV rms at the input, model
   :header: line, budget, typ, slow_cold, fast_hot

   "quantization", "508", 507, 507, 507
   "comparator noise", "275", 119, 102, 131
   "kT/C", "40", 43, 36, 49
   "sampling distortion", "320", 15, 27, 11
   "residual DNL and calibration", "250", 52, 17, 14
   "total", "800 (700 planned)", 526, 520, 527
   "SNDR (dB)", "57", 60.68, 60.74, 60.62

.. csv-table:: DNL after calibration, LSB, model, 20 seeds at typ
   :header: line, budget, run

   "MSB mismatch, codes below 256, 512 and 768", "0.45", "0.376"
   "trim residue at the code found", "0.125", "0.112"
   "calibration noise, largest distance from the best code over 100 calibrations", "0.1 LSB rms", "1 codes"
   "calibrations more than one code from the best, of 100 a seed", "rare", "0 at most"
   "extracted coupling (plate_weights)", "0.1", "0.010"
   "largest DNL", "0.7", "0.376"

.. csv-table:: Power at typ, uW, convert bench on transistors
   :header: supply, blocks, budget, run

   VDDB, "bias cell with the VCMT follower", 10, 12.2
   VREF, "DAC and the VCMT divider", 18, 22.0
   VDD, "preamplifier, latch, drivers, sampler", 17, 25.0
   all, , "200 (70 at most, 45 planned)", 59.2

.. end of budgets

The DNL of the code below 512 spreads by 0.178 LSB (standard deviation) over the 20 seeds of the run. The kit's capacitor mismatch of 1% over the square root of the area gives 0.1% a unit, so the 16 units of plate 9 against the 15 below it and the LSB array give 16 x 0.001 x sqrt(31) = 0.089 LSB a side and 0.126 LSB for the two sides. The rest is each seed's calibration residue, which also lands at code 511 because it is a 32-code boundary. The model's own test draws 200 arrays without calibration and finds the analytic figure within 15%.

Spectrum on transistors
-----------------------

The spectrum bench runs the whole converter on transistors at one corner, from power-up and calibration through 64 conversions of a continuous sine at -1 dBFS and 484.375 kHz (31 cycles in 64 samples), with a common mode of 0.45 V and 100 Ohm sources. The SNDR of a record is the power of a sine fitted at the known frequency, together with an offset, over the power of what the fit leaves. The same fit is applied to the model's codes at the same sampling instants and search code and to an ideal quantiser of the input at each falling edge of SAMPLE_TOP. The model takes the input through its own sampling path, while the ideal quantiser has none, so its code differences include the delay of that path. The phase of each fit gives the lag of its record behind the ideal quantiser's, which is the delay from the falling edge of SAMPLE_TOP to the effective sampling instant.

The bench is not part of the sign-off configuration and is not run in CI. ``make spectrum`` runs it at the three corners side by side, and ``python3 doc/spectrum_table.py`` types out its table from the figures that each run leaves in build/spectrum. The table below is from ``make spectrum`` at revision d9ae792, whose circuits, benches and sequencer are those of the whole run at aa36ceb. The three corners ran side by side in 59 minutes of wall time, beside a ``make crossings`` run for the first 15 minutes. Every figure below is from transistors with the extracted array, except the model's lines.

.. csv-table:: Spectrum of the whole converter on transistors, -1 dBFS near Nyquist
   :header: figure, unit, typ, slow_cold, fast_hot

   "conversions", "count", "64", "64", "64"
   "input frequency", "kHz", "484.4", "484.4", "484.4"
   "search code after calibration", "code", "15", "15", "14"
   "SNDR, transistors", "dB", "61.35", "60.84", "63.06"
   "SNDR, model at the same instants and search code", "dB", "61.10", "61.72", "61.24"
   "SNDR, ideal quantiser of the sampled input", "dB", "60.74", "60.74", "60.74"
   "lag of the fitted sine behind the ideal quantiser's, transistors", "ns", "6.01", "9.33", "4.97"
   "lag of the fitted sine behind the ideal quantiser's, model", "ns", "0.77", "1.08", "0.69"
   "codes unlike the model's", "count", "60", "62", "60"
   "largest difference from the model", "code", "8", "12", "6"
   "codes unlike the ideal quantiser's", "count", "60", "62", "60"
   "largest difference from the ideal quantiser", "code", "9", "13", "7"
   "codes unlike an ideal quantiser of the fitted sine", "count", "2", "2", "0"
   "farthest of those from its transition", "LSB", "0.01", "0.05", "0.00"

Calibration ended on the best code of the dac bench's table at each corner. The transistor SNDR of 64 conversions lies from 0.1 to 2.3 dB above the ideal quantiser's 60.74 dB at the falling edges of SAMPLE_TOP. Every code but two at typ and slow_cold equals an ideal quantiser of the sine fitted to the codes, and those two lie within 0.05 LSB of their transitions, so the difference is the quantisation pattern of a sine sampled a few ns later, not a converter error. The transistors sample 5 to 9 ns after the falling edge of SAMPLE_TOP and the model about 1 ns after it, so the model's codes differ from the transistors' at most instants of this steep sine. The datasheet's SNDR figure stays the model's.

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

The figures come from ``.ci/run`` on a clean clone of revision aa36ceb with an empty HOME, 25.9 minutes of wall time on an 8-core machine, beside a ``make crossings`` run at the lowest priority. ``signoff run signoff/dac_array.toml`` and ``signoff run signoff/jinbridge.toml`` both ended SIGNOFF PASS, and the 328 pytest cases passed. Later revisions change only the crossings script, the wording of one failure message of the logic bench and the documents. The spectrum bench was not run at this revision but at d9ae792 (Spectrum on transistors above).
