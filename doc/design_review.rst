Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a second reading of the plan against the specification added three cases (rows 12 to 14). Every row gives the failing case, its severity, the fix now in the design, and the run or test that covers it. "Not yet built" marks a covering part that does not exist yet; such parts are listed in signoff/pending.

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
     - convert prints both raw codes of every trial and fails on a raw code at an end of its range (calibration_typ, calibration_corners). The logic bench runs the calibration with bridge errors and comparator offsets of both signs. The model's sweep of bridge error against offset is not yet built.
   * - 2
     - When the LSB array samples the input, the bridge node swings about 0.85 V each way, its reset switch and junctions conduct below VSS and charge is lost.
     - serious
     - Only the MSB plates and one sampling unit take the input. The LSB plates sit at their midscale code while sampling, and in calibration the LSB array only steps up, with only NMOS devices on the bridge node. The top plates are held at VCMT through reset and the bias wait, the sampled plates are parked at midscale for half a period before the input gates close, and the NMOS plate switches match the PMOS on-resistance, so switching transients stay inside the supply.
     - convert prints the lowest and highest voltages of TOPP, TOPN, XP and XN, held by the rows plate_low and top_headroom.
   * - 3
     - A long-channel reset switch leaks in subthreshold at fast_hot while a top plate sits at about -0.13 V, which moves the held charge by several LSB.
     - serious
     - Short-channel NMOS reset switches on TOPP, TOPN, XP and XN, and VCMT of 0.30 V or more. The gates widened for the ramp error leak too much at fast_hot, which is open in signoff/pending.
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
     - dnl on the model with 20 seeds. Not yet built.
   * - 6
     - The LSB-array weight goes as 1/C_X, so equal trim units give steps that shrink across the range, and a unit sized on the mean step is too coarse at code 0.
     - moderate
     - The trim unit is sized on the largest step. With the two-sided code of row 14 the span of ±2 LSB is also reached.
     - dac bench (trim_step, trim_reach_light, trim_reach_heavy) at every corner. The extracted array is not yet built.
   * - 7
     - A 1 us wait after reset equals the start-up limit, so a slow start at -40 C lets the first trials run on a weak preamplifier.
     - moderate
     - A 32-period (2 us) wait. The convert bench ramps the supply before RST_N is released.
     - convert prints the bias current when calibration starts. startup at -40 and 85 C (bias_startup). The crossing of fast and hot at 1.08 V is not yet run.
   * - 8
     - At ss, 1.08 V and -40 C both devices of a plain transmission gate are near threshold for inputs of 0.5 to 0.6 V, and the Ron bump sets the distortion above the noise budget.
     - serious
     - Each NMOS gate is bootstrapped to the input plus VDD by one bootstrap circuit a side.
     - sampler bench at every corner (sampler_bump). The model's Ron(v) spectrum is not yet built.
   * - 9
     - A plate-9 route crossing the top-plate strap adds about 0.25 LSB to every seed, which the DNL budget has no line for.
     - serious
     - A 0.1 LSB budget line for extraction, with the bottom plates under a grounded shield.
     - Model bench with the extracted weights. Not yet built.
   * - 10
     - Comparator noise gives a single pair of calibration conversions about 0.2 LSB rms, so a trial 1.5 steps from the crossing decides wrongly about 4% of the time.
     - moderate
     - Four pairs a trial by default, set by the sequencer parameter PAIRS. The transistor convert bench runs one pair because devices are silent in a transient.
     - logic bench with PAIRS of 4 and seeded comparator noise. The model's spread of trim codes is not yet built.
   * - 11
     - At 40 dB of preamplifier gain the output time constant is about 25 ns at slow_cold, so a 1 mV input cannot overturn the previous full-scale decision in time.
     - moderate
     - Gain of 20 to 26 dB.
     - comp_speed at slow_cold (comparator_speed), comp_noise at every corner.
   * - 12
     - A resolving side that starts at midscale reads the step across the midcode carry. The pair then measures the bridge error plus the plate-9 mismatch, and the search settles on the wrong weight. A 5 LSB offset with 0.3 LSB of bridge error shows it.
     - serious
     - The resolving side starts at code 528 (plates 9 and 4 at VREF) and its result is counted from there, so offsets within 16 LSB stay inside the LSB array.
     - logic bench (plate codes of every calibration phase, offsets of both signs). The model with mismatch is not yet built.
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
