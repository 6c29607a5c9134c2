#include "rx_core.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace hesvar {

const char* const slicer_names[4] = {"data_even", "data_odd", "error_even", "error_odd"};

namespace {

using complex = std::complex<double>;

const double pi = 3.14159265358979323846;

double number(const std::string& token, const std::string& record, const std::string& source) {
    char* end = nullptr;
    double value = std::strtod(token.c_str(), &end);
    if (token.empty() || *end != '\0' || !std::isfinite(value))
        throw FormatError(source + ": record '" + record + "' has a garbled number '" + token + "'");
    return value;
}

long integer(const std::string& token, const std::string& record, const std::string& source) {
    char* end = nullptr;
    long value = std::strtol(token.c_str(), &end, 10);
    if (token.empty() || *end != '\0')
        throw FormatError(source + ": record '" + record + "' has a garbled integer '" + token + "'");
    return value;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token) tokens.push_back(token);
    return tokens;
}

std::string strip_comment(const std::string& line) {
    auto hash = line.find('#');
    return hash == std::string::npos ? line : line.substr(0, hash);
}

void fft(std::vector<complex>& a, bool inverse) {
    const size_t n = a.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        double angle = 2 * pi / double(length) * (inverse ? 1 : -1);
        complex step(std::cos(angle), std::sin(angle));
        for (size_t start = 0; start < n; start += length) {
            complex w(1);
            for (size_t k = 0; k < length / 2; ++k) {
                complex u = a[start + k];
                complex v = a[start + k + length / 2] * w;
                a[start + k] = u + v;
                a[start + k + length / 2] = u - v;
                w *= step;
            }
        }
    }
    if (inverse)
        for (auto& x : a) x /= double(n);
}

// magnitude and unwrapped phase interpolated linearly onto the bins, zero above the grid
std::vector<complex> interpolate(const std::vector<double>& freq, const std::vector<complex>& response,
                                 size_t bins, double bin_step) {
    const size_t n = freq.size();
    std::vector<double> magnitude(n), phase(n);
    for (size_t i = 0; i < n; ++i) {
        magnitude[i] = std::abs(response[i]);
        phase[i] = std::arg(response[i]);
        if (i > 0) {
            double jump = phase[i] - phase[i - 1];
            phase[i] -= 2 * pi * std::round(jump / (2 * pi));
        }
    }

    // a grid that starts above dc is held flat down to dc, with the real part's sign
    double dc_phase = response[0].real() < 0 ? pi : 0.0;
    dc_phase += 2 * pi * std::round((phase[0] - dc_phase) / (2 * pi));

    std::vector<complex> out(bins);
    size_t segment = 0;
    for (size_t k = 0; k < bins; ++k) {
        double f = double(k) * bin_step;
        if (f > freq.back()) break;
        double m, p;
        if (f <= freq[0]) {
            m = magnitude[0];
            p = freq[0] > 0 ? dc_phase + (phase[0] - dc_phase) * f / freq[0] : phase[0];
        } else {
            while (segment + 2 < n && freq[segment + 1] < f) ++segment;
            double x = (f - freq[segment]) / (freq[segment + 1] - freq[segment]);
            m = magnitude[segment] + x * (magnitude[segment + 1] - magnitude[segment]);
            p = phase[segment] + x * (phase[segment + 1] - phase[segment]);
        }
        // roll off over the top fifth of the grid to avoid ringing from a sharp edge
        double top = freq.back();
        if (f > 0.8 * top) m *= 0.5 * (1 + std::cos(pi * (f - 0.8 * top) / (0.2 * top)));
        out[k] = std::polar(m, p);
    }
    return out;
}

double normal_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

}  // namespace

// parsing

