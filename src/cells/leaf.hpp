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

// A leaf option: flag, its values ("1|4|16": the choices; "1,2,4": an example), and what it does.
struct Option {
    std::string flag, values, help;
};

struct Recipe {
    std::string name;
    std::string summary;
    std::vector<Option> options;
    std::function<Built(const LeafArgs&, const rules::Frame&, const rules::Table&)> build;
    // The cell name for the leaf options, without solving; throws std::invalid_argument on a bad
    // option. Empty for a leaf without options: its cell is `name`.
    std::function<std::string(const LeafArgs&)> cell = {};
};

const std::vector<Recipe>& recipes();
const Recipe* find_recipe(const std::string& name);

// The cell that `ixslice leaf` writes for these options: the recipe's cell name, then _p<N> for a
// pitch other than rules::kStdTracks, _max<N> for --max-sites N, _r<N> for a --rlimit other than the
// default (each changes the layout; the library uses none). Validates the leaf options.
std::string cell_name(const Recipe& r, const LeafArgs& a, int pitch, int max_sites);

// The `ixslice leaf ...` command that writes `cell` with its recipe's listed option values, or "".
std::string leaf_command(const std::string& cell);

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
