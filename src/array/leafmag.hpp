// What the array needs to know of a leaf, read back from its .mag: size, pins,
// and the met1 and mcon shapes that a landing must keep clear of.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace array {

struct LeafView {
    std::string name, dir;                   // cell name and the path of its folder for `use` lines
    int width = 0, height = 0;               // FIXED_BBOX
    std::map<std::string, geom::Rect> pins;  // signal pins on li1
    std::vector<geom::Rect> met1, mcon;
};

// The leaf folder: `path` to read it from here, `use_path` to write in the array's `use` lines
// (relative to the array .mag's folder: Magic resolves it from there, whatever the cwd).
struct LeafDir {
    std::string path, use_path;
};

// Reads NAME.mag from the leaf folder; throws (naming the command that makes it) if it is not there.
LeafView read_leaf(const std::string& name, const LeafDir& dir);

}  // namespace array
