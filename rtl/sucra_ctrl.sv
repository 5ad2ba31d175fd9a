// Control logic of sucra: trim register, enable synchroniser and the VALID count.
`timescale 1ns / 1ps

module sucra_ctrl (
    input  logic       CK1,
    input  logic       RST_N,
    input  logic       EN_REQ,
    input  logic [3:0] TRIM_IN,
    input  logic       TRIM_WE,
    output logic       EN,
    output logic [3:0] TRIM,
    output logic       VALID
);

    localparam logic [3:0] TRIM_RESET = 4'd8;

    // Whole chop periods after EN's rise before VALID.
    localparam int PERIODS = 4;

    logic       request_sync;
    logic [1:0] periods;

    // TRIM REGISTER
    always_ff @(posedge CK1 or negedge RST_N) begin
        if (!RST_N)
            TRIM <= TRIM_RESET;
        else if (TRIM_WE)
            TRIM <= TRIM_IN;
    end

    // ENABLE SYNCHRONISER
    always_ff @(posedge CK1 or negedge RST_N) begin
        if (!RST_N) begin
            request_sync <= 1'b0;
            EN           <= 1'b0;
        end else begin
            request_sync <= EN_REQ;
            EN           <= request_sync;
        end
    end

    // VALID COUNT
    // EN and VALID load at the same edge, so VALID falls in the cycle that EN does.
    always_ff @(posedge CK1 or negedge RST_N) begin
        if (!RST_N) begin
            periods <= '0;
            VALID   <= 1'b0;
        end else if (!request_sync || !EN) begin
            periods <= '0;
            VALID   <= 1'b0;
        end else if (periods == 2'(PERIODS - 1)) begin
            VALID <= 1'b1;
        end else begin
            periods <= periods + 2'd1;
        end
    end

endmodule
