#include "Vrx_logic.h"
#include "codes_io.h"
#include "rx_core.h"
#include "verilated.h"

#include <algorithm>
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
constexpr unsigned CODES = 0x08;
constexpr unsigned REFS = 0x0c;
constexpr unsigned MANUAL_CODES = 0x10;
constexpr unsigned MANUAL_REFS = 0x14;
constexpr unsigned WINDOW = 0x20;
constexpr unsigned CAL_WORDS = 0x24;
constexpr unsigned SWEEP_WORDS = 0x28;
constexpr unsigned EYE_WORDS = 0x30;
constexpr unsigned FINAL_WORDS = 0x34;
constexpr unsigned TIMEOUT_RESET = 0x38;
constexpr unsigned TIMEOUT_CAL = 0x3c;
constexpr unsigned TIMEOUT_SWEEP = 0x40;
constexpr unsigned TIMEOUT_EYE = 0x44;
constexpr unsigned TRIMS = 0x5c;
constexpr unsigned ERROR_COUNT = 0x50;
constexpr unsigned WORD_COUNT = 0x54;
constexpr unsigned LEVELS = 0x58;
constexpr unsigned CODE_RECORD = 0x60;
constexpr unsigned LINK = 0x80;
constexpr unsigned SIGNAL_WINDOW = 0x84;
constexpr unsigned UNLOCKED_WORDS = 0x88;
constexpr unsigned COMMAND = 0x8c;

// control words: start and mission LMS, then manual or without mission LMS
constexpr uint32_t RUN = 0x5;
constexpr uint32_t MANUAL = 0x7;
constexpr uint32_t RUN_WITHOUT_LMS = 0x1;

// commands
constexpr uint32_t RESTART = 0x1;
constexpr uint32_t CLEAR_COUNTS = 0x2;

// sequencer states and failure causes
constexpr int IDLE = 0;
constexpr int RESET = 1;
constexpr int CAL = 2;
constexpr int SWEEP = 3;
constexpr int EYE = 4;
constexpr int FINAL = 5;
constexpr int LOCK = 6;
constexpr int MISSION = 7;
constexpr int FAILED = 8;
constexpr int CAUSE_CAL_RANGE = 1;
constexpr int CAUSE_RESET_TIMEOUT = 2;
constexpr int CAUSE_CAL_TIMEOUT = 3;
constexpr int CAUSE_SWEEP_TIMEOUT = 4;
constexpr int CAUSE_EYE_TIMEOUT = 5;
constexpr int CAUSE_FINAL_TIMEOUT = 6;
constexpr int CAUSE_LOCK_TIMEOUT = 7;

// link events and the status bit of frozen loops
constexpr uint32_t SIGNAL_LOST = 0x1;
constexpr uint32_t LOCK_LOST = 0x2;
constexpr uint32_t STATUS_FROZEN = 0x80;

constexpr long OUTAGE_WORDS = 100000;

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
        latency_ = hesvar::latency_words(receiver_.characterisation());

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
    // the word at which each state was entered, and the state
    const std::vector<std::pair<long, int>>& entries() const { return entries_; }
    void keep_history(bool keep) { keep_history_ = keep; }

    // one word: the codes now on the ports decide the next word, which reaches the logic after the latency
    void word() {
        hesvar::Codes codes = this->codes();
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
        if (entries_.empty() || entries_.back().second != top_->state) entries_.emplace_back(words_, top_->state);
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
        bool error = false;
        uint32_t value = access(address, false, 0, error);
        if (error) throw std::runtime_error("apb read of an unmapped address");
        return value;
    }

    // one apb transfer, with pslverr as the slave drives it in the access phase
    uint32_t access(unsigned address, bool write, uint32_t value, bool& error) {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = write;
        top_->paddr = address;
        top_->pwdata = value;
        word();
        top_->penable = 1;
        top_->eval();
        uint32_t read_value = top_->prdata;
        error = top_->pslverr;
        word();
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
        return read_value;
    }

    hesvar::Codes codes() const {
        hesvar::Codes c;
        c.boost = top_->boost;
        c.gain = top_->gain;
        c.h1 = hesvar::from_sign_magnitude(top_->h1);
        c.h2 = hesvar::from_sign_magnitude(top_->h2);
        c.ref = {hesvar::from_twos_complement8(top_->ref_data_even), hesvar::from_twos_complement8(top_->ref_data_odd),
                 hesvar::from_twos_complement8(top_->ref_error_even), hesvar::from_twos_complement8(top_->ref_error_odd)};
        return c;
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
    long latency_ = 0;
    long words_ = 0;
    long bit_errors_ = 0;
    long bits_checked_ = 0;
    bool ever_locked_ = false;
    bool keep_history_ = false;
    bool zero_ = false;
    uint32_t flip_ = 0;
    std::vector<hesvar::Codes> history_;
    std::vector<std::pair<long, int>> entries_;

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
    h.write(COMMAND, CLEAR_COUNTS);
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
    h.write(COMMAND, CLEAR_COUNTS);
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
    h.write(TIMEOUT_SWEEP, 62);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    bool pass = status_state(status) == FAILED && status_cause(status) == CAUSE_SWEEP_TIMEOUT;
    return {pass, format("state %d cause %d after %ld words", status_state(status), status_cause(status), h.words())};
}

