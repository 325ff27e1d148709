// ============================================================================
// rstring.sv                  65 tap voltages of the reference string
// ============================================================================

`timescale 1ns/1ps

module rstring (
    output real tap_v [65]
);

    import model_params::*;

    // Each tap as simulated at the corner, with the reference sources' own
    // resistance at both ends of the string
    initial
        for (int tap = 0; tap <= 64; tap++)
            tap_v[tap] = value($sformatf("tap_v_%0d", tap));

endmodule
