// enable: the self-timed stage enable. ENO follows EN up only after a replica of
// the carry half's slowest evaluation has completed, and falls with EN.
// Replica of cmmf_carry's current-mode node X: the same precharge pfets (gate EN),
// the same evaluate nfets (gate PC, so it starts when the carry does), the same
// sense latch (INV1 X -> CO, keeper INV2 CO -> X). Its pull-down is TWO unit
// input devices (gate EN, high during evaluation): the carry's slowest flip, two
// inputs on against the keeper's ~1.55 units. A 1.5-unit reference never beats
// that keeper (it stalled at ss 1.8 V in simulation: ENO never rose).
// CO carries five gate-capacitor loads (n 0.65 + p 0.86, channel on the rail; about 10 fF,
// twice the 5 fF CO load the carry is checked with): the replica's keeper turns off
// later than the carry's, which is the timing margin. X -> INV3 ->
// ENO (= CO); INV3 has a strong nfet and a weak pfet, so ENO rises only when X is well
// past the latch threshold. Margin after the carry's CO (extracted, tt/ss, 1.8/1.2 V):
// 14-23 % of the EN -> CO time (checks/sim/pulse_bench.py). Loads on X instead gave less.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe enable_recipe() {
    return {"enable", "stage enable ENO = EN after a replica of the carry evaluation (PC)", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"enable", {},
                          {{"EN", geom::PortDir::input}, {"PC", geom::PortDir::input}, {"ENO", geom::PortDir::output}}};
                const int n65 = um(0.65), n42 = um(0.42), p86 = um(0.86), pk = um(0.65), l15 = um(0.15);
                c.devices = {
                    {"MPC0", Kind::pfet, "EN", kVdd, "X", p86, l15},  // precharge (as cmmf_carry)
                    {"MPC1", Kind::pfet, "EN", kVdd, "X", p86, l15},
                    {"MPC2", Kind::pfet, "EN", kVdd, "X", p86, l15},
                    {"MEV0", Kind::nfet_lvt, "PC", "X", "S", n65, l15},  // evaluate (as cmmf_carry)
                    {"MEV1", Kind::nfet_lvt, "PC", "X", "S", n65, l15},
                    {"MEV2", Kind::nfet_lvt, "PC", "X", "S", n65, l15},
                    {"MR0", Kind::nfet_lvt, "EN", "S", kGnd, n42, l15},  // two unit input devices
                    {"MR1", Kind::nfet_lvt, "EN", "S", kGnd, n42, l15},
                    {"MI1N", Kind::nfet_lvt, "X", kGnd, "CO", n42, l15},  // INV1: X -> CO
                    {"MI1P0", Kind::pfet, "X", kVdd, "CO", p86, l15},
                    {"MI1P1", Kind::pfet, "X", kVdd, "CO", p86, l15},
                    {"MI2N", Kind::nfet_lvt, "CO", kGnd, "X", n42, um(0.28)},  // INV2: keeper
                    {"MI2P0", Kind::pfet, "CO", kVdd, "X", pk, l15},  // 3 x 0.65, as cmmf_carry
                    {"MI2P1", Kind::pfet, "CO", kVdd, "X", pk, l15},
                    {"MI2P2", Kind::pfet, "CO", kVdd, "X", pk, l15},
                    {"MI3N", Kind::nfet_lvt, "X", kGnd, "ENO", n65, l15},  // INV3: X -> ENO, low threshold
                    {"MI3P", Kind::pfet, "X", kVdd, "ENO", n42, l15},
                };
                for (int i = 0; i < 5; ++i) {  // gate-capacitor loads on CO (timing margin)
                    const std::string k = std::to_string(i);
                    c.devices.push_back({"MLCN" + k, Kind::nfet_lvt, "CO", kGnd, kGnd, n65, l15});
                    c.devices.push_back({"MLCP" + k, Kind::pfet, "CO", kVdd, kVdd, p86, l15});
                }
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
