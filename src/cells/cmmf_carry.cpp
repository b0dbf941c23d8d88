// cmmf_carry: carry half of the current-mode majority-function full adder.
// EN low precharges X through MP; while EN is high a PC pulse opens ME and
// the three unit current sources MA/MB/MC discharge X against the keeper of
// the sense latch (INV1: X -> CO, INV2: CO -> X). Two or more active inputs
// (> 1.5 I) flip the latch: CO = MAJ(A, B, C), CON = X = !CO.
// Sizing rationale and measurements: docs/cmmf_carry.md.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe cmmf_carry_recipe() {
    return {"cmmf_carry", "current-mode majority carry half: CO = MAJ(A,B,C) after EN and a PC pulse", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"cmmf_carry", {},
                          {{"A", geom::PortDir::input}, {"B", geom::PortDir::input}, {"C", geom::PortDir::input},
                           {"EN", geom::PortDir::input}, {"PC", geom::PortDir::input},
                           {"CO", geom::PortDir::output}, {"CON", geom::PortDir::output}}};
                const int n65 = um(0.65), n42 = um(0.42), p86 = um(0.86), pk = um(0.65), l15 = um(0.15);
                c.devices = {
                    {"MPC0", Kind::pfet, "EN", kVdd, "CON", p86, l15},  // precharge
                    {"MPC1", Kind::pfet, "EN", kVdd, "CON", p86, l15},
                    {"MPC2", Kind::pfet, "EN", kVdd, "CON", p86, l15},
                    {"MEV0", Kind::nfet_lvt, "PC", "CON", "S", n65, l15},  // evaluate
                    {"MEV1", Kind::nfet_lvt, "PC", "CON", "S", n65, l15},
                    {"MEV2", Kind::nfet_lvt, "PC", "CON", "S", n65, l15},
                    {"MA", Kind::nfet_lvt, "A", "S", kGnd, n42, l15},  // unit current sources
                    {"MB", Kind::nfet_lvt, "B", "S", kGnd, n42, l15},
                    {"MC", Kind::nfet_lvt, "C", "S", kGnd, n42, l15},
                    {"MI1N", Kind::nfet_lvt, "CON", kGnd, "CO", n42, l15},  // INV1: X -> CO
                    {"MI1P0", Kind::pfet, "CON", kVdd, "CO", p86, l15},
                    {"MI1P1", Kind::pfet, "CON", kVdd, "CO", p86, l15},
                    {"MI2N", Kind::nfet_lvt, "CO", kGnd, "CON", n42, um(0.28)},  // INV2: CO -> X, weak nfet
                    // keeper: sets the 1.5 I threshold; 3 x 0.65 (the 2 x 0.98 of before the HVTP band)
                    {"MI2P0", Kind::pfet, "CO", kVdd, "CON", pk, l15},
                    {"MI2P1", Kind::pfet, "CO", kVdd, "CON", pk, l15},
                    {"MI2P2", Kind::pfet, "CO", kVdd, "CON", pk, l15},
                };
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
