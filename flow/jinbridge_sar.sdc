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

# LATCH_SET is latch_window gated by the low clock phase. latch_window must change only after
# CLK has risen at the gate, or the latch sees a spurious set pulse. The timer infers no gating
# check on the gate that synthesis picks, so the check is a data check, moved from its
# zero-cycle default to the launching edge. The timer warns that the data check's pin is no
# endpoint but applies the exception.
set window_loads [get_pins -of_objects [get_nets latch_window] -filter "direction == input"]
if {[llength $window_loads] != 1} {
    error "latch_window drives [llength $window_loads] pins instead of the LATCH_SET gate alone"
}
set window_pin [lindex $window_loads 0]
set gate_clock_pins {}
foreach pin [get_pins -of_objects [get_cells -of_objects $window_pin] -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $window_pin]} {
        lappend gate_clock_pins $pin
    }
}
if {[llength $gate_clock_pins] != 1} {
    error "the LATCH_SET gate has [llength $gate_clock_pins] inputs besides latch_window instead of one"
}
set_data_check -rise_from [lindex $gate_clock_pins 0] -to $window_pin -hold 0
suppress_msg 1551
set_multicycle_path -hold -1 -to $window_pin
unsuppress_msg 1551

# results to the chip
set digital_outputs [get_ports {CODE[*] VALID CAL_DONE TRIM[*] CAL_VALID}]
set_output_delay -clock CLK -max [expr {$period / 4}] $digital_outputs
set_output_delay -clock CLK -min 0.0 $digital_outputs

# RST_N is asynchronous and its release passes a two-stage synchroniser, so the synchroniser's
# removal check is cut. The bound keeps the reset assertion path short.
set_input_delay -clock CLK 0.0 [get_ports RST_N]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
