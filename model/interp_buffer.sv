// ============================================================================
// interp_buffer.sv            interpolating unity-gain bus buffer
// ============================================================================

`timescale 1ns/1ps

module interp_buffer (
    input  real        vl_v,
    input  real        vh_v,
    input  logic [2:0] interp,
    output real        bus_v
);

    import model_params::*;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real weight       [4];
    real level_v      [levels];
    real offset_v     [levels];
    real rise_v_per_s;
    real fall_v_per_s;
    real tau_s;

    initial begin
        weight[0] = 0.0;
        for (int k = 1; k <= 3; k++)
            weight[k] = value($sformatf("interp_weight_%0d", k));
        for (int i = 0; i < levels; i++) begin
            level_v[i]  = value($sformatf("level_v_%0d", i));
            offset_v[i] = value($sformatf("buffer_offset_v_%0d", i));
        end
        rise_v_per_s = value("buffer_rise_v_per_s");
        fall_v_per_s = value("buffer_fall_v_per_s");
        tau_s        = value("buffer_tau_s");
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

    // The thermometer code counts the pairs whose input is on vh.
    function automatic real target_v();
        int steps;
        steps = (interp[0] === 1'b1) + (interp[1] === 1'b1) + (interp[2] === 1'b1);
        return vl_v + weight[steps] * (vh_v - vl_v) + offset_at(vl_v);
    endfunction

    // ------------------------------------------------------------------------
    // Slew and settling of the bus
    // ------------------------------------------------------------------------

    real reach_bus, rise_step_v, fall_step_v;

    initial begin
        bus_v = 0.0;
        #(step_ns);
        reach_bus   = reach(tau_s);
        rise_step_v = rise_v_per_s * step_s;
        fall_step_v = fall_v_per_s * step_s;
        forever begin
            bus_v = follow(bus_v, target_v(), reach_bus, rise_step_v, fall_step_v);
            #(step_ns);
        end
    end

endmodule
