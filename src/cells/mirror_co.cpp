// mirror_co: carry half of the conventional 28-transistor mirror adder (with mirror_s).
// Carry mirror CON = !(A.B + C.(A+B)), pull-up repeating the pull-down in pfets; inverter gives CO.
// Sizing: docs/mirror28.md.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe mirror_co_recipe() {
    return {"mirror_co", "mirror-adder carry half: CO = MAJ(A,B,C), CON = !CO (12 T)", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"mirror_co", {},
                          {{"A", geom::PortDir::input}, {"B", geom::PortDir::input}, {"C", geom::PortDir::input},
                           {"CO", geom::PortDir::output}, {"CON", geom::PortDir::output}}};
                const int nc = um(0.52), p = um(0.86), l = um(0.15);
                c.devices = {
                    {"MN1", Kind::nfet_lvt, "A", "CON", "N1", nc, l},
                    {"MN2", Kind::nfet_lvt, "B", "N1", kGnd, nc, l},
                    {"MN3", Kind::nfet_lvt, "C", "CON", "N2", nc, l},
                    {"MN4", Kind::nfet_lvt, "A", "N2", kGnd, nc, l},
                    {"MN5", Kind::nfet_lvt, "B", "N2", kGnd, nc, l},
                    {"MP1", Kind::pfet, "A", "CON", "P1", p, l},
                    {"MP2", Kind::pfet, "B", "P1", kVdd, p, l},
                    {"MP3", Kind::pfet, "C", "CON", "P2", p, l},
                    {"MP4", Kind::pfet, "A", "P2", kVdd, p, l},
                    {"MP5", Kind::pfet, "B", "P2", kVdd, p, l},
                    {"MN13", Kind::nfet_lvt, "CON", kGnd, "CO", um(0.42), l},
                    {"MP13", Kind::pfet, "CON", kVdd, "CO", um(0.84), l},
                };
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
