// ------------------------------------------------------------------
// discrat_model.sv   Real-number model of the Discrat analog core
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module discrat_model (
    input  logic disch,
    input  logic mode,
    input  logic test,
    input  real  cx,
    output logic pulse
);

    localparam int TABLE_SIZE = 160;

    // Parameters of one corner, SI units
    real vth;             // detector trip voltage
    real v_start;         // SENSE at release, I times the discharge switch
    real cp;              // on SENSE in every mode
    real cw_cx;           // pin, pad and wire on CX
    real cw_cref;         // strap and switch node on CREF
    real cw_cchk;         // strap and switch node on CCHK
    real cref;
    real cchk;
    real rise_delay;      // DISCH falling to PULSE rising

    real sense_v [TABLE_SIZE];
    real sense_i [TABLE_SIZE];
    int  sense_points;

    real ramp_slope [TABLE_SIZE];
    real ramp_delay [TABLE_SIZE];
    int  ramp_points;

    // Effective charging current, VTH swing over the integral of dV / I(V)
    real current;

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------
    // Linear between table points, extended from the end segments
    function automatic real current_at(input real v);
        int k;
        k = 0;
        while (k < sense_points - 2 && v > sense_v[k + 1]) k++;
        return sense_i[k] + (sense_i[k + 1] - sense_i[k]) * (v - sense_v[k]) / (sense_v[k + 1] - sense_v[k]);
    endfunction

    function automatic real delay_at(input real s);
        int k;
        k = 0;
        while (k < ramp_points - 2 && s > ramp_slope[k + 1]) k++;
        return ramp_delay[k] + (ramp_delay[k + 1] - ramp_delay[k]) * (s - ramp_slope[k]) / (ramp_slope[k + 1] - ramp_slope[k]);
    endfunction

    task automatic load(input string path);
        int                file;
        int                fields;
        logic [8*256-1:0]  line;
        logic [8*32-1:0]   name;
        real               first;
        real               second;
        int                found;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "discrat_model: cannot open %s", path);

        found = 0;
        sense_points = 0;
        ramp_points = 0;
        while ($fgets(line, file)) begin
            name = "";
            fields = $sscanf(line, "%s %f %f", name, first, second);
            if (fields <= 0 || name[8*32-1 -: 8] == "#" || name[7:0] == "#") begin
                // blank or comment
            end else if (name == "current" && fields == 3 && sense_points < TABLE_SIZE) begin
                sense_v[sense_points] = first;
                sense_i[sense_points] = second;
                sense_points++;
            end else if (name == "delay" && fields == 3 && ramp_points < TABLE_SIZE) begin
                ramp_slope[ramp_points] = first;
                ramp_delay[ramp_points] = second;
                ramp_points++;
            end else if (fields == 2) begin
                case (name)
                    "vth":        begin vth        = first; found |= 1;   end
                    "v_start":    begin v_start    = first; found |= 2;   end
                    "cp":         begin cp         = first; found |= 4;   end
                    "cw_cx":      begin cw_cx      = first; found |= 8;   end
                    "cw_cref":    begin cw_cref    = first; found |= 16;  end
                    "cw_cchk":    begin cw_cchk    = first; found |= 32;  end
                    "cref":       begin cref       = first; found |= 64;  end
                    "cchk":       begin cchk       = first; found |= 128; end
                    "rise_delay": begin rise_delay = first; found |= 256; end
                    default: $fatal(1, "discrat_model: unknown parameter %0s in %s", name, path);
                endcase
            end else begin
                $fatal(1, "discrat_model: unreadable line in %s: %0s", path, line);
            end
        end
        $fclose(file);

        if (found != 511 || sense_points < 2 || ramp_points < 2)
            $fatal(1, "discrat_model: %s lacks parameters (found %b, %0d current and %0d delay points)",
                   path, found, sense_points, ramp_points);
    endtask

    // Trapezoid rule over the current table, split at v_start and vth
    function automatic real charge_time_per_farad();
        real total;
        real step;
        real v;
        int  k;
        localparam int STEPS = 400;

        total = 0.0;
        step = (vth - v_start) / STEPS;
        for (k = 0; k < STEPS; k++) begin
            v = v_start + (k + 0.5) * step;
            total += step / current_at(v);
        end
        return total;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("discrat_model=%s", path))
            $fatal(1, "discrat_model: no +discrat_model=FILE");
        load(path);
        current = (vth - v_start) / charge_time_per_farad();
        pulse = 1'b0;
    end

    // ------------------------------------------------------------------
    // One pulse
    // ------------------------------------------------------------------
    real capacitance;     // C + CW + CP of the selected mode
    real slope;
    real width;           // release to PULSE falling

    always @(negedge disch) begin : ramp
        if (mode)
            capacitance = cref + cw_cref + cp;
        else if (test)
            capacitance = cchk + cw_cchk + cp;
        else
            capacitance = cx + cw_cx + cp;

        slope = current / capacitance;
        width = capacitance * (vth - v_start) / current
              + delay_at(slope);

        if (width <= rise_delay)
            $fatal(1, "discrat_model: pulse of %g s at %g F is shorter than its rise", width, capacitance);

        #(rise_delay * 1e9) pulse = 1'b1;
        #((width - rise_delay) * 1e9) pulse = 1'b0;
    end

    // The latch clears while DISCH is high
    always @(posedge disch) begin
        disable ramp;
        pulse = 1'b0;
    end

endmodule
