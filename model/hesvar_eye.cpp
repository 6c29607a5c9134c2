#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "cli.h"
#include "rx_core.h"
#include "codes_io.h"

using namespace hesvar;

namespace {

const char* const usage =
    "usage: hesvar_eye --char FILE --pulse FILE --codes JSON [--phase-ps PS] [--bits FILE]\n"
    "                  [--first N] [--count N] [--offset SLICER=VOLTS]... [--summer]\n"
    "                  [--best-phase] [--stat] [--error-rate P] [--jitter-ps PS]\n"
    "       hesvar_eye ... --words N [--dead]   (the receiver on the bits, repeated, word by word)\n";

std::vector<uint8_t> read_bits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    std::vector<uint8_t> bits;
    char ch;
    while (in.get(ch)) {
        if (ch == '0' || ch == '1') bits.push_back(uint8_t(ch - '0'));
        else if (!std::isspace(static_cast<unsigned char>(ch)))
            throw std::runtime_error(path + ": '" + std::string(1, ch) + "' is not a bit");
    }
    if (bits.empty()) throw std::runtime_error(path + ": no bits");
    return bits;
}

void apply_offsets(Receiver& receiver, const std::vector<std::string>& offsets) {
    for (const auto& item : offsets) {
        auto equals = item.find('=');
        int slicer = -1;
        for (int s = 0; s < 4; ++s)
            if (item.substr(0, equals) == slicer_names[s]) slicer = s;
        char* end = nullptr;
        double volts = equals == std::string::npos ? 0 : std::strtod(item.c_str() + equals + 1, &end);
        if (slicer < 0 || equals + 1 >= item.size() || *end != '\0')
            throw std::invalid_argument("--offset '" + item + "' is not SLICER=VOLTS");
        receiver.set_extra_offset(Slicer(slicer), volts);
    }
}

int run(int argc, char** argv) {
    Arguments args(argc, argv);
    std::string char_path = args.text("--char");
    std::string pulse_path = args.text("--pulse");
    std::string codes_path = args.text("--codes");
    double phase_ps = args.number("--phase-ps", NAN);
    std::string bits_path = args.text("--bits");
    double first_arg = args.number("--first", -1);
    double count_arg = args.number("--count", -1);
    auto offsets = args.all("--offset");
    bool summer = args.flag("--summer");
    bool best = args.flag("--best-phase");
    bool stat = args.flag("--stat");
    double error_rate = args.number("--error-rate", 1e-12);
    double jitter_ps = args.number("--jitter-ps", 0.3);
    long words = long(args.number("--words", 0));
    bool dead = args.flag("--dead");
    args.finish();
    if (char_path.empty() || pulse_path.empty() || codes_path.empty())
        throw std::invalid_argument("--char, --pulse and --codes are needed");

    Receiver receiver(read_characterisation(char_path), read_pulse(pulse_path));
    apply_offsets(receiver, offsets);
    CodesFile codes = read_codes_json(codes_path);
    double phase = phase_ps * 1e-12;
    if (std::isnan(phase_ps)) {
        if (!codes.has_clock_delay) throw std::invalid_argument("no --phase-ps and no clock_delay_ps in the codes");
        phase = codes.clock_delay_ps * 1e-12;
    }

    if (words > 0) {
        if (!bits_path.empty()) receiver.set_pattern(read_bits(bits_path));
        receiver.set_codes(codes.codes);
        receiver.set_clock_phase(phase);
        receiver.set_dead(dead);
        for (long w = 0; w < words; ++w) {
            Word word = receiver.next_word();
            std::printf("word %ld data %08x err %08x sent %08x\n", w, word.data, word.err, word.sent);
        }
        return 0;
    }

    Eye eye;
    if (bits_path.empty()) {
        eye = receiver.eye(codes.codes, phase);
    } else {
        auto bits = read_bits(bits_path);
        long first = first_arg < 0 ? 0 : long(first_arg);
        long count = count_arg < 0 ? long(bits.size()) - first : long(count_arg);
        eye = receiver.eye(bits, codes.codes, phase, first, count);
        if (summer)
            for (const auto& s : receiver.samples(bits, codes.codes, phase, first, count))
                std::printf("summer %ld %s %d %.9g\n", s.bit, s.half ? "odd" : "even", s.sent, s.value);
    }

    std::printf("clock_delay_ps = %.2f\n", phase * 1e12);
    std::printf("eye_height_mv = %.3f\n", eye.height * 1e3);
    std::printf("eye_height_even_mv = %.3f\n", eye.height_even * 1e3);
    std::printf("eye_height_odd_mv = %.3f\n", eye.height_odd * 1e3);
    std::printf("level1_min_mv = %.3f\n", eye.level1_min * 1e3);
    std::printf("level0_max_mv = %.3f\n", eye.level0_max * 1e3);
    std::printf("level1_mean_mv = %.3f\n", eye.level1_mean * 1e3);
    std::printf("level0_mean_mv = %.3f\n", eye.level0_mean * 1e3);
    std::printf("eye_bits = %ld\n", eye.bits);
    if (best) std::printf("best_phase_ps = %.2f\n", receiver.best_phase(codes.codes) * 1e12);
    if (stat) {
        StatisticalEye s = receiver.statistical_eye(codes.codes, phase, error_rate, jitter_ps * 1e-12);
        std::printf("stat_eye_estimate_mv = %.3f\n", s.height * 1e3);
        std::printf("stat_error_rate = %.0e\n", s.error_rate);
        std::printf("stat_noise_rms_mv = %.3f\n", s.noise_rms * 1e3);
        std::printf("stat_jitter_rms_ps = %.2f\n", s.jitter_rms * 1e12);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "hesvar_eye: %s\n%s", error.what(), usage);
        return 2;
    }
}