bool reach_mission(Harness& h) {
    return h.run_until([&] { return h.top().state == MISSION || h.top().state == FAILED; }, WORD_LIMIT) &&
           h.top().state == MISSION;
}

// the codes that the loops hold; the error thresholds alternate between the levels, so the levels stand for them
struct Held {
    hesvar::Codes codes;
    int level_one = 0;
    int level_zero = 0;
};

Held held_codes(Harness& h) {
    Held x;
    uint32_t levels = h.read(LEVELS);
    x.codes = h.codes();
    x.level_one = int(levels & 0x7f);
    x.level_zero = int((levels >> 8) & 0x7f);
    return x;
}

int largest_move(const Held& a, const Held& b) {
    int move = std::max({std::abs(a.codes.gain - b.codes.gain), std::abs(a.codes.h1 - b.codes.h1),
                         std::abs(a.codes.h2 - b.codes.h2), std::abs(a.level_one - b.level_one),
                         std::abs(a.level_zero - b.level_zero)});
    for (int s : {hesvar::data_even, hesvar::data_odd})
        move = std::max(move, std::abs(a.codes.ref[size_t(s)] - b.codes.ref[size_t(s)]));
    return a.codes.boost == b.codes.boost ? move : 99;
}

std::string codes_text(const hesvar::Codes& x) {
    return format("gain %d h1 %d h2 %d refs %d %d %d %d", x.gain, x.h1, x.h2, x.ref[0], x.ref[1], x.ref[2], x.ref[3]);
}

std::string held_text(const Held& x) {
    return format("gain %d h1 %d h2 %d data refs %d %d levels %d %d", x.codes.gain, x.codes.h1, x.codes.h2,
                  x.codes.ref[0], x.codes.ref[1], x.level_one, x.level_zero);
}

enum class Outage { no_offset, offset_above_h1, lms_off };

// the path dies in mission mode for 100,000 words: the loops must freeze within one window, the event must
// stick and the outage must show in the counts; once the signal is back the lane relocks on the held codes
Result outage(const Characterisation& c, const Pulse& p, Outage kind) {
    Harness h(c, p, c.noise_rms, 67);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    if (kind == Outage::lms_off) h.write(CONTROL, RUN_WITHOUT_LMS);
    h.write(COMMAND, CLEAR_COUNTS);
    h.run_for(2000);
    uint32_t link_before = h.read(LINK);
    Held before = held_codes(h);

    // an offset beyond the h1 and h2 levels decides every bit of a dead path as 1
    std::array<double, 2> offset{};
    if (kind == Outage::offset_above_h1) {
        double feedback = std::fabs(h.receiver().tap_volts(0, before.codes.h1)) +
                          std::fabs(h.receiver().tap_volts(1, before.codes.h2));
        offset = {-(feedback + 0.02), -(feedback + 0.02)};
    }
    h.receiver().set_extra_offset(hesvar::data_even, offset[0]);
    h.receiver().set_extra_offset(hesvar::data_odd, offset[1]);
    h.receiver().set_dead(true);
    h.run_for(OUTAGE_WORDS);
    Held held = held_codes(h);
    uint32_t status_dead = h.read(STATUS);
    h.receiver().set_dead(false);
    h.receiver().set_extra_offset(hesvar::data_even, 0);
    h.receiver().set_extra_offset(hesvar::data_odd, 0);

    h.run_for(20000);
    Held after = held_codes(h);
    uint32_t status = h.read(STATUS);
    uint32_t link = h.read(LINK);
    uint32_t unlocked = h.read(UNLOCKED_WORDS);
    uint32_t checked = h.read(WORD_COUNT);

    // the sticky bits clear one at a time
    h.write(LINK, SIGNAL_LOST);
    uint32_t link_cleared = h.read(LINK) & 0x3;
    h.write(LINK, LOCK_LOST);
    uint32_t link_none = h.read(LINK) & 0x3;

    int drift = largest_move(before, held);
    int back = largest_move(before, after);
    bool pass = (link_before & 0x3) == 0 && (status_dead & STATUS_FROZEN) && drift <= (kind == Outage::lms_off ? 0 : 2) &&
                back <= 3 && status_state(status) == MISSION && h.top().locked && !(status & STATUS_FROZEN) &&
                (link & 0x3) == (SIGNAL_LOST | LOCK_LOST) && unlocked >= OUTAGE_WORDS - 200 &&
                unlocked <= OUTAGE_WORDS + 300 && checked > 0 && link_cleared == LOCK_LOST && link_none == 0;
    return {pass, format("before %s; end of outage %s (moved %d), frozen %d; 20,000 words later %s (moved %d), "
                         "state %d locked %d frozen %d; link 0x%x, %u words unlocked, %u checked",
                         held_text(before).c_str(), held_text(held).c_str(), drift, int(bool(status_dead & STATUS_FROZEN)),
                         held_text(after).c_str(), back, status_state(status), int(h.top().locked),
                         int(bool(status & STATUS_FROZEN)), link, unlocked, checked)};
}

