`timescale 1ns / 1ps

module sucra_ctrl_reset;

    localparam real PERIOD = 50000.0;

    logic CK1 = 1'b0;
    logic RST_N;

    // Each case has a design of its own, so each starts from unknown registers.
    logic [1:0] enable;
    logic [3:0] trim [2];
    logic [1:0] valid;

    sucra_ctrl inputs_low (
        .CK1(CK1), .RST_N(RST_N), .EN_REQ(1'b0), .TRIM_IN(4'h0), .TRIM_WE(1'b0),
        .EN(enable[0]), .TRIM(trim[0]), .VALID(valid[0])
    );

    sucra_ctrl inputs_high (
        .CK1(CK1), .RST_N(RST_N), .EN_REQ(1'b1), .TRIM_IN(4'hf), .TRIM_WE(1'b1),
        .EN(enable[1]), .TRIM(trim[1]), .VALID(valid[1])
    );

    function automatic int unknown_bits(input logic [5:0] outputs);
        int count = 0;
        for (int i = 0; i < 6; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    int total = 0;

    task automatic sample(input string when);
        int low, high;
        low = unknown_bits({enable[0], trim[0], valid[0]});
        high = unknown_bits({enable[1], trim[1], valid[1]});
        $display("%s, inputs low: %0d unknown, EN %b TRIM %b VALID %b", when, low, enable[0], trim[0], valid[0]);
        $display("%s, inputs high: %0d unknown, EN %b TRIM %b VALID %b", when, high, enable[1], trim[1], valid[1]);
        total += low + high;
    endtask

    initial begin
        // RESET
        // RST_N starts high so that its fall is an edge that the registers see.
        RST_N = 1'b1;
        #100 RST_N = 1'b0;
        #1000 RST_N = 1'b1;

        // JUST AFTER RELEASE
        #1 sample("after release");

        // ONE CK1 EDGE LATER
        #(PERIOD / 2) CK1 = 1'b1;
        #1 sample("after one CK1 edge");
        #(PERIOD / 2) CK1 = 1'b0;

        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
