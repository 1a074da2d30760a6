// ------------------------------------------------------------------
// controller.sv   Self-checking controller testbench around the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// ------------------------------------------------------------------
// Fault stage between the model and the controller
// ------------------------------------------------------------------

typedef enum int {
    PASS,
    NEVER_RISES,
    REFERENCE_NEVER_RISES,
    NEVER_FALLS,
    HIGH_BEFORE_RELEASE
} fault_t;

module fault_stage (
    input  fault_t fault,
    input  logic   disch,
    input  logic   mode,
    input  logic   model_pulse,
    output logic   pulse
);

    // Detector whose trip never comes: high from its rise until DISCH
    logic held = 1'b0;

    always @(posedge model_pulse) held = 1'b1;
    always @(posedge disch)       held = 1'b0;

    always_comb
        case (fault)
            NEVER_RISES:           pulse = 1'b0;
            REFERENCE_NEVER_RISES: pulse = mode ? 1'b0 : model_pulse;
            NEVER_FALLS:           pulse = held;
            HIGH_BEFORE_RELEASE:   pulse = 1'b1;
            default:               pulse = model_pulse;
        endcase

endmodule

// ------------------------------------------------------------------
// Testbench
// ------------------------------------------------------------------

module controller_bench;

    localparam real CLOCK_NS        = 10.0;
    localparam int  STARTUP_CYCLES  = 2000;
    localparam int  DISCH_CYCLES    = 400;
    localparam int  RISE_CYCLES     = 8;
    localparam int  TIMEOUT_CYCLES  = 20000;
    localparam int  CONVERT_LIMIT   = 60000;
    localparam int  RUN_LIMIT       = 1000000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        test = 1'b0;
    logic        pulse;
    logic        model_pulse;
    logic        disch, mode, test_sel, done, error;
    logic [15:0] nx, nref;
    real         cx = 10.0e-12;
    fault_t      fault = PASS;

    always #(CLOCK_NS / 2) clk = ~clk;

    discrat_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test     (test),
        .pulse    (pulse),
        .disch    (disch),
        .mode     (mode),
        .test_sel (test_sel),
        .done     (done),
        .error    (error),
        .nx       (nx),
        .nref     (nref)
    );

    discrat_model core (
        .disch (disch),
        .mode  (mode),
        .test  (test_sel),
        .cx    (cx),
        .pulse (model_pulse)
    );

    fault_stage stage (
        .fault       (fault),
        .disch       (disch),
        .mode        (mode),
        .model_pulse (model_pulse),
        .pulse       (pulse)
    );

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int    checks   = 0;
    int    failures = 0;
    string case_name = "reset";

    task automatic check(input string what, input bit condition, input string detail = "");
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s %s", case_name, what, detail);
        end
    endtask

    // ------------------------------------------------------------------
    // Prediction from the parameter file
    // ------------------------------------------------------------------

    localparam int TABLE_SIZE = 160;

    real vth, v_start, cp, cw_cx, cw_cref, cw_cchk, cref, cchk, rise_delay;
    real current_volts [TABLE_SIZE];
    real current_amps  [TABLE_SIZE];
    real delay_slopes  [TABLE_SIZE];
    real delay_seconds [TABLE_SIZE];
    int  current_points = 0;
    int  delay_points   = 0;

    task automatic read_parameters(input string path);
        int    file;
        int    fields;
        int    seen;
        string line;
        string name;
        real   first;
        real   second;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "controller_bench: cannot open %s", path);

        seen = 0;
        while ($fgets(line, file) > 0) begin
            name = "";
            fields = $sscanf(line, "%s %f %f", name, first, second);
            if (fields < 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (current_points == TABLE_SIZE || delay_points == TABLE_SIZE)
                $fatal(1, "controller_bench: more than %0d table points in %s", TABLE_SIZE, path);
            if (name == "current" && fields == 3) begin
                current_volts[current_points] = first;
                current_amps[current_points]  = second;
                current_points++;
            end else if (name == "delay" && fields == 3) begin
                delay_slopes[delay_points]  = first;
                delay_seconds[delay_points] = second;
                delay_points++;
            end else if (fields == 2) begin
                if      (name == "vth")        begin vth        = first; seen |= 1;   end
                else if (name == "v_start")    begin v_start    = first; seen |= 2;   end
                else if (name == "cp")         begin cp         = first; seen |= 4;   end
                else if (name == "cw_cx")      begin cw_cx      = first; seen |= 8;   end
                else if (name == "cw_cref")    begin cw_cref    = first; seen |= 16;  end
                else if (name == "cw_cchk")    begin cw_cchk    = first; seen |= 32;  end
                else if (name == "cref")       begin cref       = first; seen |= 64;  end
                else if (name == "cchk")       begin cchk       = first; seen |= 128; end
                else if (name == "rise_delay") begin rise_delay = first; seen |= 256; end
                else $fatal(1, "controller_bench: parameter %s is not part of the prediction", name);
            end else begin
                $fatal(1, "controller_bench: unreadable line %s", line);
            end
        end
        $fclose(file);

        if (seen != 511 || current_points < 2 || delay_points < 2)
            $fatal(1, "controller_bench: %s lacks parameters", path);
    endtask

    // Integral of dV / I(V) from v_start to VTH, exact for a current that
    // is linear between table points. The end segments are extended
    // beyond the table, as the model does.
    function automatic real inverse_current_integral();
        real total;
        real low, high, gradient, current_low, current_high;

        total = 0.0;
        for (int k = 0; k < current_points - 1; k++) begin
            low  = (k == 0) ? v_start : current_volts[k];
            high = (k == current_points - 2) ? vth : current_volts[k + 1];
            if (low < v_start) low = v_start;
            if (high > vth)    high = vth;
            if (high <= low) continue;

            gradient = (current_amps[k + 1] - current_amps[k]) / (current_volts[k + 1] - current_volts[k]);
            current_low  = current_amps[k] + gradient * (low - current_volts[k]);
            current_high = current_amps[k] + gradient * (high - current_volts[k]);
            if (gradient == 0.0)
                total += (high - low) / current_low;
            else
                total += $ln(current_high / current_low) / gradient;
        end
        return total;
    endfunction

    function automatic real detector_delay(input real slope);
        int k;
        k = 0;
        while (k < delay_points - 2 && slope > delay_slopes[k + 1]) k++;
        return delay_seconds[k] + (slope - delay_slopes[k]) *
               (delay_seconds[k + 1] - delay_seconds[k]) / (delay_slopes[k + 1] - delay_slopes[k]);
    endfunction

    // Expected count: the time PULSE is high over one clock period
    function automatic real expected_count(input real capacitance);
        real integral, charge_time, slope;
        integral    = inverse_current_integral();
        charge_time = capacitance * integral;
        slope       = (vth - v_start) / charge_time;
        return (charge_time + detector_delay(slope) - rise_delay) / (CLOCK_NS * 1e-9);
    endfunction

    function automatic bit within_one(input logic [15:0] count, input real expected);
        return !$isunknown(count) && (count >= expected - 1.0) && (count <= expected + 1.0);
    endfunction

    // ------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------

    // Selection at each release of the discharge switch
    int   releases = 0;
    logic release_mode [4];
    logic release_test [4];

    always @(negedge disch) begin
        if (releases < 4) begin
            release_mode[releases] = mode;
            release_test[releases] = test_sel;
        end
        releases++;
    end

    int done_cycles = 0;
    int cycles_run  = 0;

    always @(negedge clk) if (done === 1'b1) done_cycles++;

    // A controller that never releases DISCH would hang the waits below,
    // so the run ends here as a failure of the case under way.
    always @(posedge clk) begin
        cycles_run++;
        if (cycles_run == RUN_LIMIT) begin
            check($sformatf("bench ended within %0d cycles", RUN_LIMIT), 1'b0);
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $finish;
        end
    end

    // MODE and TEST_SEL may change only while the discharge switch is closed
    int select_slips = 0;

    always @(mode or test_sel) if (rst_n === 1'b1 && disch !== 1'b1) select_slips++;

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    task automatic pulse_start(input int cycles);
        @(negedge clk) start = 1'b1;
        repeat (cycles) @(negedge clk);
        start = 1'b0;
    endtask

    // Waits at most LIMIT cycles for DONE; returns the cycles waited
    task automatic wait_done(input int limit, output bit seen, output int cycles);
        seen = 1'b0;
        for (cycles = 0; cycles < limit; cycles++) begin
            @(negedge clk);
            if (done === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    task automatic begin_conversion(input real cx_pf, input bit test_pin);
        cx   = cx_pf * 1e-12;
        test = test_pin;
        releases    = 0;
        done_cycles = 0;
        pulse_start(3);
    endtask

    // One conversion that must succeed, checked against the prediction
    task automatic good_conversion(input real cx_pf, input bit test_pin);
        bit seen;
        int cycles;

        begin_conversion(cx_pf, test_pin);
        wait_done(CONVERT_LIMIT, seen, cycles);
        finish_good_conversion(seen, test_pin);
    endtask

    task automatic finish_good_conversion(input bit seen, input bit test_pin);
        real expected_x, expected_ref;

        expected_x   = test_pin ? expected_count(cchk + cw_cchk + cp) : expected_count(cx + cw_cx + cp);
        expected_ref = expected_count(cref + cw_cref + cp);

        $display("%s: NX %0d against %.2f, NREF %0d against %.2f",
                 case_name, nx, expected_x, nref, expected_ref);
        check("DONE raised", seen);
        check("ERROR low", error === 1'b0);
        check("NX within one count", within_one(nx, expected_x),
              $sformatf("(NX %0d, predicted %.2f)", nx, expected_x));
        check("NREF within one count", within_one(nref, expected_ref),
              $sformatf("(NREF %0d, predicted %.2f)", nref, expected_ref));
        check("two releases", releases == 2, $sformatf("(%0d)", releases));
        if (releases == 2) begin
            check("first pulse on the selected capacitor",
                  release_mode[0] === 1'b0 && release_test[0] === test_pin);
            check("second pulse on CREF", release_mode[1] === 1'b1);
        end

        @(negedge clk);
        check("DONE for one cycle", done === 1'b0 && done_cycles == 1, $sformatf("(%0d cycles)", done_cycles));
        check("idle with DISCH high and CREF selected", disch === 1'b1 && mode === 1'b1);
    endtask

    // One conversion that must end with ERROR and DONE
    task automatic failed_conversion(input real cx_pf, input int limit, input int least_releases,
                                     input int most_releases);
        bit seen;
        int cycles;

        begin_conversion(cx_pf, 1'b0);
        wait_done(limit, seen, cycles);
        check("DONE raised", seen, $sformatf("(within %0d cycles)", limit));
        check("ERROR with DONE", error === 1'b1);
        check("DISCH high with DONE", disch === 1'b1);
        check("releases", releases >= least_releases && releases <= most_releases,
              $sformatf("(%0d)", releases));

        @(negedge clk);
        check("DONE for one cycle", done === 1'b0 && done_cycles == 1, $sformatf("(%0d cycles)", done_cycles));
        check("idle with DISCH high and CREF selected", disch === 1'b1 && mode === 1'b1);
        repeat (20) @(negedge clk);
        fault = PASS;
    endtask

    // Reset out of the lock-out; START pulses during it must be ignored
    task automatic reset_and_lockout(input bit start_during_lockout);
        int  released;
        bit  quiet;

        #(3.3) rst_n = 1'b1;
        released = releases;
        quiet    = 1'b1;
        for (int cycle = 0; cycle < STARTUP_CYCLES + 100; cycle++) begin
            @(negedge clk);
            if (start_during_lockout && (cycle == 50 || cycle == 1000 || cycle == STARTUP_CYCLES - 20))
                start = 1'b1;
            if (start_during_lockout && (cycle == 55 || cycle == 1005 || cycle == STARTUP_CYCLES - 15))
                start = 1'b0;
            if (disch !== 1'b1 || mode !== 1'b1 || done !== 1'b0) quiet = 1'b0;
        end
        check("no conversion before or after the lock-out", quiet && releases == released);
    endtask

    task automatic outputs_cleared(input string when);
        check($sformatf("DISCH high %s", when), disch === 1'b1);
        check($sformatf("outputs cleared %s", when),
              mode === 1'b1 && test_sel === 1'b0 && done === 1'b0 && error === 1'b0 &&
              nx === 16'd0 && nref === 16'd0,
              $sformatf("(MODE %b TEST_SEL %b DONE %b ERROR %b NX %0d NREF %0d)",
                        mode, test_sel, done, error, nx, nref));
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    real capacitances [5] = '{7.82, 8.8125, 9.805, 10.7975, 11.79};
    real test_capacitances [3] = '{7.82, 9.805, 11.79};

    initial begin
        string path;
        bit    seen;
        int    cycles;

        if (!$value$plusargs("discrat_model=%s", path))
            $fatal(1, "controller_bench: no +discrat_model=FILE");
        read_parameters(path);

        // Lock-out after reset
        case_name = "START during lock-out";
        repeat (3) @(posedge clk);
        reset_and_lockout(1'b1);

        // Transducer conversions
        foreach (capacitances[index]) begin
            case_name = $sformatf("normal %.4f pF", capacitances[index]);
            good_conversion(capacitances[index], 1'b0);
        end

        // Test mode converts CCHK whatever the transducer
        foreach (test_capacitances[index]) begin
            case_name = $sformatf("test %.4f pF", test_capacitances[index]);
            good_conversion(test_capacitances[index], 1'b1);
        end

        // START while busy
        case_name = "START while busy";
        begin_conversion(11.79, 1'b0);
        fork
            begin
                repeat (DISCH_CYCLES / 2) @(negedge clk);
                pulse_start(5);
                @(negedge disch);
                repeat (1000) @(negedge clk);
                pulse_start(5);
                @(posedge disch);
                @(negedge disch);
                repeat (1000) @(negedge clk);
                pulse_start(5);
            end
        join_none
        wait_done(CONVERT_LIMIT, seen, cycles);
        disable fork;
        start = 1'b0;
        finish_good_conversion(seen, 1'b0);
        repeat (DISCH_CYCLES + 100) @(negedge clk);
        check("no second conversion", releases == 2 && disch === 1'b1 && done_cycles == 1);

        // Faulty pulses
        case_name = "pulse never rises";
        fault = NEVER_RISES;
        failed_conversion(9.805, DISCH_CYCLES + RISE_CYCLES + 20, 1, 1);

        case_name = "reference pulse never rises";
        fault = REFERENCE_NEVER_RISES;
        failed_conversion(9.805, CONVERT_LIMIT, 2, 2);

        case_name = "pulse never falls";
        fault = NEVER_FALLS;
        failed_conversion(9.805, DISCH_CYCLES + TIMEOUT_CYCLES + 100, 1, 1);

        case_name = "PULSE high before the release";
        fault = HIGH_BEFORE_RELEASE;
        failed_conversion(9.805, DISCH_CYCLES + 100, 0, 0);

        case_name = "conversion after the errors";
        good_conversion(9.805, 1'b0);

        // Reset in the middle of a conversion
        case_name = "reset during the transducer pulse";
        begin_conversion(11.79, 1'b0);
        @(negedge disch);
        repeat (2000) @(negedge clk);
        #(1.7) rst_n = 1'b0;
        #(0.1) outputs_cleared("at once");
        repeat (5) @(negedge clk);
        outputs_cleared("in reset");
        reset_and_lockout(1'b0);
        case_name = "conversion after reset in the transducer pulse";
        good_conversion(11.79, 1'b0);

        case_name = "reset during the reference pulse";
        begin_conversion(7.82, 1'b1);
        @(negedge disch);
        @(posedge disch);
        @(negedge disch);
        repeat (1500) @(negedge clk);
        check("NX counted before the reset", nx !== 16'd0);
        #(3.1) rst_n = 1'b0;
        #(0.1) outputs_cleared("at once");
        repeat (5) @(negedge clk);
        outputs_cleared("in reset");
        reset_and_lockout(1'b0);
        case_name = "conversion after reset in the reference pulse";
        good_conversion(8.8125, 1'b0);

        case_name = "whole run";
        check("MODE and TEST_SEL change only with DISCH high", select_slips == 0,
              $sformatf("(%0d changes)", select_slips));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
