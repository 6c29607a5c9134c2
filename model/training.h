#pragma once

#include <vector>

#include "codes_io.h"
#include "logic_loop.h"
#include "rx_core.h"

namespace hesvar {

struct Training {
    std::vector<Codes> trace;  // codes after each word from reset
    std::vector<int> states;
    Codes final;
    long lms_words = 0;
    int state = 0;
    bool locked = false;
    bool failed = false;
};

// words between a decision and the logic, from latency_bits (0 when absent)
int latency_words(const Characterisation& characterisation);

// the codes in force during a word are those the logic held after the word before
Training train(Receiver& receiver, LogicLoop& logic, long words);

}  // namespace hesvar
