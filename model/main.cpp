#include "measure.h"
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "cases.h"
#include "params.h"

using namespace vanramp;

namespace {

const char* usage =
    "usage: vanramp_model PARAMS CASE [options]\n"
    "cases: settle start bw jitter bwcal speed\n"
    "options: --seed N --cycles N --warmup N --n N --start-n N --band B --trim T --cal-trim T --phase0 PS --vdiff V --fpreset HZ\n"
    "         --noise all|none|ring|ring_white|ring_flicker|ref|det[,...] --probe-ratio R\n"
    "         --segment N --start-cycles N --seeds N --measurements N\n"
    "         --set NAME=V[,V...] --trace FILE.csv\n";

[[noreturn]] void fail(const std::string& what) {
    std::fprintf(stderr, "vanramp_model: %s\n", what.c_str());
    std::exit(2);
}

long integer(const char* text) {
    char* end = nullptr;
    long v = std::strtol(text, &end, 0);
    if (!*text || *end) fail(std::string("'") + text + "' is not an integer");
    return v;
}

double number(const char* text) {
    char* end = nullptr;
    double v = std::strtod(text, &end);
    if (!*text || *end) fail(std::string("'") + text + "' is not a number");
    return v;
}

}

int main(int argc, char** argv) {
    if (argc < 3) fail(usage);
    std::string path = argv[1], name = argv[2];
    CaseOptions o;
    std::vector<std::string> overrides;
    for (int i = 3; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc) fail("option " + flag + " needs a value\n" + usage);
        const char* value = argv[++i];
        if (flag == "--seed") o.seed = uint64_t(integer(value));
        else if (flag == "--cycles") o.cycles = integer(value);
        else if (flag == "--warmup") o.warmup = integer(value);
        else if (flag == "--n") o.n = int(integer(value));
        else if (flag == "--start-n") o.start_n = int(integer(value));
        else if (flag == "--band") o.band = int(integer(value));
        else if (flag == "--trim" || flag == "--cal-trim") {
            o.trim = int(integer(value));
            o.trim_set = true;
            o.trim_calibrated = flag == "--cal-trim";
        }
        else if (flag == "--phase0") o.phase0_s = number(value) * 1e-12;
        else if (flag == "--vdiff") o.vdiff = number(value);
        else if (flag == "--fpreset") {
            o.fpreset = number(value);
            if (!(o.fpreset > 0)) fail("--fpreset needs a frequency above 0");
        }
        else if (flag == "--noise") o.noise = value;
        else if (flag == "--probe-ratio") o.probe_ratio = number(value);
        else if (flag == "--segment") o.segment = size_t(integer(value));
        else if (flag == "--start-cycles") o.start_cycles = integer(value);
        else if (flag == "--seeds") o.seeds = int(integer(value));
        else if (flag == "--measurements") o.measurements = int(integer(value));
        else if (flag == "--set") overrides.push_back(value);
        else if (flag == "--trace") o.trace = value;
        else fail("unknown option " + flag + "\n" + usage);
    }
    if (o.n < 8 || o.n > 16 || o.start_n < 8 || o.start_n > 16 || o.band > 7 || o.trim < 0 || o.trim > 31 || o.cycles == 0 || o.warmup < 0 ||
        o.start_cycles < 1 || o.seeds < 1 || o.measurements < 1 || !(o.probe_ratio > 0 && o.probe_ratio <= 1))
        fail("option out of range");

    try {
        Params p = Params::load(path);
        for (const auto& s : overrides) p.set_text(s);

        std::string note;
        Figures fig;
        if (name == "settle") fig = case_settle(p, o);
        else if (name == "start") fig = case_start(p, o, note);
        else if (name == "bw") fig = case_bw(p, o, note);
        else if (name == "jitter") fig = case_jitter(p, o, note);
        else if (name == "bwcal") fig = case_bwcal(p, o, note);
        else if (name == "speed") fig = case_speed(p, o);
        else fail("unknown case " + name + "\n" + usage);

        std::printf("# vanramp_model %s, corner %s, %.0f C, seed %llu\n", name.c_str(), p.corner().c_str(),
                    p.get("temp_c"), (unsigned long long)o.seed);
        for (const auto& s : overrides) std::printf("# set %s\n", s.c_str());
        if (name == "bw" || name == "jitter" || name == "bwcal")
            std::printf("# random jitter: an estimate from the parameter file's noise figures\n");
        if (!note.empty()) std::printf("# %s\n", note.c_str());
        for (const auto& [key, value] : fig) std::printf("%s = %.6g\n", key.c_str(), value);
    } catch (const MeasureError& e) {
        // a figure the run could not give, told apart from a bad input or a crash
        std::fprintf(stderr, "vanramp_model: no figure: %s\n", e.what());
        return 3;
    } catch (const std::exception& e) {
        fail(e.what());
    }
    return 0;
}
