// ============================================================================
// model_player.sv             plays a control word sequence into the model
// ============================================================================

`timescale 1ns/1ps

module model_player;

    logic [59:0] ctl = '0;
    logic        cmp;
    real         bus_v, out_v [4];

    slice_model xdut (
        .ctl    (ctl),
        .cmp    (cmp),
        .bus_v  (bus_v),
        .out0_v (out_v[0]),
        .out1_v (out_v[1]),
        .out2_v (out_v[2]),
        .out3_v (out_v[3])
    );

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Each line of the sequence is "time_ns word HEX" or "time_ns read LABEL",
    // in rising time. A read writes "LABEL far_v bus_v" of channel 0.
    initial begin
        string events_path, out_path, kind, text;
        int    events, out, count;
        real   at_ns;

        if (!$value$plusargs("sequence=%s", events_path)) $fatal(1, "model_player: no +sequence=PATH given");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_player: no +out=PATH given");
        events = $fopen(events_path, "r");
        if (events == 0) $fatal(1, "model_player: can't open %s", events_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "model_player: can't write %s", out_path);

        while (!$feof(events)) begin
            count = $fscanf(events, "%f %s %s\n", at_ns, kind, text);
            if (count == 3) begin
                if (at_ns < $realtime) $fatal(1, "model_player: time %f ns goes back", at_ns);
                #(at_ns - $realtime);
                if (kind == "word") begin
                    if ($sscanf(text, "%h", ctl) != 1) $fatal(1, "model_player: bad word %s", text);
                end else if (kind == "read") begin
                    $fdisplay(out, "%s %.9f %.9f", text, out_v[0], bus_v);
                end else
                    $fatal(1, "model_player: unknown line kind %s", kind);
            end else if (count > 0)
                $fatal(1, "model_player: unparsed line in %s", events_path);
        end

        $fclose(out);
        $finish;
    end

endmodule
