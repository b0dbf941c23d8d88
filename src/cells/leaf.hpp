// The leaf registry: one recipe per leaf, each in its own file.
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "geom/layout.hpp"
#include "rules/frame.hpp"
#include "solve/placer.hpp"

namespace cells {

struct LeafArgs {
    std::map<std::string, std::string> opts;  // --drive 4, --sites 2 ...
    solve::Options solver;
    int get(const std::string& key, int fallback) const;
};

struct Built {
    explicit Built(geom::Layout l) : layout(std::move(l)) {}
    Built(geom::Layout l, solve::Placement p) : layout(std::move(l)), solved(true), placement(std::move(p)) {}
    geom::Layout layout;
    bool solved = false;    // false for leaves drawn without the layout model
    solve::Placement placement;
    std::vector<std::string> report_nets;  // nets whose wiring the tool prints
};

struct Recipe {
    std::string name;
    std::string summary;
    std::vector<std::string> options;  // "--drive 1|4" ...
    std::function<Built(const LeafArgs&, const rules::Frame&, const rules::Table&)> build;
};

const std::vector<Recipe>& recipes();
const Recipe* find_recipe(const std::string& name);

// Solve and draw a transistor leaf.
struct Circuit;
Built solve_and_draw(const Circuit& c, const solve::Options& o, const rules::Frame& f, const rules::Table& t);

// A cell of `sites` sites with well and substrate taps in site x_site (tap.cpp).
geom::Layout draw_taps(const std::string& name, int sites, int x_site, const rules::Frame& f, const rules::Table& t);

// Recipes (src/cells/<leaf>.cpp).
Recipe tap_recipe();
Recipe fill_recipe();
Recipe endcap_recipe();
Recipe ctrl_drv_recipe();
Recipe cmmf_carry_recipe();
Recipe dly_trim_recipe();
Recipe pulsegen_recipe();
Recipe enable_recipe();
Recipe cmmf_sum_recipe();
Recipe maj3i_recipe();
Recipe mf5_sum_recipe();
Recipe mirror_co_recipe();
Recipe mirror_s_recipe();
Recipe tdc_latch_recipe();

}  // namespace cells