// an ordinary bring-up with noise, and mission mode after it, never raises a link event
Result bringup_without_events(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 71);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    h.run_for(50000);
    uint32_t link = h.read(LINK);
    uint32_t unlocked = h.read(UNLOCKED_WORDS);
    uint32_t status = h.read(STATUS);
    bool pass = (link & 0x3) == 0 && unlocked == 0 && !(status & STATUS_FROZEN) && status_state(status) == MISSION;
    return {pass, format("link 0x%x, %u words unlocked, state %d frozen %d after %ld words", link, unlocked,
                         status_state(status), int(bool(status & STATUS_FROZEN)), h.words())};
}

// a restart from any working state runs the whole bring-up again
Result restart_from(const Characterisation& c, const Pulse& p, int from) {
    Harness h(c, p, c.noise_rms, 73 + unsigned(from));
    bool reached = h.run_until([&] { return h.top().state == from || h.top().state == FAILED; }, WORD_LIMIT);
    if (!reached || h.top().state != from) return {false, format("state %d never reached", from)};
    if (from != LOCK) h.run_for(from == RESET ? 4 : 100);
    int was = h.top().state;
    long at = h.words();
    h.write(COMMAND, RESTART);
    h.run_for(1);
    int next = h.top().state;
    bool calibrated_again = false;
    bool done = h.run_until([&] {
        calibrated_again = calibrated_again || h.top().state == CAL;
        return h.top().state == MISSION || h.top().state == FAILED;
    }, at + WORD_LIMIT);
    bool pass = next == RESET && calibrated_again && done && h.top().state == MISSION && h.top().locked;
    return {pass, format("restart in state %d at word %ld: state %d after it, calibration %s, state %d %ld words later",
                         was, at, next, calibrated_again ? "again" : "never", h.top().state, h.words() - at)};
}

// a restart from mission mode that fails calibration must mute the path, not keep the trained codes
Result restart_into_calibration_failure(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 83);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    hesvar::Codes trained = h.codes();
    h.receiver().set_extra_offset(hesvar::data_odd, 128 * c.ref_step + 0.05);
    h.write(COMMAND, RESTART);
    h.run_for(1);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == SWEEP; }, h.words() + 10000);
    uint32_t status = h.read(STATUS);
    hesvar::Codes failed = h.codes();
    bool pass = status_state(status) == FAILED && status_cause(status) == CAUSE_CAL_RANGE && status_slicers(status) == 2 &&
                failed.gain == 0 && failed.h1 == 0 && failed.h2 == 0 && trained.gain > 0;
    return {pass, format("trained gain %d h1 %d h2 %d; after the restart state %d cause %d slicers 0x%x, gain %d h1 %d h2 %d",
                         trained.gain, trained.h1, trained.h2, status_state(status), status_cause(status),
                         status_slicers(status), failed.gain, failed.h1, failed.h2)};
}

