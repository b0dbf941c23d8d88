// mf5_sum: sum half of the static majority-function adder,
// S = MAJ(A, B, C, CON, CON) with the inverted carry CON (from maj3i) counted
// twice. A 3-of-5 term holds both CON entries or none, so SN = !S pulls down
// through CON.(A+B+C) + A.B.C; the pull-up is the same network in pfets
// (MAJ5 is self-dual); an inverter gives S. Sizing: docs/mf5_sum.md.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe mf5_sum_recipe() {
    return {"mf5_sum", "static majority sum S = MAJ(A,B,C,CON,CON)", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"mf5_sum", {},
                          {{"A", geom::PortDir::input}, {"B", geom::PortDir::input}, {"C", geom::PortDir::input},
                           {"CON", geom::PortDir::input}, {"S", geom::PortDir::output}}};
                const int n = um(0.65), p = um(0.86), l = um(0.15);
                c.devices = {
                    {"MN1", Kind::nfet_lvt, "CON", "SN", "N3", n, l},  // CON.(A+B+C)
                    {"MN2", Kind::nfet_lvt, "A", "N3", kGnd, n, l},
                    {"MN3", Kind::nfet_lvt, "B", "N3", kGnd, n, l},
                    {"MN4", Kind::nfet_lvt, "C", "N3", kGnd, n, l},
                    {"MN5", Kind::nfet_lvt, "A", "SN", "N4", n, l},  // A.B.C
                    {"MN6", Kind::nfet_lvt, "B", "N4", "N5", n, l},
                    {"MN7", Kind::nfet_lvt, "C", "N5", kGnd, n, l},
                    {"MP1", Kind::pfet, "CON", "SN", "P3", p, l},  // mirror
                    {"MP2", Kind::pfet, "A", "P3", kVdd, p, l},
                    {"MP3", Kind::pfet, "B", "P3", kVdd, p, l},
                    {"MP4", Kind::pfet, "C", "P3", kVdd, p, l},
                    {"MP5", Kind::pfet, "A", "SN", "P4", p, l},
                    {"MP6", Kind::pfet, "B", "P4", "P5", p, l},
                    {"MP7", Kind::pfet, "C", "P5", kVdd, p, l},
                    {"MN8", Kind::nfet_lvt, "SN", kGnd, "S", um(0.42), l},  // SN -> S
                    {"MP8", Kind::pfet, "SN", kVdd, "S", um(0.84), l},
                };
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
