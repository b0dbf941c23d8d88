// Landing of a vertical met2 line on a leaf's li1 pin: a via1 (met1 -> met2) on a
// met1 pad, with an mcon (li1 -> met1) on the pin under the same met1 (the pad stretched
// along the pin when the via cannot sit on the mcon), or on the pin's own met1 wire
// (lengthened along its track when the wire itself has no room between its neighbours).
// All in the leaf's own coordinates.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "array/leafmag.hpp"
#include "rules/rules.hpp"

namespace array {

struct Landing {
    geom::Rect m1, via, m2;  // met1 pad, via1 (drawn at Magic's 0.26 um), met2 pad
    bool has_mcon = false;
    geom::Rect mcon{};
    bool has_strip = false;  // the pin's own met1 wire, lengthened along its track to the pad
    geom::Rect strip{};
    int x() const { return (via.x0 + via.x1) / 2; }
    int y() const { return (via.y0 + via.y1) / 2; }
};

// The landing nearest the pin's centre (least added met1) whose met1 keeps m1.2 from every met1 shape
// of another net in the leaf, whose mcon keeps ct.2 from the leaf's mcons, and whose
// met2 keeps m2.2 from keep_m2 (met2 of other nets). Throws if there is none.
Landing land(const LeafView& leaf, const std::string& pin, const std::vector<geom::Rect>& keep_m2,
             const rules::Table& t);

// Adds a landing's met1 (pad and lengthened wire) and mcon to the leaf's shapes, so that landings
// placed after it keep clear of it.
void keep_clear_of(LeafView& leaf, const Landing& l);

// Landings of the listed pins of one leaf, each clear of the vertical bands of the ones before
// (so every stub, and a line through the leaf, can run up or down). Pins in `twin` get a second
// landing, for odd rows, clear of every band. A pin that finds no room moves to the front and
// all are landed again (a crowded pin column gets the first pick). `keep_m2`: met2 every
// landing keeps m2.2 from (a fixed line through the leaf). Throws if no order works.
struct Landings {
    std::map<std::string, Landing> even, odd;
    const Landing& at(const std::string& pin, int row) const {
        auto it = odd.find(pin);
        return row % 2 && it != odd.end() ? it->second : even.at(pin);
    }
};
Landings land_all(const LeafView& v, std::vector<std::string> pins, const std::vector<std::string>& twin,
                  const rules::Table& t, const std::vector<geom::Rect>& keep_m2 = {});

// true if a and b, each grown by `space`/2, do not overlap (edge distance >= space in x or in y)
bool apart(const geom::Rect& a, const geom::Rect& b, int space);

}  // namespace array
