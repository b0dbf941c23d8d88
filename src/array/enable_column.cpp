// The enable column (issue 4's skew proof): a ctrl_drv_16 in row 0 drives one
// vertical met2 line EN up through N rows of `tap enable tap`. In each row the
// line lands on the enable's EN pin and, by a short met2 tie, on its PC pin, so
// every enable passes EN on to its own output ENO<i> (a top-level pin): ENO<i>
// arrives at the bit-i time of the column, which is what the skew bench measures.
#include <algorithm>

#include "array/array.hpp"
#include "array/landing.hpp"
#include "cells/circuit.hpp"

namespace array {

using geom::Layer;
using geom::Rect;

namespace {

constexpr const char* kDriver = "ctrl_drv_16";

}  // namespace

geom::Layout enable_column(const Spec& s, const rules::Frame& f, const rules::Table& t) {
    const LeafView tap = read_leaf("tap", s.leaves), en = read_leaf("enable", s.leaves),
                   drv = read_leaf(kDriver, s.leaves);
    const int line = rules::um(0.2);  // met2 line width
    const int H = f.height;

    // Landings in leaf coordinates (the same in every row; odd rows mirror them).
    const Landing l_en = land(en, "EN", {}, t), l_pc = land(en, "PC", {}, t);
    const Rect tie{std::min(l_pc.x(), l_en.x()) - line / 2, l_pc.y() - line / 2,
                   std::max(l_pc.x(), l_en.x()) + line / 2, l_pc.y() + line / 2};
    const Rect en_band{l_en.x() - line / 2, 0, l_en.x() + line / 2, H};
    const Landing l_eno = land(en, "ENO", {en_band, l_pc.m2, tie}, t);

    Block b(s.name, f, t);
    const int dx_drv = b.row({&tap, &drv, &tap})[1].dx;
    int dx_en = 0;
    for (int i = 0; i < s.bits; ++i) dx_en = b.row({&tap, &en, &tap})[1].dx;

    // Driver: X jogs on met2 to the EN line, which rises through every row.
    const int line_x = l_en.x() + dx_en - dx_drv;  // in the driver's coordinates
    const Landing l_x = land(drv, "X", {}, t);
    const Rect jog{std::min(l_x.x(), line_x) - line / 2, l_x.y() - line / 2, std::max(l_x.x(), line_x) + line / 2,
                   l_x.y() + line / 2};
    const Rect rise{line_x - line / 2, l_x.y() - line / 2, line_x + line / 2, H};
    const Landing l_a = land(drv, "A", {jog, rise}, t);
    b.landing("EN", l_a, 0, dx_drv);
    b.landing("ENi", l_x, 0, dx_drv);
    b.met2("ENi", b.place(jog, 0, dx_drv));
    b.port("EN", Layer::metal2, b.place(l_a.m2, 0, dx_drv), geom::PortDir::input, "signal");

    for (int r = 1; r <= s.bits; ++r) {
        b.landing("ENi", l_en, r, dx_en);
        b.landing("ENi", l_pc, r, dx_en);
        b.met2("ENi", b.place(tie, r, dx_en));
        const std::string eno = "ENO" + std::to_string(r - 1);
        b.landing(eno, l_eno, r, dx_en);
        b.port(eno, Layer::metal2, b.place(l_eno.m2, r, dx_en), geom::PortDir::output, "signal");
    }
    const Rect top_via = b.place(l_en.via, s.bits, dx_en), top_tie = b.place(tie, s.bits, dx_en);
    const int x = l_en.x() + dx_en;  // the line reaches the top row's EN via and its PC tie
    b.met2("ENi", {x - line / 2, l_x.y() - line / 2, x + line / 2, std::max(top_via.y1, top_tie.y1)});

    b.power_straps();
    return b.finish();
}

}  // namespace array
