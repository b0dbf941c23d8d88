// fill_N: rails and wells only, N sites (1 or 2), to close gaps in a row.
#include <stdexcept>

#include "cells/leaf.hpp"
#include "cells/row.hpp"

namespace cells {

Recipe fill_recipe() {
    return {"fill", "rails and wells only", {"--sites 1|2"},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                const int sites = a.get("sites", 1);
                if (sites != 1 && sites != 2) throw std::invalid_argument("fill: --sites must be 1 or 2");
                geom::Layout l("fill_" + std::to_string(sites), sites * f.site, f.height);
                draw_frame(l, f, t, Implants::logic);
                return Built{l};
            }};
}

}  // namespace cells
