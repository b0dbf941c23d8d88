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
                c.devices = {
                    {"MP", Kind::pfet, "EN", kVdd, "CON", um(0.42), um(0.15)},
                    {"ME", Kind::nfet_lvt, "PC", "CON", "S", um(0.65), um(0.15)},
                    {"MA", Kind::nfet_lvt, "A", "S", kGnd, um(0.42), um(0.15)},
                    {"MB", Kind::nfet_lvt, "B", "S", kGnd, um(0.42), um(0.15)},
                    {"MC", Kind::nfet_lvt, "C", "S", kGnd, um(0.42), um(0.15)},
                    {"MN1", Kind::nfet_lvt, "CON", kGnd, "CO", um(0.42), um(0.15)},
                    {"MP1", Kind::pfet, "CON", kVdd, "CO", um(0.42), um(0.15)},
                    {"MN2", Kind::nfet_lvt, "CO", kGnd, "CON", um(0.42), um(0.15)},
                    {"MP2", Kind::pfet, "CO", kVdd, "CON", um(0.42), um(0.15)},
                };
                return solve_and_draw(c, a, f, t);
            }};
}

}  // namespace cells
