// endcap: closes a row of slices; two sites, taps in the inner site so the
// row end is tied and the outer site leaves the well edge clear.
#include "cells/leaf.hpp"

namespace cells {

Recipe endcap_recipe() {
    return {"endcap", "array end cap with well and substrate taps, 2 sites", {},
            [](const LeafArgs&, const rules::Frame& f, const rules::Table& t) {
                return Built{draw_taps("endcap", 2, 1, f, t)};
            }};
}

}  // namespace cells
