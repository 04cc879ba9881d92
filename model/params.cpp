#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace vanramp {

namespace {

const std::vector<std::string> scalar_names = {
    "temp_c", "vdd_v", "f_ref_hz", "ring_restart_s", "ring_restart_phase", "prop_mismatch",
    "dac_fine_vps", "dac_full_vps", "dac_leak_vps", "dac_leak_slope_per_s", "dac_vdiff_max_v",
    "rc_tau_s", "irst_residue_v", "bbpd_offset_s",
};

// a file without one of these leaves its term out; the noise figures are refused only by a
// case that switches their source on
const std::vector<std::string> optional_names = {"dac_code_step_lsb", "dac_step_tau_s", "bbpd_sigma_s", "ref_jitter_s",
                                                 "ring_white_c_s", "ring_flicker_corner_hz", "ring_vtoi_tau_s",
                                                 "logic_pin_delay_s", "logic_gear_delay_s", "prop_sign_delay_s"};

bool is_report_only(const std::string& name) { return name.rfind("noise_source_", 0) == 0; }

bool parse_number(const std::string& word, double& value) {
    if (word.empty()) return false;
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end == begin + word.size() && errno == 0 && std::isfinite(value);
}

std::string trim(const std::string& s) {
    const char* space = " \t\r\n";
    size_t a = s.find_first_not_of(space);
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(space);
    return s.substr(a, b - a + 1);
}

std::vector<std::string> required_names() {
    std::vector<std::string> names = scalar_names;
    for (const char* n : {"ring_vdiff_v", "ring_kistv_hz_per_a", "prop_ip_a", "prop_boost",
                          "dac_change_lsb"})
        names.push_back(n);
    for (int b = 0; b < 8; ++b) names.push_back("ring_f_hz_" + std::to_string(b));
    return names;
}

}

size_t Params::expected_count(const std::string& name, size_t points) {
    for (const auto& s : scalar_names)
        if (s == name) return 1;
    for (const auto& s : optional_names)
        if (s == name) return 1;
    if (name == "ring_kistv_hz_per_a") return 8;
    if (name == "dac_step_lsb") return 18;
    if (name.rfind("ring_kistv_hz_per_a_", 0) == 0 && name.size() == 21 && name[20] >= '0' && name[20] <= '7')
        return points;
    if (name == "prop_ip_a") return 32;
    if (name == "prop_boost") return 3;
    if (name == "dac_change_lsb") return 2;
    if (name == "ring_vdiff_v") return points;
    if (name.rfind("ring_f_hz_", 0) == 0 && name.size() == 11 && name[10] >= '0' && name[10] <= '7')
        return points;
    if (is_report_only(name)) return 0;
    throw ParamError("unknown parameter '" + name + "'");
}

Params Params::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw ParamError("cannot read parameter file " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

Params Params::parse(const std::string& text, const std::string& origin) {
    Params p;
    std::set<std::string> seen;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = origin + ":" + std::to_string(number) + ": ";
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;

        size_t eq = line.find('=');
        if (eq == std::string::npos) throw ParamError(where + "no '=' in '" + line + "'");
        std::string name = trim(line.substr(0, eq));
        std::istringstream words(line.substr(eq + 1));
        std::vector<std::string> items;
        for (std::string w; words >> w;) items.push_back(w);
        if (name.empty() || items.empty()) throw ParamError(where + "empty name or value");
        if (!seen.insert(name).second) throw ParamError(where + "'" + name + "' given twice");

        if (name == "corner") {
            if (items.size() != 1) throw ParamError(where + "corner takes one word");
            p.corner_ = items[0];
            continue;
        }
        expected_count(name, 0);
        std::vector<double> values;
        for (const auto& w : items) {
            double v;
            if (!parse_number(w, v)) throw ParamError(where + "'" + w + "' is not a number (" + name + ")");
            values.push_back(v);
        }
        p.values_[name] = values;
    }
    if (p.corner_.empty()) throw ParamError(origin + ": missing parameter 'corner'");
    p.check();
    return p;
}

