#include "Vrx_logic.h"
#include "codes_io.h"
#include "rx_core.h"
#include "verilated.h"

#include <array>
#include <cmath>
#include <complex>
#include <cstdarg>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

using hesvar::Characterisation;
using hesvar::Pulse;
using hesvar::Receiver;

// register addresses
constexpr unsigned CONTROL = 0x00;
constexpr unsigned STATUS = 0x04;
constexpr unsigned TIMEOUT_SWEEP = 0x40;
constexpr unsigned TRIMS = 0x5c;
constexpr unsigned ERROR_COUNT = 0x50;
constexpr unsigned WORD_COUNT = 0x54;
constexpr unsigned CODE_RECORD = 0x60;

// sequencer states and failure causes
constexpr int SWEEP = 3;
constexpr int MISSION = 7;
constexpr int FAILED = 8;
constexpr int CAUSE_CAL_RANGE = 1;
constexpr int CAUSE_SWEEP_TIMEOUT = 4;
constexpr int CAUSE_FINAL_TIMEOUT = 6;
constexpr int CAUSE_LOCK_TIMEOUT = 7;

constexpr long WORD_LIMIT = 200000;
constexpr long CONVERGENCE_RUN = 250000;

int popcount(uint32_t x) { return __builtin_popcount(x); }

class Harness {
public:
    Harness(Characterisation characterisation, Pulse pulse, double noise_rms, uint64_t seed)
        : receiver_(std::move(characterisation), std::move(pulse)) {
        context_.randReset(0);
        top_ = std::make_unique<Vrx_logic>(&context_);
        receiver_.set_clock_phase(receiver_.best_phase());
        receiver_.set_noise(noise_rms, seed);
        int latency_bits = receiver_.characterisation().latency_bits;
        // deserialiser latency in words, plus the word register in front of the logic
        latency_ = latency_bits < 0 ? 2 : 1 + latency_bits / 32;

        top_->wclk = 0;
        top_->rst_n = 0;
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
        top_->paddr = 0;
        top_->pwdata = 0;
        top_->data = 0;
        top_->err = 0;
        top_->eval();
        for (int i = 0; i < 4; ++i) clock();
        top_->rst_n = 1;
        // reset synchroniser
        for (int i = 0; i < 2; ++i) clock();
    }

    Receiver& receiver() { return receiver_; }
    Vrx_logic& top() { return *top_; }
    long words() const { return words_; }
    long bit_errors() const { return bit_errors_; }
    long bits_checked() const { return bits_checked_; }
    bool ever_locked() const { return ever_locked_; }
    void force_zero(bool zero) { zero_ = zero; }
    void flip_next(uint32_t mask) { flip_ = mask; }
    const std::vector<hesvar::Codes>& history() const { return history_; }
    void keep_history(bool keep) { keep_history_ = keep; }

    // one word: the codes now on the ports decide the next word, which reaches the logic after the latency
    void word() {
        hesvar::Codes codes;
        codes.boost = top_->boost;
        codes.gain = top_->gain;
        codes.h1 = hesvar::from_sign_magnitude(top_->h1);
        codes.h2 = hesvar::from_sign_magnitude(top_->h2);
        codes.ref = {hesvar::from_twos_complement8(top_->ref_data_even), hesvar::from_twos_complement8(top_->ref_data_odd),
                     hesvar::from_twos_complement8(top_->ref_error_even),
                     hesvar::from_twos_complement8(top_->ref_error_odd)};
        receiver_.set_codes(codes);
        hesvar::Word w = receiver_.next_word();
        if (top_->state == MISSION) {
            bit_errors_ += popcount(w.data ^ w.sent);
            bits_checked_ += 32;
        }
        if (keep_history_) history_.push_back(codes);
        pipeline_.push_back(w);
        if (long(pipeline_.size()) > latency_) {
            top_->data = zero_ ? 0 : pipeline_.front().data ^ flip_;
            flip_ = 0;
            top_->err = zero_ ? 0 : pipeline_.front().err;
            pipeline_.pop_front();
        }
        clock();
        ever_locked_ = ever_locked_ || top_->locked;
        ++words_;
    }

    void write(unsigned address, uint32_t value) {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = 1;
        top_->paddr = address;
        top_->pwdata = value;
        word();
        top_->penable = 1;
        word();
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
    }

