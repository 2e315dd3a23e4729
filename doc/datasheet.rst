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
   5 to 14, "bit trials 9 to 0: the DAC takes the trial code on the rising edge, the preamplifier settles while the latch is in reset (clock high), the latch is set on the falling edge and its decision is registered on the next rising edge. The preamplifier's outputs are shorted from the latch's decision until about 5 ns into the next reset, so every trial starts from balance"
   15, "the last decision is registered, CODE and VALID are updated, and sampling resumes on the next edge"

Calibration
-----------

RST_N rising starts a wait of 32 periods for the bias, then five trials, one for each bit of the 5-bit search code from the most significant. A trial sets its bit and makes four pairs of conversions with the input gates off. In the first conversion of a pair the P side's LSB array steps against one MSB unit, which leaves the bridge weight error on TOPP, and the N side resolves it with its own LSB array to a quarter unit. The second conversion swaps the sides. The comparator offset enters the two results with opposite signs, so the sum of a pair is twice the weight error free of offset, and its sign keeps or clears the trial bit. Calibration takes 34 + 520 periods (34.6 us), after which CAL_DONE rises and conversions run freely.

The trim only adds load to the bridge node, so a higher search code makes the LSB half lighter. The search code sets the P side to its upper four bits and the N side to the same code or one more, which moves the differential weight in steps of about 0.17 LSB.

On transistors with one pair a trial (the convert bench, whose devices are silent in a transient), calibration ended on search code 15 at typ and slow_cold and 14 at fast_hot, each the best code of the dac bench's table at its corner, and the six ramp codes that followed, at that run's evenly spaced levels from -0.85 to 0.85 V, were 28, 221, 415, 608, 802 and 995 at every corner. The model, with four pairs and the comparator noise of its corner, ended within one code of the best code of its own table in every one of the 20 mismatch seeds at typ. Over 33 calibrations of each seed, one seed had a calibration that ended two codes away, where about 0.35 LSB of weight error is left.

.. image:: plots/trim_table.png

Results
-------

Every figure comes from one whole sign-off run of both configurations on a clean clone, named under Runs. "schematic, extracted array" marks a transistor bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, "model, extracted array" the model of errors and noise with the weights of that extraction, "RTL" the sequencer's bench in Icarus Verilog, and "flow" the routed sequencer. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows), and the _low_supply rows run at fast_hot with the supply at 1.08 V. The margin is the worst value's distance inside its limit, and a negative margin is a miss. The rows without a margin are printed only.

.. results: typed out by doc/results.py

The converter's configuration:

.. csv-table::
   :header: row, limit, unit, typ, slow_cold, fast_hot, margin, view

   "calibration_typ", "at least 1", "flag", "1", "", "", "0", "schematic, extracted array"
   "ramp_typ", "at most 2", "LSB", "0.3667", "", "", "1.63", "schematic, extracted array"
   "calibration_corners", "at least 1", "flag", "1", "1", "1", "0", "schematic, extracted array"
   "ramp_corners", "at most 2", "LSB", "0.3667", "0.3667", "0.3667", "1.63", "schematic, extracted array"
   "model_agreement", "at most 1", "LSB", "0", "0", "0", "1", "schematic, extracted array"
   "power", "at most 200", "uW", "139.8", "", "", "60.2", "schematic, extracted array"
   "dnl", "at most 0.7, 20 seeds", "LSB", "0.1126 to 0.3212 over 20 seeds", "", "", "0.379", "model, extracted array"
   "dnl_uncalibrated", "printed (stretch), 20 seeds", "LSB", "0.2186 to 0.6275 over 20 seeds", "", "", "", "model, extracted array"
   "sndr", "at least 57", "dB", "60.19", "60.24", "60.05", "3.05", "model, extracted array"
   "sndr_stretch", "at least 60 (stretch)", "dB", "60.19", "60.24", "60.05", "0.0529 (stretch)", "model, extracted array"
   "comparator_noise", "at most 250", "uVrms", "202.4", "198.9", "213.7", "36.3", "schematic, extracted array"
   "comparator_noise_stretch", "at most 150 (stretch)", "uVrms", "202.4", "198.9", "213.7", "-63.7 (stretch)", "schematic, extracted array"
   "comparator_speed", "at most 12", "ns", "", "1.539", "", "10.5", "schematic"
   "comparator_offset", "printed (stretch), 20 seeds", "mV", "-6.636 to 6.182 (mean ±3 sigma)", "", "", "", "schematic"
   "preamp_stability", "at least 45", "deg", "53.38", "63", "46.73", "1.73", "schematic"
   "bias_startup", "at most 1", "us", "0.2282 / 0.1889", "0.4403 / 0.459", "0.1705 / 0.27", "0.541", "schematic"
   "logic_bench", "at most 0", "count", "0", "", "", "0", "RTL"
   "logic_reset", "at most 0", "count", "0", "", "", "0", "RTL"
   "flow_violations", "at most 0", "count", "0", "", "", "0", "flow"
   "flow_slack_slow", "at least 0", "ns", "0.372", "", "", "0.372", "flow"
   "flow_slack_fast", "at least 0", "ns", "0.128", "", "", "0.128", "flow"
   "plate_low", "at least -0.15", "V", "-0.0648", "-0.02846", "-0.07436", "0.0756", "schematic, extracted array"
   "top_headroom", "at least 0", "V", "0.4216", "0.2021", "0.5623", "0.202", "schematic, extracted array"
   "boundary_error", "at most 0.25", "LSB", "0.04931", "0.02821", "0.00264", "0.201", "schematic, extracted array"
   "calibration_reading", "at most 0.25", "LSB", "0.07394", "0.06531", "0.1371", "0.113", "schematic, extracted array"
   "preamp_headroom", "at least 50", "mV", "87.27", "98.52", "65.21", "15.2", "schematic"
   "vcmt", "at least 0.3, at most 0.4", "V", "0.3503", "0.3809", "0.3312", "0.0191", "schematic"
   "comparator_memory", "at most 0.05", "mV", "0.0039", "0.0039", "0.0039", "0.0461", "schematic"
   "vcmt_stability", "at least 45", "deg", "99.84", "101.7", "97.62", "52.6", "schematic, extracted array"
   "vcmt_recovery", "at most 187.5", "ns", "80.6", "148.2", "44.16", "39.3", "schematic, extracted array"
   "preamp_headroom_supply", "at least 50", "mV", "20.76 / 158.2", "98.52 / 130.9", "-60.8 / 65.21", "-111", "schematic"
   "vcmt_supply", "at least 0.3, at most 0.4", "V", "0.3318 / 0.3675", "0.3809 / 0.4131", "0.2935 / 0.3312", "-0.0131", "schematic"
   "sampler_bump", "at most 150", "Ohm", "8.829", "22.03", "8.631", "128", "schematic, extracted array"
   "hold_droop", "at most 0.25", "LSB", "0.009061", "0.0001036", "0.7006", "-0.451", "schematic, extracted array"
   "trim_step", "at most 0.25", "LSB", "0.1742", "0.1754", "0.1734", "0.0746", "schematic, extracted array"
   "trim_reach_light", "at least 2", "LSB", "2.413", "2.51", "2.27", "0.27", "schematic, extracted array"
   "trim_reach_heavy", "at least 2", "LSB", "2.182", "2.12", "2.283", "0.12", "schematic, extracted array"
   "trim_residue", "at most 0.125, 20 seeds", "LSB", "0.02917 to 0.0805 over 20 seeds", "", "", "0.0445", "schematic, extracted array"
   "trim_best_inside", "at least 1, at most 30, 20 seeds", "code", "14 to 15 over 20 seeds", "", "", "13", "schematic, extracted array"
   "plate_weights", "at most 0.1", "LSB", "0.008744", "0.007963", "0.009696", "0.0903", "schematic, extracted array"
   "dnl_corners", "at most 0.7", "LSB", "0.06364", "0.05078", "0.02208", "0.636", "model, extracted array"
   "model_trim", "at most 1, 20 seeds", "code", "0 to 1 over 20 seeds", "", "", "0", "model, extracted array"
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

Three rows of the converter's configuration are not met. Each is listed in signoff/pending with its reason and names the records of three attempts (doc/attempts/), which the design notes tell in full.

.. csv-table::
   :header: row, limit, best figure, where

   hold_droop, at most 0.25 LSB, 0.70 LSB, "fast_hot, schematic with the extracted array"
   preamp_headroom_supply, at least 50 mV, "-60.8 mV (20.8 mV at typ)", "fast_hot and typ at 1.08 V, schematic"
   vcmt_supply, 0.30 to 0.40 V, "0.413 V and 0.294 V", "slow_cold at 1.32 V and fast_hot at 1.08 V, schematic"

The held top plate of a near-full-scale input sits about 86 mV below VSS for the first trial at fast_hot and leaks through its reset gate, and the model's spectrum carries that leakage at every corner (SNDR 60.05 dB at fast_hot). The preamplifier's common-mode window closes at ff, 85 C and 1.08 V with its present stack of devices. VCMT follows the supply because the beta multiplier's current does. A cascoded core met vcmt_supply and halved the hold droop, but left the DC operating point of the DAC's decks at slow_cold to ngspice's transient fallback, so it was not kept.