void Params::check() const {
    for (const auto& name : required_names())
        if (!values_.count(name)) throw ParamError("missing parameter '" + name + "'");

    const auto& vd = values_.at("ring_vdiff_v");
    if (vd.size() < 5) throw ParamError("ring_vdiff_v needs at least 5 points");
    for (size_t i = 1; i < vd.size(); ++i)
        if (!(vd[i] > vd[i - 1])) throw ParamError("ring_vdiff_v is not ascending");
    for (const auto& [name, v] : values_) {
        size_t want = expected_count(name, vd.size());
        if (want && v.size() != want)
            throw ParamError("'" + name + "' has " + std::to_string(v.size()) + " values, " +
                             std::to_string(want) + " expected");
    }

    for (int b = 0; b < 8; ++b)
        for (double f : values_.at("ring_f_hz_" + std::to_string(b)))
            if (!(f > 0)) throw ParamError("ring_f_hz_" + std::to_string(b) + " has a frequency <= 0");
    for (double ip : values_.at("prop_ip_a"))
        if (!(ip >= 0)) throw ParamError("prop_ip_a has a negative current");
    for (const char* name : {"f_ref_hz", "rc_tau_s", "dac_fine_vps", "dac_full_vps", "dac_vdiff_max_v"})
        if (!(get(name) > 0)) throw ParamError(std::string(name) + " must be > 0");
    if (get("ring_restart_s") < 0) throw ParamError("ring_restart_s must be >= 0");
    for (const char* name : {"bbpd_sigma_s", "ref_jitter_s", "ring_white_c_s", "ring_flicker_corner_hz", "dac_step_tau_s",
                             "ring_vtoi_tau_s"})
        if (has(name) && get(name) < 0) throw ParamError(std::string(name) + " must be >= 0");
    // a delay of half a cycle or more would let an output act after the next edge's
    for (const char* name : {"logic_pin_delay_s", "logic_gear_delay_s", "prop_sign_delay_s"})
        if (has(name) && !(get(name) >= 0 && get(name) < 0.5 / get("f_ref_hz")))
            throw ParamError(std::string(name) + " must lie in 0..T_ref/2");
    for (int b = 0; b < 8; ++b) {
        std::string name = "ring_kistv_hz_per_a_" + std::to_string(b);
        if (has(name))
            for (double k : list(name))
                if (!(k > 0)) throw ParamError(name + " has a gain <= 0");
    }
    double phase = get("ring_restart_phase");
    if (phase < 0 || phase >= 1) throw ParamError("ring_restart_phase must lie in 0..1");
    if (std::fabs(get("irst_residue_v")) >= 0.3) throw ParamError("irst_residue_v must be below 0.3 V");
}

void Params::set(const std::string& name, const std::vector<double>& values) {
    if (name == "corner") throw ParamError("corner is a word: set it in the file");
    size_t want = expected_count(name, values_.count("ring_vdiff_v") ? values_.at("ring_vdiff_v").size() : 0);
    auto saved = values_;
    values_[name] = values;
    if (name == "ring_vdiff_v") want = values.size();
    try {
        if (want && values.size() != want)
            throw ParamError("'" + name + "' needs " + std::to_string(want) + " values");
        check();
    } catch (...) {
        values_ = saved;
        throw;
    }
}

void Params::set_text(const std::string& assignment) {
    size_t eq = assignment.find('=');
    if (eq == std::string::npos) throw ParamError("override '" + assignment + "' has no '='");
    std::string name = trim(assignment.substr(0, eq));
    std::string rest = assignment.substr(eq + 1);
    for (char& c : rest)
        if (c == ',') c = ' ';
    std::istringstream words(rest);
    std::vector<double> values;
    for (std::string w; words >> w;) {
        double v;
        if (!parse_number(w, v)) throw ParamError("override '" + assignment + "': '" + w + "' is not a number");
        values.push_back(v);
    }
    if (values.empty()) throw ParamError("override '" + assignment + "' has no value");
    set(name, values);
}

double Params::get(const std::string& name) const {
    const auto& v = list(name);
    if (v.size() != 1) throw ParamError("'" + name + "' is a list");
    return v[0];
}

const std::vector<double>& Params::list(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw ParamError("missing parameter '" + name + "'");
    return it->second;
}

double Params::at(const std::string& name, size_t i) const {
    const auto& v = list(name);
    if (i >= v.size()) throw ParamError("'" + name + "' has no value " + std::to_string(i));
    return v[i];
}

bool Params::has(const std::string& name) const { return values_.count(name) > 0; }

std::vector<std::string> Params::names() const {
    std::vector<std::string> n;
    for (const auto& kv : values_) n.push_back(kv.first);
    return n;
}

}