    uint32_t read(unsigned address) {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = 0;
        top_->paddr = address;
        word();
        top_->penable = 1;
        top_->eval();
        uint32_t value = top_->prdata;
        bool error = top_->pslverr;
        word();
        top_->psel = 0;
        top_->penable = 0;
        if (error) throw std::runtime_error("apb read of an unmapped address");
        return value;
    }

    // runs until the predicate holds or the limit passes, returns whether it held
    bool run_until(const std::function<bool()>& done, long limit) {
        while (words_ < limit) {
            if (done()) return true;
            word();
        }
        return done();
    }

    void run_for(long count) {
        for (long i = 0; i < count; ++i) word();
    }

private:
    VerilatedContext context_;
    std::unique_ptr<Vrx_logic> top_;
    Receiver receiver_;
    std::deque<hesvar::Word> pipeline_;
    long latency_ = 2;
    long words_ = 0;
    long bit_errors_ = 0;
    long bits_checked_ = 0;
    bool ever_locked_ = false;
    bool keep_history_ = false;
    bool zero_ = false;
    uint32_t flip_ = 0;
    std::vector<hesvar::Codes> history_;

    void clock() {
        top_->wclk = 1;
        top_->eval();
        top_->wclk = 0;
        top_->eval();
    }
};

struct Result {
    bool pass;
    std::string detail;
};

int status_state(uint32_t status) { return int(status & 0xf); }
int status_cause(uint32_t status) { return int((status >> 8) & 0x7); }
int status_slicers(uint32_t status) { return int((status >> 12) & 0xf); }

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char buffer[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(buffer, sizeof buffer, pattern, args);
    va_end(args);
    return buffer;
}

void write_trace(const std::vector<hesvar::Codes>& history, const std::string& path) {
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "boost gain h1 h2 ref_data_even ref_data_odd ref_error_even ref_error_odd\n");
    for (const auto& s : history)
        std::fprintf(out, "%d %d %d %d %d %d %d %d\n", s.boost, s.gain, s.h1, s.h2, s.ref[0], s.ref[1], s.ref[2],
                     s.ref[3]);
    std::fclose(out);
}

Result normal_bringup(const Characterisation& c, const Pulse& p, long mission_words, const std::string& trace) {
    Harness h(c, p, c.noise_rms, 11);
    h.keep_history(true);
    bool reached = h.run_until([&] { return h.top().state == MISSION || h.top().state == FAILED; }, WORD_LIMIT);
    long to_mission = h.words();
    uint32_t status = h.read(STATUS);
    if (!reached || status_state(status) != MISSION)
        return {false, format("state %d cause %d after %ld words", status_state(status), status_cause(status),
                              h.words())};
    h.write(CONTROL, 0x15);  // clear the error counts, keep running
    h.run_for(mission_words);
    uint32_t errors = h.read(ERROR_COUNT);
    uint32_t checked = h.read(WORD_COUNT);
    bool locked = h.top().locked;

    // convergence by the model's rule on a 250,000-word run, with the loops still running in mission mode
    h.run_for(CONVERGENCE_RUN - h.words());
    long converged = hesvar::lms_words(h.history());
    if (!trace.empty()) write_trace(h.history(), trace);

    std::string detail = format("mission at word %ld, boost %d gain %d h1 %d h2 %d, %u errors in %u words, "
                                "%ld bench errors in %ld bits, lms_words %ld",
                                to_mission, h.top().boost, h.top().gain, hesvar::from_sign_magnitude(h.top().h1),
                                hesvar::from_sign_magnitude(h.top().h2), errors, checked, h.bit_errors(),
                                h.bits_checked(), converged);
    bool pass = locked && h.top().locked && errors == 0 && checked > 0 && h.bit_errors() == 0 &&
                h.bits_checked() > 0 && to_mission <= WORD_LIMIT && converged < WORD_LIMIT;
    return {pass, detail};
}