Characterisation parse_characterisation(std::istream& in, const std::string& source) {
    Characterisation c;
    std::set<std::string> seen;
    std::map<int, std::vector<double>> ctle_raw, vga_raw, dc_raw;
    std::string line;
    int line_number = 0;

    auto once = [&](const std::string& key) {
        if (!seen.insert(key).second) throw FormatError(source + ": record '" + key + "' appears twice");
    };

    while (std::getline(in, line)) {
        ++line_number;
        auto tokens = split(strip_comment(line));
        if (tokens.empty()) continue;
        const std::string key = tokens[0];
        auto want = [&](size_t count, const std::string& record) {
            if (tokens.size() != count)
                throw FormatError(source + ": record '" + record + "' on line " + std::to_string(line_number) +
                                  " has " + std::to_string(tokens.size() - 1) + " fields, expected " +
                                  std::to_string(count - 1));
        };

        if (key == "corner") {
            want(2, key);
            once(key);
            c.corner = tokens[1];
        } else if (key == "ui") {
            want(2, key);
            once(key);
            c.ui = number(tokens[1], key, source);
            if (c.ui <= 0) throw FormatError(source + ": record 'ui' must be positive");
        } else if (key == "freq") {
            once(key);
            if (tokens.size() < 2) throw FormatError(source + ": record 'freq' has no count");
            long count = integer(tokens[1], key, source);
            if (count < 2 || size_t(count) + 2 != tokens.size())
                throw FormatError(source + ": record 'freq' has " + std::to_string(tokens.size() - 2) +
                                  " values for a count of " + tokens[1]);
            for (size_t i = 2; i < tokens.size(); ++i) c.freq.push_back(number(tokens[i], key, source));
            for (size_t i = 0; i < c.freq.size(); ++i)
                if (c.freq[i] < 0 || (i > 0 && c.freq[i] <= c.freq[i - 1]))
                    throw FormatError(source + ": record 'freq' is not increasing from 0 or above");
        } else if (key == "ctle" || key == "vga") {
            if (tokens.size() < 2) throw FormatError(source + ": record '" + key + "' has no code");
            long code = integer(tokens[1], key, source);
            long limit = key == "ctle" ? boost_codes : gain_codes;
            std::string record = key + " " + tokens[1];
            if (code < 0 || code >= limit) throw FormatError(source + ": record '" + record + "' is out of range");
            once(record);
            std::vector<double> values;
            for (size_t i = 2; i < tokens.size(); ++i) values.push_back(number(tokens[i], record, source));
            (key == "ctle" ? ctle_raw : vga_raw)[int(code)] = values;
        } else if (key == "tap_step") {
            want(3, key);
            std::string record = key + " " + tokens[1];
            once(record);
            double value = number(tokens[2], record, source);
            if (value <= 0) throw FormatError(source + ": record '" + record + "' must be positive");
            if (tokens[1] == "h1") c.tap_step_h1 = value;
            else if (tokens[1] == "h2") c.tap_step_h2 = value;
            else throw FormatError(source + ": record '" + record + "' names no tap");
        } else if (key == "ref_step") {
            want(2, key);
            once(key);
            c.ref_step = number(tokens[1], key, source);
            if (c.ref_step <= 0) throw FormatError(source + ": record 'ref_step' must be positive");
        } else if (key == "slicer_offset") {
            want(3, key);
            std::string record = key + " " + tokens[1];
            auto name = std::find_if(std::begin(slicer_names), std::end(slicer_names),
                                     [&](const char* n) { return tokens[1] == n; });
            if (name == std::end(slicer_names)) throw FormatError(source + ": record '" + record + "' names no slicer");
            once(record);
            c.slicer_offset[name - std::begin(slicer_names)] = number(tokens[2], record, source);
        } else if (key == "clock_delay") {
            want(3, key);
            std::string record = key + " " + tokens[1];
            int half = tokens[1] == "even" ? 0 : tokens[1] == "odd" ? 1 : -1;
            if (half < 0) throw FormatError(source + ": record '" + record + "' names no half");
            once(record);
            c.clock_delay[half] = number(tokens[2], record, source);
        } else if (key == "compression_1db") {
            want(2, key);
            once(key);
            c.compression_1db = number(tokens[1], key, source);
            if (c.compression_1db <= 0) throw FormatError(source + ": record 'compression_1db' must be positive");
        } else if (key == "noise_rms") {
            want(2, key);
            once(key);
            c.noise_rms = number(tokens[1], key, source);
            if (c.noise_rms < 0) throw FormatError(source + ": record 'noise_rms' is negative");
        } else if (key == "tap_level") {
            if (tokens.size() < 2) throw FormatError(source + ": record 'tap_level' names no tap");
            std::string record = key + " " + tokens[1];
            int tap = tokens[1] == "h1" ? 0 : tokens[1] == "h2" ? 1 : -1;
            if (tap < 0) throw FormatError(source + ": record '" + record + "' names no tap");
            once(record);
            if (tokens.size() != size_t(tap_limit) + 2)
                throw FormatError(source + ": record '" + record + "' has " + std::to_string(tokens.size() - 2) +
                                  " values, expected " + std::to_string(tap_limit));
            auto& level = c.tap_level[size_t(tap)];
            level.push_back(0);
            for (size_t i = 2; i < tokens.size(); ++i) level.push_back(number(tokens[i], record, source));
            for (size_t i = 1; i < level.size(); ++i)
                if (!(level[i] > level[i - 1]))
                    throw FormatError(source + ": record '" + record + "' does not rise with the code");
        } else if (key == "dc_sweep") {
            once(key);
            if (tokens.size() < 2) throw FormatError(source + ": record 'dc_sweep' has no count");
            long count = integer(tokens[1], key, source);
            if (count < 3 || size_t(count) + 2 != tokens.size())
                throw FormatError(source + ": record 'dc_sweep' has " + std::to_string(tokens.size() - 2) +
                                  " values for a count of " + tokens[1]);
            for (size_t i = 2; i < tokens.size(); ++i) c.dc_sweep.push_back(number(tokens[i], key, source));
            for (size_t i = 1; i < c.dc_sweep.size(); ++i)
                if (c.dc_sweep[i] <= c.dc_sweep[i - 1])
                    throw FormatError(source + ": record 'dc_sweep' is not increasing");
            if (!(c.dc_sweep.front() < 0 && c.dc_sweep.back() > 0))
                throw FormatError(source + ": record 'dc_sweep' does not span 0");
        } else if (key == "dc_transfer") {
            if (tokens.size() < 2) throw FormatError(source + ": record 'dc_transfer' has no code");
            long code = integer(tokens[1], key, source);
            std::string record = key + " " + tokens[1];
            if (code < 0 || code >= gain_codes) throw FormatError(source + ": record '" + record + "' is out of range");
            once(record);
            std::vector<double> values;
            for (size_t i = 2; i < tokens.size(); ++i) values.push_back(number(tokens[i], record, source));
            dc_raw[int(code)] = values;
        } else if (key == "latency_bits") {
            want(2, key);
            once(key);
            long value = integer(tokens[1], key, source);
            if (value < 0) throw FormatError(source + ": record 'latency_bits' is negative");
            c.latency_bits = int(value);
        }
    }

    std::vector<std::string> required = {"corner", "ui", "freq", "tap_step h1", "tap_step h2", "ref_step", "latency_bits",
                                         "clock_delay even", "clock_delay odd", "compression_1db", "noise_rms"};
    for (auto name : slicer_names) required.push_back(std::string("slicer_offset ") + name);
    for (int b = 0; b < boost_codes; ++b) required.push_back("ctle " + std::to_string(b));
    for (int g = 0; g < gain_codes; ++g) required.push_back("vga " + std::to_string(g));
    for (const auto& name : required)
        if (!seen.count(name)) throw FormatError(source + ": record '" + name + "' is missing");

    auto responses = [&](const std::map<int, std::vector<double>>& raw, const std::string& key) {
        std::vector<std::vector<complex>> out;
        for (const auto& [code, values] : raw) {
            if (values.size() != 2 * c.freq.size())
                throw FormatError(source + ": record '" + key + " " + std::to_string(code) + "' has " +
                                  std::to_string(values.size()) + " values for " + std::to_string(c.freq.size()) +
                                  " frequencies");
            std::vector<complex> response(c.freq.size());
            for (size_t i = 0; i < response.size(); ++i) response[i] = complex(values[2 * i], values[2 * i + 1]);
            out.push_back(response);
        }
        return out;
    };
    c.ctle = responses(ctle_raw, "ctle");
    c.vga = responses(vga_raw, "vga");

    // the dc transfer comes whole: the sweep and a curve for every gain code, each rising through 0
    if (!c.dc_sweep.empty() || !dc_raw.empty()) {
        if (c.dc_sweep.empty()) throw FormatError(source + ": record 'dc_sweep' is missing");
        for (int g = 0; g < gain_codes; ++g) {
            std::string record = "dc_transfer " + std::to_string(g);
            auto found = dc_raw.find(g);
            if (found == dc_raw.end()) throw FormatError(source + ": record '" + record + "' is missing");
            if (found->second.size() != c.dc_sweep.size())
                throw FormatError(source + ": record '" + record + "' has " + std::to_string(found->second.size()) +
                                  " values for " + std::to_string(c.dc_sweep.size()) + " sweep levels");
            c.dc_transfer.push_back(found->second);
        }
    }
    return c;
}

