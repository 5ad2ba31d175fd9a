// Real-number model of the sucra macro at one corner, one update a 10 ns step.
`timescale 1ns / 1ps

module sucra_model (
    input  logic tick,
    input  logic en,
    input  logic ck1,
    input  real  vin,
    input  logic rrl_en = 1'b0,
    input  logic rrl_run = 1'b0,
    output real  out,
    output logic ready
);

    localparam real STEP = 10e-9;
    localparam real CHOP_PERIOD = 50e-6;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  CHOP_STEPS = int'(CHOP_PERIOD / STEP);

    // PARAMETERS
    real vref, tau_bias, t_ready, t_recover, y_recover, tau_release;
    real gain, poly2, poly3, f_slow, f_fast, t_zero, slew_rise;
    real clamp_high, clamp_low, ripple, triangle, offset;
    real a_rrl;
    bit  has_rrl;

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // Sign, digits with at most one point, then an optional exponent.
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // The %f and %e conversions of $value$plusargs read "1.2meg" as 1.2 and "abc" as 0,
    // so the text is read as a string and checked first.
    function automatic real read_parameter(string name);
        string text;
        real value;
        if ($value$plusargs({name, "=%s"}, text) == 0)
            $fatal(1, "sucra_model: parameter %s is missing (+%s=value)", name, name);
        if (!is_number(text))
            $fatal(1, "sucra_model: parameter %s is not a real number: '%s'", name, text);
        value = text.atoreal();
        if (value > 1e300 || value < -1e300)
            $fatal(1, "sucra_model: parameter %s is out of range: '%s'", name, text);
        $display("sucra_model: %s = %.17g", name, value);
        return value;
    endfunction

    function automatic bit given(string name);
        string text;
        return $value$plusargs({name, "=%s"}, text) != 0;
    endfunction

    function automatic void require_positive(string name, real value);
        if (!(value > 0.0))
            $fatal(1, "sucra_model: parameter %s must be positive, got %g", name, value);
    endfunction

    // BIAS
    real    bias;
    longint enabled_steps;
    longint ready_steps;
    longint takeover_steps;

    // OUTPUT STATES
    real output_level;
    real slow_state;

    // RIPPLE
    logic ck1_before;
    logic chopping;
    int   chop_steps;

    // RIPPLE-REDUCTION LOOP
    real chopped_offset;
    real residual;
    real residual_decay;

    // READ PARAMETERS
    initial begin
        vref = read_parameter("vref");
        tau_bias = read_parameter("tau_bias");
        t_ready = read_parameter("t_ready");
        t_recover = read_parameter("t_recover");
        y_recover = read_parameter("y_recover");
        tau_release = read_parameter("tau_release");
        gain = read_parameter("gain");
        poly2 = read_parameter("poly2");
        poly3 = read_parameter("poly3");
        f_slow = read_parameter("f_slow");
        f_fast = read_parameter("f_fast");
        t_zero = read_parameter("t_zero");
        slew_rise = read_parameter("slew_rise");
        clamp_high = read_parameter("clamp_high");
        clamp_low = read_parameter("clamp_low");
        ripple = read_parameter("ripple");
        triangle = read_parameter("triangle");
        offset = read_parameter("offset");

        // The RRL's factor comes from its own bench, so a model without it runs with the RRL off.
        has_rrl = given("a_rrl");
        a_rrl = has_rrl ? read_parameter("a_rrl") : 0.0;

        require_positive("tau_bias", tau_bias);
        require_positive("tau_release", tau_release);
        require_positive("f_slow", f_slow);
        require_positive("f_fast", f_fast);
        require_positive("slew_rise", slew_rise);
        if (has_rrl && !(a_rrl > 0.0 && a_rrl < 1.0))
            $fatal(1, "sucra_model: parameter a_rrl must lie between 0 and 1, got %g", a_rrl);
        if (t_ready < 0.0 || t_recover < 0.0 || ripple < 0.0)
            $fatal(1, "sucra_model: t_ready, t_recover and ripple must not be negative");
        if (!(clamp_low < clamp_high))
            $fatal(1, "sucra_model: clamp_low %g is not below clamp_high %g", clamp_low, clamp_high);

        // Delays round to whole steps.
        ready_steps = longint'(t_ready / STEP);
        takeover_steps = longint'((t_ready + t_recover) / STEP);

        // The triangle is the chopped offset through the dominant pole, whose square-wave response
        // has a peak-to-peak of 2 gain tanh(pi f_slow T / 2) per volt.
        chopped_offset = triangle / (2.0 * gain * $tanh(0.5 * TWO_PI * f_slow * CHOP_PERIOD / 2.0));
        residual_decay = has_rrl ? $exp($ln(1.0 - a_rrl) * STEP / CHOP_PERIOD) : 1.0;

        // Power-up state, with OUT released at VSS.
        bias = 0.0;
        enabled_steps = 0;
        output_level = -vref;
        slow_state = y_recover;
        ck1_before = 1'b0;
        chopping = 1'b0;
        chop_steps = 0;
        residual = 1.0;
    end

    // BIAS
    always_ff @(posedge tick)
        if (en) begin
            bias <= bias + STEP * (1.0 - bias) / tau_bias;
            if (enabled_steps < takeover_steps)
                enabled_steps <= enabled_steps + 1;
        end else begin
            bias <= 0.0;
            enabled_steps <= 0;
        end

    assign ready = en && enabled_steps >= ready_steps;

    // RECOVERY
    // The loop takes OUT at READY + t_recover, and its slow state waits at y_recover until then.
    logic loop_has_output;

    assign loop_has_output = en && enabled_steps >= takeover_steps;

    // OUTPUT RELEASED
    // The output stage is off, so the load takes OUT toward VSS.
    real released;

    assign released = output_level + STEP * (-vref - output_level) / tau_release;

    // RIPPLE-REDUCTION LOOP
    // The residual is the share of the chopped offset that the correction has not yet removed. It falls
    // by 1 - a_rrl each chop period while RRL_RUN is high, holds while it is low or EN is low, and
    // returns to one while RRL_EN is low, when Ci is reset.
    logic converging;
    real  baseband;

    assign converging = en && rrl_en && rrl_run;

    always_ff @(posedge tick)
        if (!rrl_en)
            residual <= 1.0;
        else if (converging)
            residual <= residual * residual_decay;

    always_ff @(posedge tick)
        if (rrl_en && !has_rrl)
            $fatal(1, "sucra_model: rrl_en is high but the parameter a_rrl is missing (+a_rrl=value)");

    // The correction e = -chopped_offset (1 - residual) is chopped with the offset, and a chopped term
    // that changes leaves -(T/4) de/dt in the period average at the first stage, an input term here.
    assign baseband = converging ? -0.25 * chopped_offset * residual * $ln(1.0 - a_rrl) : 0.0;

    // LOOP
    // The slow state winds no further than the output's clamps. The zero adds t_zero times the slow
    // state's rate to what the output stage follows.
    real input_level, target, slow_next, aim, change, driven;

    always_comb begin
        input_level = vin + offset + baseband;
        target = gain * input_level + poly2 * input_level * input_level
                 + poly3 * input_level * input_level * input_level;

        slow_next = slow_state + STEP * TWO_PI * f_slow * bias * (target - slow_state);
        if (slow_next > clamp_high)
            slow_next = clamp_high;
        if (slow_next < clamp_low)
            slow_next = clamp_low;
        aim = slow_state + t_zero * (slow_next - slow_state) / STEP;

        change = STEP * TWO_PI * f_fast * bias * (aim - output_level);
        if (change > STEP * slew_rise)
            change = STEP * slew_rise;

        driven = output_level + change;
        if (driven > clamp_high)
            driven = clamp_high;
        if (driven < clamp_low)
            driven = clamp_low;
    end

    always_ff @(posedge tick)
        if (loop_has_output)
            slow_state <= slow_next;
        else
            slow_state <= y_recover;

    always_ff @(posedge tick)
        output_level <= loop_has_output ? driven : released;

    // RIPPLE
    // The phase counts from the last CK1 rising edge and runs on if CK1 stops.
    always_ff @(posedge tick) begin
        ck1_before <= ck1;
        if (ck1 && !ck1_before) begin
            chopping <= 1'b1;
            chop_steps <= 0;
        end else begin
            chop_steps <= (chop_steps + 1) % CHOP_STEPS;
        end
    end

    real phase, wave;

    always_comb begin
        phase = real'(chop_steps) / CHOP_STEPS;
        wave = residual * ripple * (phase < 0.5 ? 2.0 * phase - 0.5 : 1.5 - 2.0 * phase);
    end

    // The released output carries no ripple, since the chopped stages are off.
    assign out = loop_has_output && chopping ? output_level + wave : output_level;

endmodule
