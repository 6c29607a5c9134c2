#include "codes_io.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace hesvar {

namespace {

const char* const code_keys[8] = {"boost", "gain", "h1", "h2", "ref_data_even", "ref_data_odd",
                                  "ref_error_even", "ref_error_odd"};

std::array<int, 8> as_array(const Codes& c) {
    return {c.boost, c.gain, c.h1, c.h2, c.ref[data_even], c.ref[data_odd], c.ref[error_even], c.ref[error_odd]};
}

Codes from_array(const std::array<int, 8>& a) {
    Codes c;
    c.boost = a[0];
    c.gain = a[1];
    c.h1 = a[2];
    c.h2 = a[3];
    c.ref[data_even] = a[4];
    c.ref[data_odd] = a[5];
    c.ref[error_even] = a[6];
    c.ref[error_odd] = a[7];
    return c;
}

}  // namespace

long lms_words(const std::vector<Codes>& trace, long window, double band) {
    const long n = long(trace.size());
    if (n == 0) throw std::invalid_argument("lms_words: empty trace");
    std::vector<std::array<double, 8>> prefix(size_t(n) + 1);
    prefix[0].fill(0);
    for (long i = 0; i < n; ++i) {
        auto a = as_array(trace[size_t(i)]);
        for (int k = 0; k < 8; ++k) prefix[size_t(i) + 1][k] = prefix[size_t(i)][k] + a[k];
    }
    auto average = [&](long i, int k) {
        long start = std::max(0L, i - window + 1);
        return (prefix[size_t(i) + 1][k] - prefix[size_t(start)][k]) / double(i + 1 - start);
    };

    long last = -1;
    for (long i = 0; i < n; ++i) {
        bool settled = trace[size_t(i)].boost == trace.back().boost;
        for (int k = 1; k < 8 && settled; ++k) settled = std::fabs(average(i, k) - average(n - 1, k)) <= band;
        if (!settled) last = i;
    }
    return last + 1;
}

CodesFile read_codes_json(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();

    // a flat object of numbers
    std::map<std::string, double> values;
    size_t i = text.find('{');
    size_t end = text.rfind('}');
    if (i == std::string::npos || end == std::string::npos || end < i)
        throw std::runtime_error(path + ": not a JSON object");
    std::string body = text.substr(i + 1, end - i - 1);
    std::stringstream items(body);
    std::string item;
    while (std::getline(items, item, ',')) {
        auto colon = item.find(':');
        auto open = item.find('"');
        auto close = open == std::string::npos ? open : item.find('"', open + 1);
        if (colon == std::string::npos || close == std::string::npos || close > colon)
            throw std::runtime_error(path + ": garbled entry '" + item + "'");
        std::string key = item.substr(open + 1, close - open - 1);
        std::string number = item.substr(colon + 1);
        number.erase(0, number.find_first_not_of(" \t\r\n"));
        number.erase(number.find_last_not_of(" \t\r\n") + 1);
        char* stop = nullptr;
        double value = std::strtod(number.c_str(), &stop);
        if (number.empty() || *stop != '\0' || !std::isfinite(value))
            throw std::runtime_error(path + ": '" + key + "' is not a number");
        values[key] = value;
    }

    CodesFile out;
    std::array<int, 8> codes{};
    for (int k = 0; k < 8; ++k) {
        auto found = values.find(code_keys[k]);
        if (found == values.end()) throw std::runtime_error(path + ": '" + code_keys[k] + "' is missing");
        if (found->second != std::floor(found->second))
            throw std::runtime_error(path + ": '" + code_keys[k] + "' is not an integer");
        codes[size_t(k)] = int(found->second);
    }
    out.codes = from_array(codes);
    check_codes(out.codes);
    auto delay = values.find("clock_delay_ps");
    if (delay != values.end()) {
        out.has_clock_delay = true;
        out.clock_delay_ps = delay->second;
    }
    return out;
}

std::string codes_json(const Codes& codes, double clock_delay_ps) {
    auto a = as_array(codes);
    std::ostringstream out;
    out << "{\n";
    for (int k = 0; k < 8; ++k) out << "  \"" << code_keys[k] << "\": " << a[size_t(k)] << ",\n";
    char delay[64];
    std::snprintf(delay, sizeof delay, "%.1f", clock_delay_ps);
    out << "  \"clock_delay_ps\": " << delay << "\n}\n";
    return out.str();
}

std::string trace_header() {
    std::string header = "word";
    for (auto key : code_keys) header += std::string(",") + key;
    return header + ",state";
}

std::string trace_row(long word, const Codes& codes, int state) {
    std::string row = std::to_string(word);
    for (int value : as_array(codes)) row += "," + std::to_string(value);
    return row + "," + std::to_string(state);
}

std::vector<Codes> read_trace(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    std::string line;
    if (!std::getline(in, line) || line.rfind("word,boost,gain,h1,h2,", 0) != 0)
        throw std::runtime_error(path + ": header is not '" + trace_header() + "'");
    std::vector<Codes> trace;
    long expected = 0;
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        std::stringstream row(line);
        std::string field;
        std::vector<long> fields;
        while (std::getline(row, field, ',')) {
            char* stop = nullptr;
            long value = std::strtol(field.c_str(), &stop, 10);
            if (field.empty() || *stop != '\0') throw std::runtime_error(path + ": garbled row '" + line + "'");
            fields.push_back(value);
        }
        if (fields.size() < 9) throw std::runtime_error(path + ": short row '" + line + "'");
        if (fields[0] != expected) throw std::runtime_error(path + ": row for word " + std::to_string(expected) + " is missing");
        ++expected;
        std::array<int, 8> codes{};
        for (int k = 0; k < 8; ++k) codes[size_t(k)] = int(fields[size_t(k) + 1]);
        trace.push_back(from_array(codes));
    }
    if (trace.empty()) throw std::runtime_error(path + ": no rows");
    return trace;
}

}  // namespace hesvar