// manual mode holds the sequencer idle on the manual codes, and leaving it runs the bring-up again
Result manual_in_sweep(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 89);
    h.run_until([&] { return h.top().state == SWEEP; }, WORD_LIMIT);
    h.run_for(1000);
    const uint32_t manual_codes = 3u | (20u << 8) | (5u << 16) | ((32u | 2u) << 24);
    const uint32_t manual_refs = 0x28d80a05;
    h.write(MANUAL_CODES, manual_codes);
    h.write(MANUAL_REFS, manual_refs);
    h.write(CONTROL, MANUAL);
    h.run_for(1000);
    hesvar::Codes held = h.codes();
    int state_manual = h.top().state;
    bool codes_right = held.boost == 3 && held.gain == 20 && held.h1 == 5 && held.h2 == -2 && held.ref[0] == 5 &&
                       held.ref[1] == 10 && held.ref[2] == -40 && held.ref[3] == 40;
    long left = h.words();
    h.write(CONTROL, RUN);
    bool done = h.run_until([&] { return h.top().state == MISSION || h.top().state == FAILED; }, left + WORD_LIMIT);
    bool pass = state_manual == IDLE && codes_right && done && h.top().state == MISSION;
    return {pass, format("manual: state %d, %s boost %d; left at word %ld, state %d %ld words later", state_manual,
                         codes_text(held).c_str(), held.boost, left, h.top().state, h.words() - left)};
}

// with mission LMS off the codes hold whatever the error slicers see; switched on, the levels follow
Result mission_lms_switch(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 97);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    h.write(CONTROL, RUN_WITHOUT_LMS);
    uint32_t levels_before = h.read(LEVELS);
    Held before = held_codes(h);

    // six codes of extra threshold on both error slicers pull dLev1 down and dLev0 up by six
    h.receiver().set_extra_offset(hesvar::error_even, 6 * c.ref_step);
    h.receiver().set_extra_offset(hesvar::error_odd, 6 * c.ref_step);
    h.run_for(20000);
    uint32_t levels_off = h.read(LEVELS);
    Held off = held_codes(h);
    h.write(CONTROL, RUN);
    h.run_for(20000);
    uint32_t levels_on = h.read(LEVELS);
    int one_before = int(levels_before & 0x7f), zero_before = int((levels_before >> 8) & 0x7f);
    int one_on = int(levels_on & 0x7f), zero_on = int((levels_on >> 8) & 0x7f);
    bool pass = levels_off == levels_before && largest_move(before, off) == 0 && one_before - one_on >= 4 &&
                one_before - one_on <= 8 && zero_on - zero_before >= 4 && zero_on - zero_before <= 8 &&
                h.top().state == MISSION;
    return {pass, format("dLev1 %d dLev0 %d; LMS off %s; LMS on dLev1 %d dLev0 %d", one_before, zero_before,
                         levels_off == levels_before ? "unchanged" : "moved", one_on, zero_on)};
}

// the words spent in each visit of a state, in order
std::vector<long> visits(const Harness& h, int state) {
    std::vector<long> lengths;
    const auto& e = h.entries();
    for (size_t i = 0; i + 1 < e.size(); ++i)
        if (e[i].second == state) lengths.push_back(e[i + 1].first - e[i].first);
    return lengths;
}

// a phase length written during its own phase acts from the next phase, or the next step of a stepped one
struct LengthChange {
    unsigned address;
    uint32_t value;    // the whole register as written
    int state;
    long offset;       // words into the first visit of the state
    long first_delta;  // expected change of the visit in progress against the default run
    long next_delta;   // expected change of the next visit, if the state comes again
};

