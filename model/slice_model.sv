// ============================================================================
// slice_model.sv              timed real-number model of the lladrv slice
// ============================================================================

`timescale 1ns/1ps

module slice_model (
    input  logic [59:0] ctl,
    output logic        cmp,
    output real         bus_v,
    output real         out0_v,
    output real         out1_v,
    output real         out2_v,
    output real         out3_v
);

    // ------------------------------------------------------------------------
    // Control word
    // ------------------------------------------------------------------------

    logic [7:0] msb_sel, lsb_sel;
    logic [2:0] interp;
    logic [3:0] sx, sy;
    logic       mx, my;
    logic       cmp_clk, cmp_en, cmp_az;
    logic [3:0] cmp_sel;
    logic [5:0] trim [4];

    assign msb_sel = ctl[7:0];
    assign lsb_sel = ctl[15:8];
    assign interp  = ctl[18:16];
    assign sx      = ctl[22:19];
    assign sy      = ctl[26:23];
    assign mx      = ctl[27];
    assign my      = ctl[28];
    assign cmp_clk = ctl[29];
    assign cmp_en  = ctl[30];
    assign cmp_az  = ctl[31];
    assign cmp_sel = ctl[35:32];
    assign trim[0] = ctl[41:36];
    assign trim[1] = ctl[47:42];
    assign trim[2] = ctl[53:48];
    assign trim[3] = ctl[59:54];

    // Seeded amplifier offsets that a testbench may set before reset release
    real channel_offset_v [4];

    initial
        for (int ch = 0; ch < 4; ch++) channel_offset_v[ch] = 0.0;

    // ------------------------------------------------------------------------
    // DAC: string, nine first-stage muxes, 9-to-2 second stage
    // ------------------------------------------------------------------------

    real tap_v  [65];
    real line_v [9];
    real vl_v, vh_v;

    rstring xstring (.tap_v(tap_v));

    // Line j takes tap 8a + j
    for (genvar j = 0; j <= 8; j++) begin : xline
        mux8 xmux (
            .in_v  ('{tap_v[j], tap_v[8 + j], tap_v[16 + j], tap_v[24 + j],
                      tap_v[32 + j], tap_v[40 + j], tap_v[48 + j], tap_v[56 + j]}),
            .sel   (msb_sel),
            .out_v (line_v[j])
        );
    end

    mux8 xlow (
        .in_v  ('{line_v[0], line_v[1], line_v[2], line_v[3], line_v[4], line_v[5], line_v[6], line_v[7]}),
        .sel   (lsb_sel),
        .out_v (vl_v)
    );

    mux8 xhigh (
        .in_v  ('{line_v[1], line_v[2], line_v[3], line_v[4], line_v[5], line_v[6], line_v[7], line_v[8]}),
        .sel   (lsb_sel),
        .out_v (vh_v)
    );

    interp_buffer xbuf (
        .vl_v   (vl_v),
        .vh_v   (vh_v),
        .interp (interp),
        .bus_v  (bus_v)
    );

    // ------------------------------------------------------------------------
    // Channels and column ladders
    // ------------------------------------------------------------------------

    real gate_v [4];
    real near_v [4];
    real far_v  [4];

    for (genvar ch = 0; ch < 4; ch++) begin : xch
        sampler xsampler (
            .bus_v  (bus_v),
            .sx     (sx[ch]),
            .sy     (sy[ch]),
            .mx     (mx),
            .my     (my),
            .gate_v (gate_v[ch])
        );

        output_amp xamp (
            .gate_v         (gate_v[ch]),
            .trim           (trim[ch]),
            .extra_offset_v (channel_offset_v[ch]),
            .out_v          (near_v[ch])
        );

        ladder xlad (
            .near_v (near_v[ch]),
            .far_v  (far_v[ch])
        );
    end

    assign out0_v = far_v[0];
    assign out1_v = far_v[1];
    assign out2_v = far_v[2];
    assign out3_v = far_v[3];

    // ------------------------------------------------------------------------
    // Comparator on the amplifier outputs
    // ------------------------------------------------------------------------

    comparator xcmp (
        .in_v  (near_v),
        .bus_v (bus_v),
        .sel   (cmp_sel),
        .clk   (cmp_clk),
        .en    (cmp_en),
        .az    (cmp_az),
        .cmp   (cmp)
    );

endmodule
