// Runs the Verilated modulator model: settings on stdin, samples on stdout
//
// stdin holds 'name value' lines: every model parameter and every run
// setting, each exactly once, and any number of 'force CLOCK BIT' lines.
// stdout gets three doubles a clock (bit, y1, y2), with --describe the
// placed OTA poles as text, or with --chop-edges one text line for each chop
// edge (the clock that starts it, its delay after that rising edge and the
// chop sign after it).

#include "Vfirdac_model.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

namespace {

[[noreturn]] void fail(const std::string& message) {
    std::cerr << "firdac_model: " << message << "\n";
    std::exit(1);
}

struct Settings {
    std::map<std::string, std::function<void(double)>> setters;
    std::map<std::string, bool> seen;
    std::map<long, bool> forced;

    void add(const std::string& name, std::function<void(double)> setter) {
        setters[name] = std::move(setter);
        seen[name] = false;
    }

    void read(std::istream& in) {
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            std::istringstream fields(line);
            std::string name, value, extra;
            if (!(fields >> name)) continue;
            if (name == "force") {
                long clock = 0;
                int bit = -1;
                if (!(fields >> clock >> bit) || (fields >> extra) || clock < 1 || (bit != 0 && bit != 1))
                    fail("line " + std::to_string(number) + " is not 'force CLOCK BIT'");
                if (!forced.emplace(clock, bit == 1).second) fail("clock " + std::to_string(clock) + " forced twice");
                continue;
            }
            if (!(fields >> value) || (fields >> extra))
                fail("line " + std::to_string(number) + " is not 'name value'");
            auto setter = setters.find(name);
            if (setter == setters.end()) fail("unknown setting " + name);
            if (seen[name]) fail(name + " given twice");
            char* end = nullptr;
            double number_value = std::strtod(value.c_str(), &end);
            if (*end != '\0' || !std::isfinite(number_value)) fail(name + " is not a finite number: " + value);
            setter->second(number_value);
            seen[name] = true;
        }
        for (const auto& [name, given] : seen)
            if (!given) fail("missing setting " + name);
    }
};

}  // namespace

