// mirror_s: sum half of the conventional 28-transistor mirror adder (with mirror_co).
// Sum mirror SB = !(A.B.C + CON.(A+B+C)), pull-up repeating the pull-down; inverter gives S.
// Sizing: docs/mirror28.md.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe mirror_s_recipe() {
    return {"mirror_s", "mirror-adder sum half: S = A^B^C from CON = !CO (16 T)", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"mirror_s", {},
                          {{"A", geom::PortDir::input}, {"B", geom::PortDir::input}, {"C", geom::PortDir::input},
                           {"CON", geom::PortDir::input}, {"S", geom::PortDir::output}}};
                const int ns = um(0.65), p = um(0.86), l = um(0.15);
                c.devices = {
                    {"MN6", Kind::nfet_lvt, "CON", "SB", "N3", ns, l},
                    {"MN7", Kind::nfet_lvt, "A", "N3", kGnd, ns, l},
                    {"MN8", Kind::nfet_lvt, "B", "N3", kGnd, ns, l},
                    {"MN9", Kind::nfet_lvt, "C", "N3", kGnd, ns, l},
                    {"MN10", Kind::nfet_lvt, "A", "SB", "N4", ns, l},
                    {"MN11", Kind::nfet_lvt, "B", "N4", "N5", ns, l},
                    {"MN12", Kind::nfet_lvt, "C", "N5", kGnd, ns, l},
                    {"MP6", Kind::pfet, "CON", "SB", "P3", p, l},
                    {"MP7", Kind::pfet, "A", "P3", kVdd, p, l},
                    {"MP8", Kind::pfet, "B", "P3", kVdd, p, l},
                    {"MP9", Kind::pfet, "C", "P3", kVdd, p, l},
                    {"MP10", Kind::pfet, "A", "SB", "P4", p, l},
                    {"MP11", Kind::pfet, "B", "P4", "P5", p, l},
                    {"MP12", Kind::pfet, "C", "P5", kVdd, p, l},
                    {"MN14", Kind::nfet_lvt, "SB", kGnd, "S", um(0.42), l},
                    {"MP14", Kind::pfet, "SB", kVdd, "S", um(0.84), l},
                };
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
