#include "logic_loop.h"

#include "Vrx_logic.h"
#include "verilated.h"

namespace hesvar {

const char* const state_names[16] = {"idle", "reset", "cal", "sweep", "eye", "final", "lock", "mission",
                                     "failed", "9", "10", "11", "12", "13", "14", "15"};

const char* const cause_names[8] = {"none",
                                    "offset calibration out of range",
                                    "reset time-out",
                                    "offset calibration time-out",
                                    "sweep time-out",
                                    "eye search time-out",
                                    "final LMS time-out",
                                    "PRBS7 lock time-out"};

struct LogicLoop::Model {
    VerilatedContext context;
    Vrx_logic logic{&context, "rx_logic"};
};

LogicLoop::LogicLoop() : model_(std::make_unique<Model>()) {
    auto& l = model_->logic;
    l.wclk = 0;
    l.rst_n = 0;
    l.psel = 0;
    l.penable = 0;
    l.pwrite = 0;
    l.paddr = 0;
    l.pwdata = 0;
    l.data = 0;
    l.err = 0;
    l.eval();
}

LogicLoop::~LogicLoop() { model_->logic.final(); }

void LogicLoop::cycle() {
    auto& l = model_->logic;
    l.wclk = 1;
    l.eval();
    l.wclk = 0;
    l.eval();
}

void LogicLoop::reset(int cycles) {
    auto& l = model_->logic;
    l.rst_n = 0;
    l.eval();
    for (int i = 0; i < cycles; ++i) cycle();
    l.rst_n = 1;
    l.eval();
}

void LogicLoop::step(uint32_t data, uint32_t err) {
    auto& l = model_->logic;
    l.data = data;
    l.err = err;
    cycle();
}

uint32_t LogicLoop::read(uint8_t address) {
    auto& l = model_->logic;
    l.psel = 1;
    l.pwrite = 0;
    l.paddr = address;
    l.penable = 0;
    cycle();
    l.penable = 1;
    l.eval();
    while (!l.pready) cycle();
    uint32_t value = l.prdata;
    cycle();
    l.psel = 0;
    l.penable = 0;
    l.eval();
    return value;
}

void LogicLoop::write(uint8_t address, uint32_t value) {
    auto& l = model_->logic;
    l.psel = 1;
    l.pwrite = 1;
    l.paddr = address;
    l.pwdata = value;
    l.penable = 0;
    cycle();
    l.penable = 1;
    l.eval();
    while (!l.pready) cycle();
    cycle();
    l.psel = 0;
    l.penable = 0;
    l.pwrite = 0;
    l.eval();
}

Codes LogicLoop::codes() const {
    const auto& l = model_->logic;
    Codes c;
    c.boost = l.boost;
    c.gain = l.gain;
    c.h1 = from_sign_magnitude(l.h1);
    c.h2 = from_sign_magnitude(l.h2);
    c.ref[data_even] = from_twos_complement8(l.ref_data_even);
    c.ref[data_odd] = from_twos_complement8(l.ref_data_odd);
    c.ref[error_even] = from_twos_complement8(l.ref_error_even);
    c.ref[error_odd] = from_twos_complement8(l.ref_error_odd);
    return c;
}

int LogicLoop::state() const { return model_->logic.state; }
bool LogicLoop::locked() const { return model_->logic.locked; }
bool LogicLoop::failed() const { return model_->logic.failed; }

}  // namespace hesvar