The sequencer's bench keeps one calibration case as a listed miss (``MISS listed``), where the two sides' bridges are 1.7 LSB apart with a 5 LSB offset and the search ends two codes from the ideal. Sides drawn alike differ by mismatch alone, under 0.03 LSB. The comparator noise stretch row (150 uVrms) is missed, at 198.9 to 213.7 uVrms.

Budgets
-------

The budgets of the plan are set beside the run's figures line by line. The noise and distortion lines come from the model bench at each corner, each error alone at the input of a -1 dBFS, 497.8 kHz sine: quantization is the ideal converter's, the comparator line is the .noise estimate over the input gain, kT/C is that of the top plate's capacitance at the corner, the sampling line is what the on-resistance Ron(v) leaves once a plain delay is taken out, and the residual line is the static error of the calibrated DAC with the top plates' leakage over an ideal converter's quantization. The DNL lines come from the 20 seeds at typ.

.. budgets: typed out by doc/results.py

.. csv-table:: Noise and distortion at -1 dBFS, uV rms at the input, model
   :header: line, budget, typ, slow_cold, fast_hot

   "quantization", "508", 507, 507, 507
   "comparator noise", "275", 217, 213, 230
   "kT/C", "40", 43, 36, 49
   "sampling distortion", "320", 15, 27, 12
   "residual DNL and calibration", "250", 37, 17, 29
   "total", "800 (700 planned)", 555, 552, 560
   "SNDR (dB)", "57", 60.19, 60.24, 60.05

.. csv-table:: DNL after calibration, LSB, model, 20 seeds at typ
   :header: line, budget, run

   "MSB mismatch, codes below 256, 512 and 768", "0.45", "0.321"
   "trim residue at the code found", "0.125", "0.144"
   "calibration noise, largest distance from the best code over 33 calibrations", "0.1 LSB rms", "2 codes"
   "extracted coupling (plate_weights)", "0.1", "0.010"
   "largest DNL", "0.7", "0.321"

.. csv-table:: Power at typ, uW, convert bench on transistors
   :header: supply, blocks, budget, run

   VDDB, "bias cell with the VCMT buffer", "18 (bias alone)", 70.7
   VREF, DAC, 22, 17.6
   VDD, "preamplifier, latch, drivers, sampler", 106, 51.5
   all, , "200 (150 planned)", 139.8

.. end of budgets

The DNL of the code below 512 spreads by 0.178 LSB (standard deviation) over the 20 seeds of the run. The kit's capacitor mismatch of 1% over the square root of the area gives 0.1% a unit, so the 16 units of plate 9 against the 15 below it and the LSB array give 16 x 0.001 x sqrt(31) = 0.089 LSB a side and 0.126 LSB for the two sides. The rest is each seed's calibration residue, which also lands at code 511 because it is a 32-code boundary. The model's own test draws 200 arrays without calibration and finds the analytic figure within 15%.

Spectrum on transistors
-----------------------

The spectrum bench runs the whole converter on transistors at one corner, from power-up and calibration through 64 conversions of a continuous sine at -1 dBFS and 484.375 kHz (31 cycles in 64 samples), with a common mode of 0.45 V and 100 Ohm sources. The SNDR of a record is the power of a sine fitted at the known frequency, together with an offset, over the power of what the fit leaves. The same fit is applied to the model's codes at the same sampling instants and search code and to an ideal quantiser of the input at each falling edge of SAMPLE_TOP. The model takes the input through its own sampling path, while the ideal quantiser has none, so its code differences include the delay of that path. The phase of each fit gives the lag of its record behind the ideal quantiser's, which is the delay from the falling edge of SAMPLE_TOP to the effective sampling instant.

The bench is not part of the sign-off configuration and is not run in CI. ``make spectrum`` runs it at the three corners side by side, each for about 40 minutes of CPU, and ``python3 doc/spectrum_table.py`` types out its table from the figures that each run leaves in build/spectrum. No run of the whole record is recorded at this revision.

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

The figures come from ``.ci/run`` on a clean clone of revision bba9a56 with an empty HOME, which ran ``signoff run signoff/dac_array.toml`` (SIGNOFF PASS) and ``signoff run signoff/jinbridge.toml`` (SIGNOFF OPEN, with every failing row in signoff/pending) on an 8-core machine in 22.7 minutes of wall time. The tables and plots were typed out from that run. The records of three attempts for each open row were then named in the configuration, and ``.ci/run`` on a clean clone of revision 299474b gave the same value for every row in 19.2 minutes, with the three open rows reported as unmet and recorded as out of reach. The model bench took 35 to 47 s a run there (its own block simulations and the model), the convert bench 11 to 13 minutes a corner, and the flow bench 2.6 minutes.
