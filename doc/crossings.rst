Crossings
=========

Each block's shortest bench was run once at the crossings of the specified ranges that lie beyond the three sign-off corners, by ``make crossings`` (``signoff sim crossings/jinbridge_crossings.toml BENCH --corner C --samples 0``, schematic cells with the extracted DAC array where the configuration gives its layout). The crossing of slow process and cold is the slow_cold sign-off corner itself, so it is not repeated here. Every row is listed as the run reported it, met or not.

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
     - 15.365 Ohm
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 9.208 Ohm
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 23.014 Ohm
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - spread of the input gates' on-resistance from 0 to 0.9 V, which sets the sampling distortion (-65 dB budget)
     - at most 150
     - 8.5696 Ohm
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
     - 1.8034 LSB
     - missed on the schematic (fast_hot_low)
   * - slow_cold_high
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 0.00026683 LSB
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 9.8103e-05 LSB
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - change of the lowest top plate over ten bit periods with its reset gate off
     - at most 0.25
     - 0.78598 LSB
     - missed on the schematic (fast_wcs)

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
     - 0.17335 LSB
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.2706 LSB
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.2822 LSB
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17537 LSB
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.5305 LSB
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.0994 LSB
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17341 LSB
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.2447 LSB
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.3077 LSB
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - largest change of the differential 32-code weight between neighbouring search codes
     - at most 0.25
     - 0.17531 LSB
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - weight error of a light bridge that the trim still corrects, at search code 0
     - at least 2
     - 2.5305 LSB
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - weight error of a heavy bridge that the trim still corrects, at search code 31
     - at least 2
     - 2.0995 LSB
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
     - 0.6728 ns
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 0.943 ns
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 1.3078 ns
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - set edge to a full logic level for a 1 mV input, after an opposite full-scale input, transistors
     - at most 12
     - 0.5673 ns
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
     - 0.0039 mV
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0039 mV
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0039 mV
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - half the difference of the upward and downward trip points of a two-way input ramp, as a magnitude
     - at most 0.05
     - 0.0039 mV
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
     - 189.23 uVrms
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - comparator_noise_stretch
     - at most 150
     - 189.23 uVrms
     - missed on the schematic (stretch) (fast_hot_low)
   * - slow_cold_high
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 197.35 uVrms
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - comparator_noise_stretch
     - at most 150
     - 197.35 uVrms
     - missed on the schematic (stretch) (slow_cold_high)
   * - slow_bcs
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 200.75 uVrms
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - comparator_noise_stretch
     - at most 150
     - 200.75 uVrms
     - missed on the schematic (stretch) (slow_bcs)
   * - fast_wcs
     - .noise estimate, 1 kHz to 1 GHz at the preamplifier output over its gain, schematic loaded by the extracted DAC
     - at most 250
     - 208.09 uVrms
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - comparator_noise_stretch
     - at most 150
     - 208.09 uVrms
     - missed on the schematic (stretch) (fast_wcs)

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
     - 67.274 deg
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - -60.803 mV
     - missed on the schematic (fast_hot_low)
   * - fast_hot_low
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.29353 V
     - missed on the schematic (fast_hot_low)
   * - fast_hot_low
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - -60.803 mV
     - missed on the schematic (fast_hot_low vdd=1.08)
   * - fast_hot_low
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.29353 V
     - missed on the schematic (fast_hot_low vdd=1.08)
   * - slow_cold_high
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 59.909 deg
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 130.91 mV
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.41315 V
     - missed on the schematic (slow_cold_high)
   * - slow_cold_high
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 98.518 mV
     - met on the schematic (slow_cold_high vdd=1.08)
   * - slow_cold_high
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.41315 V
     - missed on the schematic (slow_cold_high vdd=1.32)
   * - slow_bcs
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 61.917 deg
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 62.295 mV
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.38904 V
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 62.295 mV
     - met on the schematic (slow_bcs vdd=1.08)
   * - slow_bcs
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.42218 V
     - missed on the schematic (slow_bcs vdd=1.32)
   * - fast_wcs
     - phase margin of the preamplifier common-mode feedback loop
     - at least 45
     - 46.51 deg
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - smallest Vds - Vdsat over every preamplifier device at the operating point, inputs at VCMT
     - at least 50
     - 65.642 mV
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - top-plate reset level from the bias replica
     - at least 0.3, at most 0.4
     - 0.32184 V
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - preamp_headroom at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 50
     - 29.182 mV
     - missed on the schematic (fast_wcs vdd=1.08)
   * - fast_wcs
     - vcmt at both ends of the supply range, with each corner's process and temperature (the crossings of the specified ranges)
     - at least 0.3, at most 0.4
     - 0.28452 V
     - missed on the schematic (fast_wcs vdd=1.08)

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
     - 98.725 deg
     - met on the schematic (fast_hot_low)
   * - fast_hot_low
     - the P-side MSB plates step by VREF either way with the reset gates on, about 4.4 pC through a top-plate reset gate, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 79.126 ns
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 100.27 deg
     - met on the schematic (slow_cold_high)
   * - slow_cold_high
     - the P-side MSB plates step by VREF either way with the reset gates on, about 4.4 pC through a top-plate reset gate, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 77.887 ns
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 100.07 deg
     - met on the schematic (slow_bcs)
   * - slow_bcs
     - the P-side MSB plates step by VREF either way with the reset gates on, about 4.4 pC through a top-plate reset gate, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 113.35 ns
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - phase margin of the VCMT buffer loop, the lower of the reset-loaded and the idle case
     - at least 45
     - 99.731 deg
     - met on the schematic (fast_wcs)
   * - fast_wcs
     - the P-side MSB plates step by VREF either way with the reset gates on, about 4.4 pC through a top-plate reset gate, to VCMT back within 1 mV; three of the 4.5 sampling periods
     - at most 187.5
     - 54.689 ns
     - met on the schematic (fast_wcs)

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
     - 0.1967 us
     - met on the schematic (fast_hot_low temp=-40)
   * - slow_cold_high
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.2601 us
     - met on the schematic (slow_cold_high temp=-40)
   * - slow_bcs
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.3819 us
     - met on the schematic (slow_bcs temp=85)
   * - fast_wcs
     - supply at 90% to bias current at 90% of its design value; a bias that never starts gives no figure
     - at most 1
     - 0.4024 us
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
     - 0.13786 LSB
     - met on the schematic (fast_hot_low)
   * - slow_cold_high
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.085994 LSB
     - met on the schematic (slow_cold_high)
   * - slow_bcs
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.11231 LSB
     - met on the schematic (slow_bcs)
   * - fast_wcs
     - largest difference between a calibration pair's reading with the trim held and the dac bench's table at that code, transistors
     - at most 0.25
     - 0.08588 LSB
     - met on the schematic (fast_wcs)
