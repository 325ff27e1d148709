// ============================================================================
// clock_delay.v                clk_late chain for timing alone
// ============================================================================

// Gate-level copy of xschem/clock_delay.sch without its MIM loads, which
// clock_delay.tcl adds as lumped capacitance on the taps.
module clock_delay (
    input  wire clk,
    output wire clk_late
);

    wire tap1, tap2, tap3;

    sky130_fd_sc_hd__clkdlybuf4s50_1 x1 (.A(clk),  .X(tap1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 x2 (.A(tap1), .X(tap2));
    sky130_fd_sc_hd__clkdlybuf4s50_1 x3 (.A(tap2), .X(tap3));
    sky130_fd_sc_hd__clkbuf_1        x4 (.A(tap3), .X(clk_late));

endmodule
