// pulsegen: the evaluate pulse PC of a current-mode carry half, derived from the
// stage enable EN. PC = EN AND NOT(EN delayed): EN -> eleven inverters (D1..D11,
// long-L, so D11 = !EN about eleven slow inverter delays later) -> NAND(EN, D11) = PCB
// -> inverter -> PC. PC rises one NAND + inverter delay after EN rises and falls
// when D11 does, so the pulse width is the delay of the chain D1..D11. Eleven, not
// seven: at ss 100 C 1.6 V the enable's replica (slower than the carry on purpose)
// did not flip within a seven-stage pulse (docs/array.md). EN falling
// takes the NAND high at once: no pulse on the falling edge.
// Width against the carry's evaluation time: checks/sim/pulse_bench.py.
// --for sum (cell pulsegen_sum): five inverters of three series devices each, a pulse about 2.8x
// the carry's for the sum half, whose 3I/2.5I decision is slow at ss (docs/array.md); EN falling
// still ends it at once.
#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

constexpr int kStages = 11;    // odd: D11 = !EN, delayed
constexpr int kSumStages = 5;  // --for sum, each a 3-stack

namespace {

bool for_sum(const LeafArgs& a) {
    const auto it = a.opts.find("for");
    const std::string use = it == a.opts.end() ? "carry" : it->second;
    if (use != "carry" && use != "sum") throw std::invalid_argument("pulsegen: --for must be carry or sum");
    return use == "sum";
}

std::string cell_of(const LeafArgs& a) { return for_sum(a) ? "pulsegen_sum" : "pulsegen"; }

}  // namespace

Recipe pulsegen_recipe() {
    return {"pulsegen", "evaluate pulse PC from EN (width = 11 inverter delays)",
            {{"--for", "carry|sum",
              "the half it times (default carry: 11 inverters -> pulsegen; sum: five 3-stack inverters, "
              "a pulse about 2.8x as long -> pulsegen_sum)"}},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                const bool sum = for_sum(a);
                Circuit c{cell_of(a), {}, {{"EN", geom::PortDir::input}, {"PC", geom::PortDir::output}}};
                const int l15 = um(0.15), l28 = um(0.28);
                // carry: eleven inverters; sum: five inverters of three series devices each (the
                // frame holds no gate longer than ~0.3 um; a 3-stack has ~9x the stage delay)
                const int stages = sum ? kSumStages : kStages, stack = sum ? 3 : 1;
                std::string in = "EN";
                for (int i = 1; i <= stages; ++i) {  // delay chain
                    const std::string k = std::to_string(i), out = "D" + k;
                    std::string n = out, p = out;
                    for (int j = 0; j < stack; ++j) {
                        const std::string s = stack == 1 ? "" : "_" + std::to_string(j);
                        const bool last = j + 1 == stack;
                        const std::string n2 = last ? kGnd : "N" + k + "_" + std::to_string(j + 1);
                        const std::string p2 = last ? kVdd : "P" + k + "_" + std::to_string(j + 1);
                        // the carry's first stage at L 0.15: a lighter EN pin, and a pulse that stays
                        // under 4x the carry's evaluation at tt 1.2 V (pulse_bench)
                        const int l = !sum && i == 1 ? l15 : l28;
                        c.devices.push_back({"MN" + k + s, Kind::nfet_lvt, in, n2, n, um(0.42), l});
                        c.devices.push_back({"MP" + k + s, Kind::pfet, in, p2, p, um(0.86), l});
                        n = n2, p = p2;
                    }
                    in = out;
                }
                const std::string last = "D" + std::to_string(stages);
                c.devices.push_back({"MNA1", Kind::nfet_lvt, "EN", "PCB", "M", um(0.65), l15});  // NAND(EN, last)
                c.devices.push_back({"MNA2", Kind::nfet_lvt, last, "M", kGnd, um(0.65), l15});
                c.devices.push_back({"MPA1", Kind::pfet, "EN", kVdd, "PCB", um(0.86), l15});
                c.devices.push_back({"MPA2", Kind::pfet, last, kVdd, "PCB", um(0.86), l15});
                c.devices.push_back({"MNO", Kind::nfet_lvt, "PCB", kGnd, "PC", um(0.65), l15});  // output inverter
                c.devices.push_back({"MPO", Kind::pfet, "PCB", kVdd, "PC", um(0.86), l15});
                return solve_and_draw(c, a.solver, f, t);
            },
            cell_of};
}

}  // namespace cells