Result calibration_out_of_range(const Characterisation& c, const Pulse& p, hesvar::Slicer slicer, double offset) {
    Harness h(c, p, c.noise_rms, 23);
    h.receiver().set_extra_offset(slicer, offset);
    h.run_until([&] { return h.top().state >= SWEEP; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    int expected = 1 << slicer;
    bool pass = status_state(status) == FAILED && h.top().failed && status_cause(status) == CAUSE_CAL_RANGE &&
                status_slicers(status) == expected;
    return {pass, format("%s %+.0f mV: state %d cause %d slicers 0x%x (expected 0x%x) after %ld words",
                         hesvar::slicer_names[slicer], offset * 1e3, status_state(status), status_cause(status),
                         status_slicers(status), expected, h.words())};
}

// offsets inside the trim range, unequal and of both signs: every trim must cancel its own slicer's offset
Result calibration_in_range(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 29);
    // fractions of the trim range, so that the case holds for any ref_dac step
    const double range = 127 * c.ref_step;
    const std::array<double, 4> extra = {0.8 * range, -0.16 * range, 0.0, -0.6 * range};
    for (int s = 0; s < 4; ++s) h.receiver().set_extra_offset(hesvar::Slicer(s), extra[size_t(s)]);
    h.run_until([&] { return h.top().state >= SWEEP; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    uint32_t trims = h.read(TRIMS);
    bool pass = status_state(status) == SWEEP;
    std::string detail = format("state %d cause %d, trims", status_state(status), status_cause(status));
    for (int s = 0; s < 4; ++s) {
        int trim = int(int8_t((trims >> (8 * s)) & 0xff));
        double expected = -(c.slicer_offset[size_t(s)] + extra[size_t(s)]) / c.ref_step;
        pass = pass && std::fabs(trim - expected) <= 1.0;
        detail += format(" %s %d (%.1f)", hesvar::slicer_names[s], trim, expected);
    }
    return {pass, detail};
}

// isolated bit errors in mission mode must each count once
Result error_count(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 17);
    h.run_until([&] { return h.top().state == MISSION || h.top().state == FAILED; }, WORD_LIMIT);
    h.write(CONTROL, 0x15);
    h.run_for(16);
    const int injected = 40;
    for (int i = 0; i < injected; ++i) {
        h.flip_next(1u << ((7 * i) % 32));
        h.run_for(100);
    }
    uint32_t errors = h.read(ERROR_COUNT);
    bool pass = h.top().state == MISSION && h.top().locked && errors == uint32_t(injected) && h.bit_errors() == 0;
    return {pass, format("state %d, %u errors counted for %d injected", h.top().state, errors, injected)};
}

// no signal reaches the summer, only noise: the bring-up must end failed without a lock
Result dead_path(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 31);
    h.receiver().set_dead(true);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    int cause = status_cause(status);
    bool pass = !h.ever_locked() && status_state(status) == FAILED &&
                (cause == CAUSE_FINAL_TIMEOUT || cause == CAUSE_LOCK_TIMEOUT);
    return {pass, format("locked %s, state %d cause %d after %ld words", h.ever_locked() ? "yes" : "never",
                         status_state(status), status_cause(status), h.words())};
}

// an all-zero stream obeys the prbs7 recurrence, so the checker must refuse it
Result zero_stream(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, 0.0, 37);
    h.force_zero(true);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    bool pass = !h.ever_locked() && status_state(status) == FAILED;
    return {pass, format("locked %s, state %d cause %d slicers 0x%x after %ld words", h.ever_locked() ? "yes" : "never",
                         status_state(status), status_cause(status), status_slicers(status), h.words())};
}

