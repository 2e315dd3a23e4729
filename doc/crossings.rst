Crossings
=========

Each block's shortest bench was run once at revision b9ff60a at the crossings of the specified ranges that lie beyond the three sign-off corners, by ``make crossings`` (``signoff sim crossings/jinbridge_crossings.toml BENCH --corner C --samples 0``, schematic cells with the extracted DAC array where the configuration gives its layout). The crossing of slow process and cold is the slow_cold sign-off corner itself, so it is not repeated here. Every row is listed as the run reported it, met or not.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - fast_hot_low
     - ff transistors, 1.08 V, 85 C, bcs passives
   * - slow_cold_high
     - ss transistors, 1.32 V, -40 C, wcs passives
   * - slow_bcs
     - ss transistors, 1.08 V, -40 C, bcs passives
   * - fast_wcs
     - ff transistors, 1.32 V, 85 C, wcs passives

sampler
-------

Block: sampler.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 15.262 Ohm
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 9.4303 Ohm
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 23.342 Ohm
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 8.4868 Ohm
     - met on the schematic (fast_wcs)

hold
----

Block: sampler and DAC.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 0.17242 LSB
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - hold_droop at both ends of the supply range, with each corner's process and temperature; fast process, 85 C and 1.08 V is where VCMT, and so the held top plate, is lowest
     - at most 0.25
     - 0.18107 LSB
     - met on the schematic (fast_hot_low vdd=1.32)
   * - slow_cold_high
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 0.00070084 LSB
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - hold_droop at both ends of the supply range, with each corner's process and temperature; fast process, 85 C and 1.08 V is where VCMT, and so the held top plate, is lowest
     - at most 0.25
     - 0.00070084 LSB
     - met on the schematic (slow_cold_high vdd=1.32)
   * - slow_bcs
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 0.00046008 LSB
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - hold_droop at both ends of the supply range, with each corner's process and temperature; fast process, 85 C and 1.08 V is where VCMT, and so the held top plate, is lowest
     - at most 0.25
     - 0.00075453 LSB
     - met on the schematic (slow_bcs vdd=1.32)
   * - fast_wcs
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 0.15997 LSB
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - hold_droop at both ends of the supply range, with each corner's process and temperature; fast process, 85 C and 1.08 V is where VCMT, and so the held top plate, is lowest
     - at most 0.25
     - 0.15997 LSB
     - met on the schematic (fast_wcs vdd=1.32)

dac
---

Block: DAC and drivers.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17334 LSB
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.2714 LSB
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.282 LSB
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17532 LSB
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.5303 LSB
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.0997 LSB
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17343 LSB
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.2447 LSB
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.3082 LSB
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17529 LSB
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.5308 LSB
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.0996 LSB
     - met on the schematic (fast_wcs)

comp_speed
----------

Block: comparator.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 0.7067 ns
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 0.9023 ns
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 1.3367 ns
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 0.5657 ns
     - met on the schematic (fast_wcs)

comp_offset
-----------

Block: comparator.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0003 mV
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0003 mV
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0039 mV
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0021 mV
     - met on the schematic (fast_wcs)

comp_noise
----------

Block: comparator.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 125.79 uVrms
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - comparator_noise_stretch
     - at most 150
     - 125.79 uVrms
     - met on the schematic (stretch) (fast_hot_low)
   * - slow_cold_high
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 90.796 uVrms
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - comparator_noise_stretch
     - at most 150
     - 90.796 uVrms
     - met on the schematic (stretch) (slow_cold_high)
   * - slow_bcs
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 98.067 uVrms
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - comparator_noise_stretch
     - at most 150
     - 98.067 uVrms
     - met on the schematic (stretch) (slow_bcs)
   * - fast_wcs
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 118.79 uVrms
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - comparator_noise_stretch
     - at most 150
     - 118.79 uVrms
     - met on the schematic (stretch) (fast_wcs)

comp_release
------------

Block: comparator with the drivers and DAC.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - release of the preamplifier's equalizer less the last time TOPP - TOPN stood more than 0.1 LSB from its set-edge value, in the two bit trials that end at a small residual. The row runs at the nominal draw, so 1 ns is kept for the release delay's spread over mismatch.
     - at least 1
     - 3.8033 ns
     - met on the schematic (fast_hot_low vdd=1.08)
   * - slow_cold_high
     - release of the preamplifier's equalizer less the last time TOPP - TOPN stood more than 0.1 LSB from its set-edge value, in the two bit trials that end at a small residual. The row runs at the nominal draw, so 1 ns is kept for the release delay's spread over mismatch.
     - at least 1
     - 2.6108 ns
     - met on the schematic (slow_cold_high vdd=1.32)
   * - slow_bcs
     - release of the preamplifier's equalizer less the last time TOPP - TOPN stood more than 0.1 LSB from its set-edge value, in the two bit trials that end at a small residual. The row runs at the nominal draw, so 1 ns is kept for the release delay's spread over mismatch.
     - at least 1
     - 1.2112 ns
     - met on the schematic (slow_bcs vdd=1.32)
   * - fast_wcs
     - release of the preamplifier's equalizer less the last time TOPP - TOPN stood more than 0.1 LSB from its set-edge value, in the two bit trials that end at a small residual. The row runs at the nominal draw, so 1 ns is kept for the release delay's spread over mismatch.
     - at least 1
     - 6.9249 ns
     - met on the schematic (fast_wcs vdd=1.08)

