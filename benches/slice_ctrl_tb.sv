// ============================================================================
// slice_ctrl_tb.sv            self-checking bench of slice_ctrl and the model
// ============================================================================

`timescale 1ns/1ps

module slice_ctrl_tb;

    // ------------------------------------------------------------------------
    // Timing and limits
    // ------------------------------------------------------------------------

    localparam real PERIOD_NS      = 200.0;
    localparam int  LINE_CLOCKS    = 25;
    localparam int  FIRST_BYTE     = 6;
    localparam int  LAST_BYTES     = LINE_CLOCKS - 4;
    localparam real CAL_LIMIT_NS   = 25000.0;
    localparam int  CAL_CLOCKS_MAX = 150;
    localparam real TRIM_READ_NS   = 3000.0;
    localparam real EDGE_TOL_NS    = 0.01;
    localparam real LSB_V          = 3.125e-3;
    localparam real BOTTOM_V       = 0.5;
    localparam real OUT_TOL_V      = 1.5e-3;
    localparam real LEVEL_TOL_V    = 3.125e-3;
    localparam int  MAX_LINES      = 200;

    real    clock_delay_ns = 5.0;
    integer seed           = 7031;

    // ------------------------------------------------------------------------
    // Device under test and model
    // ------------------------------------------------------------------------

    logic        clk       = 1'b0;
    logic        clk_late  = 1'b0;
    logic        rst_n     = 1'b0;
    logic        stb       = 1'b0;
    logic [7:0]  din       = 8'd0;
    logic        din_valid = 1'b0;
    logic        cmp;
    logic [59:0] ctl;
    logic        cal_done;
    real         bus_v;
    real         out_v [4];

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

    real out0_v, out1_v, out2_v, out3_v;

    slice_model model (
        .ctl    (ctl),
        .cmp    (cmp),
        .bus_v  (bus_v),
        .out0_v (out0_v),
        .out1_v (out1_v),
        .out2_v (out2_v),
        .out3_v (out3_v)
    );

    always @* out_v[0] = out0_v;
    always @* out_v[1] = out1_v;
    always @* out_v[2] = out2_v;
    always @* out_v[3] = out3_v;

    always #(PERIOD_NS / 2.0) clk = !clk;
    always @(clk) clk_late <= #(clock_delay_ns) clk;

    // ------------------------------------------------------------------------
    // Model figures read by name
    // ------------------------------------------------------------------------

    // Output change for one trim code, positive when a higher code raises
    // the output
    function automatic real trim_step_v(input int channel);
        case (channel)
            0:       trim_step_v = model.xch[0].xamp.trim_step_v;
            1:       trim_step_v = model.xch[1].xamp.trim_step_v;
            2:       trim_step_v = model.xch[2].xamp.trim_step_v;
            default: trim_step_v = model.xch[3].xamp.trim_step_v;
        endcase
    endfunction

    // cmp is high when the selected output exceeds the bus by more than this.
    function automatic real cmp_offset_v;
        cmp_offset_v = model.xcmp.offset_v;
    endfunction

    // ------------------------------------------------------------------------
    // Cases and failure count
    // ------------------------------------------------------------------------

    localparam int CASE_CALIBRATION = 0;
    localparam int CASE_LINES       = 1;
    localparam int CASE_SHORT       = 2;
    localparam int CASE_EXTRA       = 3;
    localparam int CASE_MISSING     = 4;
    localparam int CASE_DOUBLED     = 5;
    localparam int CASE_LONG        = 6;
    localparam int CASE_STB_CAL     = 7;
    localparam int CASE_RESET_LINE  = 8;
    localparam int CASE_RESET_CAL   = 9;
    localparam int CASES            = 10;

    string case_name [CASES];
    int    case_checks   [CASES];
    int    case_failures [CASES];
    int    case_converts [CASES];
    int    case_drives   [CASES];
    int    current_case  = CASE_CALIBRATION;
    int    recovery_from = 0;
    int    failures      = 0;

    initial begin
        case_name[CASE_CALIBRATION] = "power_up_calibration";
        case_name[CASE_LINES]       = "normal_lines";
        case_name[CASE_SHORT]       = "short_line";
        case_name[CASE_EXTRA]       = "extra_bytes";
        case_name[CASE_MISSING]     = "missing_stb";
        case_name[CASE_DOUBLED]     = "doubled_stb";
        case_name[CASE_LONG]        = "long_stb";
        case_name[CASE_STB_CAL]     = "stb_in_calibration";
        case_name[CASE_RESET_LINE]  = "reset_in_line";
        case_name[CASE_RESET_CAL]   = "reset_in_calibration";
    end

    task automatic check(input bit ok, input string name, input string detail);
        case_checks[current_case]++;
        if (!ok) begin
            failures++;
            case_failures[current_case]++;
            $display("FAIL %s.%s: %s", case_name[current_case], name, detail);
        end
    endtask

    // ------------------------------------------------------------------------
    // Control word decode
    // ------------------------------------------------------------------------

    function automatic int index_of(input logic [7:0] one_hot);
        index_of = 0;
        for (int i = 0; i < 8; i++) if (one_hot[i]) index_of = i;
    endfunction

    // Code on the DAC selects, or -1 when they are not one-hot and
    // thermometer as the rdac needs.
    function automatic int ctl_code(input logic [59:0] word);
        logic [7:0] msb, lsb;
        logic [2:0] interp;
        msb    = word[7:0];
        lsb    = word[15:8];
        interp = word[18:16];
        if ($isunknown(word[18:0]) || !$onehot(msb) || !$onehot(lsb) ||
            (interp != 3'b000 && interp != 3'b001 && interp != 3'b011 && interp != 3'b111))
            ctl_code = -1;
        else
            ctl_code = 32 * index_of(msb) + 4 * index_of(lsb) + $countones(interp);
    endfunction

    function automatic int trim_of(input int channel);
        trim_of = ctl[36 + 6 * channel +: 6];
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    bit  armed        = 1'b0;
    int  unknown_bits = 0;
    int  mux_overlaps = 0;

    task automatic count_unknown;
        for (int i = 0; i < 60; i++) if ($isunknown(ctl[i])) unknown_bits++;
        if ($isunknown(cal_done)) unknown_bits++;
    endtask

    always @(negedge clk)      if (armed) count_unknown;
    always @(posedge clk_late) if (armed) #1 count_unknown;

    always @(ctl[27] or ctl[28])
        if (armed && ctl[27] === 1'b1 && ctl[28] === 1'b1) mux_overlaps++;

    real mx_rise_ns = -1.0, mx_fall_ns = -1.0, my_rise_ns = -1.0, my_fall_ns = -1.0;

    always @(posedge ctl[27]) mx_rise_ns = $realtime;
    always @(negedge ctl[27]) mx_fall_ns = $realtime;
    always @(posedge ctl[28]) my_rise_ns = $realtime;
    always @(negedge ctl[28]) my_fall_ns = $realtime;

    // Sample pulses on sx[3:0] (bits 0 to 3) and sy[3:0] (bits 4 to 7). The
    // code recorded is the one on the selects as the pulse falls.
    real pulse_rise_ns [$];
    real pulse_fall_ns [$];
    int  pulse_bit     [$];
    int  pulse_code    [$];
    bit  pulse_moved   [$];
    real pulse_bus_v   [$];

    int  code_now       = -1;
    int  code_before    = -1;
    real code_change_ns = -1.0;
    real rise_ns [8];
    real move_ns [8];

    // The selects are three assignments and may pass through a mixed code
    // within one time step, so code_before keeps the last code of an
    // earlier time step.
    always @(ctl[18:0]) begin
        if ($realtime != code_change_ns) code_before = code_now;
        code_now       = ctl_code(ctl);
        code_change_ns = $realtime;
        for (int b = 0; b < 8; b++)
            if (ctl[19 + b] === 1'b1 && $realtime > rise_ns[b] && move_ns[b] < 0.0)
                move_ns[b] = $realtime;
    end

    for (genvar b = 0; b < 8; b++) begin : pulse_monitor
        initial rise_ns[b] = -1.0;

        always @(ctl[19 + b])
            if (ctl[19 + b] === 1'b1) begin
                rise_ns[b] = $realtime;
                move_ns[b] = -1.0;
            end else if (rise_ns[b] >= 0.0) begin
                pulse_rise_ns.push_back(rise_ns[b]);
                pulse_fall_ns.push_back($realtime);
                pulse_bit.push_back(b);
                pulse_code.push_back(code_change_ns == $realtime ? code_before : code_now);
                pulse_moved.push_back(move_ns[b] >= 0.0 && move_ns[b] < $realtime);
                pulse_bus_v.push_back(bus_v);
                rise_ns[b] = -1.0;
            end
    end

    task automatic clear_pulses;
        pulse_rise_ns.delete();
        pulse_fall_ns.delete();
        pulse_bit.delete();
        pulse_code.delete();
        pulse_moved.delete();
        pulse_bus_v.delete();
    endtask

    real cal_done_ns = -1.0;
    always @(posedge cal_done) cal_done_ns = $realtime;

    // ------------------------------------------------------------------------
    // Line records
    // ------------------------------------------------------------------------

    // A record is a line started by stb, or the calibration before the first
    // line, whose bytes the first line converts.
    int         lines = 0;
    real        line_t0      [MAX_LINES];
    bit         line_started [MAX_LINES];
    bit         line_clean   [MAX_LINES];
    bit         line_is_cal  [MAX_LINES];
    int         line_bytes   [MAX_LINES];
    logic [7:0] line_code    [MAX_LINES][4];
    real        line_bus_v   [MAX_LINES][4];

    function automatic bit converts(input int n);
        converts = n >= 1 && !line_is_cal[n] && line_started[n] && line_clean[n] &&
                   line_started[n - 1] && line_clean[n - 1] && line_bytes[n - 1] == 4;
    endfunction

    function automatic bit drives(input int n);
        drives = n >= 2 && !line_is_cal[n] && line_started[n] && line_clean[n] && converts(n - 1);
    endfunction

    function automatic real ideal_v(input int code);
        ideal_v = BOTTOM_V + code * LSB_V;
    endfunction

    function automatic bit near(input real time_ns, input real expected_ns);
        near = time_ns > expected_ns - EDGE_TOL_NS && time_ns < expected_ns + EDGE_TOL_NS;
    endfunction

    int  cal_trim     [4];
    real cal_offset_v [4];

    // Worst figures of the run, for the summary
    real worst_model_v    = 0.0;
    real worst_ideal_v    = 0.0;
    real worst_residual   = 0.0;
    real worst_cal_ns     = 0.0;
    int  lowest_trim      = 63;
    int  highest_trim     = 0;

    function automatic real magnitude(input real x);
        magnitude = x < 0.0 ? -x : x;
    endfunction

    // ------------------------------------------------------------------------
    // Checks of a line
    // ------------------------------------------------------------------------

    // Slot k samples on the capacitor that is not driving, from clk_late
    // after clock k+1 of the line to clock k+2, with the code of byte k
    // steady on the selects.
    task automatic check_conversion(input int n);
        real t0, rise_expected, fall_expected;
        int  found [4];
        int  sample_x, channel;
        string where;

        t0       = line_t0[n];
        sample_x = ctl[28] === 1'b1;
        for (int k = 0; k < 4; k++) begin
            found[k]         = 0;
            line_bus_v[n][k] = -1.0;
        end
        if (n - 1 >= recovery_from) case_converts[current_case]++;

        for (int i = 0; i < pulse_bit.size(); i++)
            if (pulse_rise_ns[i] >= t0 && pulse_rise_ns[i] < t0 + LINE_CLOCKS * PERIOD_NS) begin
                channel = pulse_bit[i] % 4;
                found[channel]++;
                line_bus_v[n][channel] = pulse_bus_v[i];
                where         = $sformatf("line %0d slot %0d", n, channel);
                rise_expected = t0 + (channel + 1) * PERIOD_NS + clock_delay_ns;
                fall_expected = t0 + (channel + 2) * PERIOD_NS;

                check((pulse_bit[i] < 4) == sample_x, "sample_capacitor",
                      $sformatf("%s samples on %s while it drives", where, pulse_bit[i] < 4 ? "CX" : "CY"));
                check(near(pulse_rise_ns[i], rise_expected), "sample_rise",
                      $sformatf("%s pulse rises at %0.3f ns, expected %0.3f ns (clk_late)",
                                where, pulse_rise_ns[i], rise_expected));
                check(near(pulse_fall_ns[i], fall_expected), "sample_fall",
                      $sformatf("%s pulse falls at %0.3f ns, expected %0.3f ns (clk)",
                                where, pulse_fall_ns[i], fall_expected));
                check(pulse_code[i] == line_code[n - 1][channel], "slot_code",
                      $sformatf("%s samples code %0d, written %0d", where, pulse_code[i], line_code[n - 1][channel]));
                check(!pulse_moved[i], "code_steady",
                      $sformatf("%s selects move while the switch is closed", where));
            end

        for (int k = 0; k < 4; k++)
            check(found[k] == 1, "slot_count", $sformatf("line %0d channel %0d has %0d sample pulses", n, k, found[k]));
    endtask

    // The mux control that falls does so on clk and the one that rises on
    // clk_late, both at the line start.
    task automatic check_mux(input int n);
        real t0, late;
        t0   = line_t0[n];
        late = t0 + clock_delay_ns;
        if (ctl[28] === 1'b1)
            check(near(my_rise_ns, late) && near(mx_fall_ns, t0) && ctl[27] === 1'b0, "mux_handover",
                  $sformatf("line %0d: mx falls at %0.3f ns and my rises at %0.3f ns, line starts at %0.3f ns",
                            n, mx_fall_ns, my_rise_ns, t0));
        else
            check(near(mx_rise_ns, late) && near(my_fall_ns, t0) && ctl[27] === 1'b1, "mux_handover",
                  $sformatf("line %0d: my falls at %0.3f ns and mx rises at %0.3f ns, line starts at %0.3f ns",
                            n, my_fall_ns, mx_rise_ns, t0));
    endtask

    // Far ends at the end of the line in which the codes are driven. The
    // model's prediction is the bus as the slot's switch opened plus the
    // channel's offset left by calibration. Its tolerance is under half an
    // LSB, so a neighbouring code falls outside it, and above the pedestals
    // and offsets that change with the level. The ideal voltage of the code
    // is held to the slice's output error limit at typical.
    task automatic check_drive(input int n);
        real error_v, predicted_v;
        if (n - 2 >= recovery_from) case_drives[current_case]++;
        for (int k = 0; k < 4; k++) begin
            predicted_v = line_bus_v[n - 1][k] + cal_offset_v[k];
            error_v     = out_v[k] - predicted_v;
            if (magnitude(error_v) > worst_model_v) worst_model_v = magnitude(error_v);
            check(line_bus_v[n - 1][k] > 0.0 && error_v < OUT_TOL_V && error_v > -OUT_TOL_V, "driven_output",
                  $sformatf("line %0d out%0d at %0.5f V for code %0d, %0.3f mV from the model's %0.5f V",
                            n, k, out_v[k], line_code[n - 2][k], error_v * 1e3, predicted_v));
            error_v = out_v[k] - ideal_v(line_code[n - 2][k]);
            if (magnitude(error_v) > worst_ideal_v) worst_ideal_v = magnitude(error_v);
            check(error_v < LEVEL_TOL_V && error_v > -LEVEL_TOL_V, "driven_level",
                  $sformatf("line %0d out%0d at %0.5f V for code %0d, %0.3f mV from its ideal voltage",
                            n, k, out_v[k], line_code[n - 2][k], error_v * 1e3));
        end
    endtask

    // Defined outputs, a steady trim and no mux overlap over the last span
    task automatic check_defined(input string where);
        check(unknown_bits == 0, "outputs_defined",
              $sformatf("%s: %0d unknown bits of ctl and cal_done", where, unknown_bits));
        check(mux_overlaps == 0, "mux_overlap", $sformatf("%s: mx and my high together %0d times", where, mux_overlaps));
        check(bus_v == bus_v && bus_v > -0.5 && bus_v < 4.0, "model_defined", $sformatf("%s: bus at %f V", where, bus_v));
        for (int k = 0; k < 4; k++)
            check(out_v[k] == out_v[k] && out_v[k] > -0.5 && out_v[k] < 4.0, "model_defined",
                  $sformatf("%s: out%0d at %f V", where, k, out_v[k]));
        unknown_bits = 0;
        mux_overlaps = 0;
    endtask

    // ------------------------------------------------------------------------
    // Drivers
    // ------------------------------------------------------------------------

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic show_state(input string what);
        $display("%s at %0.1f ns: phase %s, channel %0d, step %0d, line clock %0d",
                 what, $realtime, dut.phase.name(), dut.channel, dut.step, dut.line_clock);
    endtask

    function automatic logic [3:0][7:0] random_codes;
        for (int k = 0; k < 4; k++) random_codes[k] = 8'($random(seed));
    endfunction

    localparam int STB_NONE    = 0;
    localparam int STB_SINGLE  = 1;
    localparam int STB_DOUBLED = 2;
    localparam int STB_LONG    = 3;

    // One line, from the falling edge before the clock that samples stb to
    // the last falling edge of the line, where the outputs are read. Inputs
    // move on the falling edge of clk, as in the slice bench. The bytes are
    // sampled from clock byte_clock of the line on. With reset_at >= 0 the
    // reset is asserted that many clocks into the line, 37 ns after a
    // falling edge.
    int byte_clock = FIRST_BYTE;

    task automatic line(input int stb_mode, input int bytes, input logic [3:0][7:0] codes, input int reset_at);
        int n, written;
        if (lines >= MAX_LINES) $fatal(1, "more than %0d line records", MAX_LINES);
        n = lines++;
        line_is_cal[n]  = 1'b0;
        line_started[n] = stb_mode != STB_NONE;
        line_clean[n]   = stb_mode == STB_SINGLE || stb_mode == STB_LONG;
        line_bytes[n]   = bytes;
        for (int k = 0; k < 4; k++) line_code[n][k] = codes[k];
        written = 0;

        stb       = stb_mode != STB_NONE;
        din_valid = byte_clock == 0 && bytes > 0;
        din       = din_valid ? codes[0] : 8'd0;
        if (din_valid) written++;
        @(posedge clk) line_t0[n] = $realtime;
        if (stb_mode == STB_NONE) line_t0[n] = -1.0;

        for (int c = 0; c < LINE_CLOCKS - 1; c++) begin
            @(negedge clk);
            stb = (stb_mode == STB_LONG && c < 2) || (stb_mode == STB_DOUBLED && c == 1);
            if (c + 1 >= byte_clock && written < bytes) begin
                din       = written < 4 ? codes[written] : 8'($random(seed));
                din_valid = 1'b1;
                written++;
            end else begin
                din       = 8'd0;
                din_valid = 1'b0;
            end
            if (c == reset_at) begin
                #37 show_state("reset asserted");
                rst_n = 1'b0;
                line_clean[n] = 1'b0;
                clocks(2);
                check_defined($sformatf("line %0d in reset", n));
                return;
            end
            if (c == 1 && line_started[n] && line_clean[n]) check_mux(n);
        end

        @(negedge clk);
        if (converts(n)) check_conversion(n);
        if (drives(n)) check_drive(n);
        for (int k = 0; k < 4; k++)
            check(trim_of(k) == cal_trim[k], "trim_held",
                  $sformatf("line %0d trim%0d is %0d, calibration left %0d", n, k, trim_of(k), cal_trim[k]));
        check(cal_done === 1'b1, "cal_done_held", $sformatf("line %0d cal_done is %b", n, cal_done));
        check(ctl[35:29] === 7'd0, "comparator_off",
              $sformatf("line %0d cmp_sel, cmp_az, cmp_en and cmp_clk are %b", n, ctl[35:29]));
        check_defined($sformatf("line %0d", n));
        clear_pulses();
    endtask

    task automatic normal_lines(input int count);
        repeat (count) line(STB_SINGLE, 4, random_codes(), -1);
    endtask

    // ------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------

    int calibrations = 0;

    // The balance point of a channel is the trim code, as a real number,
    // at which its output meets the bus plus the comparator offset. The
    // power-up calibration measures it without an added offset, and every
    // later calibration adds the offset that moves it to position.
    real position [4];
    real balance  [4];

    task automatic set_offsets;
        for (int k = 0; k < 4; k++)
            model.channel_offset_v[k] = (balance[k] - position[k]) * trim_step_v(k);
    endtask

    // Reset is released 37 ns after a falling edge of clk. The first line's
    // bytes are written during calibration, and with_stb adds stb pulses and
    // one long stb that the logic must ignore. abort_at >= 0 asserts reset
    // again that many clocks after release.
    task automatic calibrate(input logic [3:0][7:0] codes, input bit with_stb, input int abort_at);
        int  n;
        real release_ns, residual_v;
        string where;

        stb       = 1'b0;
        din_valid = 1'b0;
        #37 rst_n = 1'b1;
        release_ns  = $realtime;
        cal_done_ns = -1.0;

        for (int c = 0; c < CAL_CLOCKS_MAX && cal_done !== 1'b1; c++) begin
            @(negedge clk);
            stb = with_stb && (c == 3 || c == 16 || (c >= 30 && c < 34) || c == 58 || c == 77);
            din_valid = c >= 40 && c < 44;
            din       = din_valid ? codes[c - 40] : 8'd0;
            if (c == abort_at) begin
                #23 show_state("reset asserted");
                rst_n = 1'b0;
                clocks(3);
                check_defined($sformatf("calibration %0d in reset", calibrations));
                clear_pulses();
                return;
            end
        end
        stb = 1'b0;

        where = $sformatf("calibration %0d", calibrations);
        check(cal_done_ns > 0.0 && cal_done_ns - release_ns <= CAL_LIMIT_NS, "calibration_time",
              $sformatf("%s: cal_done %0.1f ns after reset release", where, cal_done_ns - release_ns));
        $display("%s: cal_done %0.3f us after reset release", where, (cal_done_ns - release_ns) / 1000.0);
        if (cal_done_ns - release_ns > worst_cal_ns) worst_cal_ns = cal_done_ns - release_ns;

        // Residual against the comparator's own offset, once every output
        // has settled on its trim
        while ($realtime < cal_done_ns + TRIM_READ_NS) @(negedge clk);
        for (int k = 0; k < 4; k++) begin
            cal_trim[k]     = trim_of(k);
            cal_offset_v[k] = out_v[k] - bus_v;
            residual_v      = cal_offset_v[k] - cmp_offset_v();
            check(residual_v <= trim_step_v(k) && residual_v >= -trim_step_v(k), "trim_residual",
                  $sformatf("%s channel %0d: trim %0d leaves %0.3f mV, step %0.3f mV",
                            where, k, cal_trim[k], residual_v * 1e3, trim_step_v(k) * 1e3));
            $display("%s channel %0d: balance at %6.2f, offset %8.3f mV, trim %2d, residual %7.3f mV (%6.3f steps)",
                     where, k, cal_trim[k] - residual_v / trim_step_v(k), model.channel_offset_v[k] * 1e3,
                     cal_trim[k], residual_v * 1e3, residual_v / trim_step_v(k));
            if (magnitude(residual_v / trim_step_v(k)) > worst_residual)
                worst_residual = magnitude(residual_v / trim_step_v(k));
            if (cal_trim[k] < lowest_trim)  lowest_trim  = cal_trim[k];
            if (cal_trim[k] > highest_trim) highest_trim = cal_trim[k];
            if (calibrations == 0)
                balance[k] = cal_trim[k] - residual_v / trim_step_v(k) + model.channel_offset_v[k] / trim_step_v(k);
        end
        check_defined(where);
        clear_pulses();

        if (lines >= MAX_LINES) $fatal(1, "more than %0d line records", MAX_LINES);
        n = lines++;
        line_is_cal[n]  = 1'b1;
        line_started[n] = 1'b1;
        line_clean[n]   = 1'b1;
        line_bytes[n]   = 4;
        line_t0[n]      = release_ns;
        for (int k = 0; k < 4; k++) line_code[n][k] = codes[k];
        calibrations++;
    endtask

    // Every bad input must leave at least one complete line converted and
    // driven after it.
    task automatic check_recovery;
        check(case_converts[current_case] > 0 && case_drives[current_case] > 0, "next_complete_line",
              $sformatf("%0d conversions and %0d driven lines checked after the bad input",
                        case_converts[current_case], case_drives[current_case]));
    endtask

    // One bad line, then three complete lines that must come out right
    task automatic bad_line(input int which, input int stb_mode, input int bytes);
        current_case = which;
        line(stb_mode, bytes, random_codes(), -1);
        recovery_from = lines;
        normal_lines(3);
        check_recovery();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Balance points after power-up are placed at both ends of the trim
    // range, next to them, and at points drawn with the fixed seed. The
    // check holds for any point from code 0 to 64, since the search keeps
    // the highest code whose output stays at or below its threshold.
    initial begin
        if ($value$plusargs("clock_delay_ns=%f", clock_delay_ns))
            $display("clock delay %0.2f ns", clock_delay_ns);

        // Power-up calibration. The model's own offsets at mid trim are not
        // known yet, so each added offset is a fraction of a step, which
        // keeps an ideal model's balance point off a whole code.
        current_case = CASE_CALIBRATION;
        clocks(3);
        model.channel_offset_v[0] =  0.37 * trim_step_v(0);
        model.channel_offset_v[1] = -0.29 * trim_step_v(1);
        model.channel_offset_v[2] =  0.13 * trim_step_v(2);
        model.channel_offset_v[3] = -0.41 * trim_step_v(3);
        armed = 1'b1;
        calibrate({8'd255, 8'd0, 8'd255, 8'd0}, 1'b0, -1);

        // Lines of the slice bench, then random codes
        current_case = CASE_LINES;
        line(STB_SINGLE, 4, {8'd0, 8'd255, 8'd0, 8'd255}, -1);
        line(STB_SINGLE, 4, {8'd128, 8'd128, 8'd128, 8'd128}, -1);
        normal_lines(4);

        // The first byte with the line's own stb, then the last byte on the
        // clock before the next stb
        byte_clock = 0;
        normal_lines(2);
        byte_clock = LAST_BYTES;
        normal_lines(3);
        byte_clock = FIRST_BYTE;
        normal_lines(1);

        // Bad input, each followed by complete lines
        bad_line(CASE_SHORT, STB_SINGLE, 2);
        bad_line(CASE_EXTRA, STB_SINGLE, 6);
        bad_line(CASE_MISSING, STB_NONE, 4);
        bad_line(CASE_DOUBLED, STB_DOUBLED, 4);
        bad_line(CASE_LONG, STB_LONG, 4);

        // Reset in the second slot of a line, then a new calibration
        current_case = CASE_RESET_LINE;
        line(STB_SINGLE, 4, random_codes(), 2);
        recovery_from = lines;
        position[0] = 0.4;
        position[1] = 63.6;
        position[2] = 1.5;
        position[3] = 62.5;
        set_offsets();
        calibrate(random_codes(), 1'b0, -1);
        normal_lines(3);
        check_recovery();

        // Reset in the settle phase and in the trim of channel 1, then a
        // whole calibration
        current_case  = CASE_RESET_CAL;
        recovery_from = lines;
        #37 rst_n = 1'b0;
        clocks(2);
        position[0] = 40.0;
        position[1] = 20.0;
        position[2] = 10.0;
        position[3] = 50.0;
        set_offsets();
        calibrate(random_codes(), 1'b0, 8);
        calibrate(random_codes(), 1'b0, 45);
        for (int k = 0; k < 4; k++) position[k] = $dist_uniform(seed, 0, 6399) / 100.0;
        set_offsets();
        calibrate(random_codes(), 1'b0, -1);
        normal_lines(3);
        check_recovery();

        // stb pulses during calibration
        current_case  = CASE_STB_CAL;
        recovery_from = lines;
        #37 rst_n = 1'b0;
        clocks(2);
        for (int k = 0; k < 4; k++) position[k] = $dist_uniform(seed, 0, 6399) / 100.0;
        set_offsets();
        calibrate(random_codes(), 1'b1, -1);
        normal_lines(3);
        check_recovery();

        for (int i = 0; i < CASES; i++)
            $display("case %-22s checks %5d  failures %3d", case_name[i], case_checks[i], case_failures[i]);
        $display("worst: calibration %0.3f us, residual %0.3f trim steps, trim codes %0d to %0d",
                 worst_cal_ns / 1000.0, worst_residual, lowest_trim, highest_trim);
        $display("worst: driven output %0.3f mV from the model's prediction, %0.3f mV from the ideal voltage",
                 worst_model_v * 1e3, worst_ideal_v * 1e3);
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that hangs ends here, without its summary.
    initial begin
        #2ms;
        $display("FAIL bench did not reach its end by %0.1f ns", $realtime);
        $finish;
    end

endmodule
