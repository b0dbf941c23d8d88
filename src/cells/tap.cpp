// tap: one site; p+ tap to VGND in the lower band, n+ tap to VPWR in the upper band.
#include "cells/leaf.hpp"
#include "cells/row.hpp"

namespace cells {

using geom::Layer;

geom::Layout draw_taps(const std::string& name, int sites, int x_site, const rules::Frame& f, const rules::Table& t) {
    geom::Layout l(name, sites * f.site, f.height);
    draw_frame(l, f, t, Implants::tap);
    const int half = t["licon.1"] / 2, xc = x_site * f.site + f.site / 2;
    const int tap_half = half + rules::um(0.005);  // edge of tap diff stays difftap.3/2 from the cell edge
    const int e = f.well_ext, implant = rules::um(0.125);
    // p+ tap: inside PSDM band [e, npc_y0], contacts enclosed licon.7 vertically
    const int pt0 = e + implant, pt1 = f.npc_y0 - implant - rules::um(0.08);
    l.add(Layer::psubdiff, {xc - tap_half, pt0, xc + tap_half, pt1});
    l.add(Layer::psubdiffcont, {xc - half, pt0 + t["licon.7"], xc + half, pt1 - t["licon.7"]});
    l.add(Layer::locali, {xc - half, 0, xc + half, pt1 - t["licon.7"] + t["li.5"]});
    // n+ tap: inside the nwell (difftap.8 spacing) and the upper NSDM band
    const int nt0 = f.nwell_y0 + t["difftap.8"] + rules::um(0.1), nt1 = f.height - e - implant;
    l.add(Layer::nsubdiff, {xc - tap_half, nt0, xc + tap_half, nt1});
    l.add(Layer::nsubdiffcont, {xc - half, nt0 + t["licon.7"], xc + half, nt1 - t["licon.7"]});
    l.add(Layer::locali, {xc - half, nt0 + t["licon.7"] - t["li.5"], xc + half, f.height});
    return l;
}

Recipe tap_recipe() {
    return {"tap", "well and substrate tie, 1 site (place at least every 15 um of row)", {},
            [](const LeafArgs&, const rules::Frame& f, const rules::Table& t) {
                return Built{draw_taps("tap", 1, 0, f, t)};
            }};
}

}  // namespace cells
