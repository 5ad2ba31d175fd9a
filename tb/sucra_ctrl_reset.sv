`timescale 1ns / 1ps

module sucra_ctrl_reset;

    localparam real PERIOD = 50000.0;

    // The registers leave reset at the second edge after release, and the third is the first to load.
    localparam int EDGES = 3;

    logic CK1 = 1'b0;
    logic RST_N;

    // Each case has a design of its own, so each starts from unknown registers.
    logic [1:0] enable;
    logic [3:0] trim [2];
    logic [1:0] valid;
    logic [1:0] rrl_enable;
    logic [1:0] rrl_run;

    sucra_ctrl inputs_low (
        .CK1(CK1), .RST_N(RST_N), .EN_REQ(1'b0), .TRIM_IN(4'h0), .TRIM_WE(1'b0), .RRL_IN(1'b0), .RRL_WE(1'b0),
        .EN(enable[0]), .TRIM(trim[0]), .VALID(valid[0]), .RRL_EN(rrl_enable[0]), .RRL_RUN(rrl_run[0])
    );

    sucra_ctrl inputs_high (
        .CK1(CK1), .RST_N(RST_N), .EN_REQ(1'b1), .TRIM_IN(4'hf), .TRIM_WE(1'b1), .RRL_IN(1'b1), .RRL_WE(1'b1),
        .EN(enable[1]), .TRIM(trim[1]), .VALID(valid[1]), .RRL_EN(rrl_enable[1]), .RRL_RUN(rrl_run[1])
    );

    function automatic int unknown_bits(input logic [7:0] outputs);
        int count = 0;
        for (int i = 0; i < 8; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    int total = 0;

    task automatic sample(input string when);
        int low, high;
        low = unknown_bits({enable[0], trim[0], valid[0], rrl_enable[0], rrl_run[0]});
        high = unknown_bits({enable[1], trim[1], valid[1], rrl_enable[1], rrl_run[1]});
        $display("%s, inputs low: %0d unknown, EN %b TRIM %b VALID %b RRL_EN %b RRL_RUN %b",
                 when, low, enable[0], trim[0], valid[0], rrl_enable[0], rrl_run[0]);
        $display("%s, inputs high: %0d unknown, EN %b TRIM %b VALID %b RRL_EN %b RRL_RUN %b",
                 when, high, enable[1], trim[1], valid[1], rrl_enable[1], rrl_run[1]);
        total += low + high;
    endtask

    initial begin
        // RESET
        // RST_N starts high so that its fall is an edge that the registers see.
        RST_N = 1'b1;
        #100 RST_N = 1'b0;
        #1 sample("in reset");
        #1000 RST_N = 1'b1;

        // JUST AFTER RELEASE
        #1 sample("after release");

        // CK1 EDGES AFTER RELEASE
        for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
            #(PERIOD / 2) CK1 = 1'b1;
            #1 sample($sformatf("after CK1 edge %0d", edge_count));
            #(PERIOD / 2) CK1 = 1'b0;
        end

        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
