// Harness of the rodvoiceadc cycle model: parameters, input record, clocks and output record

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vrodvoiceadc_model.h"

namespace {

// bottom-plate nets in the model's order
const char* const kNets[] = {"ah", "al", "bh", "bl", "dp0", "dp1", "dp2", "dp3",
                             "dp4", "dpx", "dn0", "dn1", "dn2", "dn3", "dn4", "dnx"};
const int kNetCount = 16;

// RST_N is held low for the first 20 cycles, as in the transistor benches
const int kResetCycles = 20;

const char* const kUsage =
    "usage: rodvoiceadc_model +params=FILE +out=FILE MODE [+noise=0|1] [+seed=N]\n"
    "modes:\n"
    "  +input=FILE     one cycle a line, 'rst_n x' with x the input in LSB from mid-scale\n"
    "                  at the cycle's end; writes 'cycle code dout ovl' a cycle\n"
    "  +cycles=N +amplitude_dbfs=DB +signal_bin=BIN [+warmup=N] [+ripple_v=V +ripple_bin=BIN]\n"
    "                  a coherent sine of N cycles after 20 reset cycles and the warm-up\n"
    "  +replay=FILE    one phi2 a line, 'x_a x_b code dout state_v': the input in LSB at A's\n"
    "                  and B's sampling instants, the signed code (-31 to 31) and DOUT applied\n"
    "                  in that phi2, and the state OUTN - OUTP in volts before it; writes the\n"
    "                  state in volts after that phi2, one a line, with the finite-gain leak\n"
    "                  and without clip or noise\n";

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "rodvoiceadc_model: %s\n", message.c_str());
    std::exit(1);
}

std::string plusarg(VerilatedContext* context, const std::string& name, const std::string& fallback) {
    const std::string key = name + "=";
    const std::string match = context->commandArgsPlusMatch(key.c_str());
    if (match.empty()) return fallback;
    return match.substr(key.size() + 1);
}

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) fail("bad number for " + what + ": '" + text + "'");
    return value;
}

std::map<std::string, double> read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read parameters " + path);
    std::map<std::string, double> params;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream fields(line);
        std::string name, value, extra;
        if (!(fields >> name) || name[0] == '#') continue;
        if (!(fields >> value) || (fields >> extra)) fail(path + ":" + std::to_string(line_number) + ": expected 'name value'");
        params[name] = number(value, path + ":" + std::to_string(line_number));
    }
    return params;
}

double param(const std::map<std::string, double>& params, const std::string& name) {
    const auto found = params.find(name);
    if (found == params.end()) fail("parameter " + name + " is missing");
    return found->second;
}

struct Cycle {
    int rst_n;
    double x;
};

std::vector<Cycle> read_input(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read input " + path);
    std::vector<Cycle> cycles;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string rst_n, x, extra;
        if (!(fields >> rst_n)) continue;
        const std::string where = path + ":" + std::to_string(cycles.size() + 1);
        if (!(fields >> x) || (fields >> extra) || (rst_n != "0" && rst_n != "1")) fail(where + ": expected 'rst_n x'");
        cycles.push_back({rst_n == "1", number(x, where)});
    }
    if (cycles.empty()) fail("input " + path + " has no cycles");
    return cycles;
}

struct Replay {
    double x_a, x_b;
    int code;
    int dout;
    double state;
};

