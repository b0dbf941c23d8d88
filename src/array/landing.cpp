#include "array/landing.hpp"

#include <algorithm>
#include <cstdlib>
#include <limits>
#include <stdexcept>

namespace array {

using geom::Rect;

bool apart(const Rect& a, const Rect& b, int space) {
    return a.x1 + space <= b.x0 || b.x1 + space <= a.x0 || a.y1 + space <= b.y0 || b.y1 + space <= a.y0;
}

namespace {

bool inside(const Rect& in, const Rect& out) {
    return in.x0 >= out.x0 && in.x1 <= out.x1 && in.y0 >= out.y0 && in.y1 <= out.y1;
}

Rect centred(int x, int y, int w, int h) { return {x - w / 2, y - h / 2, x + w - w / 2, y + h - h / 2}; }

}  // namespace

Landing land(const LeafView& leaf, const std::string& pin, const std::vector<Rect>& keep_m2, const rules::Table& t) {
    auto it = leaf.pins.find(pin);
    if (it == leaf.pins.end()) throw std::runtime_error(leaf.name + " has no li1 pin " + pin);
    const Rect li = it->second;
    // met1 of the pin's own net: wires holding an mcon that sits on the pin's li1
    std::vector<Rect> own, other;
    for (const Rect& m : leaf.met1) {
        bool mine = false;
        for (const Rect& c : leaf.mcon) mine |= inside(c, li) && inside(c, m);
        (mine ? own : other).push_back(m);
    }
    const int via = t["via.1a"] + 2 * t["via.4a"];           // 0.26: Magic's drawn via1
    const int ext = t["via.5a"] - t["via.4a"];               // met1/met2 extra, one direction
    const int ct = t["ct.1"];
    const int px = (li.x0 + li.x1) / 2, py = (li.y0 + li.y1) / 2;

    Landing best;
    long best_cost = std::numeric_limits<long>::max();
    auto consider = [&](int x, int y, bool mcon, const Rect* strip) {
        for (bool tall : {true, false}) {
            Landing l;
            l.via = centred(x, y, via, via);
            l.m1 = tall ? centred(x, y, via, via + 2 * ext) : centred(x, y, via + 2 * ext, via);
            l.m2 = l.m1;
            l.has_mcon = mcon;
            if (strip) l.has_strip = true, l.strip = *strip;
            if (l.m1.x0 < t["m1.2"] / 2 || l.m1.x1 > leaf.width - t["m1.2"] / 2) continue;  // room for a neighbour
            if (mcon) {
                l.mcon = centred(x, y, ct, ct);
                if (!inside(l.mcon, li)) continue;
                bool ok = true;
                for (const Rect& c : leaf.mcon) ok &= apart(l.mcon, c, t["ct.2"]);
                if (!ok) continue;
            }
            bool ok = true;
            for (const Rect& m : other) ok &= apart(l.m1, m, t["m1.2"]) && (!strip || apart(*strip, m, t["m1.2"]));
            for (const Rect& m : own) ok &= !apart(l.m1, m, 0) || apart(l.m1, m, t["m1.2"]);  // join it or keep clear
            for (const Rect& m : keep_m2) ok &= apart(l.m2, m, t["m2.2"]);
            if (!ok) continue;
            const long cost = std::labs(x - px) + std::labs(y - py) + (strip ? strip->w() : 0);
            if (cost < best_cost) best_cost = cost, best = l;
        }
    };
    for (int y = li.y0; y <= li.y1; ++y) consider(px, y, true, nullptr);
    for (const Rect& w : own)  // on the pin's own met1 wire (no mcon needed), or on its lengthening
        for (int x = 0; x <= leaf.width; ++x) {
            const Rect strip{std::min(x, w.x0), w.y0, std::max(x, w.x1), w.y1};
            const bool on = x >= w.x0 && x <= w.x1;
            for (int y = w.y0; y <= w.y1; ++y) consider(x, y, false, on ? nullptr : &strip);
        }
    if (best_cost == std::numeric_limits<long>::max())
        throw std::runtime_error("no room for a via landing on pin " + pin + " of " + leaf.name);
    return best;
}

}  // namespace array
