// dly_trim: matched delay with binary-weighted trim bits.
// IN -> INV1 -> D1 -> INV2 -> OUT. Each trim bit Ti with weight w hangs w unit
// pfet gate capacitors on D1, their source/drain tied to Ti: with Ti high a cap
// inverts while D1 is low and adds load; with Ti low it stays in depletion.
// One output edge is INV1's pull-down then INV2's pull-up, the other the reverse:
// with the same P/N ratio in both inverters and about the same load per drive
// in both stages, the nfet/pfet strength ratio (which moves with corner and
// supply) cancels between the edges to first order. Caps on D1 only: a D1 cap
// slows both output edges about equally; caps on OUT slowed the rise far more
// than the fall (checks/sim/trim_bench.py sweeps).
// --balance rf makes the layout model balance the li1 of the two edges' drain
// stubs (D1 pull-down + OUT pull-up against D1 pull-up + OUT pull-down).
#include <sstream>
#include <tuple>
#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

namespace {

// Inverter sizes (um; L 0.15): nfet W, pfet fingers x W. Both have the same P/N ratio;
// INV1 is 1.5x INV2 so that its load (INV2's gate, the trim caps, D1's wire) per drive
// matches INV2's (OUT's 5 fF bench load, OUT's wire). Unit trim cap W x L (pfet on D1).
struct Stage { double n, p; int p_fingers; };
constexpr Stage kInv1{0.63, 0.98, 3}, kInv2{0.42, 0.98, 2};
constexpr double kCapW = 0.98, kCapL = 0.28;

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
                for (auto [in, out, stage, sz] : {std::tuple{"IN", "D1", "1", kInv1}, std::tuple{"D1", "OUT", "2", kInv2}}) {
                    c.devices.push_back({std::string("MN") + stage, Kind::nfet, in, kGnd, out, um(sz.n), l15});
                    for (int k = 0; k < sz.p_fingers; ++k)
                        c.devices.push_back({std::string("MP") + stage + std::to_string(k), Kind::pfet, in, kVdd, out,
                                             um(sz.p), l15});
                }
                for (size_t i = 0; i < weights.size(); ++i) {
                    const std::string bit = "T" + std::to_string(i);
                    c.ports.push_back({bit, geom::PortDir::input});
                    for (int k = 0; k < weights[i]; ++k)
                        c.devices.push_back({"MC" + std::to_string(i) + "D1" + std::to_string(k), Kind::pfet, "D1", bit, bit,
                                             um(kCapW), um(kCapL)});
                }
                solve::Options o = a.solver;
                if (bal != a.opts.end()) o.balance = {{"D1", "OUT"}};
                Built b = solve_and_draw(c, o, f, t);
                b.report_nets = {"D1", "OUT"};
                return b;
            }};
}

}  // namespace cells
