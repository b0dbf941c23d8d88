// dly_trim: matched delay with binary-weighted trim bits.
// IN -> inverter -> D1 -> inverter -> OUT. Each trim bit Ti with weight w
// hangs w unit pfet gate capacitors on D1 and w on OUT, their source/drain
// tied to Ti: with Ti high a cap inverts while its node is low and adds load;
// with Ti low it stays in depletion and adds little. Every output edge passes
// one rising and one falling node, so the rise and fall delays move together.
// Sizes (measured with checks/sim/trim_bench.py, tt/ss, 1.8 V and 1.2 V):
//  * regular-Vt nfets (nfet_01v8): their strength against pfet_01v8 changes
//    less with the supply than the lvt nfet's (rise/fall drift at 1.2 V);
//  * the OUT caps are 0.55/0.98 of the D1 caps: a cap on OUT slows the output
//    rise more than a cap on D1 slows the fall, and this ratio cancels the
//    rise-fall drift per code at both supplies;
//  * MN1 0.50 / MN2 0.63 against 0.98 pfets centre the code-0 rise-fall offset
//    between 1.8 V and 1.2 V.
// --balance rf makes the layout model give D1 and OUT the same met1 span and
// li1 length.
#include <sstream>
#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

namespace {

std::vector<int> parse_weights(const std::string& s) {
    std::vector<int> w;
    std::stringstream in(s);
    std::string item;
    while (std::getline(in, item, ',')) {
        size_t used = 0;
        int v = 0;
        try {
            v = std::stoi(item, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != item.size() || v < 1 || v > 8)
            throw std::invalid_argument("dly_trim: --weights takes whole numbers 1..8 separated by commas, not '" + s + "'");
        w.push_back(v);
    }
    if (w.empty() || w.size() > 4) throw std::invalid_argument("dly_trim: --weights takes 1 to 4 trim bits");
    return w;
}

}  // namespace

Recipe dly_trim_recipe() {
    return {"dly_trim", "matched delay IN -> OUT with binary-weighted trim bits T0..", {"--weights 1,2,4", "--balance rf"},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                auto it = a.opts.find("weights");
                const std::vector<int> weights = parse_weights(it == a.opts.end() ? "1,2,4" : it->second);
                auto bal = a.opts.find("balance");
                if (bal != a.opts.end() && bal->second != "rf") throw std::invalid_argument("dly_trim: --balance takes rf");
                std::string name = "dly_trim";
                for (int w : weights) name += "_" + std::to_string(w);
                Circuit c{name, {}, {{"IN", geom::PortDir::input}, {"OUT", geom::PortDir::output}}};
                const int l15 = um(0.15);
                c.devices = {
                    {"MN1", Kind::nfet, "IN", kGnd, "D1", um(0.50), l15},
                    {"MP1", Kind::pfet, "IN", kVdd, "D1", um(0.98), l15},
                    {"MN2", Kind::nfet, "D1", kGnd, "OUT", um(0.63), l15},
                    {"MP2", Kind::pfet, "D1", kVdd, "OUT", um(0.98), l15},
                };
                for (size_t i = 0; i < weights.size(); ++i) {
                    const std::string bit = "T" + std::to_string(i);
                    c.ports.push_back({bit, geom::PortDir::input});
                    for (const char* node : {"D1", "OUT"})
                        for (int k = 0; k < weights[i]; ++k)
                            c.devices.push_back({"MC" + std::to_string(i) + node + std::to_string(k), Kind::pfet, node,
                                                 bit, bit, um(std::string(node) == "D1" ? 0.98 : 0.55), um(0.28)});
                }
                solve::Options o = a.solver;
                if (bal != a.opts.end()) o.balance = {{"D1", "OUT"}};
                Built b = solve_and_draw(c, o, f, t);
                b.report_nets = {"D1", "OUT"};
                return b;
            }};
}

}  // namespace cells
