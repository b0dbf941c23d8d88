// cmmf_sum: sum half of the current-mode majority-function full adder.
// EN low precharges X (= SN) through MPC; while EN is high a PS pulse opens
// MEV and five equal unit current sources (A, B, C, and the inverted carry CON
// twice) discharge X against the keeper of the sense latch (INV1: X -> S,
// INV2: S -> X). Three or more units (> 2.5 I) flip the latch:
// S = MAJ(A, B, C, CON, CON), which is A ^ B ^ C when CON = !MAJ(A, B, C).
// All nfets are standard Vt (the 2I/3I window needs the nfets to track the
// pfet keeper over supply); the units have L 0.25 so that they also track it over
// tt/ss. Sizing rationale and measurements: docs/cmmf_sum.md.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe cmmf_sum_recipe() {
    return {"cmmf_sum", "current-mode majority sum half: S = MAJ(A,B,C,CON,CON) after EN and a PS pulse", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"cmmf_sum", {},
                          {{"A", geom::PortDir::input}, {"B", geom::PortDir::input}, {"C", geom::PortDir::input},
                           {"CON", geom::PortDir::input}, {"EN", geom::PortDir::input}, {"PS", geom::PortDir::input},
                           {"S", geom::PortDir::output}, {"SN", geom::PortDir::output}}};
                const int n65 = um(0.65), n42 = um(0.42), p86 = um(0.86), pk = um(0.65), l15 = um(0.15), lu = um(0.25);
                c.devices = {
                    {"MPC0", Kind::pfet, "EN", kVdd, "SN", p86, l15},  // precharge
                    {"MPC1", Kind::pfet, "EN", kVdd, "SN", p86, l15},
                };
                for (int i = 0; i < 6; ++i)  // evaluate switch, 6 fingers
                    c.devices.push_back({"MEV" + std::to_string(i), Kind::nfet, "PS", "SN", "Y", n65, l15});
                // unit current sources: A, B, C once, CON twice (weight m = 2), L 0.25
                c.devices.push_back({"MA", Kind::nfet, "A", "Y", kGnd, n42, lu});
                c.devices.push_back({"MB", Kind::nfet, "B", "Y", kGnd, n42, lu});
                c.devices.push_back({"MC", Kind::nfet, "C", "Y", kGnd, n42, lu});
                c.devices.push_back({"MD0", Kind::nfet, "CON", "Y", kGnd, n42, lu});
                c.devices.push_back({"MD1", Kind::nfet, "CON", "Y", kGnd, n42, lu});
                // INV1: X -> S
                c.devices.push_back({"MI1N", Kind::nfet, "SN", kGnd, "S", n42, l15});
                c.devices.push_back({"MI1P0", Kind::pfet, "SN", kVdd, "S", p86, l15});
                c.devices.push_back({"MI1P1", Kind::pfet, "SN", kVdd, "S", p86, l15});
                c.devices.push_back({"MI1P2", Kind::pfet, "SN", kVdd, "S", p86, l15});
                // INV2: S -> X; its pfet is the keeper (reference, about 2.5 I)
                c.devices.push_back({"MI2N", Kind::nfet, "S", kGnd, "SN", n42, l15});
                for (int i = 0; i < 4; ++i)
                    c.devices.push_back({"MI2P" + std::to_string(i), Kind::pfet, "S", kVdd, "SN", pk, l15});
                solve::Options o = a.solver;
                o.critical = {"SN", "Y"};  // decision node and evaluate tail: wiring adds R and C there
                return solve_and_draw(c, o, f, t);
            }};
}

}  // namespace cells
