Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a second reading of the plan against the specification added three cases (rows 12 to 14). The first transistor cut was then reviewed by reading its netlists, benches, logic and measurement code and by short diagnosis runs (rows 15 to 20). Every row gives the failing case, its severity, the fix now in the design, and the run or test that covers it. Rows still open are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one drive code for both sides, the LSB array under measurement also resolves the residue, every trial reads 0 or 31 and the trim always ends at 0 or 15.
     - serious
     - Separate DAC_P and DAC_N codes. One side steps one MSB unit against its whole LSB array while the other side resolves the step, and the second conversion of the pair swaps the sides so the comparator offset cancels.
     - convert prints both raw codes of every trial and fails on a raw code at an end of its range (calibration_typ, calibration_corners). The logic bench runs the calibration with bridge errors and comparator offsets of both signs. A model test (tests/test_model.py) sweeps the bridge error from -2 to +2 LSB against offsets of ±10 mV and requires the trim within one code of the best.
   * - 2
     - When the LSB array samples the input, the bridge node swings about 0.85 V each way, its reset switch and junctions conduct below VSS and charge is lost.
     - serious
     - Only the MSB plates and one sampling unit take the input. The LSB plates sit at their midscale code while sampling, and in calibration the LSB array only steps up, with only NMOS devices on the bridge node. The top plates are held at VCMT through reset and the bias wait, the sampled plates are parked at midscale for half a period before the input gates close, and the NMOS plate switches match the PMOS on-resistance, so switching transients stay inside the supply.
     - convert prints the lowest and highest voltages of TOPP, TOPN, XP and XN, held by the rows plate_low and top_headroom.
   * - 3
     - A long-channel reset switch leaks in subthreshold at fast_hot while a top plate sits at about -0.13 V, which moves the held charge by several LSB.
     - serious
     - Short-channel NMOS reset switches on TOPP, TOPN, XP and XN, and VCMT of 0.30 V or more. Row 18 revises this case.
     - hold bench at every corner (hold_droop), vcmt, and the end codes of the ramp in ramp_corners.
   * - 4
     - A fixed VCMT with a cascoded tail leaves the preamplifier tail in triode at ss, 1.08 V and -40 C, so gain and speed collapse at the corner of comparator_speed.
     - moderate
     - Long uncascoded tail, input channels of 0.5 um or more with wells on the common source, and a VCMT replica that tracks the input pair.
     - preamp_loop prints the saturation margin of every preamplifier device (preamp_headroom) and VCMT (vcmt); comparator_speed at slow_cold.
   * - 5
     - With 60 fF units the worst of 20 seeds reaches about 0.55 LSB of midcode DNL, and the calibration residue takes the total over 0.7 LSB.
     - serious
     - 150 fF units, a residue resolved to a quarter unit and a trim step of 0.25 LSB or less.
     - dnl on the model with the extracted array and 20 seeds (and dnl_corners at every corner); the model bench prints the DNL below codes 256, 512 and 768 of each seed, and a model test compares the spread of 200 drawn arrays at the midcode transition with the analytic sigma.
   * - 6
     - The LSB-array weight goes as 1/C_X, so equal trim units give steps that shrink across the range, and a unit sized on the mean step is too coarse at code 0.
     - moderate
     - The trim unit is sized on the largest step. With the two-sided code of row 14 the span of ±2 LSB is also reached.
     - dac bench on the extracted array (trim_step, trim_reach_light, trim_reach_heavy) at every corner, and 20 mismatch seeds at typ (trim_residue, trim_best_inside).
   * - 7
     - A 1 us wait after reset equals the start-up limit, so a slow start at -40 C lets the first trials run on a weak preamplifier.
     - moderate
     - A 32-period (2 us) wait. The convert bench ramps the supply before RST_N is released.
     - convert prints the bias current when calibration starts. startup at -40 and 85 C (bias_startup). The crossing of fast and hot at 1.08 V is run by make crossings (doc/crossings.rst), where startup and cal_probe hold.
   * - 8
     - At ss, 1.08 V and -40 C both devices of a plain transmission gate are near threshold for inputs of 0.5 to 0.6 V, and the Ron bump sets the distortion above the noise budget.
     - serious
     - Each NMOS gate is bootstrapped to the input plus VDD by one bootstrap circuit a side.
     - sampler bench at every corner (sampler_bump). The model takes Ron(v) from its own sampler deck into the spectrum's sampling instants (sndr).
   * - 9
     - A plate-9 route crossing the top-plate strap adds about 0.25 LSB to every seed, which the DNL budget has no line for.
     - serious
     - A 0.1 LSB budget line for extraction, with the bottom plates under a grounded shield.
     - array_weights on the extracted array at every corner (msb_error in the dac_array configuration, plate_weights in the converter's). The model bench prints each plate's weight on the extracted array in units.
   * - 10
     - Comparator noise gives a single pair of calibration conversions about 0.2 LSB rms, so a trial 1.5 steps from the crossing decides wrongly about 4% of the time.
     - moderate
     - Four pairs a trial by default, set by the sequencer parameter PAIRS. The transistor convert bench runs one pair because devices are silent in a transient.
     - logic bench with PAIRS of 4 and seeded comparator noise. The model runs four pairs with the comparator noise of its corner and prints the spread of the trim code over 33 calibrations (model_trim, 20 seeds).
   * - 11
     - At 40 dB of preamplifier gain the output time constant is about 25 ns at slow_cold, so a 1 mV input cannot overturn the previous full-scale decision in time.
     - moderate
     - Gain of 20 to 26 dB.
     - comp_speed at slow_cold (comparator_speed), comp_noise at every corner.
   * - 12
     - A resolving side that starts at midscale reads the step across the midcode carry. The pair then measures the bridge error plus the plate-9 mismatch, and the search settles on the wrong weight. A 5 LSB offset with 0.3 LSB of bridge error shows it.
     - serious
     - The resolving side starts at code 528 (plates 9 and 4 at VREF) and its result is counted from there, so offsets within 16 units of one side's LSB array, about 8 LSB or 14 mV referred to the input, stay inside the LSB array.
     - logic bench (plate codes of every calibration phase, offsets of both signs). The model calibrates each of 20 mismatch seeds with the offset of its own comparator deck (dnl, model_trim).
   * - 13
     - A calibration that ends five codes from the right one still reads as settled, and the ramp stays within its 2 LSB limit. A sequencer that ignores the second conversion also passes on nominal transistors, which have no offset.
     - serious
     - trim_settled also requires the code to lie within one of the best code of the DAC bench at the same corner, and the logic bench calibrates with comparator offsets of both signs.
     - convert (trim_settled against the best code, calibration_typ, calibration_corners), logic bench, and the tests of the convert measurements.
   * - 14
     - Four additive trim bits with a step of 0.25 LSB span only about +1.8 and -1.6 LSB, so a bridge drawn 1.9 LSB heavy leaves 0.3 LSB at every 32-code boundary.
     - moderate
     - A 5-bit search code. The N side takes the P side's 4-bit code or one more, so trim units of about 0.35 LSB give differential steps of about 0.175 LSB and a span beyond ±2 LSB.
     - dac bench (trim_step, trim_reach_light, trim_reach_heavy), logic bench.
   * - 15
     - The set-reset latch that holds DECISION hangs on the regenerating nodes and loads them by the state it holds, so the comparator favours its last decision (trips at ±0.72 mV at fast_hot against 0.01 mV of offset). Calibration reads DECISION with opposite meaning on the two sides, so the pair adds this memory, and at fast_hot the search settled on code 20 where the best is 15.
     - serious
     - The regenerating nodes drive the set-reset latch through an inverter a side, so they see the same load after every reset.
     - comp_offset ramps both ways and prints offset and memory apart (comparator_memory at every corner); cal_probe compares each calibration pair with the dac table at its held code (calibration_reading); convert's trim_settled and boundary_error at every corner; a planted fault hangs the latch back on the regenerating nodes.
   * - 16
     - Equal sampling codes with complementary trial codes balance at 511.5 + Vdiff/LSB, so an error-free converter returns floor(511.5 + Vdiff/LSB) where the specified transfer is floor(512 + Vdiff/LSB).
     - moderate
     - The N side samples one LSB-array unit below midscale (plates 0 to 3 at VREF), which moves the balance by half an LSB and keeps both bridge nodes to a 16-unit step at the first trial.
     - the logic bench's conversion cases at (D - 511.5) LSB and at ±0.1 LSB around transitions; convert's ramp codes against the specified transfer.
   * - 17
     - The ramp moved at 0.34 mV/ns through the sampling instant, so the sampling path's delay read as up to 0.85 LSB of code error, and the top-plate reset gates were widened to 6 um against it.
     - moderate
     - The ramp levels stand still from two and a half periods before SAMPLE_TOP falls until a period after, and the bench fails if the input moves there. The reset gates are sized for settling and leakage, with their gate bootstrapped (see the design notes).
     - convert at every corner (ramp_typ, ramp_corners, top_headroom); the bench's stillness check and its test.
   * - 18
     - A top plate below VSS leaks through its reset gate in subthreshold (71 nA at 6 um, ff, 85 C, 80 mV below VSS), and the hold bench used an ideal 0.35 V where the corner's VCMT is lower.
     - serious
     - The hold bench takes VCMT from the bias cell, and the top-plate reset gates are 1 um with a bootstrapped gate. The droop is still over its limit at fast_hot and stays open with its three attempts, until VCMT, the swing or the gate's off level is taken up.
     - hold at every corner (hold_droop, listed in signoff/pending), and the model's spectrum with the leakage of its corner (sndr).
   * - 19
     - VALID strobed every raw calibration result, so a consumer that latches CODE on VALID took them for samples.
     - moderate
     - VALID strobes conversions only, and the raw results leave on CAL_VALID.
     - the logic bench (VALID low until CAL_DONE, ten CAL_VALID strobes a calibration at one pair and forty at four, none after CAL_DONE); convert and cal_probe read the raw results on CAL_VALID.
   * - 20
     - The VCMT buffer had no stability figure, start-up was measured on the total supply current (which includes charging the decoupling capacitors), and comp_speed would pass a latch that flips at the reset edge.
     - moderate
     - A loop bench for the VCMT buffer with a reset kick, start-up measured on a bias output current and on VCMT from VDDB at 90% with a fast and a slow supply ramp, and a resolve time counted only after the set edge.
     - vcmt_loop (vcmt_stability, vcmt_recovery), startup (bias_startup at -40 and 85 C), comp_speed (comparator_speed).
