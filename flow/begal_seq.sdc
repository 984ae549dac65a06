# ============================================================================
# begal_seq.sdc : constraints of the wake-up sequencer
# ============================================================================
current_design begal_seq

# clock
set period 8.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ACQ_CYCLES: a synchronous pin, a quarter period from outside
set_input_delay -clock CLK -max 2.0 [get_ports {ACQ_CYCLES[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {ACQ_CYCLES[*]}]

# outputs: the logic shifters and the chip's READY register
set_output_delay -clock CLK -max 2.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# EN and REACQ are asynchronous, each into a two-flop synchroniser, and RST_N
# may be released at any time, as every flop's D then equals its reset value.
# Their wires stay bounded to half a period; they have no hold or removal.
set asynchronous [get_ports {EN REACQ RST_N}]
set_input_delay -clock CLK 0.0 $asynchronous
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# sign-off derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