Result length_change(const Characterisation& c, const Pulse& p, const LengthChange& change) {
    // the same run at the reset values gives each visit's length
    static std::vector<std::pair<long, int>> reference;
    if (reference.empty()) {
        Harness r(c, p, c.noise_rms, 109);
        r.run_until([&] { return r.top().state == MISSION || r.top().state == FAILED; }, WORD_LIMIT);
        r.run_for(1);
        reference = r.entries();
    }
    std::vector<long> defaults;
    for (size_t i = 0; i + 1 < reference.size(); ++i)
        if (reference[i].second == change.state) defaults.push_back(reference[i + 1].first - reference[i].first);

    Harness h(c, p, c.noise_rms, 109);
    h.run_until([&] { return h.top().state == change.state || h.top().state == FAILED; }, WORD_LIMIT);
    h.run_for(change.offset);
    int written_in = h.top().state;
    h.write(change.address, change.value);
    bool done = h.run_until([&] { return h.top().state == MISSION || h.top().state == FAILED; }, 2 * WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    std::vector<long> lengths = visits(h, change.state);

    bool pass = done && written_in == change.state && status_state(status) == MISSION && !defaults.empty() &&
                !lengths.empty() && lengths[0] == defaults[0] + change.first_delta;
    std::string detail = format("written in state %d; state %d cause %d after %ld words; visits of state %d:",
                                written_in, status_state(status), status_cause(status), h.words(), change.state);
    for (size_t i = 0; i < lengths.size() && i < 3; ++i) detail += format(" %ld", lengths[i]);
    detail += format(" words (expected %ld", defaults.empty() ? -1L : defaults[0] + change.first_delta);
    if (defaults.size() > 1) {
        pass = pass && lengths.size() > 1 && lengths[1] == defaults[1] + change.next_delta;
        detail += format(", then %ld", defaults[1] + change.next_delta);
    }
    return {pass, detail + ")"};
}

// the error thresholds' level changes sign at each window of the level loops
std::vector<long> window_changes(const Harness& h, int trim, long from) {
    std::vector<long> changes;
    const auto& history = h.history();
    for (long i = std::max(from, 1L); i < long(history.size()); ++i)
        if ((history[size_t(i)].ref[hesvar::error_even] > trim) != (history[size_t(i - 1)].ref[hesvar::error_even] > trim))
            changes.push_back(i);
    return changes;
}

// a window length written 40 words into a window of the level loops in mission mode
Result lms_window_change(const Characterisation& c, const Pulse& p, uint32_t window) {
    Harness h(c, p, c.noise_rms, 113);
    h.keep_history(true);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    int trim = int(int8_t((h.read(TRIMS) >> 16) & 0xff));
    h.run_for(1000);
    std::vector<long> before = window_changes(h, trim, h.words() - 200);
    if (before.empty()) return {false, "no window seen in mission mode"};
    long into = h.words() - before.back();
    h.run_for(into <= 38 ? 38 - into : 64 + 38 - into);
    long window_start = window_changes(h, trim, h.words() - 100).back();
    long written = h.words();
    h.write(WINDOW, 0x00100800u | window);
    h.run_for(1000);
    std::vector<long> after = window_changes(h, trim, written);
    bool pass = after.size() >= 3 && after[0] - window_start == 64 && after[1] - after[0] == long(window) &&
                after[2] - after[1] == long(window) && h.top().state == MISSION;
    std::string detail = format("written %ld words into a window; windows of", written + 2 - window_start);
    long last = window_start;
    for (size_t i = 0; i < after.size() && i < 3; ++i) {
        detail += format(" %ld", after[i] - last);
        last = after[i];
    }
    return {pass, detail + format(" words (expected 64, %u, %u), state %d", window, window, h.top().state)};
}

// a shorter loss-of-signal window written into a live window of a locked link
Result signal_window_change(const Characterisation& c, const Pulse& p, long into) {
    Harness h(c, p, c.noise_rms, 127);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    // windows start with mission mode, and the write lands at the end of its second word
    h.run_for(64 * 10 + into - 2);
    h.write(SIGNAL_WINDOW, 16);
    bool frozen = false;
    for (int i = 0; i < 70; ++i) {
        h.run_for(1000);
        frozen = frozen || (h.read(STATUS) & STATUS_FROZEN);
    }
    uint32_t link = h.read(LINK);
    bool pass = (link & 0x3) == 0 && !frozen && h.top().state == MISSION && h.top().locked;
    return {pass, format("SIGNAL_WINDOW 16 written %ld words into a 64-word window: link 0x%x, frozen %s, state %d "
                         "locked %d after 70,000 words",
                         into, link, frozen ? "yes" : "never", h.top().state, int(h.top().locked))};
}

// clearing the counts in mission mode keeps the link
Result counts_cleared(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 131);
    if (!reach_mission(h)) return {false, format("no mission mode, state %d", h.top().state)};
    h.run_for(1000);
    hesvar::Codes before = h.codes();
    uint32_t words_before = h.read(WORD_COUNT);
    bool error = true;
    h.access(COMMAND, true, CLEAR_COUNTS, error);
    h.run_for(1);
    uint32_t words_cleared = h.read(WORD_COUNT);
    bool kept = true;
    for (int i = 0; i < 1000; ++i) {
        h.run_for(1);
        kept = kept && h.top().state == MISSION && h.top().locked;
    }
    hesvar::Codes after = h.codes();
    uint32_t control = h.read(CONTROL);
    bool pass = !error && words_before > 900 && words_cleared <= 4 && kept && control == RUN &&
                std::abs(after.gain - before.gain) <= 1 && std::abs(after.h1 - before.h1) <= 1;
    return {pass, format("WORD_COUNT %u before, %u after the clear; mission mode and lock %s; gain %d to %d, h1 %d to "
                         "%d; CONTROL 0x%x",
                         words_before, words_cleared, kept ? "kept" : "lost", before.gain, after.gain, before.h1,
                         after.h1, control)};
}

