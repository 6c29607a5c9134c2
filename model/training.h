#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "codes_io.h"
#include "logic_loop.h"
#include "rx_core.h"

namespace hesvar {

constexpr int mission_state = 7;

struct Training {
    std::vector<Codes> trace;  // codes after each word from reset
    std::vector<int> states;
    std::vector<Word> pending;  // decided but still inside the deserialiser's latency, oldest first
    Codes final;
    long lms_words = 0;
    int state = 0;
    int cause = 0;  // STATUS[10:8]
    bool locked = false;
    bool failed = false;

    bool mission() const { return state == mission_state && locked && !failed; }
};

// lms_words of a trace that keeps growing, at a cost that does not grow with it. Each block of words keeps the
// range of its moving averages, so only the block that holds the last unsettled word is scanned again.
class Convergence {
public:
    static constexpr long window = 2048;
    static constexpr double band = 2.0;

    void add(const Codes& codes);
    long words() const { return long(codes_.size()); }
    long lms_words() const;  // as lms_words(trace, window, band) on every word added

private:
    static constexpr long block = 2048;
    using Values = std::array<double, 8>;  // boost, then the moving averages of the other codes
    struct Range {
        Values low;
        Values high;
    };

    std::vector<std::array<int8_t, 8>> codes_;
    std::array<long, 8> sum_{};
    std::vector<Range> ranges_;
    Values last_{};

    bool settled(const Values& values) const;
};

// the codes in force during a word are those the logic held after the word before
Training train(Receiver& receiver, LogicLoop& logic, long words);

}  // namespace hesvar
