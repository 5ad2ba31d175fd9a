// Real-number model of the sucra macro at one corner, one update a 10 ns step.
`timescale 1ns / 1ps

module sucra_model (
    input  logic tick,
    input  logic en,
    input  logic ck1,
    input  real  vin,
    output real  out,
    output logic ready
);

    localparam real STEP = 10e-9;
    localparam real CHOP_PERIOD = 50e-6;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  CHOP_STEPS = int'(CHOP_PERIOD / STEP);

    // PARAMETERS
    real vref, tau_bias, t_ready, t_recover, y_recover, tau_release;
    real gain, poly2, poly3, f_slow, f_fast, slew_rise, slew_fall;
    real clamp_high, clamp_low, ripple, offset;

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
        slew_rise = read_parameter("slew_rise");
        slew_fall = read_parameter("slew_fall");
        clamp_high = read_parameter("clamp_high");
        clamp_low = read_parameter("clamp_low");
        ripple = read_parameter("ripple");
        offset = read_parameter("offset");

        require_positive("tau_bias", tau_bias);
        require_positive("tau_release", tau_release);
        require_positive("f_slow", f_slow);
        require_positive("f_fast", f_fast);
        require_positive("slew_rise", slew_rise);
        require_positive("slew_fall", slew_fall);
        if (t_ready < 0.0 || t_recover < 0.0 || ripple < 0.0)
            $fatal(1, "sucra_model: t_ready, t_recover and ripple must not be negative");
        if (!(clamp_low < clamp_high))
            $fatal(1, "sucra_model: clamp_low %g is not below clamp_high %g", clamp_low, clamp_high);

        // Delays round to whole steps.
        ready_steps = longint'(t_ready / STEP);
        takeover_steps = longint'((t_ready + t_recover) / STEP);

        // Power-up state, with OUT resting at its lower clamp.
        bias = 0.0;
        enabled_steps = 0;
        output_level = clamp_low;
        slow_state = y_recover;
        ck1_before = 1'b0;
        chopping = 1'b0;
        chop_steps = 0;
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

    // OUTPUT HELD
    real released;

    always_comb begin
        released = output_level + STEP * (-vref - output_level) / tau_release;
        if (released < clamp_low)
            released = clamp_low;
    end

    // LOOP
    real input_level, target, change, driven;

    always_comb begin
        input_level = vin + offset;
        target = gain * input_level + poly2 * input_level * input_level
                 + poly3 * input_level * input_level * input_level;

        change = STEP * TWO_PI * f_fast * bias * (slow_state - output_level);
        if (change > STEP * slew_rise)
            change = STEP * slew_rise;
        if (change < -STEP * slew_fall)
            change = -STEP * slew_fall;

        driven = output_level + change;
        if (driven > clamp_high)
            driven = clamp_high;
        if (driven < clamp_low)
            driven = clamp_low;
    end

    always_ff @(posedge tick)
        if (loop_has_output)
            slow_state <= slow_state + STEP * TWO_PI * f_slow * bias * (target - slow_state);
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

    real phase, triangle;

    always_comb begin
        phase = real'(chop_steps) / CHOP_STEPS;
        triangle = ripple * (phase < 0.5 ? 2.0 * phase - 0.5 : 1.5 - 2.0 * phase);
    end

    // The released output carries no ripple, since the chopped stages are off.
    assign out = loop_has_output && chopping ? output_level + triangle : output_level;

endmodule