std::vector<Replay> read_replay(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read replay " + path);
    std::vector<Replay> steps;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::istringstream fields(line);
        std::string x_a, x_b, code, dout, state, extra;
        if (!(fields >> x_a)) continue;
        const std::string where = path + ":" + std::to_string(line_number);
        if (!(fields >> x_b >> code >> dout >> state) || (fields >> extra)) fail(where + ": expected 'x_a x_b code dout state_v'");
        const double code_value = number(code, where + " code");
        if (code_value != std::floor(code_value) || code_value < -31.0 || code_value > 31.0) fail(where + ": code " + code + " is not an integer from -31 to 31");
        if (dout != "0" && dout != "1") fail(where + ": dout " + dout + " is not 0 or 1");
        steps.push_back({number(x_a, where + " x_a"), number(x_b, where + " x_b"), static_cast<int>(code_value), dout == "1",
                         number(state, where + " state_v")});
    }
    if (steps.empty()) fail("replay " + path + " has no lines");
    return steps;
}

}  // namespace

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vrodvoiceadc_model> model{new Vrodvoiceadc_model{context.get()}};

    const std::string params_path = plusarg(context.get(), "params", "");
    const std::string input_path = plusarg(context.get(), "input", "");
    const std::string out_path = plusarg(context.get(), "out", "");
    const std::string replay_path = plusarg(context.get(), "replay", "");
    if (params_path.empty() || out_path.empty()) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    const bool noise_on = number(plusarg(context.get(), "noise", "0"), "+noise") != 0.0;
    const unsigned long seed = static_cast<unsigned long>(number(plusarg(context.get(), "seed", "1"), "+seed"));

    // Parameters
    const auto params = read_params(params_path);
    model->vrefp = param(params, "vrefp");
    model->vrefn = param(params, "vrefn");
    model->ci = param(params, "ci_ff");
    model->cap_sp_total = param(params, "cap_sp_total");
    for (int n = 0; n < kNetCount; ++n) {
        model->cap_to_sp[n] = param(params, std::string("cap_") + kNets[n] + "_sp");
        model->cap_to_sn[n] = param(params, std::string("cap_") + kNets[n] + "_sn");
    }
    model->ota_gain = param(params, "ota_gain");
    model->clip_high = param(params, "ota_clip_high_v");
    model->clip_low = param(params, "ota_clip_low_v");
    model->comparator_offset = param(params, "comparator_offset_v");
    model->residual_pos = param(params, "ci_residual_pos_v");
    model->residual_neg = param(params, "ci_residual_neg_v");
    const double noise_rms = param(params, "noise_v_rms");
    model->replay = 0;
    model->replay_pol = 0;
    model->replay_mag = 0;
    model->replay_dout = 0;
    model->replay_state = 0.0;

    // Replay: each line sets the loop's state and code for one phi2, so no
    // error carries from one line to the next
    if (!replay_path.empty()) {
        if (!input_path.empty()) fail("+replay and +input exclude each other");
        const auto steps = read_replay(replay_path);
        std::FILE* out = std::fopen(out_path.c_str(), "w");
        if (!out) fail("cannot write " + out_path);
        model->replay = 1;
        model->noise_v = 0.0;
        model->supply_charge = 0.0;
        for (const auto& step : steps) {
            model->x_a = step.x_a;
            model->x_b = step.x_b;
            model->replay_pol = step.code < 0;
            model->replay_mag = static_cast<unsigned>(std::abs(step.code));
            model->replay_dout = step.dout;
            model->replay_state = step.state;
            model->eval();
            std::fprintf(out, "%.10e\n", model->integrated);
        }
        model->final();
        if (std::fclose(out) != 0) fail("cannot write " + out_path);
        return 0;
    }

    // VDD ripple, for the PSRR run: a sine of +ripple_v volts on bin
    // +ripple_bin of the record, through the front end's supply charge
    const double ripple_v = number(plusarg(context.get(), "ripple_v", "0"), "+ripple_v");
    const double ripple_bin = number(plusarg(context.get(), "ripple_bin", "0"), "+ripple_bin");
    const double supply_charge = ripple_v != 0.0 ? param(params, "supply_charge_fc_per_v") : 0.0;

    // Input: a record, or a coherent sine after 20 reset cycles and a warm-up
    // A takes VIN a quarter cycle before the input line's instant and B a
    // quarter cycle after it.
    std::vector<Cycle> cycles;
    std::vector<double> x_a, x_b;
    long first_output = 0;
    long record = 0;
    if (!input_path.empty()) {
        cycles = read_input(input_path);
        const size_t count = cycles.size();
        for (size_t k = 0; k < count; ++k) {
            const double before = k > 0 ? cycles[k - 1].x : cycles[k].x;
            const double after = k + 1 < count ? cycles[k + 1].x : cycles[k].x;
            x_a.push_back(0.75 * cycles[k].x + 0.25 * before);
            x_b.push_back(0.75 * cycles[k].x + 0.25 * after);
        }
    } else {
        record = static_cast<long>(number(plusarg(context.get(), "cycles", ""), "+cycles"));
        const double dbfs = number(plusarg(context.get(), "amplitude_dbfs", ""), "+amplitude_dbfs");
        const double bin = number(plusarg(context.get(), "signal_bin", ""), "+signal_bin");
        const long warmup = static_cast<long>(number(plusarg(context.get(), "warmup", "256"), "+warmup"));
        if (record <= 0 || warmup < kResetCycles + 1) fail("+cycles must be positive and +warmup at least 21");
        const double amplitude = 32.0 * std::pow(10.0, dbfs / 20.0);
        const double step = 2.0 * M_PI * bin / static_cast<double>(record);
        for (long k = -warmup; k < record; ++k) {
            const double line = static_cast<double>(k) + 1.0;
            cycles.push_back({k >= -warmup + kResetCycles, amplitude * std::sin(step * line)});
            x_a.push_back(amplitude * std::sin(step * (line - 0.25)));
            x_b.push_back(amplitude * std::sin(step * (line + 0.25)));
        }
        first_output = warmup;
    }

    std::FILE* out = std::fopen(out_path.c_str(), "w");
    if (!out) fail("cannot write " + out_path);

    std::mt19937_64 generator(seed);
    std::normal_distribution<double> normal(0.0, 1.0);

    model->clk = 0;
    model->lclk = 0;
    model->rst_n = 0;
    model->eval();

    // Each cycle: LCLK captures the last decision and steps the counter in
    // phi1, then phi2 integrates and the comparator fires at its end.
    for (size_t k = 0; k < cycles.size(); ++k) {
        model->lclk = 1;
        model->eval();
        model->lclk = 0;
        model->eval();

        if (static_cast<long>(k) >= first_output) {
            const int magnitude = model->mag;
            const int code = model->pol ? -magnitude : magnitude;
            std::fprintf(out, "%ld %d %d %d\n", static_cast<long>(k) - first_output, code, model->dout, model->ovl);
        }

        model->rst_n = cycles[k].rst_n;
        model->x_a = x_a[k];
        model->x_b = x_b[k];
        model->noise_v = noise_on ? noise_rms * normal(generator) : 0.0;
        if (ripple_v != 0.0) {
            if (record == 0) fail("+ripple_v needs a generated record (+cycles)");
            const double line = static_cast<double>(static_cast<long>(k) - first_output) + 1.0;
            model->supply_charge = supply_charge * ripple_v * std::sin(2.0 * M_PI * ripple_bin * line / static_cast<double>(record));
        } else {
            model->supply_charge = 0.0;
        }
        model->clk = 1;
        model->eval();
        model->clk = 0;
        model->eval();
    }

    model->final();
    if (std::fclose(out) != 0) fail("cannot write " + out_path);
    return 0;
}
