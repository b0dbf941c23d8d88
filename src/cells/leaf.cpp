#include "cells/leaf.hpp"

#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/row.hpp"

namespace cells {

int LeafArgs::get(const std::string& key, int fallback) const {
    auto it = opts.find(key);
    if (it == opts.end()) return fallback;
    size_t used = 0;
    int v = 0;
    try {
        v = std::stoi(it->second, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != it->second.size()) throw std::invalid_argument("--" + key + " takes a whole number, not '" + it->second + "'");
    return v;
}

const std::vector<Recipe>& recipes() {
    static const std::vector<Recipe> all{tap_recipe(), fill_recipe(), endcap_recipe(), ctrl_drv_recipe(),
                                         cmmf_carry_recipe(), dly_trim_recipe(),
                                         cmmf_sum_recipe(), maj3i_recipe(), mf5_sum_recipe(), mirror_co_recipe(), mirror_s_recipe(),
                                         pulsegen_recipe(), enable_recipe(), tdc_latch_recipe()};
    return all;
}

const Recipe* find_recipe(const std::string& name) {
    for (const Recipe& r : recipes())
        if (r.name == name) return &r;
    return nullptr;
}

Built solve_and_draw(const Circuit& c, const solve::Options& o, const rules::Frame& f, const rules::Table& t) {
    for (const Device& d : c.devices) {
        const int wmax = is_n(d.kind) ? f.nw_max : f.pw_max;
        if (d.w < t["dev.wmin"] || d.w > wmax || d.l < t["dev.lmin"] || d.l > f.l_max)
            throw std::invalid_argument(c.name + ": device " + d.name + " does not fit the frame (W " +
                                        std::to_string(d.w / 200.0) + " um, L " + std::to_string(d.l / 200.0) + " um)");
    }
    solve::Placement p;
    try {
        p = solve::place(c, f, t, o);
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(c.name + " at pitch " + std::to_string(f.tracks) + ": " + e.what());
    }
    return Built(draw_placed(c, p, f, t), p);
}

}  // namespace cells
