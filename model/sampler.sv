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

    // The drawn CX and CY differ in their injection and coupling, so each
    // capacitor has its own set: index 0 is CX, 1 is CY.
    localparam int CX = 0, CY = 1;

    string name [2] = '{"cx", "cy"};
    real   level_v    [levels];
    real   pedestal_v [2][levels];
    real   share      [2];
    real   handover_v [2];
    real   handover_per_v [2];
    real   tau_s;
    real   droop_v_per_s;

    initial begin
        for (int i = 0; i < levels; i++)
            level_v[i] = value($sformatf("level_v_%0d", i));
        for (int cap = CX; cap <= CY; cap++) begin
            for (int i = 0; i < levels; i++)
                pedestal_v[cap][i] = value($sformatf("%s_pedestal_v_%0d", name[cap], i));
            share[cap]          = value({name[cap], "_share_ratio"});
            handover_v[cap]     = value({name[cap], "_handover_v"});
            handover_per_v[cap] = value({name[cap], "_handover_per_v"});
        end
        tau_s         = value("sample_tau_s");
        droop_v_per_s = value("droop_v_per_s");
    end

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    // Injection left on a capacitor by its sample switch and dummy as the
    // switch opens, against the level held
    function automatic real sample_pedestal(input int cap, input real held_v);
        int i;
        i = 0;
        while (i < levels - 2 && held_v > level_v[i + 1]) i++;
        return between(held_v, level_v[i], level_v[i + 1], pedestal_v[cap][i], pedestal_v[cap][i + 1]);
    endfunction

    // The gate node (Cp) meets the capacitor (Cs) as its mux switch closes:
    // share = Cp / (Cs + Cp), and the two mux switches inject a pedestal that
    // moves with the level about mid level.
    function automatic real handover(input int cap, input real gate_before_v, input real held_v);
        return held_v + share[cap] * (gate_before_v - held_v)
             + handover_v[cap] + handover_per_v[cap] * (held_v - level_v[2]);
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

    always @(negedge sx) if (sx === 1'b0) cx_v = cx_v + sample_pedestal(CX, cx_v);
    always @(negedge sy) if (sy === 1'b0) cy_v = cy_v + sample_pedestal(CY, cy_v);

    always @(posedge mx) if (mx === 1'b1) begin
        cx_v   = handover(CX, gate_v, cx_v);
        gate_v = cx_v;
    end

    always @(posedge my) if (my === 1'b1) begin
        cy_v   = handover(CY, gate_v, cy_v);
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
