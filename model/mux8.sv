// ============================================================================
// mux8.sv                     one-hot 8:1 transmission-gate mux
// ============================================================================

`timescale 1ns/1ps

module mux8 (
    input  real        in_v [8],
    input  logic [7:0] sel,
    output real        out_v
);

    // Selected gates short their inputs together. With none selected the
    // output line keeps its charge.
    always @* begin
        real sum_v;
        int  closed;
        sum_v  = 0.0;
        closed = 0;
        for (int i = 0; i < 8; i++)
            if (sel[i] === 1'b1) begin
                sum_v  += in_v[i];
                closed += 1;
            end
        if (closed > 0) out_v = sum_v / closed;
    end

    initial out_v = 0.0;

endmodule
