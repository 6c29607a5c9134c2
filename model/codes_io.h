#pragma once

#include <string>
#include <vector>

#include "rx_core.h"

namespace hesvar {

// first word after which the ctle code equals its final value and every other code's moving average
// stays within band of its final moving average
long lms_words(const std::vector<Codes>& trace, long window = 2048, double band = 2.0);

struct CodesFile {
    Codes codes;
    bool has_clock_delay = false;
    double clock_delay_ps = 0;
};

CodesFile read_codes_json(const std::string& path);
std::string codes_json(const Codes& codes, double clock_delay_ps);
std::vector<Codes> read_trace(const std::string& path);
std::string trace_header();
std::string trace_row(long word, const Codes& codes, int state);

}  // namespace hesvar
