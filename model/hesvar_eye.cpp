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
    "                  [--best-phase] [--stat] [--error-rate P] [--jitter-ps PS] [--hold-phase-ps PS]\n"
    "                  [--scan-ps SPAN [--scan-step-ps STEP]]\n"
    "       hesvar_eye ... --words N [--dead]   (the receiver on the bits, repeated, word by word)\n"
    "--hold-phase-ps keeps the bits that that phase decides; --scan-ps prints 'scan OFFSET EYE EVEN ODD [STAT]'\n"
    "in ps and mV from -SPAN to +SPAN about --phase-ps, on the bits of --hold-phase-ps or else of --phase-ps\n";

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
    double hold_ps = args.number("--hold-phase-ps", NAN);
    double span_ps = args.number("--scan-ps", NAN);
    double step_ps = args.number("--scan-step-ps", 1);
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
        if (!std::isnan(hold_ps) || !std::isnan(span_ps))
            throw std::invalid_argument("--words runs at --phase-ps alone, with no held bits or scan");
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

    double held = std::isnan(hold_ps) ? phase : hold_ps * 1e-12;
    std::vector<uint8_t> bits;
    long first = 0, count = 0;
    if (!bits_path.empty()) {
        bits = read_bits(bits_path);
        first = first_arg < 0 ? 0 : long(first_arg);
        count = count_arg < 0 ? long(bits.size()) - first : long(count_arg);
    }
    auto eye_at = [&](const BitTiming& timing) {
        return bits.empty() ? receiver.eye(codes.codes, timing) : receiver.eye(bits, codes.codes, timing, first, count);
    };

    BitTiming timing = receiver.bit_timing(phase, held);
    Eye eye = eye_at(timing);
    if (summer && !bits.empty())
        for (const auto& s : receiver.samples(bits, codes.codes, timing, first, count))
            std::printf("summer %ld %s %d %.9g\n", s.bit, s.half ? "odd" : "even", s.sent, s.value);

    if (!std::isnan(span_ps)) {
        if (!(span_ps >= 0 && step_ps > 0 && span_ps <= receiver.ui() * 1e12 * (1 + 1e-9)))
            throw std::invalid_argument("--scan-ps must lie from 0 to one ui and --scan-step-ps above 0");
        long steps = long(std::floor(span_ps / step_ps + 1e-9));
        for (long k = -steps; k <= steps; ++k) {
            double offset = double(k) * step_ps * 1e-12;
            BitTiming at = receiver.bit_timing(phase + offset, held);
            Eye e = eye_at(at);
            std::printf("scan %.3f %.3f %.3f %.3f", offset * 1e12, e.height * 1e3, e.height_even * 1e3,
                        e.height_odd * 1e3);
            if (stat) {
                StatisticalEye s = receiver.statistical_eye(codes.codes, at, error_rate, jitter_ps * 1e-12);
                std::printf(" %.3f", s.height * 1e3);
            }
            std::printf("\n");
        }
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
        StatisticalEye s = receiver.statistical_eye(codes.codes, timing, error_rate, jitter_ps * 1e-12);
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
