#-------------------------------------------------------------------------------
# constraint.sdc  serial port clocks and port budgets of guntra_ctrl
#-------------------------------------------------------------------------------

current_design guntra_ctrl

# Paths through the flops' reset arcs are timed too, which the timer skips by
# default.
set ::sta_preset_clear_arcs_enabled 1

set sck_period 100.0
set frame_bits 5

#-------------------------------------------------------------------------------
# Clocks
#-------------------------------------------------------------------------------
# SCK at 10 MHz rises at 0. CSB is modelled as a clock of one frame plus one
# idle bit: it rises half a bit after the last SCK rise and falls half a bit
# before the next frame's first one. Its rise times the shift to load path with
# that half bit, and its fall times the shift enable and the frame mark
# against SCK.
set frame_period [expr {($frame_bits + 1) * $sck_period}]
set csb_rise     [expr {($frame_bits - 0.5) * $sck_period}]
set csb_fall     [expr {($frame_bits + 0.5) * $sck_period}]

create_clock -name sck -period $sck_period -waveform [list 0 [expr {$sck_period / 2}]] [get_ports sck]
create_clock -name csb -period $frame_period -waveform [list $csb_rise $csb_fall] [get_ports csb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

#-------------------------------------------------------------------------------
# Derates
#-------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#-------------------------------------------------------------------------------
# Drivers and loads
#-------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

#-------------------------------------------------------------------------------
# Port budgets
#-------------------------------------------------------------------------------
# The tester changes SDI within 10 ns after SCK falls.
set_input_delay -clock sck -clock_fall -max 10.0 [get_ports sdi]
set_input_delay -clock sck -clock_fall -min  0.0 [get_ports sdi]

# rst_n is asynchronous to the port and released while SCK and CSB are idle,
# so it has no hold check. Its release must still reach every flop within a
# quarter of a bit.
set_max_delay 25.0 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]

# TRIM and TEST are static levels to the trim bank, given one SCK period.
set outputs [all_outputs]
set_output_delay -clock csb -max [expr {$frame_period - $sck_period}] $outputs
set_output_delay -clock csb -min 0.0 $outputs
