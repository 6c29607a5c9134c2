#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <istream>
#include <map>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace hesvar {

class FormatError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

enum Slicer { data_even = 0, data_odd = 1, error_even = 2, error_odd = 3 };
extern const char* const slicer_names[4];

constexpr int boost_codes = 8;
constexpr int gain_codes = 64;
constexpr int tap_limit = 31;
constexpr int ref_min = -128;
constexpr int ref_max = 127;

struct Characterisation {
    std::string corner;
    double ui = 0;
    std::vector<double> freq;
    std::vector<std::vector<std::complex<double>>> ctle;  // [boost][freq]
    std::vector<std::vector<std::complex<double>>> vga;   // [gain][freq]
    double tap_step_h1 = 0;
    double tap_step_h2 = 0;
    double ref_step = 0;
    std::array<double, 4> slicer_offset{};  // by Slicer, added to the threshold
    std::array<double, 2> clock_delay{};    // even, odd
    double compression_1db = 0;
    double noise_rms = 0;
    int latency_bits = 0;  // from the launch of a word's bit 0 to the wclk edge that takes the word

    // optional records, empty when absent, so that the taps fall back to code times tap_step and the path
    // stays linear
    std::array<std::vector<double>, 2> tap_level;  // h1, h2
    std::vector<double> dc_sweep;                   // pad differential levels
    std::vector<std::vector<double>> dc_transfer;   // [gain][level], summer output differential
};

// pad differential response to one bit of the driver's one level from an idle 0 V, from that bit's
// driver edge; a stream gives the sum over n of s_n p(t - n ui), s_n = +1 or -1 and 0 before the stream
struct Pulse {
    double dt = 0;
    std::vector<double> v;
};

Characterisation parse_characterisation(std::istream& in, const std::string& source);
Characterisation read_characterisation(const std::string& path);
Pulse parse_pulse(std::istream& in, const std::string& source);
Pulse read_pulse(const std::string& path);

// h1 and h2 are signed (positive subtracts h times the previous decision), ref codes two's complement
struct Codes {
    int boost = 0;
    int gain = 0;
    int h1 = 0;
    int h2 = 0;
    std::array<int, 4> ref{};  // by Slicer
};

int from_sign_magnitude(unsigned code);  // 6-bit [5] negative, [4:0] magnitude
unsigned to_sign_magnitude(int value);
int from_twos_complement8(unsigned code);
void check_codes(const Codes& codes);  // throws std::out_of_range naming the code

// whole words between the end of a word and the wclk edge that takes it into the logic
int latency_words(const Characterisation& characterisation);

struct Word {
    uint32_t data = 0;  // bit 0 earliest, even bits from the even half
    uint32_t err = 0;
    uint32_t sent = 0;  // the transmitted bits decided in this word
};

struct Cursors {
    double tau = 0;        // main cursor time in the summer pulse
    int first = 0;         // index of cursors[0], negative for pre-cursors
    std::vector<double> value;
};

struct Eye {
    double height = 0;       // worse half
    double height_even = 0;
    double height_odd = 0;
    double level1_min = 0;   // least data-1 sample, both halves
    double level0_max = 0;   // greatest data-0 sample, both halves
    double level1_mean = 0;  // mean data-1 sample
    double level0_mean = 0;
    double peak = 0;         // largest magnitude of any sample
    long bits = 0;
};

// the bits that each half decides at a clock phase: bit n is sampled tau[half] after its own driver edge, and
// the even half decides the bits n for which n - even_parity is even
struct BitTiming {
    std::array<double, 2> tau{};
    int even_parity = 0;
};

struct Sample {
    long bit = 0;
    int half = 0;
    uint8_t sent = 0;
    double value = 0;
};

struct StatisticalEye {
    double height = 0;  // worse half, at the error rate
    double height_even = 0;
    double height_odd = 0;
    double error_rate = 0;
    double noise_rms = 0;
    double jitter_rms = 0;
};

std::vector<uint8_t> prbs7(size_t count, unsigned seed = 0x7f);

class Receiver {
public:
    Receiver(Characterisation characterisation, Pulse pulse);

    const Characterisation& characterisation() const { return char_; }
    double ui() const { return char_.ui; }

    // pulse response at the summer output, taps idle, on the pulse's dt from the driver edge
    const std::vector<double>& summer_pulse(int boost, int gain);
    double summer_dt() const { return dt_; }
    double reference_time() const { return reference_time_; }

