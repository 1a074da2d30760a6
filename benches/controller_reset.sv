// ------------------------------------------------------------------
// controller_reset.sv   Unknown controller outputs after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_reset;

    localparam real CLOCK_NS       = 10.0;
    localparam int  STARTUP_CYCLES = 2000;
    localparam int  DISCH_CYCLES   = 400;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic        test = 1'bx;
    logic        pulse = 1'bx;
    logic        disch, mode, test_sel, done, error;
    logic [15:0] nx, nref;

    always #(CLOCK_NS / 2) clk = ~clk;

    discrat_ctrl dut (.*);

    // ------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------

    localparam int OUTPUT_BITS = 37;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;
    bit                     watching = 1'b0;
    int                     samples = 0;

    assign outputs = {disch, mode, test_sel, done, error, nx, nref};

    function automatic string bit_name(input int index);
        case (index)
            36:      return "disch";
            35:      return "mode";
            34:      return "test_sel";
            33:      return "done";
            32:      return "error";
        endcase
        if (index >= 16) return $sformatf("nx[%0d]", index - 16);
        return $sformatf("nref[%0d]", index);
    endfunction

    string phase = "";

    task automatic sample();
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !ever_unknown[index]) begin
                ever_unknown[index] = 1'b1;
                $display("UNKNOWN %s: %s is %b at %0t ps", phase, bit_name(index), outputs[index], $time);
            end
    endtask

    // Both clock edges while watching, and any output change
    always @(posedge clk or negedge clk) if (watching) #0.1 sample();
    always @(outputs) if (watching) #0 sample();

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    // PULSE rises 30 ns after the release and falls WIDTH cycles later
    int width = 0;

    always @(negedge disch) if (width > 0 && pulse !== 1'bx) begin
        #(30.0) pulse = 1'b1;
        #(width * CLOCK_NS) pulse = 1'b0;
    end

    always @(posedge disch) if (pulse !== 1'bx) pulse = 1'b0;

    task automatic wait_idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic convert(input bit test_pin);
        @(negedge clk) begin
            start = 1'b1;
            test  = test_pin;
        end
        repeat (3) @(negedge clk);
        start = 1'b0;
        for (int cycle = 0; cycle < 20000 && done !== 1'b1; cycle++) @(negedge clk);
        if (done !== 1'b1) $fatal(1, "controller_reset: no DONE in %s", phase);
        wait_idle(10);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    initial begin
        // Power-up with every input unknown, then reset asserted
        phase = "reset with every input unknown";
        #(12.3) rst_n = 1'b0;
        #(0.1) watching = 1'b1;
        wait_idle(5);

        // Release with START, TEST and PULSE still unknown, as pads give
        phase = "release with unknown inputs";
        #(2.7) rst_n = 1'b1;
        wait_idle(20);
        phase = "unknown START and PULSE after the release";
        start = 1'b0;
        test  = 1'b0;
        wait_idle(20);
        pulse = 1'b0;
        wait_idle(STARTUP_CYCLES);

        phase = "first conversion";
        width = 500;
        convert(1'b0);
        convert(1'b1);

        // Reset with every input driven high
        phase = "reset with inputs driven";
        @(negedge clk) begin
            start = 1'b1;
            test  = 1'b1;
            pulse = 1'b1;
        end
        #(1.1) rst_n = 1'b0;
        wait_idle(5);
        #(4.2) rst_n = 1'b1;
        wait_idle(5);
        start = 1'b0;
        pulse = 1'b0;
        wait_idle(5);

        // X on PULSE and START right after the release
        phase = "X on PULSE and START after reset";
        #(0.9) rst_n = 1'b0;
        wait_idle(3);
        rst_n = 1'b1;
        start = 1'bx;
        pulse = 1'bx;
        wait_idle(4);
        start = 1'b0;
        wait_idle(3);
        pulse = 1'b0;
        wait_idle(STARTUP_CYCLES);
        phase = "conversion after the unknown inputs";
        convert(1'b0);

        // Reset released a few picoseconds after a clock edge
        phase = "reset released beside a clock edge";
        @(negedge clk) rst_n = 1'b0;
        @(posedge clk) #(0.001) rst_n = 1'b1;
        wait_idle(STARTUP_CYCLES + 10);
        convert(1'b0);

        watching = 1'b0;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
