// ============================================================================
// model_params.sv             parameter file reader and shared solver steps
// ============================================================================

`timescale 1ns/1ps

package model_params;

    // ------------------------------------------------------------------------
    // Solver step
    // ------------------------------------------------------------------------

    localparam real step_s  = 10e-9;
    localparam real step_ns = 10.0;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Every call reads the whole file, so a garbled line anywhere stops the
    // first block that asks for a parameter. Icarus mishandles continue inside
    // this loop, so the line checks are nested instead.
    function automatic real value(input string name);
        string path, line, key, extra;
        real   number;
        int    file, count, found, cut;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: can't open the parameter file %s", path);

        found = 0;
        value = 0.0;
        while ($fgets(line, file)) begin
            cut = line.len();
            for (int i = line.len() - 1; i >= 0; i--)
                if (line[i] == "#") cut = i;
            if (cut == 0) line = "";
            else          line = line.substr(0, cut - 1);
            count = $sscanf(line, "%s %g %s", key, number, extra);
            if (count > 0) begin
                if (count != 2)
                    $fatal(1, "model: %s: unparsed line '%s'", path, line);
                if (key == name) begin
                    found++;
                    value = number;
                end
            end
        end
        $fclose(file);

        if (found == 0)
            $fatal(1, "model: %s has no parameter %s", path, name);
        if (found > 1)
            $fatal(1, "model: %s gives %s %0d times", path, name, found);
    endfunction

    // ------------------------------------------------------------------------
    // Shared equations
    // ------------------------------------------------------------------------

    // One solver step of a first-order approach to target_v, whose share of
    // the distance per step is reach (1 - exp(-step / tau)) and whose move per
    // step is held to rise_v going up and fall_v going down
    function automatic real follow(input real now_v, input real target_v, input real reach,
                                   input real rise_v, input real fall_v);
        real move_v;
        move_v = (target_v - now_v) * reach;
        if (move_v >  rise_v) move_v =  rise_v;
        if (move_v < -fall_v) move_v = -fall_v;
        return now_v + move_v;
    endfunction

    function automatic real reach(input real tau_s);
        return 1.0 - $exp(-step_s / tau_s);
    endfunction

    // Tables over input level have five points, and a block interpolates
    // linearly between them and holds the end values outside.
    localparam int levels = 5;

    function automatic real between(input real x_v, input real x0_v, input real x1_v,
                                    input real y0, input real y1);
        if (x_v <= x0_v) return y0;
        if (x_v >= x1_v) return y1;
        return y0 + (y1 - y0) * (x_v - x0_v) / (x1_v - x0_v);
    endfunction

endpackage
