// ============================================================================
// model_lines.sv              model and slice_ctrl through calibration and lines
// ============================================================================

`timescale 1ns/1ps

module model_lines;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    // Reset is released 0.7 us after power-up and the first line starts at
    // 19.2 us, after calibration, as in the transistor slice bench.
    localparam real period_ns  = 200.0;
    localparam real late_ns    = 5.0;
    localparam real release_ns = 700.0;
    localparam real first_ns   = 19200.0;
    localparam real line_ns    = 5000.0;
    localparam real read_ns    = 20.0;

    // ------------------------------------------------------------------------
    // Slice
    // ------------------------------------------------------------------------

    logic        clk = 1'b1, clk_late = 1'b1, rst_n = 1'b0, stb = 1'b0;
    logic [7:0]  din = 8'd0;
    logic        din_valid = 1'b0;
    logic        cmp, cal_done;
    logic [59:0] ctl;
    real         bus_v, out_v [4];

    slice_ctrl xctrl (
        .clk       (clk),
        .clk_late  (clk_late),
        .rst_n     (rst_n),
        .stb       (stb),
        .din       (din),
        .din_valid (din_valid),
        .cmp       (cmp),
        .ctl       (ctl),
        .cal_done  (cal_done)
    );

    slice_model xdut (
        .ctl    (ctl),
        .cmp    (cmp),
        .bus_v  (bus_v),
        .out0_v (out_v[0]),
        .out1_v (out_v[1]),
        .out2_v (out_v[2]),
        .out3_v (out_v[3])
    );

    always #(period_ns / 2) clk = !clk;
    always @(clk) clk_late <= #(late_ns) clk;

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------

    // Line n drives code (n + 64 ch) mod 256 on channel ch, so each channel
    // steps through every code and the bus moves between slots.
    int lines;
    int csv;
    string path;

    function automatic logic [7:0] code_of(input int line, input int ch);
        return 8'((line + 64 * ch) % 256);
    endfunction

    // Set n is written in the line before line n, converted in line n and
    // driven in line n + 1, so it is read at the end of line n + 1.
    task automatic write_set(input int line);
        for (int ch = 0; ch < 4; ch++) begin
            @(negedge clk);
            din       = code_of(line, ch);
            din_valid = 1'b1;
        end
        @(negedge clk);
        din_valid = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("lines=%d", lines)) lines = 256;
        if (!$value$plusargs("csv=%s", path)) $fatal(1, "model_lines: no +csv=PATH given");
        csv = $fopen(path, "w");
        if (csv == 0) $fatal(1, "model_lines: can't write %s", path);
        $fdisplay(csv, "code_ch0,out0_v,code_ch1,out1_v,code_ch2,out2_v,code_ch3,out3_v");

        #(release_ns) rst_n = 1'b1;
        #(first_ns - release_ns - 9 * period_ns);
        if (cal_done !== 1'b0) $fatal(1, "model_lines: calibration ended before 17.4 us");
        write_set(0);
        wait (cal_done === 1'b1);
        $display("trims after calibration: %0d %0d %0d %0d",
                 ctl[41:36], ctl[47:42], ctl[53:48], ctl[59:54]);
    end

    // Line starts and reads
    initial begin
        #(first_ns - period_ns / 2);
        if (cal_done !== 1'b1) $fatal(1, "model_lines: calibration not done at the first line");
        for (int line = 0; line <= lines; line++) begin
            stb = 1'b1;
            #(period_ns) stb = 1'b0;
            if (line + 1 < lines) write_set(line + 1);
            #(first_ns + line_ns * (line + 1) - period_ns / 2 - read_ns - $realtime);
            if (line >= 1)
                $fdisplay(csv, "%0d,%.9f,%0d,%.9f,%0d,%.9f,%0d,%.9f",
                          code_of(line - 1, 0), out_v[0], code_of(line - 1, 1), out_v[1],
                          code_of(line - 1, 2), out_v[2], code_of(line - 1, 3), out_v[3]);
            #(read_ns);
        end
        $fclose(csv);
        $finish;
    end

endmodule
