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
      bias (beta multiplier, start-up, VCMT replica and buffer)

Each side has five MSB plates of 1 to 16 units and a sampling unit on its top plate, and five LSB plates of 1 to 16 units with a split termination on the bridge node X. The bridge joins X to the top plate, and four binary trim capacitors (0.36 unit each step) add to the load of X, which lowers the weight of the LSB half. Only the MSB plates and the sampling unit take the input, 32 units a side, with bottom-plate sampling.

Pins
----

.. csv-table::
   :header: pin, direction, function

   "VINP, VINN", analog in, "input, 0 to 0.9 V each, common mode 0.45 V"
   VREF, analog in, "0.9 V reference, decoupled inside by 10 pF"
   "VDD, VSS", supply, "1.08 to 1.32 V, switches, drivers, comparator and sampler"
   VDDB, supply, "the bias cell alone, at the level of VDD"
   CLK, digital in, "16 MHz, 50% duty"
   RST_N, digital in, "low holds the sequencer; rising starts the bias wait and calibration"
   "CODE[9:0]", digital out, "conversion result; a raw calibration result {side, raw[6:0]} while CAL_VALID is high"
   VALID, digital out, "one-period strobe of each conversion result"
   CAL_VALID, digital out, "one-period strobe of each raw calibration result"
   CAL_DONE, digital out, "high once calibration has ended"
   "TRIM[4:0]", digital out, "search code found; the P side uses TRIM[4:1], the N side TRIM[4:1] + TRIM[0], at most 15"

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

Conversion timing
-----------------

.. csv-table::
   :header: periods, activity

   0 to 4, "sampling; the top-plate and bridge reset gates open on the falling edge in period 4, the input gates on the rising edge of period 5"
   5 to 14, "bit trials 9 to 0: the DAC takes the trial code on the rising edge, the preamplifier settles while the latch is in reset (clock high), the latch is set on the falling edge and its decision is registered on the next rising edge"
   15, "the last decision is registered, CODE and VALID are updated, and sampling resumes on the next edge"

Calibration
-----------

RST_N rising starts a wait of 32 periods for the bias, then five trials, one for each bit of the 5-bit search code from the most significant. A trial sets its bit and makes four pairs of conversions with the input gates off. In the first conversion of a pair the P side's LSB array steps against one MSB unit, which leaves the bridge weight error on TOPP, and the N side resolves it with its own LSB array to a quarter unit. The second conversion swaps the sides. The comparator offset enters the two results with opposite signs, so the sum of a pair is twice the weight error free of offset, and its sign keeps or clears the trial bit. Calibration takes 34 + 520 periods (34.6 us), after which CAL_DONE rises and conversions run freely.

The trim only adds load to the bridge node, so a higher search code makes the LSB half lighter. The search code sets the P side to its upper four bits and the N side to the same code or one more, which moves the differential weight in steps of about 0.17 LSB.

Results
-------

Every figure comes from one whole sign-off run of both configurations on a clean clone, named under Runs. "schematic, extracted array" marks a transistor bench that simulates the capacitance-only extraction of the drawn DAC array with every other block as its schematic, "model, extracted array" the model of errors and noise with the weights of that extraction, "RTL" the sequencer's bench in Icarus Verilog, and "flow" the routed sequencer. Two values in a cell are the row's two `at` settings (temperature -40 and 85 C for bias_startup, supply 1.08 and 1.32 V for the _supply rows). The margin is the worst value's distance inside its limit, and a negative margin is a miss. The rows without a margin are printed only.

.. results: typed out by doc/results.py
.. end of results

Open items
----------

Open rows are listed in signoff/pending with their reasons, and each has three recorded attempts in the design notes.

Budgets
-------

The budgets of the plan are set beside the run's figures line by line. The noise and distortion lines come from the model bench at each corner, each error alone at the input of a -1 dBFS, 497.8 kHz sine: quantization is the ideal converter's, the comparator line is the .noise estimate over the input gain, kT/C is that of the top plate's capacitance at the corner, the sampling line is what the on-resistance Ron(v) leaves once a plain delay is taken out, and the residual line is the static error of the calibrated DAC with the top plates' leakage over an ideal converter's quantization. The DNL lines come from the 20 seeds at typ.

.. budgets: typed out by doc/results.py
.. end of budgets

Power
-----

Power is the mean over the six ramp conversions of the convert bench at typ, on transistors, split by supply. VDDB feeds the bias cell alone and VREF the DAC. The specification bounds the total at typ.

Plots
-----

.. image:: plots/model_linearity.png

.. image:: plots/model_spectrum.png

.. image:: plots/trim_table.png

.. image:: plots/sampler_ron.png

.. image:: plots/dac_array_layout.png

The DNL and INL are those of the seed with the largest DNL, the spectrum that of the corner with the lowest SNDR, both from the model bench. The trim table is the dac bench's on the extracted array at typ, and the on-resistance the sampler bench's at typ. The plots are typed out by ``python3 doc/plots.py build/signoff/jinbridge/spec`` from the run below, and the layout by ``make layout_plot``.

Runs
----