Characterisation read_characterisation(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw FormatError(path + ": cannot be read");
    return parse_characterisation(in, path);
}

Pulse parse_pulse(std::istream& in, const std::string& source) {
    Pulse pulse;
    bool have_dt = false;
    std::string line;
    while (std::getline(in, line)) {
        auto tokens = split(strip_comment(line));
        if (tokens.empty()) continue;
        if (tokens[0] == "dt") {
            if (have_dt || tokens.size() != 2) throw FormatError(source + ": record 'dt' is garbled or repeated");
            pulse.dt = number(tokens[1], "dt", source);
            if (pulse.dt <= 0) throw FormatError(source + ": record 'dt' must be positive");
            have_dt = true;
        } else if (tokens[0] == "v") {
            if (tokens.size() < 2) throw FormatError(source + ": record 'v' has no value");
            for (size_t i = 1; i < tokens.size(); ++i) pulse.v.push_back(number(tokens[i], "v", source));
        } else {
            throw FormatError(source + ": record '" + tokens[0] + "' is not a pulse record");
        }
    }
    if (!have_dt) throw FormatError(source + ": record 'dt' is missing");
    if (pulse.v.size() < 2) throw FormatError(source + ": record 'v' is missing");
    return pulse;
}

Pulse read_pulse(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw FormatError(path + ": cannot be read");
    return parse_pulse(in, path);
}

// codes

int from_sign_magnitude(unsigned code) {
    int magnitude = int(code & 31u);
    return (code & 32u) ? -magnitude : magnitude;
}

unsigned to_sign_magnitude(int value) {
    if (value < -tap_limit || value > tap_limit) throw std::out_of_range("tap code out of range");
    return value < 0 ? unsigned(-value) | 32u : unsigned(value);
}

int from_twos_complement8(unsigned code) {
    code &= 255u;
    return code >= 128 ? int(code) - 256 : int(code);
}

void check_codes(const Codes& codes) {
    auto check = [](int value, int low, int high, const std::string& name) {
        if (value < low || value > high)
            throw std::out_of_range(name + " code " + std::to_string(value) + " is outside " + std::to_string(low) +
                                    " to " + std::to_string(high));
    };
    check(codes.boost, 0, boost_codes - 1, "boost");
    check(codes.gain, 0, gain_codes - 1, "gain");
    check(codes.h1, -tap_limit, tap_limit, "h1");
    check(codes.h2, -tap_limit, tap_limit, "h2");
    for (int s = 0; s < 4; ++s) check(codes.ref[s], ref_min, ref_max, std::string("ref_") + slicer_names[s]);
}

// The logic takes a word on the first wclk edge at least latency_bits after its bit 0 was launched. Up to
// 32 bits that edge ends the word itself, and from 33 to 64 it falls inside the next word, which the model
// rounds up to the end of that word. The logic's own input register is in the verilated logic.
int latency_words(const Characterisation& characterisation) {
    return characterisation.latency_bits <= 32 ? 0 : (characterisation.latency_bits - 1) / 32;
}

