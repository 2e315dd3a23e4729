current_design jinbridge_sar

set period 62.5

# clock
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The latch is set on the falling edge and resolves within 12 ns. Its output stage holds
# DECISION through the reset phase, so it changes only after the set edge.
set_input_delay -clock CLK -clock_fall -max 12.0 [get_ports DECISION]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports DECISION]

# Outputs to the analog cells change on both clock edges, and the level shifters, plate drivers
# and DACs need the rest of the half period that follows. Each such output must settle within a
# quarter period of the edge that launched it.
set analog_outputs [get_ports {SAMPLE SAMPLE_TOP LATCH_SET DAC_P[*] DAC_N[*] TRIMP[*] TRIMN[*]}]
set_output_delay -clock CLK -max [expr {$period / 4}] $analog_outputs
set_output_delay -clock CLK -min 0.0 $analog_outputs
set_output_delay -clock CLK -clock_fall -max [expr {$period / 4}] -add_delay $analog_outputs
set_output_delay -clock CLK -clock_fall -min 0.0 -add_delay $analog_outputs

# results to the chip
set digital_outputs [get_ports {CODE[*] VALID CAL_DONE TRIM[*] CAL_VALID}]
set_output_delay -clock CLK -max [expr {$period / 4}] $digital_outputs
set_output_delay -clock CLK -min 0.0 $digital_outputs

# RST_N is asynchronous and its release passes a two-stage synchroniser, so the synchroniser's
# removal check is cut. The bound keeps the reset assertion path short.
set_input_delay -clock CLK 0.0 [get_ports RST_N]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
