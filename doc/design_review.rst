Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a second reading of the plan against the specification added three cases (rows 12 to 14). The first transistor cut was then reviewed by reading its netlists, benches, logic and measurement code and by short diagnosis runs (rows 15 to 20). The built converter was reviewed in the same way, with one operating-point run of the bias and preamplifier at ff, 85 C and 1.08 V (rows 21 to 28), and its low-power revision by reading and by the saved runs of a clean-clone sign-off run, over the model bench's mismatch seeds and at ff, 85 C and 1.08 V (rows 29 to 33). Every row gives the failing case, its severity, the fix now in the design, and the run or test that covers it. Rows still open are listed in signoff/pending.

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
     - The hold bench takes VCMT from the bias cell, and the top-plate reset gates are 1 um with a bootstrapped gate. VCMT now comes from VREF (row 22), which holds the plate high enough.
     - hold at every corner and both supply ends (hold_droop, hold_droop_supply), and the model's spectrum with the leakage of its corner (sndr).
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
   * - 21
     - NCASC and PCASC come from single diodes run far above threshold while the cascodes they bias sit about 70 mV above it, so at ff, 85 C and 1.08 V the PMOS output cascodes sit 61 mV inside triode and the common-mode loop stops regulating (worst margin -60.8 mV).
     - serious
     - NCASC and PCASC come from self-cascodes, each a copy of the cascode it biases at its current density over a short triode device whose gate is tied to the same node. The smallest saturation margin is 57 mV or more at every corner and both supply ends.
     - preamp_loop at every corner and both supply ends (preamp_headroom, preamp_headroom_supply, preamp_stability), comp_speed at slow_cold (comparator_speed).
   * - 22
     - VCMT was built as I·R + Vgs and spread from 0.294 to 0.413 V over the corners and supply ends, and the hold droop follows VCMT with about 39 mV an e-fold, so the droop needed 0.371 V or more at fast_hot.
     - serious
     - VCMT is 3/7 of VREF from seven matched rsil units into the follower, 0.382 to 0.386 V over every corner and supply end. A switch that shorts the top plates while they reset was tried and not kept, because its leakage while they are held doubled the droop (design notes, Top plates shorted while they reset).
     - preamp_loop (vcmt, vcmt_supply), hold at every corner and both supply ends (hold_droop, hold_droop_supply), convert (plate_low).
   * - 23
     - The VCMT buffer took about 53 uW and the preamplifier about 47 uW of the 139.8 uW at typ, sized for a reset kick and a speed that the converter does not need.
     - moderate
     - The VCMT follower runs at two mirror units (3.8 uA at typ), since the two sides' reset currents cancel at VCMT but for their common mode. The preamplifier runs at a quarter of its current with 25 fF of cap_cmim on each output, and its outputs and fold nodes are equalized from the latch's decision until about 5 ns into the next reset, so an overload of the last trial no longer has to be slewed back. The latch also fires in the last sampling period, with its decision dropped, so the first trial starts equalized too. The bias core runs at half its current and its branches at a quarter unit. A short of the top plates while they reset was not kept (row 22).
     - convert at typ (power, with its split by VDD, VDDB and VREF), vcmt_loop (vcmt_recovery, vcmt_stability), comp_speed, comp_noise (comparator_noise and its stretch row) and preamp_loop (preamp_stability) at every corner.
   * - 24
     - The six ramp levels sat 0.13 to 0.44 LSB from their transitions, so the ramp error was a fixed 0.367 LSB and the model agreement could not see an error below 0.13 LSB.
     - moderate
     - Each level stands a quarter LSB below or above the transition into codes 32, 256, 384, 512, 768 and 992 in turn, so the ideal transfer reads 0.25 LSB. A transistor spectrum outside CI puts the SNDR of 64 conversions of a near-Nyquist sine beside the model's.
     - convert at every corner (ramp_typ, ramp_corners, model_agreement), tests/test_convert.py on the levels, ``make spectrum``.
   * - 25
     - No run showed the whole converter calibrating and converting at ff, 85 C and 1.08 V, where headroom, VCMT and droop are all worst.
     - moderate
     - convert also runs on the fast_hot corner at 1.08 V.
     - calibration_low_supply and ramp_low_supply.
   * - 26
     - The model named scipy in its requirements and imported none of it, while it searched transitions and estimated spectra by hand.
     - minor
     - The transition search uses scipy's root finder and the spectrum scipy's periodogram, with the same figures to their resolution.
     - tests/test_model.py.
   * - 27
     - ``make convert`` on a fresh clone stopped after 22 s, because its target did not build the drawn array that its configuration reads.
     - moderate
     - convert depends on the cosimulated sequencer and the layout, model on the layout, and spectrum and crossings on both.
     - ``make convert`` on a fresh clone.
   * - 28
     - The start-up bench timed its slow ramp against a dc sweep that reached its point at slow_cold and -40 C only by ngspice's transient fallback, so a reference in the zero-current state could hide a start-up that never happened.
     - moderate
     - The reference sweep runs down from the full supply with the transient fallback switched off, ends short at a point that does not converge, and the bench prints no figure when the tail unit's reference current is below half its nominal value.
     - startup at every corner and both temperature ends (bias_startup).
   * - 29
     - Through the bias wait the DAC sat at the sampling codes, and the first calibration conversion's reset codes came with the top-plate reset gates on, about 2 pC of common-mode charge against a follower that sources 3.8 uA. VCMT read 0.240 V at the first calibration release at typ and 0.224 V at slow_cold. At the first conversion after calibration the N side's change of reset code kicked VCMT the other way, to 0.450 and 0.470 V at the release.
     - moderate
     - The sequencer holds the first calibration conversion's reset codes from reset through the bias wait, and holds the top plates at the sampling codes for 32 periods before CAL_DONE rises. A step of the plates while they float does not help, because the charge that a top plate draws at a reset is set by the change of its reset code.
     - convert prints VCMT at every top-plate release from the first calibration conversion through the first conversion after it (vcmt_release_low, vcmt_release_high, vcmt_release_low_supply). vcmt_loop kicks both sides' plate 9 alike and prints the common-mode recovery (vcmt_recovery_common, printed). The logic bench checks the wait codes, the step into calibration and the settling periods.
   * - 30
     - Each of the preamplifier's load diodes carried 0.11 uA, 12% of its branch, as the difference of three mirrored currents, so a few mV of offset starved one of them. Over 20 seeds the gain ran from 28.2 to 45.7 dB against a nominal 28.9 dB, and at one seed a diode carried 0.02 nA with a saturation margin of -116 mV.
     - serious
     - Each load diode goes to VSS in strong inversion and carries about half of its branch (0.59 uA against 0.60 uA in its cascode at typ). The common-mode loop drives part of each top source, and the folding sinks are longer for their matching.
     - comp_noise and preamp_loop over 20 seeds (preamp_gain_seeds, preamp_headroom_seeds, preamp_stability_seeds), comp_speed_seeds at slow_cold with 1 mV beyond each seed's own offset (comparator_speed_seeds), and the corner rows comparator_noise, comparator_speed, comparator_memory, preamp_headroom, preamp_headroom_supply and preamp_stability.
   * - 31
     - At ff, 85 C and 1.08 V calibration ended one code from its best and the ramp read 384 and 768 where the ideal transfer reads 383 and 767. The equalizer's release was timed by the bias current, which rises with fast process and heat, while the plate drivers slow down at the low supply, so the preamplifier let go 6.4 ns before the top plates had settled to 0.1 LSB and integrated the tail of the DAC step.
     - moderate
     - The equalizer's hold node discharges through a copy of a plate driver's switch at its gate drive from VDD and two rsil units, so the release follows the drivers and the cap corner and comes after the plates settle at every corner and supply end.
     - comp_release at every corner and both supply ends (equalizer_release). convert prints the release margin against the settled bottom plates in every trial, and holds calibration, the ramp, the agreement with the model and the boundary error at ff, 85 C and 1.08 V (calibration_low_supply, ramp_low_supply, model_agreement_low_supply, boundary_error_low_supply).
   * - 32
     - With four conversion pairs a trial the model's calibration ended two codes from the best in about one noisy draw in two hundred at some seeds, so model_trim failed on a rare draw, with one draw a seed deciding the row.
     - moderate
     - Eight pairs a trial (the sequencer's PAIRS parameter), 69.1 us of calibration at power-up with the 32 settling periods of row 29. The model runs 100 noisy calibrations a seed side by side and counts those that end more than one code from the best.
     - model at 20 seeds (model_trim, model_trim_far, model_trim_spread), tests/test_model.py, the logic bench with one and eight pairs.
   * - 33
     - The design notes carried a leftover merge marker and a title underline shorter than its title, and the crossings page predated the present bias, VCMT and comparator.
     - minor
     - Both removed, and ``make crossings`` was rerun on this revision.
     - The crossings page names its run.
