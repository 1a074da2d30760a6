// ------------------------------------------------------------------
// discrat_ctrl.sv   Two-pulse conversion sequencer and counters
// ------------------------------------------------------------------

`timescale 1ns / 1ns

module discrat_ctrl #(
    parameter int DISCH_CYCLES   = 400,
    parameter int STARTUP_CYCLES = 2000,
    parameter int RISE_CYCLES    = 8,
    parameter int TIMEOUT_CYCLES = 20000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    input  logic        pulse,
    output logic        disch,
    output logic        mode,
    output logic        test_sel,
    output logic        done,
    output logic        error,
    output logic [15:0] nx,
    output logic [15:0] nref
);

    typedef enum logic [2:0] {
        LOCKOUT,
        IDLE,
        SETTLE,
        WAIT_RISE,
        COUNT,
        SWAP
    } state_t;

    state_t      state;
    logic        reference_phase;
    logic [15:0] timer;
    logic [15:0] width;

    // Reset release
    logic [1:0] reset_sync;
    logic       rst_n_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n_sync = reset_sync[1];

    // Pulse synchroniser
    logic [1:0] pulse_sync;
    logic       pulse_high;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) pulse_sync <= 2'b00;
        else             pulse_sync <= {pulse_sync[0], pulse};

    assign pulse_high = pulse_sync[1];

    // Host inputs
    // START and TEST come from a host that is not timed to CLK, so a
    // metastable START could set some of IDLE's flops and not others.
    // Both pass two flops, and TEST must be steady while START is high.
    logic [1:0] start_sync;
    logic [1:0] test_sync;
    logic       start_high;
    logic       test_high;

    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            start_sync <= 2'b00;
            test_sync  <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            test_sync  <= {test_sync[0], test};
        end

    assign start_high = start_sync[1];
    assign test_high  = test_sync[1];

    // Sequencer
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            state           <= LOCKOUT;
            reference_phase <= 1'b0;
            timer           <= '0;
            width           <= '0;
            disch           <= 1'b1;
            mode            <= 1'b1;
            test_sel        <= 1'b0;
            done            <= 1'b0;
            error           <= 1'b0;
            nx              <= '0;
            nref            <= '0;
        end else begin
            done <= 1'b0;

            case (state)
                LOCKOUT: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(STARTUP_CYCLES - 1)) begin
                        timer <= '0;
                        state <= IDLE;
                    end
                end

                IDLE: begin
                    disch <= 1'b1;
                    mode  <= 1'b1;
                    if (start_high) begin
                        test_sel        <= test_high;
                        mode            <= 1'b0;
                        error           <= 1'b0;
                        nx              <= '0;
                        nref            <= '0;
                        reference_phase <= 1'b0;
                        timer           <= '0;
                        state           <= SETTLE;
                    end
                end

                // The pulse must be low in the cycle before the release, else the detector is stuck high.
                SETTLE: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(DISCH_CYCLES - 1)) begin
                        timer <= '0;
                        width <= '0;
                        if (pulse_high) begin
                            error <= 1'b1;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            disch <= 1'b0;
                            state <= WAIT_RISE;
                        end
                    end
                end

                WAIT_RISE: begin
                    timer <= timer + 16'd1;
                    if (pulse_high) begin
                        width <= 16'd1;
                        state <= COUNT;
                    end else if (timer == 16'(RISE_CYCLES - 1)) begin
                        disch <= 1'b1;
                        error <= 1'b1;
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                COUNT: begin
                    timer <= timer + 16'd1;
                    if (!pulse_high) begin
                        disch <= 1'b1;
                        timer <= '0;
                        if (reference_phase) begin
                            nref  <= width;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            nx    <= width;
                            state <= SWAP;
                        end
                    end else if (timer == 16'(TIMEOUT_CYCLES - 1)) begin
                        disch <= 1'b1;
                        error <= 1'b1;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        width <= width + 16'd1;
                    end
                end

                // CREF is selected one cycle after the discharge switch closes.
                SWAP: begin
                    mode            <= 1'b1;
                    reference_phase <= 1'b1;
                    timer           <= 16'd1;
                    state           <= SETTLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
