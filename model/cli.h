#pragma once

#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

namespace hesvar {

class Arguments {
public:
    Arguments(int argc, char** argv) : words_(argv + 1, argv + argc) {}

    bool flag(const std::string& name) {
        for (size_t i = 0; i < words_.size(); ++i)
            if (words_[i] == name) {
                words_.erase(words_.begin() + long(i));
                return true;
            }
        return false;
    }

    std::vector<std::string> all(const std::string& name) {
        std::vector<std::string> values;
        for (size_t i = 0; i < words_.size();) {
            if (words_[i] == name) {
                if (i + 1 >= words_.size()) throw std::invalid_argument(name + " needs a value");
                values.push_back(words_[i + 1]);
                words_.erase(words_.begin() + long(i), words_.begin() + long(i) + 2);
            } else {
                ++i;
            }
        }
        return values;
    }

    std::string text(const std::string& name, const std::string& fallback = "") {
        auto values = all(name);
        if (values.size() > 1) throw std::invalid_argument(name + " is given twice");
        return values.empty() ? fallback : values[0];
    }

    double number(const std::string& name, double fallback) {
        std::string value = text(name);
        if (value.empty()) return fallback;
        char* end = nullptr;
        double x = std::strtod(value.c_str(), &end);
        if (*end != '\0') throw std::invalid_argument(name + " '" + value + "' is not a number");
        return x;
    }

    void finish() const {
        if (!words_.empty()) throw std::invalid_argument("unknown argument '" + words_[0] + "'");
    }

private:
    std::vector<std::string> words_;
};

}  // namespace hesvar
