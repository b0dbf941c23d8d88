// Drawing inside the slice frame: rails, wells, implant hints, and the
// gate-column layout of a placed circuit.
#pragma once
#include "cells/circuit.hpp"
#include "geom/layout.hpp"
#include "rules/frame.hpp"
#include "solve/placer.hpp"

namespace cells {

enum class Implants { logic, tap };

// Rails (met1 + li1 with mcons), nwell/pwell, mask hints, and the four power ports.
void draw_frame(geom::Layout& l, const rules::Frame& f, const rules::Table& t, Implants bands);

// Cell width in dbu: the content width rounded up to whole sites.
int row_width(const rules::Frame& f, int content);

geom::Layout draw_placed(const Circuit& c, const solve::Placement& p, const rules::Frame& f, const rules::Table& t);

}  // namespace cells