int main(int argc, char** argv) {
    bool describe = argc == 2 && std::string(argv[1]) == "--describe";
    bool chop_edges = argc == 2 && std::string(argv[1]) == "--chop-edges";
    if (argc > 1 && !describe && !chop_edges) fail("usage: firdac_model [--describe | --chop-edges] < settings");

    // Verilator prints $fatal and $display on stdout, so they go to stderr
    // and the samples keep stdout to themselves.
    std::FILE* data = fdopen(dup(1), "wb");
    if (data == nullptr || dup2(2, 1) < 0) fail("cannot set up the output streams");

    VerilatedContext context;
    Vfirdac_model model{&context};
    double clocks = 0;

    Settings settings;
    auto real = [&](const char* name, double& port) { settings.add(name, [&port](double v) { port = v; }); };
    real("rin_ohm", model.rin_ohm);
    real("c1_f", model.c1_f);
    real("rff_ohm", model.rff_ohm);
    real("r2_ohm", model.r2_ohm);
    real("cff_f", model.cff_f);
    real("c2_f", model.c2_f);
    real("int1_reset_ohm", model.int1_reset_ohm);
    real("int2_reset_ohm", model.int2_reset_ohm);
    real("int1_gain_db", model.int1_gain_db);
    real("int2_gain_db", model.int2_gain_db);
    real("int1_ugb_hz", model.int1_ugb_hz);
    real("int2_ugb_hz", model.int2_ugb_hz);
    real("int1_pm_deg", model.int1_pm_deg);
    real("int2_pm_deg", model.int2_pm_deg);
    real("int1_swing_v", model.int1_swing_v);
    real("int2_swing_v", model.int2_swing_v);
    real("int1_offset_v", model.int1_offset_v);
    real("int1_noise_white_v2hz", model.int1_noise_white_v2hz);
    real("int1_noise_corner_hz", model.int1_noise_corner_hz);
    real("comparator_offset_v", model.comparator_offset_v);
    real("comparator_delay_s", model.comparator_delay_s);
    real("int1_chop_charge_rise_c", model.int1_chop_charge_rise_c);
    real("int1_chop_charge_fall_c", model.int1_chop_charge_fall_c);
    real("chop_delay_s", model.chop_delay_s);
    for (int k = 0; k < 12; ++k) {
        real(("main_weight" + std::to_string(k) + "_a").c_str(), model.main_weight_a[k]);
        real(("main_delay" + std::to_string(k) + "_s").c_str(), model.main_delay_s[k]);
        real(("main_fall_delay" + std::to_string(k) + "_s").c_str(), model.main_fall_delay_s[k]);
    }
    for (int k = 0; k < 11; ++k) {
        real(("comp_weight" + std::to_string(k) + "_a").c_str(), model.comp_weight_a[k]);
        real(("comp_delay" + std::to_string(k) + "_s").c_str(), model.comp_delay_s[k]);
        real(("comp_fall_delay" + std::to_string(k) + "_s").c_str(), model.comp_fall_delay_s[k]);
    }
    real("cd_charge_c", model.cd_charge_c);
    real("cd_delay_s", model.cd_delay_s);
    real("clock_hz", model.clock_hz);
    real("full_scale_v", model.full_scale_v);
    real("jitter_s", model.jitter_s);
    real("release_s", model.release_s);
    real("dc_fs", model.dc_fs);
    real("tone_fs", model.tone_fs);
    real("tone_hz", model.tone_hz);
    real("tone_phase", model.tone_phase);
    real("shift_s", model.shift_s);
    real("clocks", clocks);
    double chop = 0, chop_first_clock = 0;
    real("chop", chop);
    real("chop_first_clock", chop_first_clock);
    settings.add("seed", [&](double v) { model.seed = static_cast<uint64_t>(v); });
    settings.add("steps_per_clock", [&](double v) { model.steps_per_clock = static_cast<int>(v); });
    settings.add("noise", [&](double v) { model.noise = v != 0.0; });
    settings.add("shift_fall", [&](double v) { model.shift_fall = static_cast<int>(v); });
    settings.read(std::cin);

    if (clocks < 1 || clocks != std::floor(clocks)) fail("clocks must be a positive whole number");
    if (!settings.forced.empty() && settings.forced.rbegin()->first > static_cast<long>(clocks))
        fail("a forced clock lies past the last clock");
    if (model.steps_per_clock < 4 || model.steps_per_clock % 2) fail("steps_per_clock must be even and at least 4");

    // chop divisor: 0 is off, otherwise an even count of clocks a chop period
    if (chop < 0 || chop != std::floor(chop) || std::fmod(chop, 2.0) != 0 || chop > 1e6)
        fail("chop must be 0 (off) or an even number of clocks");
    if (chop_first_clock < 1 || chop_first_clock != std::floor(chop_first_clock) || chop_first_clock > 1e6)
        fail("chop_first_clock must be a positive whole number");
    if (!(model.chop_delay_s >= 0 && model.chop_delay_s < 0.5 / model.clock_hz))
        fail("chop_delay_s must lie between 0 and half a clock");
    model.chop = static_cast<int>(chop);
    model.chop_first_clock = static_cast<int>(chop_first_clock);

    auto advance = [&]() {
        model.step = 1;
        model.eval();
        model.step = 0;
        model.eval();
    };

    // power-up: parameters, initial state, then the reset word and settled taps
    model.step = 0;
    model.start = 1;
    model.force_decision = 0;
    model.forced_bit = 0;
    model.eval();
    advance();
    advance();
    model.start = 0;
    for (int i = 0; i < 3; ++i) advance();

    if (describe) {
        std::fprintf(data, "int1_pole1_hz = %.9g\nint1_pole2_hz = %.9g\n", model.int1_pole1_hz, model.int1_pole2_hz);
        std::fprintf(data, "int2_pole1_hz = %.9g\nint2_pole2_hz = %.9g\n", model.int2_pole1_hz, model.int2_pole2_hz);
        return std::fclose(data) == 0 ? 0 : 1;
    }

    // Clock n's bit is dout after the falling edge that follows its decision,
    // which is still dout at the next decision.
    const auto count = static_cast<size_t>(clocks);
    std::vector<double> samples;
    samples.reserve(3 * count);
    double y1 = 0.0, y2 = 0.0;
    bool pending = false;
    long taken = 0;
    std::ostringstream edges;
    const uint64_t limit = (count + 8 + static_cast<uint64_t>(model.release_s * model.clock_hz)) *
                           static_cast<uint64_t>(model.steps_per_clock);
    for (uint64_t n = 0; samples.size() < 3 * count; ++n) {
        if (n > limit) fail("the clock stopped before every decision was taken");
        advance();
        // the outputs now describe the coming step, whose edge turns the sign over
        if (chop_edges && model.chop_edge)
            edges << model.chop_edge_clock << " " << std::setprecision(17) << model.chop_edge_delay_s << " "
                  << -model.chop_sign << "\n";
        if (!model.decided) continue;
        if (pending) {
            samples.push_back(model.dout ? 1.0 : 0.0);
            samples.push_back(y1);
            samples.push_back(y2);
        }
        y1 = model.y1_sample;
        y2 = model.y2_sample;
        pending = true;

        // the register takes this decision at the coming falling edge
        auto force = settings.forced.find(++taken);
        model.force_decision = force != settings.forced.end();
        model.forced_bit = model.force_decision && force->second;
    }
    if (chop_edges) {
        const std::string text = edges.str();
        if (std::fwrite(text.data(), 1, text.size(), data) != text.size()) fail("cannot write the chop edges");
        return std::fclose(data) == 0 ? 0 : 1;
    }
    if (std::fwrite(samples.data(), sizeof(double), samples.size(), data) != samples.size()) fail("cannot write the samples");
    return std::fclose(data) == 0 ? 0 : 1;
}
