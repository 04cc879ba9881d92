#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace vanramp {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one corner's measured blocks, as the model bench writes them
class Params {
public:
    static Params load(const std::string& path);
    static Params parse(const std::string& text, const std::string& origin);

    void set(const std::string& name, const std::vector<double>& values);
    void set(const std::string& name, double value) { set(name, std::vector<double>{value}); }
    void set_text(const std::string& assignment);

    double get(const std::string& name) const;
    const std::vector<double>& list(const std::string& name) const;
    double at(const std::string& name, size_t i) const;
    bool has(const std::string& name) const;
    const std::string& corner() const { return corner_; }
    std::vector<std::string> names() const;

private:
    void check() const;
    static size_t expected_count(const std::string& name, size_t points);

    std::string corner_;
    std::map<std::string, std::vector<double>> values_;
};

}