std::vector<uint8_t> prbs7(size_t count, unsigned seed) {
    unsigned state = seed & 0x7f;
    if (state == 0) state = 0x7f;
    std::vector<uint8_t> bits(count);
    for (auto& bit : bits) {
        unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7f;
        bit = uint8_t(next);
    }
    return bits;
}

// receiver

Receiver::Receiver(Characterisation characterisation, Pulse pulse)
    : char_(std::move(characterisation)), pulse_(std::move(pulse)), rng_(1) {
    if (char_.ctle.size() != boost_codes || char_.vga.size() != gain_codes)
        throw FormatError("characterisation " + char_.corner + " lacks ctle or vga codes");
    dt_ = pulse_.dt;

    // the front end's own response can outlast the pulse, so pad four times over
    size_t length = pulse_.v.size() + size_t(std::ceil(40 * char_.ui / dt_));
    fft_size_ = 1;
    while (fft_size_ < 4 * length) fft_size_ <<= 1;
    pulse_spectrum_.assign(fft_size_, complex(0));
    for (size_t i = 0; i < pulse_.v.size(); ++i) pulse_spectrum_[i] = pulse_.v[i];
    fft(pulse_spectrum_, false);

    const auto& reference = summer_pulse(0, gain_codes - 1);
    reference_time_ = double(std::max_element(reference.begin(), reference.end()) - reference.begin()) * dt_;
    set_clock_phase(0);
    pattern_ = prbs7(127);
}

std::vector<complex> Receiver::response(int boost, int gain, size_t bins, double step) const {
    auto ctle = interpolate(char_.freq, char_.ctle[size_t(boost)], bins, step);
    auto vga = interpolate(char_.freq, char_.vga[size_t(gain)], bins, step);
    for (size_t k = 0; k < bins; ++k) ctle[k] *= vga[k];
    return ctle;
}

std::vector<double> Receiver::filter(const std::vector<double>& signal, double dt, int boost, int gain) const {
    if (boost < 0 || boost >= boost_codes || gain < 0 || gain >= gain_codes)
        throw std::out_of_range("filter: code out of range");
    if (!(dt > 0) || signal.empty()) throw std::invalid_argument("filter: no signal");
    size_t size = 1;
    while (size < 2 * signal.size() + size_t(std::ceil(40 * char_.ui / dt))) size <<= 1;
    std::vector<complex> spectrum(size, complex(0));
    for (size_t i = 0; i < signal.size(); ++i) spectrum[i] = signal[i];
    fft(spectrum, false);
    auto h = response(boost, gain, size / 2 + 1, 1.0 / (double(size) * dt));
    for (size_t k = 0; k <= size / 2; ++k) spectrum[k] *= h[k];
    for (size_t k = 1; k < size / 2; ++k) spectrum[size - k] = std::conj(spectrum[k]);
    spectrum[0] = complex(spectrum[0].real(), 0);
    spectrum[size / 2] = complex(spectrum[size / 2].real(), 0);
    fft(spectrum, true);
    std::vector<double> out(signal.size());
    for (size_t i = 0; i < out.size(); ++i) out[i] = spectrum[i].real();
    return out;
}

std::vector<double> Receiver::front_end_impulse(int boost, int gain, double dt, size_t longest) const {
    std::vector<double> unit(longest, 0.0);
    unit[0] = 1;
    auto h = filter(unit, dt, boost, gain);
    double total = 0;
    for (double x : h) total += x * x;
    double tail = 0;
    size_t length = h.size();
    while (length > 1 && tail + h[length - 1] * h[length - 1] <= 1e-8 * total) {
        tail += h[length - 1] * h[length - 1];
        --length;
    }
    h.resize(length);
    return h;
}

const std::vector<double>& Receiver::summer_pulse(int boost, int gain) {
    if (boost < 0 || boost >= boost_codes || gain < 0 || gain >= gain_codes)
        throw std::out_of_range("summer_pulse: code out of range");
    int key = boost * gain_codes + gain;
    auto found = summer_pulses_.find(key);
    if (found != summer_pulses_.end()) return found->second;

    auto h = response(boost, gain, fft_size_ / 2 + 1, 1.0 / (double(fft_size_) * dt_));
    std::vector<complex> spectrum(fft_size_);
    for (size_t k = 0; k < h.size(); ++k) spectrum[k] = pulse_spectrum_[k] * h[k];
    for (size_t k = 1; k < fft_size_ / 2; ++k) spectrum[fft_size_ - k] = std::conj(spectrum[k]);
    spectrum[fft_size_ / 2] = complex(spectrum[fft_size_ / 2].real(), 0);
    spectrum[0] = complex(spectrum[0].real(), 0);
    fft(spectrum, true);

    size_t length = pulse_.v.size() + size_t(std::ceil(40 * char_.ui / dt_));
    std::vector<double> out(length);
    for (size_t i = 0; i < length; ++i) out[i] = spectrum[i].real();
    return summer_pulses_[key] = std::move(out);
}

double Receiver::pulse_at(const std::vector<double>& p, double t) const {
    double x = t / dt_;
    if (x < 0 || x >= double(p.size() - 1)) return 0;
    size_t i = size_t(x);
    double frac = x - double(i);
    return p[i] + frac * (p[i + 1] - p[i]);
}

