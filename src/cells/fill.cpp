// fill_N: rails and wells only, N sites (1 or 2), to close gaps in a row.
#include <stdexcept>

#include "cells/leaf.hpp"
#include "cells/row.hpp"

namespace cells {

namespace {

int sites_of(const LeafArgs& a) {
    const int sites = a.get("sites", 1);
    if (sites != 1 && sites != 2) throw std::invalid_argument("fill: --sites must be 1 or 2");
    return sites;
}

std::string cell_of(const LeafArgs& a) { return "fill_" + std::to_string(sites_of(a)); }

}  // namespace

Recipe fill_recipe() {
    return {"fill", "rails and wells only",
            {{"--sites", "1|2", "width in 0.46 um sites (default 1) -> fill_1, fill_2"}},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                geom::Layout l(cell_of(a), sites_of(a) * f.site, f.height);
                draw_frame(l, f, t, Implants::logic);
                return Built{l};
            },
            cell_of};
}

}  // namespace cells
