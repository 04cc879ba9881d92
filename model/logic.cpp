#include "logic.h"

#include <stdexcept>

#include "Vvanramp_logic.h"
#include "verilated.h"
#include "verilated_syms.h"

namespace vanramp {

namespace {

struct StateName {
    int code;
    const char* name;
};

// generated from vr_ctl's state enum at build time
const StateName state_names[] = {
#include "vr_states.inc"
};

}

Logic::Logic() : context_(new VerilatedContext), top_(new Vvanramp_logic(context_.get(), "vanramp_logic")) {
    top_->refclk = 0;
    top_->rst_n = 0;
    top_->e = 0;
    top_->j = 0;
    top_->wr = 0;
    top_->addr = 0;
    top_->wdata = 0;
    top_->eval();

    // the control's state, for reports; absent if the logic renames it
    if (const VerilatedScope* scope = context_->scopeFind("vanramp_logic.vanramp_logic.u_ctl"))
        if (const VerilatedVar* var = scope->varFind("state")) state_ = static_cast<const uint8_t*>(var->datap());
}

Logic::~Logic() { top_->final(); }

void Logic::set_reset(bool asserted) {
    top_->rst_n = !asserted;
    top_->eval();
}

void Logic::set_write(bool wr, int addr, int data) {
    top_->wr = wr;
    top_->addr = addr & 3;
    top_->wdata = data & 0xff;
}

void Logic::rise(bool e, uint8_t j) {
    top_->e = e;
    top_->j = j;
    top_->refclk = 1;
    top_->eval();
}

void Logic::fall() {
    top_->refclk = 0;
    top_->eval();
}

LogicOutputs Logic::outputs() const {
    LogicOutputs o;
    o.band = top_->band;
    o.trim = top_->trim;
    o.bst = top_->bst;
    o.code = (top_->d & 0x20) ? int(top_->d) - 64 : int(top_->d);
    o.m = top_->m;
    o.pen = top_->pen;
    o.fine = top_->fine;
    o.ien = top_->ien;
    o.irst = top_->irst;
    o.run = top_->run;
    o.lock = top_->lock;
    o.lol = top_->lol;
    o.cal_fail = top_->cal_fail;
    o.ramping = top_->ramping;
    o.trim_end = top_->trim_end;
    return o;
}

const VerilatedVar* Logic::find(const std::string& path, int dims) const {
    auto dot = path.rfind('.');
    std::string scope_name = "vanramp_logic.vanramp_logic";
    if (dot != std::string::npos) scope_name += "." + path.substr(0, dot);
    const VerilatedScope* scope = context_->scopeFind(scope_name.c_str());
    std::string name = dot == std::string::npos ? path : path.substr(dot + 1);
    const VerilatedVar* var = scope ? scope->varFind(name.c_str()) : nullptr;
    if (!var || var->udims() != dims || var->entBits() > 64)
        throw std::runtime_error(std::string("the logic has no ") + (dims ? "array " : "scalar signal ") + path);
    return var;
}

long Logic::signal(const std::string& path) const {
    const VerilatedVar* var = find(path);
    uint64_t raw;
    switch (var->vltype()) {
    case VLVT_UINT8: raw = *static_cast<const uint8_t*>(var->datap()); break;
    case VLVT_UINT16: raw = *static_cast<const uint16_t*>(var->datap()); break;
    case VLVT_UINT32: raw = *static_cast<const uint32_t*>(var->datap()); break;
    case VLVT_UINT64: raw = *static_cast<const uint64_t*>(var->datap()); break;
    default: throw std::runtime_error("signal " + path + " has a type the model cannot read");
    }
    int bits = int(var->entBits());
    if (bits < 64) raw &= (uint64_t(1) << bits) - 1;
    if (var->isSigned() && bits < 64 && ((raw >> (bits - 1)) & 1)) raw |= ~uint64_t(0) << bits;
    return long(int64_t(raw));
}

void Logic::force(const std::string& path, long value) {
    const VerilatedVar* var = find(path);
    int bits = int(var->entBits());
    uint64_t raw = uint64_t(value);
    if (bits < 64) raw &= (uint64_t(1) << bits) - 1;
    switch (var->vltype()) {
    case VLVT_UINT8: *static_cast<uint8_t*>(var->datap()) = uint8_t(raw); break;
    case VLVT_UINT16: *static_cast<uint16_t*>(var->datap()) = uint16_t(raw); break;
    case VLVT_UINT32: *static_cast<uint32_t*>(var->datap()) = uint32_t(raw); break;
    case VLVT_UINT64: *static_cast<uint64_t*>(var->datap()) = raw; break;
    default: throw std::runtime_error("signal " + path + " has a type the model cannot write");
    }
}

long Logic::signal(const std::string& path, int index) const {
    const VerilatedVar* var = find(path, 1);
    if (index < var->low(1) || index > var->high(1))
        throw std::runtime_error("index " + std::to_string(index) + " is outside " + path);
    int at = index - var->low(1);
    uint64_t raw;
    switch (var->vltype()) {
    case VLVT_UINT8: raw = static_cast<const uint8_t*>(var->datap())[at]; break;
    case VLVT_UINT16: raw = static_cast<const uint16_t*>(var->datap())[at]; break;
    case VLVT_UINT32: raw = static_cast<const uint32_t*>(var->datap())[at]; break;
    case VLVT_UINT64: raw = static_cast<const uint64_t*>(var->datap())[at]; break;
    default: throw std::runtime_error("array " + path + " has a type the model cannot read");
    }
    int bits = int(var->entBits());
    if (bits < 64) raw &= (uint64_t(1) << bits) - 1;
    return long(raw);
}

void Logic::force(const std::string& path, int index, long value) {
    const VerilatedVar* var = find(path, 1);
    if (index < var->low(1) || index > var->high(1))
        throw std::runtime_error("index " + std::to_string(index) + " is outside " + path);
    int bits = int(var->entBits());
    uint64_t raw = uint64_t(value);
    if (bits < 64) raw &= (uint64_t(1) << bits) - 1;
    int at = index - var->low(1);
    switch (var->vltype()) {
    case VLVT_UINT8: static_cast<uint8_t*>(var->datap())[at] = uint8_t(raw); break;
    case VLVT_UINT16: static_cast<uint16_t*>(var->datap())[at] = uint16_t(raw); break;
    case VLVT_UINT32: static_cast<uint32_t*>(var->datap())[at] = uint32_t(raw); break;
    case VLVT_UINT64: static_cast<uint64_t*>(var->datap())[at] = raw; break;
    default: throw std::runtime_error("array " + path + " has a type the model cannot write");
    }
}

int Logic::state() const { return state_ ? int(*state_) : -1; }

std::string Logic::state_name() const {
    int code = state();
    for (const auto& s : state_names)
        if (s.code == code) return s.name;
    return "unknown";
}

}
