#pragma once

#include <cstdint>
#include <memory>

#include "rx_core.h"

namespace hesvar {

// rx_logic, verilated, with its own context; one call of step is one wclk cycle
class LogicLoop {
public:
    LogicLoop();
    ~LogicLoop();
    LogicLoop(const LogicLoop&) = delete;
    LogicLoop& operator=(const LogicLoop&) = delete;

    void reset(int cycles = 4);
    void step(uint32_t data, uint32_t err);
    uint32_t read(uint8_t address);
    void write(uint8_t address, uint32_t value);

    Codes codes() const;
    int state() const;
    bool locked() const;
    bool failed() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
    void cycle();
};

extern const char* const state_names[16];
extern const char* const cause_names[8];  // STATUS[10:8]

}  // namespace hesvar
