#include <sys/resource.h>

#include <cstdio>
#include <fstream>
#include <iostream>

#include "cli.h"
#include "logic_loop.h"
#include "rx_core.h"
#include "training.h"

using namespace hesvar;

namespace {

const char* const usage =
    "usage: hesvar_train --char FILE --pulse FILE [--words N] [--seed N] [--phase-ps PS]\n"
    "                    [--offset SLICER=VOLTS]... [--dead] [--no-noise] [--error-rate P]\n"
    "                    [--codes-out FILE] [--trace FILE] [--trace-every N]\n"
    "       hesvar_train --lms-words TRACE\n";

double cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void apply_offsets(Receiver& receiver, const std::vector<std::string>& offsets) {
    for (const auto& item : offsets) {
        auto equals = item.find('=');
        int slicer = -1;
        for (int s = 0; s < 4; ++s)
            if (item.substr(0, equals) == slicer_names[s]) slicer = s;
        if (equals == std::string::npos || slicer < 0)
            throw std::invalid_argument("--offset '" + item + "' is not SLICER=VOLTS");
        char* end = nullptr;
        double volts = std::strtod(item.c_str() + equals + 1, &end);
        if (*end != '\0' || equals + 1 == item.size())
            throw std::invalid_argument("--offset '" + item + "' has a garbled value");
        receiver.set_extra_offset(Slicer(slicer), volts);
    }
}

void print(const char* name, double value, const char* format = "%.1f") {
    std::printf("%s = ", name);
    std::printf(format, value);
    std::printf("\n");
}

int run(int argc, char** argv) {
    Arguments args(argc, argv);
    std::string trace_in = args.text("--lms-words");
    if (!trace_in.empty()) {
        args.finish();
        std::printf("lms_words = %ld\n", lms_words(read_trace(trace_in)));
        return 0;
    }

    std::string char_path = args.text("--char");
    std::string pulse_path = args.text("--pulse");
    long words = long(args.number("--words", 250000));
    auto seed = uint64_t(args.number("--seed", 1));
    double phase_ps = args.number("--phase-ps", NAN);
    auto offsets = args.all("--offset");
    bool dead = args.flag("--dead");
    bool quiet = args.flag("--no-noise");
    double error_rate = args.number("--error-rate", 1e-12);
    std::string codes_out = args.text("--codes-out");
    std::string trace_out = args.text("--trace");
    long trace_every = long(args.number("--trace-every", 64));
    args.finish();
    if (char_path.empty() || pulse_path.empty()) throw std::invalid_argument("--char and --pulse are needed");
    if (words < 1 || trace_every < 1) throw std::invalid_argument("--words and --trace-every must be positive");

    Receiver receiver(read_characterisation(char_path), read_pulse(pulse_path));
    const auto& c = receiver.characterisation();
    apply_offsets(receiver, offsets);
    receiver.set_dead(dead);
    receiver.set_noise(quiet ? 0.0 : c.noise_rms, seed);

    double phase = std::isnan(phase_ps) ? receiver.best_phase() : phase_ps * 1e-12;
    receiver.set_clock_phase(phase);

    LogicLoop logic;
    Training t = train(receiver, logic, words);

    if (!trace_out.empty()) {
        std::ofstream out(trace_out);
        out << trace_header() << "\n";
        for (long w = 0; w < long(t.trace.size()); ++w)
            if (w % trace_every == 0 || w + 1 == long(t.trace.size()))
                out << trace_row(w, t.trace[size_t(w)], t.states[size_t(w)]) << "\n";
        if (!out) throw std::runtime_error(trace_out + ": cannot be written");
    }
    if (!codes_out.empty()) {
        std::ofstream out(codes_out);
        out << codes_json(t.final, phase * 1e12);
        if (!out) throw std::runtime_error(codes_out + ": cannot be written");
    }

    std::printf("words = %ld\n", words);
    std::printf("lms_words = %ld\n", t.lms_words);
    std::printf("boost = %d\ngain = %d\nh1 = %d\nh2 = %d\n", t.final.boost, t.final.gain, t.final.h1, t.final.h2);
    for (int s = 0; s < 4; ++s) std::printf("ref_%s = %d\n", slicer_names[s], t.final.ref[s]);
    print("clock_delay_ps", phase * 1e12);
    std::printf("final_state = %d\nlocked = %d\nfailed = %d\n", t.state, int(t.locked), int(t.failed));

    // eyes at the trained codes on a live path
    receiver.set_dead(false);
    Eye eye = receiver.eye(t.final, phase);
    print("eye_height_mv", eye.height * 1e3);
    print("eye_height_even_mv", eye.height_even * 1e3);
    print("eye_height_odd_mv", eye.height_odd * 1e3);
    StatisticalEye stat = receiver.statistical_eye(t.final, phase, error_rate);
    print("stat_eye_estimate_mv", stat.height * 1e3);
    print("stat_error_rate", stat.error_rate, "%.0e");
    print("stat_noise_rms_mv", stat.noise_rms * 1e3, "%.3f");
    print("stat_jitter_rms_ps", stat.jitter_rms * 1e12, "%.2f");
    print("trained_level_mv", 0.5 * (eye.level1_mean - eye.level0_mean) * 1e3);
    print("summer_peak_mv", eye.peak * 1e3);
    print("compression_1db_mv", c.compression_1db * 1e3);
    print("train_cpu_seconds", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "hesvar_train: %s\n%s", error.what(), usage);
        return 2;
    }
}
