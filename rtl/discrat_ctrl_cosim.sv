// ------------------------------------------------------------------
// discrat_ctrl_cosim.sv   Controller ports packed for d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1ns

// d_cosim maps its node lists onto these ports in order, most significant bit first.
// The counts and flags are printed at each DONE for the bench log.
// The time precision is 1 ns because the co-simulation shim reports as an
// error any step of SPICE that lands one precision unit behind Icarus.
module discrat_ctrl_cosim (
    input  logic [4:0] ins,
    output logic [3:0] controls
);

    logic        disch, mode, test_sel, done, error;
    logic [15:0] nx, nref;

    discrat_ctrl controller (
        .clk      (ins[4]),
        .rst_n    (ins[3]),
        .start    (ins[2]),
        .test     (ins[1]),
        .pulse    (ins[0]),
        .disch    (disch),
        .mode     (mode),
        .test_sel (test_sel),
        .done     (done),
        .error    (error),
        .nx       (nx),
        .nref     (nref)
    );

    assign controls = {disch, mode, test_sel, done};

    // Results for the bench log
    int conversion = 0;

    always @(posedge ins[4]) begin
        if (done) begin
            conversion++;
            $display("done%0d_nx = %0d", conversion, nx);
            $display("done%0d_nref = %0d", conversion, nref);
            $display("done%0d_error = %0d", conversion, error);
            $fflush;
        end
    end

endmodule