// a restart during the eye search ends it: the next sweep alternates its error thresholds again. Short
// calibration steps bring that sweep within reach of a search left running
Result restart_in_eye(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 137);
    h.keep_history(true);
    h.run_until([&] { return h.top().state == EYE || h.top().state == FAILED; }, WORD_LIMIT);
    if (h.top().state != EYE) return {false, format("no eye search, state %d", h.top().state)};
    h.run_for(100);
    h.write(CAL_WORDS, 64);
    h.write(COMMAND, RESTART);
    long restarted = h.words();
    h.run_for(1);
    int next = h.top().state;
    h.run_until([&] { return h.top().state == SWEEP || h.top().state == FAILED; }, restarted + 5000);
    long sweep = h.words();
    int trim = int(int8_t((h.read(TRIMS) >> 16) & 0xff));
    h.run_for(800);
    size_t changes = window_changes(h, trim, sweep + 16).size();
    bool done = h.run_until([&] { return h.top().state == MISSION || h.top().state == FAILED; }, sweep + WORD_LIMIT);
    bool pass = next == RESET && changes >= 8 && done && h.top().state == MISSION;
    return {pass, format("restart at word %ld: state %d after it, sweep again at word %ld, %zu level changes of the "
                         "error threshold in its first 800 words (at least 8), state %d",
                         restarted, next, sweep, changes, h.top().state)};
}

// each time-out with its own cause, in units of 16 words
Result timeout_case(const Characterisation& c, const Pulse& p, unsigned address, uint32_t units, int cause) {
    Harness h(c, p, c.noise_rms, 101 + address);
    h.write(address, units);
    h.write(COMMAND, RESTART);
    h.run_until([&] { return h.top().state == FAILED || h.top().state == MISSION; }, WORD_LIMIT);
    uint32_t status = h.read(STATUS);
    bool pass = status_state(status) == FAILED && status_cause(status) == cause;
    return {pass, format("time-out of %u words: state %d cause %d (expected %d) after %ld words", 16 * units,
                         status_state(status), status_cause(status), cause, h.words())};
}

// unmapped or misaligned addresses complete with pslverr and change nothing
Result apb_unmapped(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 103);
    bool read_unmapped = false, read_misaligned = false, write_unmapped = false, read_mapped = true;
    h.access(0x94, false, 0, read_unmapped);
    h.access(0x06, false, 0, read_misaligned);
    h.access(0xf0, true, 0xffffffff, write_unmapped);
    h.access(0x02, true, 0xffffffff, write_unmapped);
    uint32_t control = h.access(CONTROL, false, 0, read_mapped);
    bool pass = read_unmapped && read_misaligned && write_unmapped && !read_mapped && control == RUN;
    return {pass, format("pslverr: unmapped read %d, misaligned read %d, unmapped writes %d, mapped read %d; "
                         "CONTROL 0x%x", int(read_unmapped), int(read_misaligned), int(write_unmapped),
                         int(read_mapped), control)};
}