namespace {

BitTiming timing(double phase, double ui, const std::array<double, 2>& delay, double reference) {
    BitTiming t;
    double even = phase + delay[0];
    double cycles = std::floor((even - (reference - ui / 2)) / ui);
    t.tau[0] = even - cycles * ui;
    t.tau[1] = t.tau[0] + (delay[1] - delay[0]);
    long parity = long(cycles) % 2;
    t.even_parity = int(parity < 0 ? parity + 2 : parity);
    return t;
}

Cursors make_cursors(const std::vector<double>& p, double dt, double ui, double tau) {
    Cursors c;
    c.tau = tau;
    c.first = int(std::ceil(-tau / ui));
    double span = double(p.size() - 1) * dt;
    for (int k = c.first; tau + k * ui < span; ++k) {
        double x = (tau + k * ui) / dt;
        size_t i = size_t(x);
        double frac = x - double(i);
        c.value.push_back(p[i] + frac * (p[i + 1] - p[i]));
    }

    // drop the flight time and the far tail while together they stay below 1e-4 of the largest cursor
    double largest = 0;
    for (double v : c.value) largest = std::max(largest, std::fabs(v));
    double allowance = 1e-4 * largest, dropped = 0;
    size_t lead = 0;
    while (lead < c.value.size() && c.first + int(lead) < 0 && dropped + std::fabs(c.value[lead]) < allowance / 2)
        dropped += std::fabs(c.value[lead++]);
    c.value.erase(c.value.begin(), c.value.begin() + long(lead));
    c.first += int(lead);
    dropped = 0;
    while (c.value.size() > size_t(std::max(3, 3 - c.first)) && dropped + std::fabs(c.value.back()) < allowance / 2) {
        dropped += std::fabs(c.value.back());
        c.value.pop_back();
    }
    return c;
}

}  // namespace

std::array<double, 2> Receiver::sample_times(double phase) const {
    return timing(phase, char_.ui, char_.clock_delay, reference_time_).tau;
}

BitTiming Receiver::bit_timing(double phase) const {
    return timing(phase, char_.ui, char_.clock_delay, reference_time_);
}

BitTiming Receiver::bit_timing(double phase, double held) const {
    if (!(std::fabs(phase - held) <= char_.ui * (1 + 1e-9))) {
        std::ostringstream message;
        message << "phase " << phase * 1e12 << " ps lies more than one ui from the held phase " << held * 1e12 << " ps";
        throw std::out_of_range(message.str());
    }
    BitTiming t = bit_timing(held);
    for (auto& tau : t.tau) tau += phase - held;
    return t;
}

void Receiver::set_clock_phase(double seconds) {
    phase_ = seconds;
    tau_ = sample_times(seconds);
    cursor_cache_.clear();
    periodic_.clear();
}

const Cursors& Receiver::cursors(int half, int boost, int gain) {
    int key = boost * gain_codes + gain;
    auto found = cursor_cache_.find(key);
    if (found == cursor_cache_.end()) {
        const auto& p = summer_pulse(boost, gain);
        std::array<Cursors, 2> pair = {make_cursors(p, dt_, char_.ui, tau_[0]),
                                       make_cursors(p, dt_, char_.ui, tau_[1])};
        found = cursor_cache_.emplace(key, std::move(pair)).first;
    }
    return found->second[half];
}

double Receiver::tap_volts(int tap, int code) const {
    if (code < -tap_limit || code > tap_limit) throw std::out_of_range("tap code out of range");
    const auto& level = char_.tap_level[size_t(tap)];
    double magnitude = level.empty() ? std::abs(code) * (tap ? char_.tap_step_h2 : char_.tap_step_h1)
                                     : level[size_t(std::abs(code))];
    return code < 0 ? -magnitude : magnitude;
}

