# ============================================================================
# slice_ctrl.sdc               clocks, port delays and derates
# ============================================================================

current_design slice_ctrl

# ---------------------------------------------------------------- clocks
create_clock -name clk -period 200 [get_ports clk]

# clk_late is clk through the clock_delay chain, 2.65 ns later at the fast
# corner with the MIM low and 7.4 ns later at the slow one (clock_delay.tcl).
# Only the clk to clk_late paths see the offset, and the earliest binds
# their setup, so the clock rises 2.5 ns after clk.
create_clock -name clk_late -period 200 -waveform {2.5 102.5} [get_ports clk_late]

# No clock uncertainty is set. Jitter of the 5 MHz clock only shortens the
# full-period paths, which have over 190 ns to spare, and every tight check
# below stays within one edge of clk.

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 [get_ports clk_late]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    [get_ports {rst_n stb din[*] din_valid cmp}]

# The panel controller changes stb and the bytes on the falling edge of clk,
# as the slice testbench does. 20 ns either way covers its driver and wire.
set_input_delay -clock clk -max 120 [get_ports {stb din[*] din_valid}]
set_input_delay -clock clk -min 80  [get_ports {stb din[*] din_valid}]

# cmp follows cmp_clk through a level shifter and the comparator's latch, so
# it moves no earlier than 1 ns after clk. The comparator is given half a
# clock to decide.
set_input_delay -clock clk -max 100 [get_ports cmp]
set_input_delay -clock clk -min 1   [get_ports cmp]

# rst_n asserts asynchronously and is released through the two-register
# synchroniser, so only its spread to the registers is bounded.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- outputs
proc ctl_bits {low high} {
    set bits {}
    for {set i $low} {$i <= $high} {incr i} { lappend bits "ctl\[$i\]" }
    return [get_ports $bits]
}

# A level-shifter input is about 5 fF. The rest allows for 300 um of wire
# to the shifter row.
set_load 0.05 [all_outputs]

# A pulse that falls on clk must have settled before any bit moves on
# clk_late. The pulses (bits 19 to 28) settle within 3.0 ns of the clk pin,
# and no bit of 0 to 28 moves within 0.5 ns of the clk_late pin, so the
# least offset of 2.5 ns keeps them apart at any two corners. Bits 0 to 18
# come from clk_late registers, 29 to 59 from clk registers, and 19 to 28
# are the AND of one of each. Every other edge has 10 ns.
set_output_delay -clock clk      -max 197  [ctl_bits 19 28]
set_output_delay -clock clk      -max 190  [ctl_bits 29 59]
set_output_delay -clock clk      -min 0    [ctl_bits 19 59]
set_output_delay -clock clk_late -max 190  -add_delay [ctl_bits 0 28]
set_output_delay -clock clk_late -min -0.5 -add_delay [ctl_bits 0 28]

# Each edge of an AND pulse is held to the budget of its own clock only.
set_false_path -from [get_clocks clk]      -through [ctl_bits 19 28] -to [get_clocks clk_late]
set_false_path -from [get_clocks clk_late] -through [ctl_bits 19 28] -to [get_clocks clk]

# The panel controller reads cal_done half a clock after it changes.
set_output_delay -clock clk -max 100 [get_ports cal_done]
set_output_delay -clock clk -min 0   [get_ports cal_done]