// every code but one sees an extra pole, so that code has the best inner eye
Result sweep_choice(Characterisation c, const Pulse& p, int best) {
    const double pole = 3e9;
    for (int b = 0; b < hesvar::boost_codes; ++b) {
        c.ctle[size_t(b)] = c.ctle[size_t(best)];
        if (b == best) continue;
        for (size_t i = 0; i < c.freq.size(); ++i)
            c.ctle[size_t(b)][i] /= std::complex<double>(1.0, c.freq[i] / pole);
    }
    Harness h(c, p, c.noise_rms, 41);
    h.run_until([&] { return h.top().state >= 5; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    int chosen = h.top().boost;
    std::string edges;
    for (int b = 0; b < hesvar::boost_codes; ++b)
        edges += format("%s%d", b ? " " : "", int(int8_t(h.read(CODE_RECORD + 4 * unsigned(b)) & 0xff)));
    bool pass = chosen == best && status_state(status) != FAILED;
    return {pass, format("chosen %d (expected %d), state %d, edges by code [%s] LSB", chosen, best,
                         status_state(status), edges.c_str())};
}

// too little gain to reach the level target: the final phase must time out
Result weak_path_timeout(Characterisation c, const Pulse& p) {
    for (auto& response : c.vga)
        for (auto& value : response) value *= 0.1;
    Harness h(c, p, c.noise_rms, 53);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, 400000);
    uint32_t status = h.read(STATUS);
    bool pass = status_state(status) == FAILED && status_cause(status) == CAUSE_FINAL_TIMEOUT && h.top().gain == 63;
    return {pass, format("state %d cause %d gain %d after %ld words", status_state(status), status_cause(status),
                         h.top().gain, h.words())};
}

// a prbs9 source trains the loops but never matches prbs7, so the lock wait must time out
Result lock_timeout(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 61);
    std::vector<uint8_t> bits;
    unsigned state = 0x1ff;
    for (int i = 0; i < 511; ++i) {
        unsigned bit = ((state >> 8) ^ (state >> 4)) & 1;
        state = ((state << 1) | bit) & 0x1ff;
        bits.push_back(uint8_t(bit));
    }
    h.receiver().set_pattern(bits);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    bool pass = !h.ever_locked() && status_state(status) == FAILED && status_cause(status) == CAUSE_LOCK_TIMEOUT;
    return {pass, format("locked %s, state %d cause %d after %ld words", h.ever_locked() ? "yes" : "never",
                         status_state(status), status_cause(status), h.words())};
}

// a sweep time-out below the sweep's own length
Result sweep_timeout(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 59);
    h.write(TIMEOUT_SWEEP, 1000);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    bool pass = status_state(status) == FAILED && status_cause(status) == CAUSE_SWEEP_TIMEOUT;
    return {pass, format("state %d cause %d after %ld words", status_state(status), status_cause(status), h.words())};
}

void usage() {
    std::fprintf(stderr, "usage: logic_bench CHARACTERISATION PULSE [--trace FILE]\n");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        usage();
        return 2;
    }
    std::string trace;
    if (argc == 5 && std::string(argv[3]) == "--trace")
        trace = argv[4];
    else if (argc != 3) {
        usage();
        return 2;
    }
    Characterisation c;
    Pulse p;
    try {
        c = hesvar::read_characterisation(argv[1]);
        p = hesvar::read_pulse(argv[2]);
        Receiver check(c, p);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "logic_bench: %s\n", e.what());
        return 2;
    }

    // 50 mV beyond the end of the trim range, about 300 mV at a 2 mV step
    const double beyond = 128 * c.ref_step + 0.05;

    struct Case {
        std::string name;
        std::function<Result()> run;
    };
    std::vector<Case> cases = {
        {"normal_bringup", [&] { return normal_bringup(c, p, 8192, trace); }},
        {"calibration_data_odd_high", [&] { return calibration_out_of_range(c, p, hesvar::data_odd, beyond); }},
        {"calibration_error_even_low", [&] { return calibration_out_of_range(c, p, hesvar::error_even, -beyond); }},
        {"calibration_in_range", [&] { return calibration_in_range(c, p); }},
        {"error_count_once", [&] { return error_count(c, p); }},
        {"dead_path", [&] { return dead_path(c, p); }},
        {"all_zero_stream", [&] { return zero_stream(c, p); }},
        {"sweep_choice_code_2", [&] { return sweep_choice(c, p, 2); }},
        {"sweep_choice_code_6", [&] { return sweep_choice(c, p, 6); }},
        {"lock_timeout_prbs9", [&] { return lock_timeout(c, p); }},
        {"final_timeout_weak_path", [&] { return weak_path_timeout(c, p); }},
        {"sweep_timeout", [&] { return sweep_timeout(c, p); }},
    };

    int failures = 0;
    for (const auto& item : cases) {
        Result r;
        try {
            r = item.run();
        } catch (const std::exception& e) {
            std::fprintf(stderr, "logic_bench: case %s cannot run: %s\n", item.name.c_str(), e.what());
            return 2;
        }
        if (!r.pass) ++failures;
        std::printf("case %s: %s, %s\n", item.name.c_str(), r.pass ? "pass" : "MISS", r.detail.c_str());
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