// the dc transfer read at the output level that the linear path would give, less its own offset.
// Beyond the sweep the path is held at the sweep's end, where it has saturated.
double Receiver::compress(int gain, double linear) const {
    if (char_.dc_transfer.empty()) return linear;
    const auto& x = char_.dc_sweep;
    const auto& y = char_.dc_transfer[size_t(gain)];
    auto at = [&](double v) {
        if (v <= x.front()) return y.front();
        if (v >= x.back()) return y.back();
        size_t i = size_t(std::upper_bound(x.begin(), x.end(), v) - x.begin()) - 1;
        return y[i] + (v - x[i]) * (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    };
    size_t above = size_t(std::upper_bound(x.begin(), x.end(), 0.0) - x.begin());
    size_t below = x[above - 1] == 0.0 ? above - 2 : above - 1;
    double slope = (y[above] - y[below]) / (x[above] - x[below]);
    if (!(slope > 0))
        throw std::runtime_error("dc_transfer " + std::to_string(gain) + " does not rise through 0");
    return at(linear / slope) - at(0.0);
}

void Receiver::set_codes(const Codes& codes) {
    check_codes(codes);
    codes_ = codes;
}

double Receiver::threshold(Slicer slicer) const {
    return codes_.ref[slicer] * char_.ref_step + char_.slicer_offset[slicer] + extra_offset_[slicer];
}

void Receiver::set_noise(double rms, uint64_t seed) {
    noise_rms_ = rms;
    rng_.seed(seed);
    normal_.reset();
}

void Receiver::set_pattern(std::vector<uint8_t> bits) {
    if (bits.empty()) throw std::invalid_argument("set_pattern: empty pattern");
    pattern_ = std::move(bits);
    periodic_.clear();
    restart();
}

void Receiver::restart() {
    position_ = 0;
    decisions_ = {-1, -1};
}

const std::vector<double>& Receiver::periodic_linear(int boost, int gain) {
    int key = boost * gain_codes + gain;
    auto found = periodic_.find(key);
    if (found != periodic_.end()) return found->second;

    // a repeating pattern repeats the linear part too, once every bit has a full history
    const long length = long(pattern_.size());
    const long period = length % 2 ? 2 * length : length;
    std::vector<double> out(static_cast<size_t>(period));
    for (long j = 0; j < period; ++j) {
        const Cursors& c = cursors(int(j & 1), boost, gain);
        double linear = 0;
        for (size_t k = 0; k < c.value.size(); ++k) {
            long bit = j - c.first - long(k);
            bit = ((bit % length) + length) % length;
            linear += c.value[k] * (pattern_[size_t(bit)] ? 1.0 : -1.0);
        }
        out[size_t(j)] = linear;
    }
    return periodic_[key] = std::move(out);
}

Word Receiver::next_word() {
    const Cursors& even = cursors(0, codes_.boost, codes_.gain);
    const Cursors& odd = cursors(1, codes_.boost, codes_.gain);
    const std::vector<double>& periodic = periodic_linear(codes_.boost, codes_.gain);
    const long length = long(pattern_.size());
    const long settled = std::max(even.first + long(even.value.size()), odd.first + long(odd.value.size()));

    double h1 = tap_volts(0, codes_.h1);
    double h2 = tap_volts(1, codes_.h2);
    std::array<double, 4> limit = {threshold(data_even), threshold(data_odd), threshold(error_even),
                                   threshold(error_odd)};
    Word word;
    for (int bit = 0; bit < 32; ++bit) {
        int half = bit & 1;
        long n = position_ + bit;

        double linear = 0;
        if (dead_) {
            linear = 0;
        } else if (n >= settled) {
            linear = periodic[size_t(n % long(periodic.size()))];
        } else {
            // cursor k weighs bit n - k, and the line is idle before the first bit
            const Cursors& c = half ? odd : even;
            for (size_t k = 0; k < c.value.size(); ++k) {
                long j = n - c.first - long(k);
                if (j >= 0) linear += c.value[k] * (pattern_[size_t(j % length)] ? 1.0 : -1.0);
            }
        }
        double summer = compress(codes_.gain, linear) - h1 * decisions_[0] - h2 * decisions_[1];
        if (noise_rms_ > 0) summer += noise_rms_ * normal_(rng_);
        last_summer_[size_t(bit)] = summer;

        bool data = summer > limit[half ? data_odd : data_even];
        bool err = summer > limit[half ? error_odd : error_even];
        word.data |= uint32_t(data) << bit;
        word.err |= uint32_t(err) << bit;
        word.sent |= uint32_t(pattern_[size_t(n % length)]) << bit;
        decisions_[1] = decisions_[0];
        decisions_[0] = data ? 1 : -1;
    }
    position_ += 32;
    return word;
}

// eyes

namespace {

struct Samples {
    std::vector<double> value[2];
    std::vector<double> slope[2];
    std::vector<uint8_t> bit[2];
};

struct Feedback {
    double h1 = 0;
    double h2 = 0;
    std::array<double, 2> threshold{};
    const Receiver* path = nullptr;  // compresses the linear level when set
    int gain = 0;
};

Samples run_bits(const std::vector<uint8_t>& bits, const std::array<Cursors, 2>& cursors,
                 const std::array<Cursors, 2>* slopes, const Feedback& feedback, int even_parity, long first,
                 long count) {
    // levels with idle padding on both sides, so that no cursor reads outside
    long pad = 0;
    for (int half = 0; half < 2; ++half) {
        pad = std::max(pad, long(cursors[size_t(half)].value.size()) + std::abs(cursors[size_t(half)].first));
        if (slopes)
            pad = std::max(pad, long((*slopes)[size_t(half)].value.size()) + std::abs((*slopes)[size_t(half)].first));
    }
    std::vector<double> level(bits.size() + 2 * size_t(pad), 0.0);
    for (size_t i = 0; i < bits.size(); ++i) level[i + size_t(pad)] = bits[i] ? 1.0 : -1.0;
    auto dot = [&](const Cursors& c, long n) {
        const double* s = level.data() + pad + n - c.first;
        double sum = 0;
        for (size_t k = 0; k < c.value.size(); ++k) sum += c.value[k] * *(s - long(k));
        return sum;
    };

    Samples out;
    std::array<int, 2> decisions = {-1, -1};
    for (long n = 0; n < first + count; ++n) {
        int half = int((n - even_parity) & 1);
        double linear = dot(cursors[size_t(half)], n);
        if (feedback.path) linear = feedback.path->compress(feedback.gain, linear);
        double summer = linear - feedback.h1 * decisions[0] - feedback.h2 * decisions[1];
        bool data = summer > feedback.threshold[size_t(half)];
        decisions[1] = decisions[0];
        decisions[0] = data ? 1 : -1;
        if (n < first) continue;
        out.value[half].push_back(summer);
        out.bit[half].push_back(bits[size_t(n)]);
        if (slopes) out.slope[half].push_back(dot((*slopes)[size_t(half)], n));
    }
    return out;
}

Eye eye_of(const Samples& samples) {
    Eye eye;
    double sum1 = 0, sum0 = 0;
    long ones = 0, zeros = 0;
    eye.level1_min = INFINITY;
    eye.level0_max = -INFINITY;
    for (int half = 0; half < 2; ++half) {
        double low1 = INFINITY, high0 = -INFINITY;
        for (size_t i = 0; i < samples.value[half].size(); ++i) {
            double v = samples.value[half][i];
            eye.peak = std::max(eye.peak, std::fabs(v));
            if (samples.bit[half][i]) {
                low1 = std::min(low1, v);
                sum1 += v;
                ++ones;
            } else {
                high0 = std::max(high0, v);
                sum0 += v;
                ++zeros;
            }
        }
        if (!std::isfinite(low1) || !std::isfinite(high0))
            throw std::runtime_error(std::string("eye: the ") + (half ? "odd" : "even") +
                                     " half has no data-1 or no data-0 bit");
        (half ? eye.height_odd : eye.height_even) = low1 - high0;
        eye.level1_min = std::min(eye.level1_min, low1);
        eye.level0_max = std::max(eye.level0_max, high0);
    }
    eye.height = std::min(eye.height_even, eye.height_odd);
    eye.level1_mean = sum1 / double(ones);
    eye.level0_mean = sum0 / double(zeros);
    eye.bits = ones + zeros;
    return eye;
}

// prbs7 long enough to settle every cursor, then four periods
std::vector<uint8_t> settled_prbs(const std::array<Cursors, 2>& cursors, long& first, long& count) {
    long span = 0;
    for (const auto& c : cursors) span = std::max(span, long(c.value.size()) + std::max(0, c.first));
    first = span + 16;
    count = 4 * 127;
    return prbs7(size_t(first + count));
}

}  // namespace

struct Receiver::Run {
    BitTiming timing;
    Samples samples;
};

// the bits through the path at the given codes and phase, with the decisions fed back
Receiver::Run Receiver::run(const std::vector<uint8_t>& bits, const Codes& codes, const BitTiming& t, long first,
                            long count, const char* caller) {
    check_codes(codes);
    if (first < 0 || count <= 0 || first + count > long(bits.size()))
        throw std::out_of_range(std::string(caller) + ": bits " + std::to_string(first) + " to " +
                                std::to_string(first + count) + " lie outside the " +
                                std::to_string(bits.size()) + " bits given");
    const auto& p = summer_pulse(codes.boost, codes.gain);
    std::array<Cursors, 2> c = {make_cursors(p, dt_, char_.ui, t.tau[0]), make_cursors(p, dt_, char_.ui, t.tau[1])};
    Feedback feedback;
    feedback.h1 = tap_volts(0, codes.h1);
    feedback.h2 = tap_volts(1, codes.h2);
    feedback.path = this;
    feedback.gain = codes.gain;
    for (int half = 0; half < 2; ++half) {
        Slicer s = half ? data_odd : data_even;
        feedback.threshold[size_t(half)] = codes.ref[s] * char_.ref_step + char_.slicer_offset[s] + extra_offset_[s];
    }
    return {t, run_bits(bits, c, nullptr, feedback, t.even_parity, first, count)};
}

std::vector<Sample> Receiver::samples(const std::vector<uint8_t>& bits, const Codes& codes, double phase, long first,
                                      long count) {
    return samples(bits, codes, bit_timing(phase), first, count);
}

std::vector<Sample> Receiver::samples(const std::vector<uint8_t>& bits, const Codes& codes, const BitTiming& timing,
                                      long first, long count) {
    Run result = run(bits, codes, timing, first, count, "samples");
    std::vector<Sample> out;
    std::array<size_t, 2> next{};
    for (long n = first; n < first + count; ++n) {
        Sample s;
        s.bit = n;
        s.half = int((n - result.timing.even_parity) & 1);
        s.sent = bits[size_t(n)];
        s.value = result.samples.value[s.half][next[size_t(s.half)]++];
        out.push_back(s);
    }
    return out;
}

Eye Receiver::eye(const std::vector<uint8_t>& bits, const Codes& codes, double phase, long first, long count) {
    return eye(bits, codes, bit_timing(phase), first, count);
}

Eye Receiver::eye(const std::vector<uint8_t>& bits, const Codes& codes, const BitTiming& timing, long first,
                  long count) {
    return eye_of(run(bits, codes, timing, first, count, "eye").samples);
}

Eye Receiver::eye(const Codes& codes, double phase) { return eye(codes, bit_timing(phase)); }

Eye Receiver::eye(const Codes& codes, const BitTiming& timing) {
    const auto& p = summer_pulse(codes.boost, codes.gain);
    std::array<Cursors, 2> c = {make_cursors(p, dt_, char_.ui, timing.tau[0]),
                                make_cursors(p, dt_, char_.ui, timing.tau[1])};
    long first = 0, count = 0;
    auto bits = settled_prbs(c, first, count);
    return eye(bits, codes, timing, first, count);
}

double Receiver::best_phase(double step) {
    if (!(step > 0)) throw std::invalid_argument("best_phase: step must be positive");
    const double period = 2 * char_.ui;
    double best = 0, best_score = -INFINITY;
    // no bits are held here: each phase is scored on the bits that it decides when the receiver runs at it
    for (double phase = 0; phase < period; phase += step) {
        BitTiming t = bit_timing(phase);
        for (int boost = 0; boost < boost_codes; ++boost) {
            const auto& p = summer_pulse(boost, gain_codes - 1);
            std::array<Cursors, 2> c = {make_cursors(p, dt_, char_.ui, t.tau[0]),
                                        make_cursors(p, dt_, char_.ui, t.tau[1])};

            // ideal taps cancel the mean of the halves' first two post-cursors
            Feedback feedback;
            for (const auto& half : c) {
                feedback.h1 += 0.5 * half.value[size_t(1 - half.first)];
                feedback.h2 += 0.5 * half.value[size_t(2 - half.first)];
            }
            long first = 0, count = 0;
            auto bits = settled_prbs(c, first, count);
            Eye e = eye_of(run_bits(bits, c, nullptr, feedback, t.even_parity, first, count));
            double level = e.level1_mean - e.level0_mean;
            double score = level > 0 ? e.height / level : -INFINITY;
            if (score > best_score) {
                best_score = score;
                best = phase;
            }
        }
    }
    return best;
}

double Receiver::best_phase(const Codes& codes, double step) {
    double best = 0, best_height = -INFINITY;
    for (double phase = 0; phase < 2 * char_.ui; phase += step) {
        double height = eye(codes, phase).height;
        if (height > best_height) {
            best_height = height;
            best = phase;
        }
    }
    return best;
}

StatisticalEye Receiver::statistical_eye(const Codes& codes, double phase, double error_rate, double jitter_rms) {
    return statistical_eye(codes, bit_timing(phase), error_rate, jitter_rms);
}

StatisticalEye Receiver::statistical_eye(const Codes& codes, const BitTiming& t, double error_rate,
                                         double jitter_rms) {
    check_codes(codes);
    if (!(error_rate > 0 && error_rate < 0.5)) throw std::out_of_range("statistical_eye: error rate outside (0, 0.5)");
    const auto& p = summer_pulse(codes.boost, codes.gain);
    std::array<Cursors, 2> c = {make_cursors(p, dt_, char_.ui, t.tau[0]), make_cursors(p, dt_, char_.ui, t.tau[1])};

    // slope cursors by central difference over one pulse step
    std::array<Cursors, 2> d;
    for (int half = 0; half < 2; ++half) {
        Cursors late = make_cursors(p, dt_, char_.ui, t.tau[size_t(half)] + dt_);
        Cursors early = make_cursors(p, dt_, char_.ui, t.tau[size_t(half)] - dt_);
        d[size_t(half)] = c[size_t(half)];
        for (size_t k = 0; k < d[size_t(half)].value.size(); ++k) {
            long index = long(k) + c[size_t(half)].first;
            auto at = [&](const Cursors& x) {
                long i = index - x.first;
                return i >= 0 && i < long(x.value.size()) ? x.value[size_t(i)] : 0.0;
            };
            d[size_t(half)].value[k] = (at(late) - at(early)) / (2 * dt_);
        }
    }

    Feedback feedback;
    feedback.h1 = tap_volts(0, codes.h1);
    feedback.h2 = tap_volts(1, codes.h2);
    feedback.path = this;
    feedback.gain = codes.gain;
    for (int half = 0; half < 2; ++half) {
        Slicer s = half ? data_odd : data_even;
        feedback.threshold[size_t(half)] = codes.ref[s] * char_.ref_step + char_.slicer_offset[s] + extra_offset_[s];
    }
    long first = 0, count = 0;
    auto bits = settled_prbs(c, first, count);
    Samples samples = run_bits(bits, c, &d, feedback, t.even_parity, first, count);

    StatisticalEye out;
    out.error_rate = error_rate;
    out.noise_rms = char_.noise_rms;
    out.jitter_rms = jitter_rms;
    for (int half = 0; half < 2; ++half) {
        std::vector<double> sigma;
        double low = INFINITY, high = -INFINITY;
        for (size_t i = 0; i < samples.value[half].size(); ++i) {
            double s = std::hypot(char_.noise_rms, samples.slope[half][i] * jitter_rms);
            sigma.push_back(std::max(s, 1e-9));
            low = std::min(low, samples.value[half][i] - 40 * sigma.back());
            high = std::max(high, samples.value[half][i] + 40 * sigma.back());
        }

        // edge where the probability of a data-1 sample below it (or a data-0 above it) is the error rate
        auto edge = [&](bool one) {
            double a = low, b = high;
            for (int iteration = 0; iteration < 200; ++iteration) {
                double y = 0.5 * (a + b), total = 0;
                long n = 0;
                for (size_t i = 0; i < sigma.size(); ++i) {
                    if (bool(samples.bit[half][i]) != one) continue;
                    double x = (y - samples.value[half][i]) / sigma[i];
                    total += one ? normal_tail(-x) : normal_tail(x);
                    ++n;
                }
                double rate = total / double(n);
                bool above = one ? rate > error_rate : rate < error_rate;
                (above ? b : a) = y;
            }
            return 0.5 * (a + b);
        };
        (half ? out.height_odd : out.height_even) = edge(true) - edge(false);
    }
    out.height = std::min(out.height_even, out.height_odd);
    return out;
}

}  // namespace hesvar
