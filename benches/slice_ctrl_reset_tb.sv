// ============================================================================
// slice_ctrl_reset_tb.sv      unknown-output test of slice_ctrl resets
// ============================================================================

`timescale 1ns/1ps

module slice_ctrl_reset_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS   = 200.0;
    localparam int  LINE_CLOCKS = 25;
    localparam int  MAX_SHOWN   = 20;

    real    clock_delay_ns = 5.0;
    integer seed           = 20261;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        clk_late  = 1'b0;
    logic        rst_n     = 1'b0;
    logic        stb       = 1'b0;
    logic [7:0]  din       = 8'bx;
    logic        din_valid = 1'b0;
    logic        cmp       = 1'bx;
    logic [59:0] ctl;
    logic        cal_done;

    slice_ctrl dut (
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

    always #(PERIOD_NS / 2.0) clk = !clk;
    always @(clk) clk_late <= #(clock_delay_ns) clk;

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------

    // The comparator output is random while it is enabled and unknown while
    // it is off, so a decision taken while it is off shows up as an unknown
    // trim bit.
    always @(negedge clk)
        cmp <= ctl[30] === 1'b1 ? 1'($random(seed)) : 1'bx;

    // ------------------------------------------------------------------------
    // Unknown-output monitor
    // ------------------------------------------------------------------------

    bit armed           = 1'b0;
    int unknown_outputs = 0;
    int checks          = 0;
    int shown           = 0;

    task automatic check_outputs(input string where);
        checks++;
        for (int i = 0; i < 60; i++)
            if ($isunknown(ctl[i])) begin
                unknown_outputs++;
                if (shown++ < MAX_SHOWN)
                    $display("FAIL unknown ctl[%0d] = %b at %0.1f ns (%s)", i, ctl[i], $realtime, where);
            end
        if ($isunknown(cal_done)) begin
            unknown_outputs++;
            if (shown++ < MAX_SHOWN)
                $display("FAIL unknown cal_done = %b at %0.1f ns (%s)", cal_done, $realtime, where);
        end
    endtask

    // Armed from the first clock after the first reset release, then kept on
    // through every later reset.
    initial begin
        @(posedge rst_n);
        @(posedge clk);
        armed = 1'b1;
    end

    always @(ctl or cal_done) if (armed) check_outputs("change");
    always @(negedge clk)      if (armed) check_outputs("clk fall");
    always @(posedge clk_late) if (armed) #1 check_outputs("after clk_late");

    // ------------------------------------------------------------------------
    // Input drivers
    // ------------------------------------------------------------------------

    // Inputs move on the falling edge of clk, as in the slice bench.
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic strobe;
        stb = 1'b1;
        clocks(1);
        stb = 1'b0;
    endtask

    task automatic write_bytes(input int count);
        for (int i = 0; i < count; i++) begin
            din       = 8'($random(seed));
            din_valid = 1'b1;
            clocks(1);
        end
        din       = 8'bx;
        din_valid = 1'b0;
    endtask

    // One line of LINE_CLOCKS clocks: stb pulses at the given clocks, bytes
    // from clock 5 on.
    task automatic line(input int bytes, input int first_stb, input int second_stb);
        for (int c = 0; c < LINE_CLOCKS; c++) begin
            if (c == first_stb || c == second_stb) stb = 1'b1;
            if (c == 5 && bytes > 0) begin
                din       = 8'($random(seed));
                din_valid = 1'b1;
            end
            if (c > 5 && c < 5 + bytes) din = 8'($random(seed));
            if (c == 5 + bytes) begin
                din       = 8'bx;
                din_valid = 1'b0;
            end
            clocks(1);
            stb = 1'b0;
        end
    endtask

    task automatic normal_lines(input int count);
        repeat (count) line(4, 0, -1);
    endtask

    // Random stb pulses and bytes while the logic calibrates.
    task automatic busy_calibration(input int clocks_total);
        for (int c = 0; c < clocks_total; c++) begin
            stb       = ($random(seed) % 7) == 0;
            din_valid = ($random(seed) % 3) == 0;
            din       = din_valid ? 8'($random(seed)) : 8'bx;
            clocks(1);
        end
        stb       = 1'b0;
        din       = 8'bx;
        din_valid = 1'b0;
    endtask

    task automatic wait_calibration;
        fork : wait_done
            begin
                wait (cal_done === 1'b1);
                disable wait_done;
            end
            begin
                #30us;
                $display("FAIL cal_done not high 30 us after reset release at %0.1f ns", $realtime);
                unknown_outputs++;
                disable wait_done;
            end
        join
        clocks(2);
    endtask

    task automatic show_state(input string what);
        $display("%s at %0.1f ns: phase %s, channel %0d, step %0d, line clock %0d",
                 what, $realtime, dut.phase.name(), dut.channel, dut.step, dut.line_clock);
    endtask

    // Reset asserted a given time after a falling clock edge, away from every
    // clock edge, and released as far from one.
    task automatic reset_pulse(input real offset_ns, input int held_clocks);
        #(offset_ns) show_state("reset asserted");
        rst_n = 1'b0;
        clocks(held_clocks);
        #(offset_ns) rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        if ($value$plusargs("clock_delay_ns=%f", clock_delay_ns))
            $display("clock delay %0.2f ns", clock_delay_ns);

        // Power-up reset
        clocks(3);
        #30 rst_n = 1'b1;
        busy_calibration(40);
        wait_calibration;

        // Normal lines and bad input
        normal_lines(3);
        line(2, 0, -1);
        line(4, -1, -1);
        line(4, 0, 2);
        line(6, 0, -1);
        line(4, 0, 1);
        normal_lines(2);

        // Reset in the second slot of a line
        strobe();
        clocks(2);
        reset_pulse(37.0, 2);
        busy_calibration(60);
        wait_calibration;
        normal_lines(2);

        // Reset between lines, then in the settle phase, then in the trim
        // of channel 1
        clocks(7);
        reset_pulse(61.0, 3);
        busy_calibration(8);
        reset_pulse(23.0, 1);
        busy_calibration(45);
        reset_pulse(71.0, 2);
        busy_calibration(30);
        wait_calibration;
        normal_lines(2);

        // Reset shorter than a clock, in the first slot of a line
        strobe();
        clocks(1);
        #55 show_state("reset asserted");
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        wait_calibration;

        // Random inputs
        for (int i = 0; i < 12; i++)
            line($unsigned($random(seed)) % 7, ($random(seed) % 4 == 0) ? -1 : 0,
                 ($random(seed) % 3 == 0) ? $unsigned($random(seed)) % LINE_CLOCKS : -1);

        $display("output checks %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // The summary is printed only at the end of the sequence, so a run that
    // hangs ends here without it.
    initial begin
        #2ms;
        $display("FAIL reset test did not reach its end by %0.1f ns", $realtime);
        $finish;
    end

endmodule
