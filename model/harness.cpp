#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "Vsucra_model.h"
#include "verilated.h"

namespace {

const double STEP = 10e-9;
const double PI = 3.14159265358979323846;
const long CHOP_STEPS = 5000;

[[noreturn]] void stop(const std::string& message) {
    std::fprintf(stderr, "harness: %s\n", message.c_str());
    std::exit(2);
}

std::string text_plusarg(VerilatedContext& context, const std::string& name) {
    const std::string match = context.commandArgsPlusMatch((name + "=").c_str());
    if (match.empty()) stop("stimulus +" + name + "= is missing");
    return match.substr(name.size() + 2);
}

double real_plusarg(VerilatedContext& context, const std::string& name) {
    const std::string text = text_plusarg(context, name);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        stop("stimulus +" + name + "= is not a real number: '" + text + "'");
    return value;
}

long steps(double time) { return std::lround(time / STEP); }

class Bench {
  public:
    Bench(VerilatedContext& context, const std::string& record_path)
        : context(context), model(new Vsucra_model{&context}) {
        // The first evaluation reads the parameters, so a missing one stops the run before any record.
        model->tick = 0;
        model->en = 0;
        model->ck1 = 0;
        model->vin = 0.0;
        model->rrl_en = 0;
        model->rrl_run = 0;
        model->eval();
        check();

        record = std::fopen(record_path.c_str(), "wb");
        if (record == nullptr) stop("cannot write the record " + record_path);
    }

    // One rising edge of tick with the inputs of this step.
    void step(bool en, bool ck1, double vin, bool rrl_en = false, bool rrl_run = false) {
        model->tick = 0;
        model->en = en;
        model->ck1 = ck1;
        model->vin = vin;
        model->rrl_en = rrl_en;
        model->rrl_run = rrl_run;
        model->eval();
        model->tick = 1;
        model->eval();
        check();
    }

    double out() const { return model->out; }
    bool ready() const { return model->ready; }

    void write(const std::vector<double>& row) {
        if (std::fwrite(row.data(), sizeof(double), row.size(), record) != row.size())
            stop("writing the record failed");
        rows++;
        columns = row.size();
    }

    void finish() {
        model->final();
        if (std::fclose(record) != 0) stop("closing the record failed");
        record = nullptr;
        std::printf("record rows = %ld columns = %zu\n", rows, columns);
    }

  private:
    void check() {
        if (context.gotFinish() || context.gotError()) stop("the model stopped the run");
    }

    VerilatedContext& context;
    std::unique_ptr<Vsucra_model> model;
    std::FILE* record = nullptr;
    long rows = 0;
    size_t columns = 0;
};

bool clock_high(long step) { return step % CHOP_STEPS < CHOP_STEPS / 2; }

bool flag_plusarg(VerilatedContext& context, const std::string& name) {
    const double value = real_plusarg(context, name);
    if (value != 0.0 && value != 1.0) stop("stimulus +" + name + "= must be 0 or 1");
    return value == 1.0;
}

// WAKE-UP
// EN is high from 0, low at t_off and high again at t_on; t_off = 0 keeps it low until t_on.
// With rrl_en, RRL_EN is high throughout and RRL_RUN rises at t_run and falls with EN.
void wakeup(VerilatedContext& context, Bench& bench) {
    const double vin = real_plusarg(context, "vin");
    const long off = steps(real_plusarg(context, "t_off"));
    const long on = steps(real_plusarg(context, "t_on"));
    const long last = steps(real_plusarg(context, "t_stop"));
    const bool rrl_en = flag_plusarg(context, "rrl_en");
    const long run = steps(real_plusarg(context, "t_run"));
    if (off < 0 || on < off || last <= on) stop("wakeup needs 0 <= t_off <= t_on < t_stop");
    if (run < on) stop("wakeup needs t_run >= t_on");

    for (long k = 0; k <= last; k++) {
        const bool en = k < off || k >= on;
        bench.step(en, clock_high(k), vin, rrl_en, rrl_en && en && k >= run);
        bench.write({k * STEP, bench.out(), en ? 1.0 : 0.0, bench.ready() ? 1.0 : 0.0});
    }
}

// STEP
// EN is high from 0, and the input steps from vin to vin_after at t_step.
void input_step(VerilatedContext& context, Bench& bench) {
    const double before = real_plusarg(context, "vin");
    const double after = real_plusarg(context, "vin_after");
    const long at = steps(real_plusarg(context, "t_step"));
    const long last = steps(real_plusarg(context, "t_stop"));
    if (at < 0 || last <= at) stop("step needs 0 <= t_step < t_stop");

    for (long k = 0; k <= last; k++) {
        bench.step(true, clock_high(k), k < at ? before : after);
        bench.write({k * STEP, bench.out()});
    }
}

// SINE
// EN is high from 0, and the record starts after t_settle.
void sine(VerilatedContext& context, Bench& bench) {
    const double frequency = real_plusarg(context, "frequency");
    const double amplitude = real_plusarg(context, "amplitude");
    const long settle = steps(real_plusarg(context, "t_settle"));
    const long length = steps(real_plusarg(context, "t_record"));
    const long stride = steps(real_plusarg(context, "sample"));
    if (frequency <= 0.0 || settle < 0 || stride < 1 || length < stride)
        stop("sine needs frequency > 0, t_settle >= 0 and t_record >= sample >= 10 ns");

    for (long k = 0; k < settle + length; k++) {
        const double time = k * STEP;
        bench.step(true, clock_high(k), amplitude * std::sin(2.0 * PI * frequency * time));
        if (k >= settle && (k - settle) % stride == 0) bench.write({time, bench.out()});
    }
}

}  // namespace

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    const std::string scenario = text_plusarg(*context, "scenario");
    Bench bench(*context, text_plusarg(*context, "record"));
    if (scenario == "wakeup")
        wakeup(*context, bench);
    else if (scenario == "step")
        input_step(*context, bench);
    else if (scenario == "sine")
        sine(*context, bench);
    else
        stop("unknown scenario '" + scenario + "', expected wakeup, step or sine");
    bench.finish();
    return 0;
}
