// ============================================================================
// slice_ctrl.sv               line timer, calibration and switch control
// ============================================================================

`timescale 1ns/1ps

module slice_ctrl (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic        stb,
    input  logic [7:0]  din,
    input  logic        din_valid,
    input  logic        cmp,
    output logic [59:0] ctl,
    output logic        cal_done
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [7:0] MID_CODE     = 8'd128;
    localparam logic [5:0] MID_TRIM     = 6'd32;
    localparam int         SETTLE_STEPS = 12;
    localparam int         BIT_CLOCKS   = 3;
    localparam int         TRIM_STEPS   = 1 + 6 * BIT_CLOCKS;
    localparam logic [4:0] LINE_IDLE    = 5'd31;

    typedef enum logic [1:0] {SETTLE, TRIM, DONE, RUN} phase_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] rst_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign reset_n = rst_sync[1];

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    phase_t      phase,      phase_next;
    logic [4:0]  step,       step_next;
    logic [1:0]  channel,    channel_next;
    logic [4:0]  line_clock, line_clock_next;
    logic        parity,     parity_next;
    logic        stb_last;
    logic        line_start;

    logic [7:0]  in_buf  [4];
    logic [7:0]  dac_reg [4];
    logic [2:0]  in_count;

    logic [5:0]  trim      [4];
    logic [5:0]  trim_next [4];

    logic [7:0]  code,   code_next;
    logic [3:0]  sx_clk, sx_clk_next;
    logic [3:0]  sy_clk, sy_clk_next;
    logic        mx_clk, mx_clk_next;
    logic        my_clk, my_clk_next;
    logic        cmp_clk, cmp_clk_next;
    logic        cmp_en,  cmp_en_next;
    logic        cmp_az,  cmp_az_next;
    logic [3:0]  cmp_sel, cmp_sel_next;

    assign line_start = stb && !stb_last && (phase == RUN);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [2:0] bit_index;
    logic       strobe_step;

    // Steps 1, 4, ... 16 open a bit cycle, steps 3, 6, ... 18 strobe, so a
    // trim bit settles for two clocks before the comparator is clocked.
    assign bit_index   = 3'd5 - 3'((step - 5'd1) / BIT_CLOCKS);
    assign strobe_step = (step != 5'd0) && (step % BIT_CLOCKS == 0);

    always_comb begin
        phase_next      = phase;
        step_next       = step + 5'd1;
        channel_next    = channel;
        line_clock_next = (line_clock == LINE_IDLE) ? LINE_IDLE : line_clock + 5'd1;
        parity_next     = parity;
        for (int ch = 0; ch < 4; ch++) trim_next[ch] = trim[ch];

        case (phase)
            SETTLE:
                if (step == 5'(SETTLE_STEPS - 1)) begin
                    phase_next = TRIM;
                    step_next  = 5'd0;
                end

            TRIM: begin
                // Decision at the end of the strobe clock
                if (strobe_step && cmp)
                    trim_next[channel][bit_index] = 1'b0;
                if (step == 5'(TRIM_STEPS - 1)) begin
                    step_next    = 5'd0;
                    channel_next = channel + 2'd1;
                    if (channel == 2'd3) phase_next = DONE;
                end else if (step % BIT_CLOCKS == 0) begin
                    trim_next[channel][3'd5 - 3'(step / BIT_CLOCKS)] = 1'b1;
                end
            end

            DONE: begin
                phase_next = RUN;
                step_next  = 5'd0;
            end

            default: begin
                step_next = 5'd0;
                if (line_start) begin
                    line_clock_next = 5'd0;
                    parity_next     = !parity;
                end
            end
        endcase
    end

    // ------------------------------------------------------------------------
    // Output decode of the next state
    // ------------------------------------------------------------------------

    logic [1:0] slot;
    logic       slot_active;

    assign slot_active = (line_clock_next >= 5'd1) && (line_clock_next <= 5'd4);
    assign slot        = 2'(line_clock_next - 5'd1);

    always_comb begin
        code_next    = code;
        sx_clk_next  = 4'b0000;
        sy_clk_next  = 4'b0000;
        mx_clk_next  = !parity_next;
        my_clk_next  = parity_next;
        cmp_clk_next = 1'b0;
        cmp_en_next  = 1'b0;
        cmp_az_next  = 1'b0;
        cmp_sel_next = 4'b0000;

        case (phase_next)
            SETTLE: begin
                code_next   = MID_CODE;
                sx_clk_next = (step_next <= 5'd10) ? 4'b1111 : 4'b0000;
                sy_clk_next = 4'b1111;
                mx_clk_next = 1'b0;
                my_clk_next = 1'b1;
                cmp_en_next = 1'b1;
                cmp_az_next = 1'b1;
            end

            TRIM: begin
                code_next    = MID_CODE;
                cmp_en_next  = 1'b1;
                cmp_sel_next = 4'b0001 << channel_next;
                cmp_clk_next = (step_next != 5'd0) && (step_next % BIT_CLOCKS == 0);
            end

            DONE:
                code_next = MID_CODE;

            default:
                if (slot_active) begin
                    code_next = dac_reg[slot];
                    if (parity_next) sx_clk_next[slot] = 1'b1;
                    else             sy_clk_next[slot] = 1'b1;
                end
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers on clk
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase      <= SETTLE;
            step       <= 5'd0;
            channel    <= 2'd0;
            line_clock <= LINE_IDLE;
            parity     <= 1'b0;
            stb_last   <= 1'b0;
            for (int ch = 0; ch < 4; ch++) trim[ch] <= MID_TRIM;
            code       <= MID_CODE;
            sx_clk     <= 4'b1111;
            sy_clk     <= 4'b1111;
            mx_clk     <= 1'b0;
            my_clk     <= 1'b1;
            cmp_clk    <= 1'b0;
            cmp_en     <= 1'b1;
            cmp_az     <= 1'b1;
            cmp_sel    <= 4'b0000;
            cal_done   <= 1'b0;
        end else begin
            phase      <= phase_next;
            step       <= step_next;
            channel    <= channel_next;
            line_clock <= line_clock_next;
            parity     <= parity_next;
            stb_last   <= stb;
            for (int ch = 0; ch < 4; ch++) trim[ch] <= trim_next[ch];
            code       <= code_next;
            sx_clk     <= sx_clk_next;
            sy_clk     <= sy_clk_next;
            mx_clk     <= mx_clk_next;
            my_clk     <= my_clk_next;
            cmp_clk    <= cmp_clk_next;
            cmp_en     <= cmp_en_next;
            cmp_az     <= cmp_az_next;
            cmp_sel    <= cmp_sel_next;
            cal_done   <= (phase_next == RUN);
        end
    end

    // ------------------------------------------------------------------------
    // Byte input
    // ------------------------------------------------------------------------

    // A byte that arrives with the line start is the first byte of the next
    // line, so the buffer moves to the DAC register before it is written.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            in_count <= 3'd0;
            for (int i = 0; i < 4; i++) begin
                in_buf[i]  <= MID_CODE;
                dac_reg[i] <= MID_CODE;
            end
        end else begin
            if (line_start) begin
                for (int i = 0; i < 4; i++) dac_reg[i] <= in_buf[i];
                in_count <= {2'b00, din_valid};
                if (din_valid) in_buf[0] <= din;
            end else if (din_valid && in_count != 3'd4) begin
                in_buf[in_count[1:0]] <= din;
                in_count <= in_count + 3'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Registers on clk_late
    // ------------------------------------------------------------------------

    // Codes change on clk_late. Every pulse that must rise on clk_late and
    // fall on clk is the AND of its clk register and a clk_late copy.
    logic [7:0] msb_sel, lsb_sel;
    logic [2:0] interp;
    logic [3:0] sx_late, sy_late;
    logic       mx_late, my_late;

    function automatic logic [18:0] decode(input logic [7:0] value);
        logic [7:0] msb, lsb;
        logic [2:0] therm;
        msb   = 8'b1 << value[7:5];
        lsb   = 8'b1 << value[4:2];
        therm = {value[1:0] == 2'd3, value[1:0] >= 2'd2, value[1:0] != 2'd0};
        decode = {therm, lsb, msb};
    endfunction

    always_ff @(posedge clk_late or negedge reset_n) begin
        if (!reset_n) begin
            {interp, lsb_sel, msb_sel} <= decode(MID_CODE);
            sx_late <= 4'b1111;
            sy_late <= 4'b1111;
            mx_late <= 1'b0;
            my_late <= 1'b1;
        end else begin
            {interp, lsb_sel, msb_sel} <= decode(code);
            sx_late <= sx_clk;
            sy_late <= sy_clk;
            mx_late <= mx_clk;
            my_late <= my_clk;
        end
    end

    // ------------------------------------------------------------------------
    // Control word
    // ------------------------------------------------------------------------

    assign ctl[7:0]   = msb_sel;
    assign ctl[15:8]  = lsb_sel;
    assign ctl[18:16] = interp;
    assign ctl[22:19] = sx_clk & sx_late;
    assign ctl[26:23] = sy_clk & sy_late;
    assign ctl[27]    = mx_clk & mx_late;
    assign ctl[28]    = my_clk & my_late;
    assign ctl[29]    = cmp_clk;
    assign ctl[30]    = cmp_en;
    assign ctl[31]    = cmp_az;
    assign ctl[35:32] = cmp_sel;
    assign ctl[41:36] = trim[0];
    assign ctl[47:42] = trim[1];
    assign ctl[53:48] = trim[2];
    assign ctl[59:54] = trim[3];

endmodule

// ============================================================================
// Co-simulation top
// ============================================================================

// ngspice's Icarus shim passes each port as one 32-bit VPI word, so a 60-bit
// port stalls d_cosim. This top splits ctl for the analog benches and is the
// root that iverilog picks, while synthesis takes slice_ctrl itself.
module slice_ctrl_cosim (
    input  logic        clk,
    input  logic        clk_late,
    input  logic        rst_n,
    input  logic        stb,
    input  logic [7:0]  din,
    input  logic        din_valid,
    input  logic        cmp,
    output logic [29:0] ctl_high,
    output logic [29:0] ctl_low,
    output logic        cal_done
);

    slice_ctrl core (
        .clk       (clk),
        .clk_late  (clk_late),
        .rst_n     (rst_n),
        .stb       (stb),
        .din       (din),
        .din_valid (din_valid),
        .cmp       (cmp),
        .ctl       ({ctl_high, ctl_low}),
        .cal_done  (cal_done)
    );

endmodule
