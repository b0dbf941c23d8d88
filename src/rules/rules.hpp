// Rule table: every width, spacing, enclosure and extension the generator uses,
// one entry per SkyWater rule, in Magic database units (1 dbu = 0.005 um).
#pragma once
#include <string>
#include <vector>

namespace rules {

constexpr int kDbuPerUm = 200;
constexpr int um(double v) { return static_cast<int>(v * kDbuPerUm + (v >= 0 ? 0.5 : -0.5)); }

struct Rule {
    std::string name;   // kit rule name, e.g. "poly.2"
    std::string what;   // one line
    int value;          // dbu (area rules: dbu^2)
};

class Table {
public:
    Table();                                   // the sky130A table
    int operator[](const std::string& name) const;  // throws on unknown rule
    bool drop(const std::string& name);        // fault injection: rule reads as 0
    const std::vector<Rule>& all() const { return rules_; }
    const std::string& dropped() const { return dropped_; }

private:
    std::vector<Rule> rules_;
    std::string dropped_;
};

}  // namespace rules
