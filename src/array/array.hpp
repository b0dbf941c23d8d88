// ixslice array: rows of leaf cells, one bit per row, stacked with odd rows mirrored
// in y (rows share rails), control lines on vertical met2 (docs/array.md).
#pragma once
#include <string>
#include <vector>

#include "array/leafmag.hpp"
#include "geom/layout.hpp"
#include "rules/frame.hpp"

namespace array {

struct Spec {
    std::string name, slice, timing;
    int bits = 0;
    std::vector<std::string> leaf_dirs;  // where the leaf .mag files are looked up, in order
};

const std::vector<std::string>& slices();  // the slice kinds `array` builds

// Throws std::invalid_argument on a bad spec, std::runtime_error when a leaf is missing
// or a line cannot be routed.
geom::Layout build(const Spec& s, const rules::Frame& f, const rules::Table& t);

// A block under construction: rows of abutted leaves and the top-level routing.
class Block {
public:
    Block(const std::string& name, const rules::Frame& f, const rules::Table& t);
    // Places one row (index = number of rows so far) of leaves left to right; returns
    // the x offset of each leaf.
    std::vector<int> row(const std::vector<const LeafView*>& leaves);
    int rows() const { return rows_; }
    // A leaf rectangle of row r, placed at x offset dx, in block coordinates.
    geom::Rect place(const geom::Rect& r, int row, int dx) const;
    // Top-level paint; met2 is tagged with its net for the final spacing check.
    void paint(geom::Layer l, const geom::Rect& r) { layout_.add(l, r); }
    void met2(const std::string& net, const geom::Rect& r);
    void port(const std::string& net, geom::Layer l, const geom::Rect& r, geom::PortDir d, const std::string& use);
    // Vertical met2 straps tying the rails of every row, as wide as the met2 already
    // drawn leaves room for: each free column is split between VGND (left) and VPWR.
    void power_straps();
    // Checks met2 spacing between nets (m2.2) and returns the layout.
    geom::Layout finish();

private:
    const rules::Frame& f_;
    const rules::Table& t_;
    geom::Layout layout_;
    int rows_ = 0, width_ = 0, narrowest_ = 0;  // widest and narrowest row
    std::vector<std::pair<std::string, geom::Rect>> met2_;
};

// The enable column (enable_column.cpp).
geom::Layout enable_column(const Spec& s, const rules::Frame& f, const rules::Table& t);

}  // namespace array
