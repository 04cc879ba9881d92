#pragma once

#include <cstdint>
#include <memory>
#include <string>

class Vvanramp_logic;
class VerilatedContext;
class VerilatedVar;

namespace vanramp {

struct LogicOutputs {
    int band = 0, trim = 0, bst = 0, code = 0, m = 16;
    bool pen = false, fine = false, ien = false, irst = true, run = false;
    bool lock = false, lol = false, cal_fail = false, ramping = false, trim_end = false;
};

// vanramp_logic from rtl/, Verilated; its pins, clocked by the loop's reference edges
class Logic {
public:
    Logic();
    ~Logic();

    void set_reset(bool asserted);
    void set_write(bool wr, int addr, int data);
    void rise(bool e, uint8_t j);
    void fall();
    LogicOutputs outputs() const;
    int state() const;
    std::string state_name() const;

    // an internal signal by its instance path below the top, e.g. "u_bwcal.q"; sign-extended
    // when the signal is declared signed
    long signal(const std::string& path) const;
    // one element of an unpacked array, unsigned
    long signal(const std::string& path, int index) const;
    // writes a flop's stored value between clock edges; the next edge reads it
    void force(const std::string& path, long value);
    // the same for one element of an unpacked array of flops, e.g. "u_search.centre"
    void force(const std::string& path, int index, long value);

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vvanramp_logic> top_;
    const VerilatedVar* find(const std::string& path, int dims = 0) const;
    const uint8_t* state_ = nullptr;
};

}