preamp_loop
-----------

Block: preamplifier.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 80.697 deg
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 62.382 mV
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.38092 V
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 62.382 mV
     - met on the schematic (fast_hot_low vdd=1.08)
   * - fast_hot_low
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.38159 V
     - met on the schematic (fast_hot_low vdd=1.32)
   * - slow_cold_high
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 76.822 deg
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 81.586 mV
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.38664 V
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 61.392 mV
     - met on the schematic (slow_cold_high vdd=1.08)
   * - slow_cold_high
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.38664 V
     - met on the schematic (slow_cold_high vdd=1.32)
   * - slow_bcs
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 77.687 deg
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 81.195 mV
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.38646 V
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 81.195 mV
     - met on the schematic (slow_bcs vdd=1.08)
   * - slow_bcs
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.38709 V
     - met on the schematic (slow_bcs vdd=1.32)
   * - fast_wcs
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 81.527 deg
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 108.78 mV
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.38094 V
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 91.987 mV
     - met on the schematic (fast_wcs vdd=1.08)
   * - fast_wcs
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.38094 V
     - met on the schematic (fast_wcs vdd=1.32)

vcmt_loop
---------

Block: bias.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 105.02 deg
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - the MSB plates and sampling units of both sides step by VREF/2 in opposite directions with the reset gates on, as a full-scale input step between two samples moves them, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 17.893 ns
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - plate 9 of both sides steps by VREF/2 the same way with the reset gates on, about 2.2 pC of common-mode charge, the size that the top plates draw when they first connect in the bias wait, to VCMT back within 1 mV; printed against the 35.5 periods from that connection to the first calibration release, because the sequencer makes no common-mode step at any later release
     - at most 2218.75
     - 1779.8 ns
     - met on the schematic (stretch) (fast_hot_low)
   * - slow_cold_high
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 105.87 deg
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - the MSB plates and sampling units of both sides step by VREF/2 in opposite directions with the reset gates on, as a full-scale input step between two samples moves them, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 14.697 ns
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - plate 9 of both sides steps by VREF/2 the same way with the reset gates on, about 2.2 pC of common-mode charge, the size that the top plates draw when they first connect in the bias wait, to VCMT back within 1 mV; printed against the 35.5 periods from that connection to the first calibration release, because the sequencer makes no common-mode step at any later release
     - at most 2218.75
     - 1956.5 ns
     - met on the schematic (stretch) (slow_cold_high)
   * - slow_bcs
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 106.09 deg
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - the MSB plates and sampling units of both sides step by VREF/2 in opposite directions with the reset gates on, as a full-scale input step between two samples moves them, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 181.64 ns
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - plate 9 of both sides steps by VREF/2 the same way with the reset gates on, about 2.2 pC of common-mode charge, the size that the top plates draw when they first connect in the bias wait, to VCMT back within 1 mV; printed against the 35.5 periods from that connection to the first calibration release, because the sequencer makes no common-mode step at any later release
     - at most 2218.75
     - 1791.2 ns
     - met on the schematic (stretch) (slow_bcs)
   * - fast_wcs
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 105.13 deg
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - the MSB plates and sampling units of both sides step by VREF/2 in opposite directions with the reset gates on, as a full-scale input step between two samples moves them, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 13.153 ns
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - plate 9 of both sides steps by VREF/2 the same way with the reset gates on, about 2.2 pC of common-mode charge, the size that the top plates draw when they first connect in the bias wait, to VCMT back within 1 mV; printed against the 35.5 periods from that connection to the first calibration release, because the sequencer makes no common-mode step at any later release
     - at most 2218.75
     - 2158.8 ns
     - met on the schematic (stretch) (fast_wcs)

startup
-------

Block: bias.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.2607 us
     - met on the schematic (fast_hot_low temp=85)
   * - slow_cold_high
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.3612 us
     - met on the schematic (slow_cold_high temp=85)
   * - slow_bcs
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.3427 us
     - met on the schematic (slow_bcs temp=85)
   * - fast_wcs
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.325 us
     - met on the schematic (fast_wcs temp=85)

cal_probe
---------

Block: whole converter.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Limit
     - Value
     - Status
   * - fast_hot_low
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.13818 LSB
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.085518 LSB
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.11175 LSB
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.085868 LSB
     - met on the schematic (fast_wcs)
