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
    localparam real BAND = 0.005;

    // The rule, counted in CK1 edges.
    localparam int RELEASE_EDGES = 2;
    localparam int RUN_EDGES = 2;
    localparam int VALID_EDGES = 4;
    localparam logic [3:0] TRIM_RESET = 4'd8;

    logic       tick = 1'b0;
    logic       CK1 = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN_REQ = 1'b0;
    logic [3:0] TRIM_IN = 4'd0;
    logic       TRIM_WE = 1'b0;
    logic       RRL_IN = 1'b0;
    logic       RRL_WE = 1'b0;
    logic       EN;
    logic [3:0] TRIM;
    logic       VALID;
    logic       RRL_EN;
    logic       RRL_RUN;
    real        vin;
    real        out;
    logic       ready;

    sucra_ctrl control (
        .CK1(CK1), .RST_N(RST_N), .EN_REQ(EN_REQ), .TRIM_IN(TRIM_IN), .TRIM_WE(TRIM_WE),
        .RRL_IN(RRL_IN), .RRL_WE(RRL_WE),
        .EN(EN), .TRIM(TRIM), .VALID(VALID), .RRL_EN(RRL_EN), .RRL_RUN(RRL_RUN)
    );

    // The model has no ripple-reduction inputs yet, so RRL_EN and RRL_RUN are checked against the rule alone.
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
    int         edges_since_release;
    logic [3:0] expected_trim;
    logic       expected_valid;
    logic       expected_rrl_en;
    logic       expected_rrl_run;
    int         rrl_writes_taken = 0;
    int         rrl_writes_dropped = 0;
    int         rrl_run_cycles = 0;

    task automatic reference_reset();
        sampled = '{1'b0, 1'b0};
        expected_en = 1'b0;
        edges_since_rise = 0;
        edges_since_release = 0;
        expected_trim = TRIM_RESET;
        expected_valid = 1'b0;
        expected_rrl_en = 1'b0;
        expected_rrl_run = 1'b0;
    endtask

    initial reference_reset();

    // A write is taken only at an edge before which EN was low.
    task automatic reference_edge();
        logic was_enabled = expected_en;
        if (RRL_WE && !was_enabled) begin
            expected_rrl_en = RRL_IN;
            rrl_writes_taken++;
        end else if (RRL_WE) begin
            rrl_writes_dropped++;
        end
        if (TRIM_WE)
            expected_trim = TRIM_IN;

        sampled.push_back(EN_REQ);
        sampled.delete(0);
        expected_en = sampled[0];
        if (expected_en && !was_enabled)
            edges_since_rise = 0;
        else if (expected_en && edges_since_rise < VALID_EDGES)
            edges_since_rise++;
        expected_valid = expected_en && edges_since_rise >= VALID_EDGES;
        expected_rrl_run = expected_en && expected_rrl_en && edges_since_rise >= RUN_EDGES;
        if (expected_rrl_run)
            rrl_run_cycles++;
    endtask

    // The registers stay in reset through the first RELEASE_EDGES edges after RST_N rises.
    task automatic reference_clock();
        if (!RST_N)
            return;
        if (edges_since_release < RELEASE_EDGES)
            edges_since_release++;
        else
            reference_edge();
    endtask

    // CHECKS
    // Every register starts at 0 in this simulator, so the reset net behind the synchroniser may start
    // low and never fall. The bench therefore checks nothing before the first RST_N fall, which comes
    // after CK1 has raised that net.
    logic checking = 1'b0;
    int   edges = 0;
    int   cycles_checked = 0;
    int   mismatches = 0;
    real  valid_averages [$];

    task automatic compare(input string when);
        if (EN !== expected_en || TRIM !== expected_trim || VALID !== expected_valid
                || RRL_EN !== expected_rrl_en || RRL_RUN !== expected_rrl_run) begin
            mismatches++;
            if (mismatches <= 5)
                $display("mismatch %s at %0d ns: EN %b TRIM %0d VALID %b RRL_EN %b RRL_RUN %b, expected %b %0d %b %b %b",
                         when, $time, EN, TRIM, VALID, RRL_EN, RRL_RUN,
                         expected_en, expected_trim, expected_valid, expected_rrl_en, expected_rrl_run);
        end
    endtask

    // VALID high after an edge vouches for the period that ends there, and VALID high before it
    // held through that period, so both judge it.
    real  average;
    logic valid_before;

    always @(posedge CK1) begin
        average = period_average();
        valid_before = VALID;
        edges++;
        reference_clock();

        #1;
        if (checking) begin
            cycles_checked++;
            compare("after a CK1 edge");
            if (VALID === 1'b1 || valid_before === 1'b1)
                valid_averages.push_back(average);
        end
    end

    // RST_N clears every output at once.
    always @(negedge RST_N) begin
        reference_reset();
        checking = 1'b1;
        #1;
        compare("in reset");
    end

    // Outputs move only at a CK1 edge or when RST_N falls.
    time last_edge = 0;
    time last_reset = 0;
    int  stray_changes = 0;

    always @(posedge CK1) last_edge = $time;

    always @(negedge RST_N) last_reset = $time;

    always @(EN or TRIM or VALID or RRL_EN or RRL_RUN)
        if (checking && $time != last_edge && $time != last_reset) begin
            mismatches++;
            stray_changes++;
            if (stray_changes <= 5)
                $display("mismatch: an output changed at %0d ns, away from CK1 edges and resets", $time);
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
    int trim_writes = 0, trim_writes_caught = 0, rrl_writes = 0, reset_pulses = 0;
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

    // Half of the power-downs take a ripple-reduction write, which may also land while EN is still high.
    task automatic long_low_pulse();
        wait_to_phase(pick_phase());
        EN_REQ = 1'b0;
        if (pick(0, 1) == 1)
            rrl_write();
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

    task automatic rrl_write();
        wait_to_phase(pick_phase());
        RRL_IN = 1'(next_random());
        RRL_WE = 1'b1;
        wait_periods(pick(0, 1));
        wait_to_phase(pick_phase());
        RRL_WE = 1'b0;
        RRL_IN = 1'(next_random());
        rrl_writes++;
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
        if (!$value$plusargs("bench_vin=%e", vin))
            $fatal(1, "sucra_ctrl_bench: no input given (+bench_vin=volts)");
        state = int'(32'h9e3779b9 ^ seed);
        if (state == 0)
            state = 1;

        // Reset after the power-up edges, the ripple-reduction mode set in power-down, then a long
        // EN-high stretch that gives the final value.
        wait_periods(RELEASE_EDGES + 1);
        wait_to_phase(pick_phase());
        RST_N = 1'b0;
        wait_to_phase(pick_phase());
        RST_N = 1'b1;
        wait_periods(RELEASE_EDGES);
        wait_to_phase(pick_phase());
        RRL_IN = 1'b1;
        RRL_WE = 1'b1;
        wait_periods(1);
        RRL_WE = 1'b0;
        wait_to_phase(pick_phase());
        EN_REQ = 1'b1;
        wait_periods(SETTLE_PERIODS);
        wait_to_phase(0);
        final_value = period_average();

        repeat (EVENTS) begin
            case (pick(0, 11))
                0, 1, 2: high_stretch();
                3, 4:    short_low_pulse();
                5:       long_low_pulse();
                6, 7:    trim_write();
                8, 9:    rrl_write();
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
        $display("final period average %.6e V at vin %.3e V, seed %0d", final_value, vin, seed);
        $display("stimulus: %0d short low pulses (%0d caught), %0d long ones, %0d trim writes (%0d taken), %0d resets",
                 short_pulses, short_pulses_caught, long_pulses, trim_writes, trim_writes_caught, reset_pulses);
        $display("ripple-reduction writes: %0d, at %0d edges with EN low, %0d with EN high, RRL_RUN high for %0d cycles",
                 rrl_writes, rrl_writes_taken, rrl_writes_dropped, rrl_run_cycles);
        $display("cycles checked against the reference: %0d, mismatches %0d", cycles_checked, mismatches);
        $display("VALID-high periods checked against settling: %0d, outside the band %0d, worst %.3f%% from final",
                 valid_averages.size(), unsettled, worst);
        $display("mismatches = %0d", mismatches);
        $display("unsettled = %0d", unsettled);
    endtask

endmodule
