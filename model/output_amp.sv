// ============================================================================
// output_amp.sv               trimmed two-stage output amplifier
// ============================================================================

`timescale 1ns/1ps

module output_amp (
    input  real        gate_v,
    input  logic [5:0] trim,
    input  real        extra_offset_v,
    output real        out_v
);

    import model_params::*;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    localparam int mid_trim = 32;

    real level_v  [levels];
    real offset_v [levels];
    real trim_step_v;
    real rise_v_per_s;
    real fall_v_per_s;
    real tau_s;

    initial begin
        for (int i = 0; i < levels; i++) begin
            level_v[i]  = value($sformatf("level_v_%0d", i));
            offset_v[i] = value($sformatf("amp_offset_v_%0d", i));
        end
        trim_step_v  = value("trim_step_v");
        rise_v_per_s = value("amp_rise_v_per_s");
        fall_v_per_s = value("amp_fall_v_per_s");
        tau_s        = value("amp_tau_s");
    end

    function automatic real offset_at(input real x_v);
        int i;
        i = 0;
        while (i < levels - 2 && x_v > level_v[i + 1]) i++;
        return between(x_v, level_v[i], level_v[i + 1], offset_v[i], offset_v[i + 1]);
    endfunction

    // ------------------------------------------------------------------------
    // Equation
    // ------------------------------------------------------------------------

    // An unknown trim bit counts as low.
    function automatic real target_v();
        int code;
        code = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (trim[bit_index] === 1'b1) code += 1 << bit_index;
        return gate_v + offset_at(gate_v) + (code - mid_trim) * trim_step_v + extra_offset_v;
    endfunction

    // ------------------------------------------------------------------------
    // Slew and settling of the near end
    // ------------------------------------------------------------------------

    real reach_amp, rise_step_v, fall_step_v;

    initial begin
        out_v = 0.0;
        #(step_ns);
        reach_amp   = reach(tau_s);
        rise_step_v = rise_v_per_s * step_s;
        fall_step_v = fall_v_per_s * step_s;
        forever begin
            out_v = follow(out_v, target_v(), reach_amp, rise_step_v, fall_step_v);
            #(step_ns);
        end
    end

endmodule
