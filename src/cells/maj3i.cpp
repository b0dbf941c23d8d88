// maj3i: inverting 3-input majority, CON = !MAJ(A, B, C), the carry half of
// the static majority-function (mf5) adder. Mirror topology: pull-down
// A.B + C.(A+B), the pull-up the same network in pfets (MAJ is self-dual).
// Sizing: docs/maj3i.md.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe maj3i_recipe() {
    return {"maj3i", "inverting majority CON = !MAJ(A,B,C) (static mf5 carry)", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"maj3i", {},
                          {{"A", geom::PortDir::input}, {"B", geom::PortDir::input}, {"C", geom::PortDir::input},
                           {"CON", geom::PortDir::output}}};
                const int n = um(0.52), p = um(0.86), l = um(0.15);
                c.devices = {
                    {"MN1", Kind::nfet_lvt, "A", "CON", "N1", n, l},  // A.B
                    {"MN2", Kind::nfet_lvt, "B", "N1", kGnd, n, l},
                    {"MN3", Kind::nfet_lvt, "C", "CON", "N2", n, l},  // C.(A+B)
                    {"MN4", Kind::nfet_lvt, "A", "N2", kGnd, n, l},
                    {"MN5", Kind::nfet_lvt, "B", "N2", kGnd, n, l},
                    {"MP1", Kind::pfet, "A", "CON", "P1", p, l},  // mirror
                    {"MP2", Kind::pfet, "B", "P1", kVdd, p, l},
                    {"MP3", Kind::pfet, "C", "CON", "P2", p, l},
                    {"MP4", Kind::pfet, "A", "P2", kVdd, p, l},
                    {"MP5", Kind::pfet, "B", "P2", kVdd, p, l},
                };
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
