`timescale 1ns / 1ps

module sucra_ctrl_bench;

    // Times in ns. CK1 rises at FIRST_EDGE and then every PERIOD.
    localparam int PERIOD = 50000;
    localparam int FIRST_EDGE = PERIOD / 2;
    localparam int STEP = 10;
    localparam int STEPS_PER_PERIOD = PERIOD / STEP;

    // Stimulus changes keep this far from a CK1 edge.
    localparam int GUARD = 200;

    localparam int SETTLE_PERIODS = 40;
    localparam int EVENTS = 150;
    localparam int VALID_EDGES = 4;
    localparam real VIN = 5e-3;
    localparam real BAND = 0.005;
    localparam logic [3:0] TRIM_RESET = 4'd8;

    logic       tick = 1'b0;
    logic       CK1 = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN_REQ = 1'b0;
    logic [3:0] TRIM_IN = 4'd0;
    logic       TRIM_WE = 1'b0;
    logic       EN;
    logic [3:0] TRIM;
    logic       VALID;
    real        vin = VIN;
    real        out;
    logic       ready;

    sucra_ctrl control (
        .CK1(CK1), .RST_N(RST_N), .EN_REQ(EN_REQ), .TRIM_IN(TRIM_IN), .TRIM_WE(TRIM_WE),
        .EN(EN), .TRIM(TRIM), .VALID(VALID)
    );

    sucra_model macro (
        .tick(tick), .en(EN), .ck1(CK1), .vin(vin), .out(out), .ready(ready)
    );

    // CLOCKS
    // The model's step is offset by 2 ns, so that no step falls on a CK1 edge.
    initial begin
        #2;
        forever #(STEP / 2) tick = ~tick;
    end

    initial forever #(PERIOD / 2) CK1 = ~CK1;

    // PERIOD AVERAGE
    // The model updates on the rising step, so out is read on the falling one.
    real window [STEPS_PER_PERIOD];
    real window_sum = 0.0;
    int  window_index = 0;

    initial
        for (int i = 0; i < STEPS_PER_PERIOD; i++)
            window[i] = 0.0;

    always @(negedge tick) begin
        window_sum += out - window[window_index];
        window[window_index] = out;
        window_index++;

        // Summing afresh once a period keeps rounding from piling up.
        if (window_index == STEPS_PER_PERIOD) begin
            window_index = 0;
            window_sum = 0.0;
            for (int i = 0; i < STEPS_PER_PERIOD; i++)
                window_sum += window[i];
        end
    end

    function automatic real period_average();
        return window_sum / STEPS_PER_PERIOD;
    endfunction

    // REFERENCE OF THE RULE
    logic       sampled [$];
    logic       expected_en;
    int         edges_since_rise;
    logic [3:0] expected_trim;
    logic       expected_valid;

    task automatic reference_reset();
        sampled = '{1'b0, 1'b0};
        expected_en = 1'b0;
        edges_since_rise = 0;
        expected_trim = TRIM_RESET;
        expected_valid = 1'b0;
    endtask

    initial reference_reset();

    always @(negedge RST_N) reference_reset();

    task automatic reference_edge();
        logic was_enabled = expected_en;
        sampled.push_back(EN_REQ);
        sampled.delete(0);
        expected_en = sampled[0];
        if (expected_en && !was_enabled)
            edges_since_rise = 0;
        else if (expected_en && edges_since_rise < VALID_EDGES)
            edges_since_rise++;
        expected_valid = expected_en && edges_since_rise >= VALID_EDGES;
        if (TRIM_WE)
            expected_trim = TRIM_IN;
    endtask

    // CHECKS AT EVERY CK1 EDGE
    int  edges = 0;
    int  cycles_checked = 0;
    int  mismatches = 0;
    real valid_averages [$];

    always @(posedge CK1) begin
        edges++;

        // VALID before the edge was held through the period that ends here.
        if (VALID === 1'b1)
            valid_averages.push_back(period_average());

        if (RST_N)
            reference_edge();

        #1;
        cycles_checked++;
        if (EN !== expected_en || TRIM !== expected_trim || VALID !== expected_valid) begin
            mismatches++;
            if (mismatches <= 5)
                $display("mismatch at %0d ns: EN %b TRIM %0d VALID %b, expected EN %b TRIM %0d VALID %b",
                         $time, EN, TRIM, VALID, expected_en, expected_trim, expected_valid);
        end
    end

    // SEEDED DRAWS
    int unsigned state;

    function automatic int unsigned next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    function automatic int pick_phase();
        return pick(GUARD, PERIOD - GUARD);
    endfunction

    // Waits to the next time at this phase after a CK1 rising edge.
    task automatic wait_to_phase(input int phase);
        int position = (int'($time) - FIRST_EDGE) % PERIOD;
        int delay;
        if (position < 0)
            position += PERIOD;
        delay = phase - position;
        if (delay <= 0)
            delay += PERIOD;
        #(delay);
    endtask

    task automatic wait_periods(input int count);
        repeat (count) #(PERIOD);
    endtask

    // STIMULUS
    int short_pulses = 0, short_pulses_caught = 0, long_pulses = 0;
    int trim_writes = 0, trim_writes_caught = 0, reset_pulses = 0;
    int start_edges;

    // A low pulse that ends before the next CK1 edge is never caught.
    task automatic short_low_pulse();
        wait_to_phase(pick_phase());
        EN_REQ = 1'b0;
        start_edges = edges;
        wait_to_phase(pick_phase());
        EN_REQ = 1'b1;
        short_pulses++;
        if (edges != start_edges)
            short_pulses_caught++;
    endtask

    task automatic long_low_pulse();
        wait_to_phase(pick_phase());
        EN_REQ = 1'b0;
        wait_periods(pick(1, 6));
        wait_to_phase(pick_phase());
        EN_REQ = 1'b1;
        long_pulses++;
    endtask

    task automatic high_stretch();
        wait_to_phase(pick_phase());
        EN_REQ = 1'b1;
        wait_periods(pick(1, 12));
    endtask

    // TRIM_WE may also rise and fall between two edges, and then writes nothing.
    task automatic trim_write();
        wait_to_phase(pick_phase());
        TRIM_IN = 4'(next_random());
        TRIM_WE = 1'b1;
        start_edges = edges;
        wait_periods(pick(0, 1));
        wait_to_phase(pick_phase());
        TRIM_WE = 1'b0;
        TRIM_IN = 4'(next_random());
        trim_writes++;
        if (edges != start_edges)
            trim_writes_caught++;
    endtask

    task automatic reset_pulse();
        wait_to_phase(pick_phase());
        RST_N = 1'b0;
        wait_periods(pick(0, 2));
        wait_to_phase(pick_phase());
        RST_N = 1'b1;
        reset_pulses++;
    endtask

    // RUN
    int  seed;
    real final_value;

    initial begin
        if (!$value$plusargs("bench_seed=%d", seed))
            seed = 1;
        state = int'(32'h9e3779b9 ^ seed);
        if (state == 0)
            state = 1;

        // Reset, then a long EN-high stretch that gives the final value.
        #1000 RST_N = 1'b0;
        #9000 RST_N = 1'b1;
        wait_to_phase(pick_phase());
        EN_REQ = 1'b1;
        wait_periods(SETTLE_PERIODS);
        wait_to_phase(0);
        final_value = period_average();

        repeat (EVENTS) begin
            case (pick(0, 9))
                0, 1, 2: high_stretch();
                3, 4:    short_low_pulse();
                5:       long_low_pulse();
                6, 7:    trim_write();
                default: reset_pulse();
            endcase
        end
        high_stretch();

        report();
        $finish;
    end

    // REPORT
    // A NaN average counts as outside the band, since no comparison with it holds.
    function automatic logic outside_band(input real average);
        real error = average - final_value;
        real limit = BAND * final_value;
        if (error < 0.0)
            error = -error;
        if (limit < 0.0)
            limit = -limit;
        return !(error <= limit);
    endfunction

    task automatic report();
        int  unsettled = 0;
        real worst = 0.0;
        real error;
        foreach (valid_averages[i]) begin
            if (outside_band(valid_averages[i]))
                unsettled++;
            error = 100.0 * (valid_averages[i] - final_value) / final_value;
            if (error < 0.0)
                error = -error;
            if (error > worst)
                worst = error;
        end
        $display("final period average %.6e V at vin %.3e V, seed %0d", final_value, VIN, seed);
        $display("stimulus: %0d short low pulses (%0d caught), %0d long ones, %0d trim writes (%0d taken), %0d resets",
                 short_pulses, short_pulses_caught, long_pulses, trim_writes, trim_writes_caught, reset_pulses);
        $display("cycles checked against the reference: %0d, mismatches %0d", cycles_checked, mismatches);
        $display("VALID-high cycles checked against settling: %0d, outside the band %0d, worst %.3f%% from final",
                 valid_averages.size(), unsettled, worst);
        $display("failures = %0d", mismatches + unsettled);
    endtask

endmodule
