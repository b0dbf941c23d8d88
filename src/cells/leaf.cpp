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

std::string cell_name(const Recipe& r, const LeafArgs& a, int pitch, int max_sites) {
    std::string name = r.cell ? r.cell(a) : r.name;
    if (pitch != rules::kStdTracks) name += "_p" + std::to_string(pitch);
    if (max_sites > 0) name += "_max" + std::to_string(max_sites);
    const unsigned rlimit = a.solver.step_rlimit;
    if (rlimit != solve::Options{}.step_rlimit) name += "_r" + std::to_string(rlimit / 1000);
    return name;
}

namespace {

std::vector<std::string> split(const std::string& s, char sep) {
    std::vector<std::string> out;
    size_t start = 0;
    for (size_t end; (end = s.find(sep, start)) != std::string::npos; start = end + 1)
        out.push_back(s.substr(start, end - start));
    out.push_back(s.substr(start));
    return out;
}

}  // namespace

std::string leaf_command(const std::string& cell) {
    for (const Recipe& r : recipes()) {
        // every combination of the values each option lists, in order
        std::vector<LeafArgs> tries(1);
        for (const Option& o : r.options) {
            std::vector<LeafArgs> next;
            for (const LeafArgs& base : tries)
                for (const std::string& v : split(o.values, '|')) {
                    LeafArgs a = base;
                    a.opts[o.flag.substr(2)] = v;
                    next.push_back(a);
                }
            tries = next;
        }
        for (const LeafArgs& a : tries) {
            if ((r.cell ? r.cell(a) : r.name) != cell) continue;
            std::string cmd = "ixslice leaf " + r.name;
            for (const Option& o : r.options) cmd += " " + o.flag + " " + a.opts.at(o.flag.substr(2));
            return cmd;
        }
    }
    return "";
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
