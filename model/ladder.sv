// ============================================================================
// ladder.sv                   five-section RC column line, far end
// ============================================================================

`timescale 1ns/1ps

module ladder (
    input  real near_v,
    output real far_v
);

    import model_params::*;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    localparam int sections = 5;
    localparam int size     = sections + 1;

    real section_r_ohm;
    real section_c_f;

    // ------------------------------------------------------------------------
    // Equation
    // ------------------------------------------------------------------------

    // C dv_i/dt = (v_i-1 - v_i)/R + (v_i+1 - v_i)/R, with v_0 the near end and
    // nothing beyond the far node. The near end is held over each solver step,
    // so v(t + h) = phi v(t) + gamma near, where phi and gamma are the top rows
    // of exp(h [A b; 0 0]). The step is exact for any h, so the ladder's
    // fastest time constant sets no limit on it.
    real phi   [sections][sections];
    real gamma [sections];
    real node_v [sections];

    real system  [size][size];
    real power   [size][size];
    real product [size][size];
    real total   [size][size];

    task automatic multiply(input int into_total);
        for (int i = 0; i < size; i++)
            for (int j = 0; j < size; j++) begin
                product[i][j] = 0.0;
                for (int k = 0; k < size; k++)
                    product[i][j] += (into_total ? total[i][k] : power[i][k]) * system[k][j];
            end
    endtask

    initial begin
        int  squarings;
        real rate, scale;

        section_r_ohm = value("ladder_section_r_ohm");
        section_c_f   = value("ladder_section_c_f");

        // Augmented system, h A with the input column h b
        rate = step_s / (section_r_ohm * section_c_f);
        for (int i = 0; i < size; i++)
            for (int j = 0; j < size; j++)
                system[i][j] = 0.0;
        for (int i = 0; i < sections; i++) begin
            system[i][i] = (i == sections - 1) ? -rate : -2.0 * rate;
            if (i > 0)            system[i][i - 1] = rate;
            if (i < sections - 1) system[i][i + 1] = rate;
        end
        system[0][sections] = rate;

        // Scaling and squaring, Taylor series of 16 terms on the scaled matrix
        squarings = 0;
        scale     = 4.0 * rate;
        while (scale > 0.125) begin
            scale     /= 2.0;
            squarings += 1;
        end
        for (int i = 0; i < size; i++)
            for (int j = 0; j < size; j++)
                system[i][j] /= (1 << squarings);

        for (int i = 0; i < size; i++)
            for (int j = 0; j < size; j++) begin
                total[i][j] = (i == j) ? 1.0 : 0.0;
                power[i][j] = total[i][j];
            end
        for (int term = 1; term <= 16; term++) begin
            multiply(0);
            for (int i = 0; i < size; i++)
                for (int j = 0; j < size; j++) begin
                    power[i][j] = product[i][j] / term;
                    total[i][j] += power[i][j];
                end
        end

        repeat (squarings) begin
            for (int i = 0; i < size; i++)
                for (int j = 0; j < size; j++)
                    system[i][j] = total[i][j];
            multiply(1);
            for (int i = 0; i < size; i++)
                for (int j = 0; j < size; j++)
                    total[i][j] = product[i][j];
        end

        for (int i = 0; i < sections; i++) begin
            for (int j = 0; j < sections; j++)
                phi[i][j] = total[i][j];
            gamma[i] = total[i][sections];
        end
    end

    // ------------------------------------------------------------------------
    // Solver
    // ------------------------------------------------------------------------

    // Written out in full, since Icarus runs indexed loops far slower. A
    // ladder within a femtovolt of its near end is left alone.
    real next_v [sections];

    initial begin
        for (int i = 0; i < sections; i++) node_v[i] = 0.0;
        far_v = 0.0;
        #(step_ns);
        forever begin
            if ($abs(node_v[0] - near_v) + $abs(node_v[4] - near_v) + $abs(node_v[2] - near_v) > 1e-15) begin
            next_v[0] = gamma[0] * near_v + phi[0][0] * node_v[0] + phi[0][1] * node_v[1] + phi[0][2] * node_v[2] + phi[0][3] * node_v[3] + phi[0][4] * node_v[4];
            next_v[1] = gamma[1] * near_v + phi[1][0] * node_v[0] + phi[1][1] * node_v[1] + phi[1][2] * node_v[2] + phi[1][3] * node_v[3] + phi[1][4] * node_v[4];
            next_v[2] = gamma[2] * near_v + phi[2][0] * node_v[0] + phi[2][1] * node_v[1] + phi[2][2] * node_v[2] + phi[2][3] * node_v[3] + phi[2][4] * node_v[4];
            next_v[3] = gamma[3] * near_v + phi[3][0] * node_v[0] + phi[3][1] * node_v[1] + phi[3][2] * node_v[2] + phi[3][3] * node_v[3] + phi[3][4] * node_v[4];
            next_v[4] = gamma[4] * near_v + phi[4][0] * node_v[0] + phi[4][1] * node_v[1] + phi[4][2] * node_v[2] + phi[4][3] * node_v[3] + phi[4][4] * node_v[4];
                node_v[0] = next_v[0];
                node_v[1] = next_v[1];
                node_v[2] = next_v[2];
                node_v[3] = next_v[3];
                node_v[4] = next_v[4];
                far_v     = node_v[4];
            end
            #(step_ns);
        end
    end

endmodule
