// ------------------------------------------------------------------
// discrat_ctrl_cosim.sv   Controller ports packed for d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its node lists onto these ports in order, most significant bit first.
// The counts travel in a port of their own because Icarus vectors wider than
// 32 bits reach ngspice scrambled.
module discrat_ctrl_cosim (
    input  logic [4:0]  ins,
    output logic [4:0]  controls,
    output logic [31:0] counts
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

    assign controls = {disch, mode, test_sel, done, error};
    assign counts   = {nx, nref};

endmodule
