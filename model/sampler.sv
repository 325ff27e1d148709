// ============================================================================
// sampler.sv                  hold capacitors CX, CY and the 2:1 mux
// ============================================================================

`timescale 1ns/1ps

module sampler (
    input  real  bus_v,
    input  logic sx,
    input  logic sy,
    input  logic mx,
    input  logic my,
    output real  gate_v
);

    import model_params::*;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real level_v    [levels];
    real pedestal_v [levels];
    real tau_s;
    real share;
    real handover_v;
    real handover_per_v;
    real droop_v_per_s;

    initial begin
        for (int i = 0; i < levels; i++) begin
            level_v[i]    = value($sformatf("level_v_%0d", i));
            pedestal_v[i] = value($sformatf("sample_pedestal_v_%0d", i));
        end
        tau_s          = value("sample_tau_s");
        share          = value("share_ratio");
        handover_v     = value("handover_pedestal_v");
        handover_per_v = value("handover_pedestal_per_v");
        droop_v_per_s  = value("droop_v_per_s");
    end

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    // Injection left on a capacitor by its sample switch and dummy as the
    // switch opens, against the level held
    function automatic real sample_pedestal(input real held_v);
        int i;
        i = 0;
        while (i < levels - 2 && held_v > level_v[i + 1]) i++;
        return between(held_v, level_v[i], level_v[i + 1], pedestal_v[i], pedestal_v[i + 1]);
    endfunction

    // The gate node (Cp) meets the capacitor (Cs) as its mux switch closes:
    // share = Cp / (Cs + Cp), and the two mux switches inject around mid level.
    function automatic real handover(input real gate_before_v, input real held_v);
        return held_v + share * (gate_before_v - held_v) + handover_v + handover_per_v * (held_v - level_v[2]);
    endfunction

    // ------------------------------------------------------------------------
    // Switch events
    // ------------------------------------------------------------------------

    real cx_v, cy_v;

    initial begin
        cx_v   = 0.0;
        cy_v   = 0.0;
        gate_v = 0.0;
    end

    always @(negedge sx) if (sx === 1'b0) cx_v = cx_v + sample_pedestal(cx_v);
    always @(negedge sy) if (sy === 1'b0) cy_v = cy_v + sample_pedestal(cy_v);

    always @(posedge mx) if (mx === 1'b1) begin
        cx_v   = handover(gate_v, cx_v);
        gate_v = cx_v;
    end

    always @(posedge my) if (my === 1'b1) begin
        cy_v   = handover(gate_v, cy_v);
        gate_v = cy_v;
    end

    // ------------------------------------------------------------------------
    // Tracking and hold
    // ------------------------------------------------------------------------

    // A closed mux joins the gate to its capacitor, so the gate follows that
    // capacitor while it tracks the bus or droops.
    real reach_switch, droop_step_v;

    initial begin
        #(step_ns);
        reach_switch = reach(tau_s);
        droop_step_v = droop_v_per_s * step_s;
        forever begin
            if (sx === 1'b1) cx_v += (bus_v - cx_v) * reach_switch;
            else             cx_v += droop_step_v;
            if (sy === 1'b1) cy_v += (bus_v - cy_v) * reach_switch;
            else             cy_v += droop_step_v;
            if (mx === 1'b1 && my !== 1'b1) gate_v = cx_v;
            if (my === 1'b1 && mx !== 1'b1) gate_v = cy_v;
            #(step_ns);
        end
    end

endmodule
