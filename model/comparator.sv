// ============================================================================
// comparator.sv               auto-zeroed comparator behind its 4:1 mux
// ============================================================================

`timescale 1ns/1ps

module comparator (
    input  real        in_v [4],
    input  real        bus_v,
    input  logic [3:0] sel,
    input  logic       clk,
    input  logic       en,
    input  logic       az,
    output logic       cmp
);

    import model_params::*;

    // Offset left after auto-zero, referred to the input: the decision is high
    // when the selected output exceeds the bus by more than offset_v.
    real offset_v;

    initial begin
        offset_v = value("comparator_offset_v");
        cmp      = 1'b0;
    end

    // The SR latch keeps its decision while the comparator is off or no
    // input is selected.
    always @(posedge clk) begin
        real in_sel_v;
        int  closed;
        in_sel_v = 0.0;
        closed   = 0;
        for (int i = 0; i < 4; i++)
            if (sel[i] === 1'b1) begin
                in_sel_v += in_v[i];
                closed   += 1;
            end
        if (en === 1'b1 && az !== 1'b1 && closed > 0)
            cmp <= (in_sel_v / closed - bus_v > offset_v);
    end

endmodule