    // a signal sampled at dt through the ctle and vga, the same length as the input
    std::vector<double> filter(const std::vector<double>& signal, double dt, int boost, int gain) const;
    // the front end's response to one sample of 1 at dt, shortened where the tail holds no energy
    std::vector<double> front_end_impulse(int boost, int gain, double dt, size_t longest = 4096) const;

    // the bench clock phase is the time of a ckp rising edge after the start of a driver bit (mod 2 ui);
    // each half samples at that edge plus its clock_delay, ckn for the odd half one ui later
    void set_clock_phase(double seconds);
    double clock_phase() const { return phase_; }
    double main_cursor_time(int half) const { return tau_[half]; }
    const Cursors& cursors(int half, int boost, int gain);

    // feedback of a signed tap code at the summer output, and the summer output for a linear level
    double tap_volts(int tap, int code) const;
    double compress(int gain, double linear) const;

    void set_codes(const Codes& codes);
    const Codes& codes() const { return codes_; }
    void set_extra_offset(Slicer slicer, double volts) { extra_offset_[slicer] = volts; }
    double threshold(Slicer slicer) const;
    void set_dead(bool dead) { dead_ = dead; }
    void set_noise(double rms, uint64_t seed);  // gaussian at every summer sample, 0 turns it off

    // bit-by-bit run: the source repeats the pattern (prbs7 by default), idle before the first bit
    void set_pattern(std::vector<uint8_t> bits);
    void restart();
    Word next_word();
    const std::array<double, 32>& last_summer() const { return last_summer_; }

    // each half decides the bit whose pulse peak lies within half a ui of its sampling instant
    BitTiming bit_timing(double phase) const;
    // the bits that the held phase decides, sampled at a phase within one ui of it. A scan around a chosen
    // phase uses this, because the bits change hands half a ui from the pulse peak and the scan would then
    // follow the next bit's eye.
    BitTiming bit_timing(double phase, double held) const;

    // noise-free eye on the given bits (sent from driver time 0, idle before), bits first..first+count-1,
    // with decisions fed back; the halves follow the absolute sampling instants of the clock phase
    Eye eye(const std::vector<uint8_t>& bits, const Codes& codes, double phase, long first, long count);
    Eye eye(const std::vector<uint8_t>& bits, const Codes& codes, const BitTiming& timing, long first, long count);
    Eye eye(const Codes& codes, double phase);  // prbs7 over four periods after settling
    Eye eye(const Codes& codes, const BitTiming& timing);
    std::vector<Sample> samples(const std::vector<uint8_t>& bits, const Codes& codes, double phase, long first,
                                long count);
    std::vector<Sample> samples(const std::vector<uint8_t>& bits, const Codes& codes, const BitTiming& timing,
                                long first, long count);

    // phase (0..2 ui) of the widest noise-free eye with ideal two-tap feedback at the best boost,
    // step in seconds
    double best_phase(double step = 1e-12);
    double best_phase(const Codes& codes, double step = 1e-12);

    StatisticalEye statistical_eye(const Codes& codes, double phase, double error_rate = 1e-12,
                                   double jitter_rms = 0.3e-12);
    StatisticalEye statistical_eye(const Codes& codes, const BitTiming& timing, double error_rate = 1e-12,
                                   double jitter_rms = 0.3e-12);

private:
    Characterisation char_;
    Pulse pulse_;
    double dt_ = 0;
    size_t fft_size_ = 0;
    std::vector<std::complex<double>> pulse_spectrum_;
    std::map<int, std::vector<double>> summer_pulses_;
    std::map<int, std::array<Cursors, 2>> cursor_cache_;
    std::map<int, std::vector<double>> periodic_;
    double reference_time_ = 0;
    double phase_ = 0;
    std::array<double, 2> tau_{};

    Codes codes_;
    std::array<double, 4> extra_offset_{};
    bool dead_ = false;
    double noise_rms_ = 0;
    std::mt19937_64 rng_;
    std::normal_distribution<double> normal_;

    std::vector<uint8_t> pattern_;
    long position_ = 0;
    std::array<int, 2> decisions_{-1, -1};  // previous, the one before
    std::array<double, 32> last_summer_{};

    struct Run;
    Run run(const std::vector<uint8_t>& bits, const Codes& codes, const BitTiming& timing, long first, long count,
            const char* caller);
    std::vector<std::complex<double>> response(int boost, int gain, size_t bins, double step) const;
    std::array<double, 2> sample_times(double phase) const;
    const std::vector<double>& periodic_linear(int boost, int gain);
    double pulse_at(const std::vector<double>& p, double t) const;
};

}  // namespace hesvar