// writes to read-only registers are ignored without an error
Result apb_read_only(const Characterisation& c, const Pulse& p) {
    Harness h(c, p, c.noise_rms, 107);
    h.write(MANUAL_CODES, 2u | (17u << 8));
    h.write(CONTROL, MANUAL);
    h.run_for(100);
    const std::array<unsigned, 6> read_only = {STATUS, CODES, REFS, ERROR_COUNT, TRIMS, UNLOCKED_WORDS};
    std::string detail;
    bool pass = true;
    for (unsigned address : read_only) {
        uint32_t before = h.read(address);
        bool error = true;
        h.access(address, true, 0xa5a5a5a5, error);
        uint32_t after = h.read(address);
        pass = pass && !error && after == before;
        detail += format("%s0x%02x %s%s", detail.empty() ? "" : ", ", address, after == before ? "held" : "changed",
                         error ? " with pslverr" : "");
    }
    return {pass, detail};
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
        {"outage_dead_no_offset", [&] { return outage(c, p, Outage::no_offset); }},
        {"outage_offset_above_h1", [&] { return outage(c, p, Outage::offset_above_h1); }},
        {"outage_mission_lms_off", [&] { return outage(c, p, Outage::lms_off); }},
        {"bringup_without_link_events", [&] { return bringup_without_events(c, p); }},
        {"restart_from_reset", [&] { return restart_from(c, p, RESET); }},
        {"restart_from_calibration", [&] { return restart_from(c, p, CAL); }},
        {"restart_from_sweep", [&] { return restart_from(c, p, SWEEP); }},
        {"restart_from_eye_search", [&] { return restart_from(c, p, EYE); }},
        {"restart_from_final", [&] { return restart_from(c, p, FINAL); }},
        {"restart_from_lock_wait", [&] { return restart_from(c, p, LOCK); }},
        {"restart_from_mission", [&] { return restart_from(c, p, MISSION); }},
        {"restart_into_calibration_failure", [&] { return restart_into_calibration_failure(c, p); }},
        {"manual_in_sweep", [&] { return manual_in_sweep(c, p); }},
        {"mission_lms_off_and_on", [&] { return mission_lms_switch(c, p); }},
        {"reset_timeout", [&] { return timeout_case(c, p, TIMEOUT_RESET, 1, CAUSE_RESET_TIMEOUT); }},
        {"calibration_timeout", [&] { return timeout_case(c, p, TIMEOUT_CAL, 62, CAUSE_CAL_TIMEOUT); }},
        {"eye_timeout", [&] { return timeout_case(c, p, TIMEOUT_EYE, 31, CAUSE_EYE_TIMEOUT); }},
        {"reset_words_shorter", [&] { return length_change(c, p, {WINDOW, 0x00040840, RESET, 4, 0, 0}); }},
        {"reset_words_longer", [&] { return length_change(c, p, {WINDOW, 0x00400840, RESET, 4, 0, 0}); }},
        {"cal_words_shorter", [&] { return length_change(c, p, {CAL_WORDS, 128, CAL, 900, -5 * 128, 0}); }},
        {"cal_words_longer", [&] { return length_change(c, p, {CAL_WORDS, 512, CAL, 900, 5 * 256, 0}); }},
        {"sweep_words_shorter", [&] { return length_change(c, p, {SWEEP_WORDS, 4096, SWEEP, 6000, 0, 4096 - 12288}); }},
        {"sweep_words_longer", [&] { return length_change(c, p, {SWEEP_WORDS, 16384, SWEEP, 6000, 0, 16384 - 12288}); }},
        {"eye_words_shorter", [&] { return length_change(c, p, {EYE_WORDS, 128, EYE, 600, -3 * 128, -6 * 128}); }},
        {"eye_words_longer", [&] { return length_change(c, p, {EYE_WORDS, 384, EYE, 600, 3 * 128, 6 * 128}); }},
        {"final_words_shorter", [&] { return length_change(c, p, {FINAL_WORDS, 4096, FINAL, 10000, 0, 0}); }},
        {"final_words_longer", [&] { return length_change(c, p, {FINAL_WORDS, 40000, FINAL, 10000, 0, 0}); }},
        {"lms_window_shorter", [&] { return lms_window_change(c, p, 32); }},
        {"lms_window_longer", [&] { return lms_window_change(c, p, 128); }},
        {"signal_window_short_at_20", [&] { return signal_window_change(c, p, 20); }},
        {"signal_window_short_at_40", [&] { return signal_window_change(c, p, 40); }},
        {"counts_cleared_in_mission", [&] { return counts_cleared(c, p); }},
        {"restart_in_eye_search", [&] { return restart_in_eye(c, p); }},
        {"apb_unmapped_address", [&] { return apb_unmapped(c, p); }},
        {"apb_read_only_write", [&] { return apb_read_only(c, p); }},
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
