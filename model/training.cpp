#include "training.h"

#include <algorithm>
#include <cmath>
#include <deque>

namespace hesvar {

namespace {

std::array<int8_t, 8> packed(const Codes& c) {
    return {int8_t(c.boost), int8_t(c.gain), int8_t(c.h1), int8_t(c.h2), int8_t(c.ref[data_even]),
            int8_t(c.ref[data_odd]), int8_t(c.ref[error_even]), int8_t(c.ref[error_odd])};
}

}  // namespace

// the sums are whole numbers, so each average rounds exactly as lms_words' prefix sums give it
void Convergence::add(const Codes& codes) {
    const long i = words();
    codes_.push_back(packed(codes));
    for (int k = 1; k < 8; ++k) {
        sum_[size_t(k)] += codes_.back()[size_t(k)];
        if (i >= window) sum_[size_t(k)] -= codes_[size_t(i - window)][size_t(k)];
    }
    const double count = double(std::min(i + 1, window));
    Values values;
    values[0] = codes.boost;
    for (int k = 1; k < 8; ++k) values[size_t(k)] = double(sum_[size_t(k)]) / count;

    if (i % block == 0) {
        ranges_.push_back({values, values});
    } else {
        Range& range = ranges_.back();
        for (size_t k = 0; k < 8; ++k) {
            range.low[k] = std::min(range.low[k], values[k]);
            range.high[k] = std::max(range.high[k], values[k]);
        }
    }
    last_ = values;
}

bool Convergence::settled(const Values& values) const {
    if (values[0] != last_[0]) return false;
    for (size_t k = 1; k < 8; ++k)
        if (std::fabs(values[k] - last_[k]) > band) return false;
    return true;
}

long Convergence::lms_words() const {
    for (long b = long(ranges_.size()) - 1; b >= 0; --b) {
        const Range& range = ranges_[size_t(b)];
        bool whole = range.low[0] == last_[0] && range.high[0] == last_[0];
        for (size_t k = 1; k < 8 && whole; ++k)
            whole = range.high[k] - last_[k] <= band && last_[k] - range.low[k] <= band;
        if (whole) continue;

        // rebuild the block's averages from the window before it
        const long first = b * block;
        const long end = std::min(first + block, words());
        std::array<long, 8> sum{};
        for (long j = std::max(0L, first - window); j < first; ++j)
            for (size_t k = 1; k < 8; ++k) sum[k] += codes_[size_t(j)][k];
        long last = -1;
        for (long i = first; i < end; ++i) {
            Values values;
            values[0] = codes_[size_t(i)][0];
            for (size_t k = 1; k < 8; ++k) {
                sum[k] += codes_[size_t(i)][k];
                if (i >= window) sum[k] -= codes_[size_t(i - window)][k];
                values[k] = double(sum[k]) / double(std::min(i + 1, window));
            }
            if (!settled(values)) last = i;
        }
        return last + 1;
    }
    return 0;
}

Training train(Receiver& receiver, LogicLoop& logic, long words) {
    Training t;
    t.trace.reserve(size_t(words));
    t.states.reserve(size_t(words));
    logic.reset();
    receiver.restart();

    // the deserialiser's latency, in whole words, between the slicers and the logic
    std::deque<Word> pipeline(size_t(latency_words(receiver.characterisation())), Word{});
    for (long word = 0; word < words; ++word) {
        receiver.set_codes(logic.codes());
        pipeline.push_back(receiver.next_word());
        Word w = pipeline.front();
        pipeline.pop_front();
        logic.step(w.data, w.err);
        t.trace.push_back(logic.codes());
        t.states.push_back(logic.state());
    }
    t.pending.assign(pipeline.begin(), pipeline.end());
    t.final = t.trace.empty() ? logic.codes() : t.trace.back();
    t.state = logic.state();
    t.locked = logic.locked();
    t.failed = logic.failed();

    // a register read clocks the logic, so STATUS is read only once the failed state holds every code
    if (t.failed) t.cause = int((logic.read(0x04) >> 8) & 0x7);

    // frozen codes after a failure look settled, so a run that ends outside mission mode never converged
    t.lms_words = t.mission() ? lms_words(t.trace) : words;
    return t;
}

}  // namespace hesvar
