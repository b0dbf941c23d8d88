// dly_trim: matched delay with binary-weighted trim bits.
// IN -> INV1 -> D1 -> INV2 -> OUT. One output edge is INV1's pull-down then INV2's
// pull-up, the other the reverse; each trim unit hangs a COMPLEMENTARY MOS cap on D1:
// a pfet gate cap with source/drain on Ti (inverted while D1 < VDD - |Vtp|) and an
// nfet gate cap with source/drain on TBi = !Ti (inverted while D1 > Vtn), TBi from a
// small per-bit inverter. A pfet-only cap loads D1's rising edge far more than its
// falling one, and by an amount that moves with corner and supply; the pair loads both
// D1 edges about equally, so a code adds delay to both output edges alike. The
// remaining rise/fall offset (the two stages' nfet/pfet strength ratio) is set by
// INV2's nfet (checks/sim/trim_bench.py on the extracted leaf; docs/dly_trim.md).
// --balance rf (the default) makes the layout model balance the li1 of the two edges' drain
// stubs (D1 pull-down + OUT pull-up against D1 pull-up + OUT pull-down); --balance none
// leaves it out and names the cell dly_trim_<weights>_nb (another layout, another name).
#include <sstream>
#include <tuple>
#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

namespace {

// Inverter sizes (um; L 0.15): nfet fingers x W, pfet fingers x W. INV1's ratio keeps the rise/fall
// offset flat over the codes, INV2's nfet sets it (about +4 ps per +0.05 um at 1.8 V, +8 ps at 1.2 V;
// the solve's wiring moves it as much). Pfets 0.86 (HVTP band, docs/frame.md), nfets scaled with them. Unit trim cap W x L:
// pfet and nfet on D1; the bit inverter Ti -> TBi is minimum size (it drives gates only).
struct Stage { double n; int n_fingers; double p; int p_fingers; };
constexpr Stage kInv1{0.50, 2, 0.86, 4}, kInv2{0.48, 1, 0.86, 2}, kBitInv{0.42, 1, 0.42, 1};
constexpr double kCapPW = 0.86, kCapNW = 0.42, kCapL = 0.28;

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

std::vector<int> weights_of(const LeafArgs& a) {
    auto it = a.opts.find("weights");
    return parse_weights(it == a.opts.end() ? "1,2,4" : it->second);
}

// --balance rf (the default) or none
bool balanced(const LeafArgs& a) {
    auto it = a.opts.find("balance");
    if (it == a.opts.end() || it->second == "rf") return true;
    if (it->second == "none") return false;
    throw std::invalid_argument("dly_trim: --balance takes rf or none, not '" + it->second + "'");
}

// dly_trim_<weights>, _nb when not balanced: the two solves draw different layouts
std::string cell_of(const LeafArgs& a) {
    std::string name = "dly_trim";
    for (int w : weights_of(a)) name += "_" + std::to_string(w);
    return balanced(a) ? name : name + "_nb";
}

}  // namespace

Recipe dly_trim_recipe() {
    return {"dly_trim", "matched delay IN -> OUT with binary-weighted trim bits T0..",
            {{"--weights", "1,2,4",
              "unit trim caps per bit T0,T1,..: 1 to 4 bits, each a whole number 1..8 (default 1,2,4) "
              "-> dly_trim_<weights joined by _>, e.g. dly_trim_1_2_4"},
             {"--balance", "rf|none",
              "rf (default): the layout model minimises the li1 difference between the two output "
              "edges' drain stubs (D1 pull-down + OUT pull-up against D1 pull-up + OUT pull-down), so the "
              "wiring loads the rising and the falling edge alike and their delays stay matched (the "
              "library cell, docs/dly_trim.md); none: no balancing, another layout -> dly_trim_1_2_4_nb"}},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                const std::vector<int> weights = weights_of(a);
                Circuit c{cell_of(a), {}, {{"IN", geom::PortDir::input}, {"OUT", geom::PortDir::output}}};
                const int l15 = um(0.15);
                auto inverter = [&](const std::string& tag, const std::string& in, const std::string& out, Stage sz) {
                    auto fingers = [&](const char* pre, Kind k, const char* rail, int n, double w) {
                        for (int j = 0; j < n; ++j)
                            c.devices.push_back({pre + tag + (n > 1 ? std::to_string(j) : ""), k, in, rail, out, um(w), l15});
                    };
                    fingers("MN", Kind::nfet, kGnd, sz.n_fingers, sz.n);
                    fingers("MP", Kind::pfet, kVdd, sz.p_fingers, sz.p);
                };
                inverter("1", "IN", "D1", kInv1);
                inverter("2", "D1", "OUT", kInv2);
                for (size_t i = 0; i < weights.size(); ++i) {
                    const std::string id = std::to_string(i), bit = "T" + id, bitn = "TB" + id;
                    c.ports.push_back({bit, geom::PortDir::input});
                    inverter("B" + id, bit, bitn, kBitInv);
                    for (int k = 0; k < weights[i]; ++k) {
                        const std::string u = id + "D1" + std::to_string(k);
                        c.devices.push_back({"MC" + u, Kind::pfet, "D1", bit, bit, um(kCapPW), um(kCapL)});
                        c.devices.push_back({"MCN" + u, Kind::nfet, "D1", bitn, bitn, um(kCapNW), um(kCapL)});
                    }
                }
                solve::Options o = a.solver;
                if (balanced(a)) o.balance = {{"D1", "OUT"}};
                Built b = solve_and_draw(c, o, f, t);
                b.report_nets = {"D1", "OUT"};
                return b;
            },
            cell_of};
}

}  // namespace cells
