// Control logic of sucra, clocked by the chop clock CK1.
`timescale 1ns / 1ps

module sucra_ctrl (
    input  logic       CK1,
    input  logic       RST_N,
    input  logic       EN_REQ,
    input  logic [3:0] TRIM_IN,
    input  logic       TRIM_WE,
    input  logic       RRL_IN,
    input  logic       RRL_WE,
    output logic       EN,
    output logic [3:0] TRIM,
    output logic       VALID,
    output logic       RRL_EN,
    output logic       RRL_RUN
);

    localparam logic [3:0] TRIM_RESET = 4'd8;

    // Whole chop periods after EN's rise before VALID, and before RRL_RUN.
    localparam int VALID_PERIODS = 4;
    localparam int RUN_PERIODS = 2;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       request_sync;
    logic [1:0] periods;

    // RESET SYNCHRONISER
    // RST_N clears both stages at once. Its release reaches every other register at the second CK1 edge.
    always_ff @(posedge CK1 or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // TRIM REGISTER
    always_ff @(posedge CK1 or negedge reset_n) begin
        if (!reset_n)
            TRIM <= TRIM_RESET;
        else if (TRIM_WE)
            TRIM <= TRIM_IN;
    end

    // RIPPLE-REDUCTION MODE
    // A write while EN is high is dropped, so the mode changes only in power-down.
    always_ff @(posedge CK1 or negedge reset_n) begin
        if (!reset_n)
            RRL_EN <= 1'b0;
        else if (RRL_WE && !EN)
            RRL_EN <= RRL_IN;
    end

    // ENABLE SYNCHRONISER
    always_ff @(posedge CK1 or negedge reset_n) begin
        if (!reset_n) begin
            request_sync <= 1'b0;
            EN           <= 1'b0;
        end else begin
            request_sync <= EN_REQ;
            EN           <= request_sync;
        end
    end

    // PERIODS SINCE EN ROSE
    // EN, VALID and RRL_RUN load at the same edge, so VALID and RRL_RUN fall in the cycle that EN does.
    always_ff @(posedge CK1 or negedge reset_n) begin
        if (!reset_n) begin
            periods <= '0;
            VALID   <= 1'b0;
            RRL_RUN <= 1'b0;
        end else if (!request_sync || !EN) begin
            periods <= '0;
            VALID   <= 1'b0;
            RRL_RUN <= 1'b0;
        end else begin
            if (periods != 2'(VALID_PERIODS - 1))
                periods <= periods + 2'd1;
            VALID   <= periods == 2'(VALID_PERIODS - 1);
            RRL_RUN <= RRL_EN && periods >= 2'(RUN_PERIODS - 1);
        end
    end

endmodule
