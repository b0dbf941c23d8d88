// What the array needs to know of a leaf, read back from its .mag: size, pins,
// and the met1 and mcon shapes that a landing must keep clear of.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace array {

struct LeafView {
    std::string name, dir;                   // cell name and the directory of its .mag
    int width = 0, height = 0;               // FIXED_BBOX
    std::map<std::string, geom::Rect> pins;  // signal pins on li1
    std::vector<geom::Rect> met1, mcon;
};

// Reads DIR/NAME.mag from the first of dirs that has it; throws if none does.
LeafView read_leaf(const std::string& name, const std::vector<std::string>& dirs);

}  // namespace array
