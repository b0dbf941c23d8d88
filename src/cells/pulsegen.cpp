// pulsegen: the evaluate pulse PC of a current-mode carry half, derived from the
// stage enable EN. PC = EN AND NOT(EN delayed): EN -> seven inverters (D1..D7,
// long-L, so D7 = !EN about seven slow inverter delays later) -> NAND(EN, D7) = PCB
// -> inverter -> PC. PC rises one NAND + inverter delay after EN rises and falls
// when D7 does, so the pulse width is the delay of the chain D1..D7. EN falling
// takes the NAND high at once: no pulse on the falling edge.
// Width against the carry's evaluation time: checks/sim/pulse_bench.py.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

constexpr int kStages = 7;  // odd: D7 = !EN, delayed

Recipe pulsegen_recipe() {
    return {"pulsegen", "evaluate pulse PC from EN (width = 7 inverter delays)", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"pulsegen", {}, {{"EN", geom::PortDir::input}, {"PC", geom::PortDir::output}}};
                const int l15 = um(0.15), l28 = um(0.28);
                std::string in = "EN";
                for (int i = 1; i <= kStages; ++i) {  // delay chain
                    const std::string k = std::to_string(i), out = "D" + k;
                    c.devices.push_back({"MN" + k, Kind::nfet_lvt, in, kGnd, out, um(0.42), l28});
                    c.devices.push_back({"MP" + k, Kind::pfet, in, kVdd, out, um(0.98), l28});
                    in = out;
                }
                c.devices.push_back({"MNA1", Kind::nfet_lvt, "EN", "PCB", "M", um(0.65), l15});  // NAND(EN, D7)
                c.devices.push_back({"MNA2", Kind::nfet_lvt, "D" + std::to_string(kStages), "M", kGnd, um(0.65), l15});
                c.devices.push_back({"MPA1", Kind::pfet, "EN", kVdd, "PCB", um(0.98), l15});
                c.devices.push_back({"MPA2", Kind::pfet, "D" + std::to_string(kStages), kVdd, "PCB", um(0.98), l15});
                c.devices.push_back({"MNO", Kind::nfet_lvt, "PCB", kGnd, "PC", um(0.65), l15});  // output inverter
                c.devices.push_back({"MPO", Kind::pfet, "PCB", kVdd, "PC", um(0.98), l15});
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
