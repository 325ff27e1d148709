# ============================================================================
# clock_delay.tcl              clk to clk_late delay from Liberty
# ============================================================================
# sta -no_splash -exit flow/clock_delay.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95}

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $liberty/sky130_fd_sc_hd__$corner.lib
}
read_verilog [file dirname [info script]]/clock_delay.v
link_design clock_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 [get_ports clk]
set_input_delay 0 [get_ports clk]
set_load 0.005 [get_ports clk_late]

# Each tap carries one 8 x 8 um cap_mim_m3_1, about 130 fF, and 0.89 of that
# at the low corner of the MIM.
puts "corner          load (fF)   early (ns)   late (ns)"
foreach load {0.130 0.116} {
    foreach tap {tap1 tap2 tap3} { set_load $load [get_nets $tap] }
    foreach corner $corners {
        set times {}
        foreach side {min max} {
            set path [find_timing_paths -unconstrained -path_delay $side -corner $corner \
                          -to [get_ports clk_late]]
            lappend times [sta::format_time [[$path path] arrival] 2]
        }
        puts [format "%-14s %10.0f %12s %11s" $corner [expr {$load * 1000}] {*}$times]
    }
}
