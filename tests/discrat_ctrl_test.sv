// ------------------------------------------------------------------
// discrat_ctrl_test.sv   Controller against a detector pulse model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module discrat_ctrl_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        test = 1'b0;
    logic        pulse = 1'b0;
    logic        disch, mode, test_sel, done, error;
    logic [15:0] nx, nref;

    discrat_ctrl dut (.*);

    always #5 clk = ~clk;

    // ------------------------------------------------------------------
    // Detector model
    // ------------------------------------------------------------------

    // Widths in ns for the transducer and reference pulses; a negative
    // width never rises, zero never falls, and stuck holds the pulse high.
    real transducer_ns, reference_ns;
    bit  stuck = 1'b0;

    always @(negedge disch) begin
        real width;
        width = mode ? reference_ns : transducer_ns;
        if (width > 0) begin
            #(23.7) pulse = 1'b1;
            #(width) pulse = 1'b0;
        end else if (width == 0) begin
            #(23.7) pulse = 1'b1;
        end
    end

    always @(posedge disch) if (!stuck) pulse = 1'b0;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAILED %s: nx=%0d nref=%0d done=%b error=%b", name, nx, nref, done, error);
        end
    endtask

    // Waits for DONE, noting whether the check capacitor was selected
    task automatic wait_done(output bit seen_error, output bit seen_test);
        seen_test = 1'b0;
        fork
            begin
                while (!done) begin
                    @(posedge clk);
                    if (!disch && test_sel) seen_test = 1'b1;
                end
            end
            begin
                #(400_000);
            end
        join_any
        disable fork;
        seen_error = error;
        @(negedge clk);
    endtask

    task automatic convert(input bit test_pin, output bit seen_error, output bit seen_test);
        @(negedge clk) begin
            start = 1'b1;
            test  = test_pin;
        end
        @(negedge clk) start = 1'b0;
        wait_done(seen_error, seen_test);
    endtask

    // START raised at PHASE ns after a rising clock edge and held for HOLD ns
    task automatic start_at(input real phase, input real hold, input bit test_pin,
                            output bit seen_error, output bit seen_test, output int latency);
        @(posedge clk) #(phase) begin
            start = 1'b1;
            test  = test_pin;
        end
        fork
            #(hold) start = 1'b0;
        join_none
        latency = 0;
        while (mode) begin
            @(posedge clk);
            #1 latency++;
        end
        wait_done(seen_error, seen_test);
    endtask

    // MODE and TEST_SEL may change only while the discharge switch is closed
    int select_slips = 0;

    always @(mode or test_sel) if (rst_n && disch !== 1'b1) select_slips++;

    function automatic bit within_one(input logic [15:0] count, input real width_ns);
        real expected;
        expected = width_ns / 10.0;
        return (count >= expected - 1.0) && (count <= expected + 1.0);
    endfunction

    bit  got_error, got_test;
    int  latency;
    real phases[6] = '{0.3, 2.5, 4.99, 5.01, 7.5, 9.7};

    initial begin
        transducer_ns = 50_123.0;
        reference_ns  = 36_789.0;

        // Reset and lock-out
        #(103) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        check("reset drives the discharge switch", disch === 1'b1);
        check("reset selects the reference", mode === 1'b1);
        check("outputs known after reset", (^{disch, mode, test_sel, done, error, nx, nref}) !== 1'bx);

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) @(posedge clk);
        check("START ignored during lock-out", disch === 1'b1 && mode === 1'b1);
        repeat (2100) @(posedge clk);

        // Normal conversion
        convert(1'b0, got_error, got_test);
        check("normal: no error", !got_error);
        check("normal: NX within one count", within_one(nx, transducer_ns));
        check("normal: NREF within one count", within_one(nref, reference_ns));
        check("normal: transducer selected", !got_test);
        check("normal: idle with reference selected", disch && mode);

        // Test mode
        transducer_ns = 18_004.0;
        convert(1'b1, got_error, got_test);
        check("test: no error", !got_error);
        check("test: check capacitor selected", got_test);
        check("test: NX within one count", within_one(nx, transducer_ns));
        check("test: NREF within one count", within_one(nref, reference_ns));

        // Short pulses, both orders
        transducer_ns = 2_000.0;
        reference_ns  = 60_000.0;
        convert(1'b0, got_error, got_test);
        check("short transducer: NX", within_one(nx, transducer_ns) && !got_error);
        check("long reference: NREF", within_one(nref, reference_ns));

        // Pulse that never rises
        transducer_ns = -1.0;
        reference_ns  = 36_789.0;
        convert(1'b0, got_error, got_test);
        check("never rises: ERROR with DONE", got_error);

        // Pulse that never falls ends at the time-out
        transducer_ns = 0.0;
        convert(1'b0, got_error, got_test);
        check("never falls: ERROR with DONE", got_error);

        // Pulse already high at the release
        transducer_ns = 50_123.0;
        stuck = 1'b1;
        pulse = 1'b1;
        convert(1'b0, got_error, got_test);
        check("stuck high: ERROR with DONE", got_error);
        stuck = 1'b0;
        pulse = 1'b0;

        // START at several phases of the clock, through the synchroniser
        foreach (phases[index]) begin
            transducer_ns = 41_000.0 + 1_000.0 * index;
            start_at(phases[index], 10.0, index % 2, got_error, got_test, latency);
            check($sformatf("START at %.2f ns: two synchroniser flops", phases[index]), latency == 3);
            check($sformatf("START at %.2f ns: no error", phases[index]), !got_error);
            check($sformatf("START at %.2f ns: capacitor", phases[index]), got_test == (index % 2));
            check($sformatf("START at %.2f ns: NX", phases[index]), within_one(nx, transducer_ns));
            check($sformatf("START at %.2f ns: NREF", phases[index]), within_one(nref, reference_ns));
        end

        // START while busy is ignored
        transducer_ns = 30_000.0;
        fork
            convert(1'b0, got_error, got_test);
            begin
                #(10_000) start = 1'b1;
                #(200) start = 1'b0;
                #(40_000) start = 1'b1;
                #(200) start = 1'b0;
            end
        join
        check("START while busy: conversion unharmed", !got_error && within_one(nx, transducer_ns) && within_one(nref, reference_ns));
        repeat (1000) @(posedge clk);
        check("START while busy: no second conversion", disch === 1'b1 && mode === 1'b1 && !done);

        check("MODE and TEST_SEL change only with DISCH high", select_slips == 0);

        // Recovery after an error
        repeat (10) @(posedge clk);
        convert(1'b0, got_error, got_test);
        check("recovers after an error", !got_error && within_one(nx, transducer_ns));

        $display("discrat_ctrl_test: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
