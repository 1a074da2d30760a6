// ------------------------------------------------------------------
// discrat_model_tb.sv   Conversions of the controller and core model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module discrat_model_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        test = 1'b0;
    logic        pulse;
    logic        disch, mode, test_sel, done, error;
    logic [15:0] nx, nref;
    real         cx;

    discrat_ctrl ctrl (
        .clk, .rst_n, .start, .test, .pulse,
        .disch, .mode, .test_sel, .done, .error, .nx, .nref
    );

    discrat_model core (
        .disch, .mode, .test(test_sel), .cx, .pulse
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------
    // Analog widths of the model's pulses
    // ------------------------------------------------------------------
    realtime rise_time;
    realtime width_x;
    realtime width_ref;

    always @(posedge pulse) rise_time = $realtime;

    always @(negedge pulse)
        if (mode) width_ref = $realtime - rise_time;
        else      width_x   = $realtime - rise_time;

    // ------------------------------------------------------------------
    // Capacitances
    // ------------------------------------------------------------------
    localparam int MAX_POINTS = 65536;

    real values [MAX_POINTS];
    int  points;

    task automatic read_points();
        string path;
        int    file;
        int    fields;
        real   value;
        string line;

        points = 0;
        if ($value$plusargs("cx_file=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "discrat_model_tb: cannot open %s", path);
            while ($fgets(line, file)) begin
                fields = $sscanf(line, "%f", value);
                if (fields == 1) begin
                    if (points == MAX_POINTS) $fatal(1, "discrat_model_tb: more than %0d points", MAX_POINTS);
                    values[points] = value;
                    points++;
                end else if (fields == 0) begin
                    $fatal(1, "discrat_model_tb: unreadable line in %s after %0d points: %0s", path, points, line);
                end
            end
            $fclose(file);
        end else if ($value$plusargs("cx_pf=%f", value)) begin
            values[0] = value;
            points = 1;
        end
        if (points == 0) $fatal(1, "discrat_model_tb: no capacitance (+cx_file=FILE or +cx_pf=VALUE)");
    endtask

    // ------------------------------------------------------------------
    // Host
    // ------------------------------------------------------------------
    // START is raised off the clock grid, at a phase that moves from one
    // conversion to the next, and held for 50 ns.
    localparam int      LOCKOUT_CYCLES = 2100;
    localparam realtime TIMEOUT        = 400_000;

    task automatic convert(input int index);
        realtime began;

        #(3.1 + 0.7 * (index % 13));
        start = 1'b1;
        #50 start = 1'b0;

        began = $realtime;
        while (!done) begin
            @(posedge clk);
            if ($realtime - began > TIMEOUT)
                $fatal(1, "discrat_model_tb: conversion %0d gave no DONE", index);
        end
        $display("conversion %0d cx_pf %.6f nx %0d nref %0d width_x_ns %.4f width_ref_ns %.4f error %0d",
                 index, cx * 1e12, nx, nref, width_x, width_ref, error);
        @(negedge clk);
    endtask

    initial begin
        read_points();
        cx = values[0] * 1e-12;

        #95 rst_n = 1'b1;
        repeat (LOCKOUT_CYCLES) @(posedge clk);

        for (int k = 0; k < points; k++) begin
            cx = values[k] * 1e-12;
            convert(k + 1);
        end
        $display("discrat_model_tb: %0d conversions", points);
        $finish;
    end

endmodule
