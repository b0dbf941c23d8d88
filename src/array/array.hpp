// ixslice array: rows of leaf cells, one bit per row, stacked with odd rows mirrored
// in y (rows share rails), control lines on vertical met2 (docs/array.md).
#pragma once
#include <string>
#include <vector>

#include "array/landing.hpp"
#include "array/leafmag.hpp"
#include "geom/layout.hpp"
#include "rules/frame.hpp"

namespace array {

struct Spec {
    std::string name, slice, timing;
    int bits = 0;
    LeafDir leaves;  // where the leaf .mag files are, and the path the `use` lines give
};

const std::vector<std::string>& slices();  // the slice kinds `array` builds

// Throws std::invalid_argument on a bad bit count, slice kind or timing leaf (no leaf is read).
void check(const Spec& s);

// Throws std::invalid_argument on a bad spec, std::runtime_error when a leaf is missing
// or a line cannot be routed.
geom::Layout build(const Spec& s, const rules::Frame& f, const rules::Table& t);

// Where a leaf sits in its row: x offset, width, and whether it is mirrored in x.
struct Slot {
    int dx = 0, w = 0;
    bool flip = false;
};

// A block under construction: rows of abutted leaves and the top-level routing.
class Block {
public:
    Block(const std::string& name, const rules::Frame& f, const rules::Table& t);
    // Places one row (index = number of rows so far) of leaves left to right, leaf k mirrored
    // in x if flip[k]; returns where each leaf sits.
    std::vector<Slot> row(const std::vector<const LeafView*>& leaves, const std::vector<bool>& flip = {});
    int rows() const { return rows_; }
    // A leaf rectangle of row r, placed in slot s (or at x offset dx), in block coordinates.
    geom::Rect place(const geom::Rect& r, int row, const Slot& s) const;
    geom::Rect place(const geom::Rect& r, int row, int dx) const { return place(r, row, Slot{dx, 0, false}); }
    // Top-level paint; met2 is tagged with its net for the final spacing check.
    void paint(geom::Layer l, const geom::Rect& r) { layout_.add(l, r); }
    void property(const std::string& key, const std::string& value) { layout_.property(key, value); }
    void met2(const std::string& net, const geom::Rect& r);
    // A landing (leaf coordinates) of `net` on the leaf at x offset dx in row `row`.
    void landing(const std::string& net, const Landing& l, int row, const Slot& s);
    void landing(const std::string& net, const Landing& l, int row, int dx) { landing(net, l, row, Slot{dx, 0, false}); }
    const std::vector<std::pair<std::string, geom::Rect>>& met2_shapes() const { return met2_; }
    int row_height() const { return f_.height; }
    const std::string& name() const { return layout_.name(); }
    void port(const std::string& net, geom::Layer l, const geom::Rect& r, geom::PortDir d, const std::string& use);
    // One vertical met2 line per pin, through the pin's landing in the leaf at slot s of rows
    // 0..rows-1, an input port at the bottom (the trim bits of the dly_trim column).
    void column_lines(const std::vector<std::string>& pins, const Landings& l, int rows, const Slot& s);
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
// The self-timed CMMF adder (adder.cpp).
geom::Layout adder(const Spec& s, const rules::Frame& f, const rules::Table& t);
// The delay-line time-to-digital converter (tdc.cpp).
geom::Layout tdc(const Spec& s, const rules::Frame& f, const rules::Table& t);

}  // namespace array
