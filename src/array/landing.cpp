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

constexpr int kJog = rules::um(1.0);  // farthest via1 beside its pin's mcon (1 um)

Landing land(const LeafView& leaf, const std::string& pin, const std::vector<Rect>& keep_m2, const rules::Table& t) {
    auto it = leaf.pins.find(pin);
    if (it == leaf.pins.end()) throw std::runtime_error(leaf.name + " has no li1 pin " + pin);
    const Rect li = it->second;
    // met1 of the pin's own net: wires holding an mcon that sits on the pin's li1
    // (the mcon's pad, and every met1 shape touching those: the thin wire between pads)
    std::vector<Rect> own, other;
    for (const Rect& m : leaf.met1) {
        bool mine = false;
        for (const Rect& c : leaf.mcon) mine |= inside(c, li) && inside(c, m);
        (mine ? own : other).push_back(m);
    }
    for (bool grew = true; grew;) {
        grew = false;
        for (auto it = other.begin(); it != other.end();) {
            const bool touch = std::any_of(own.begin(), own.end(), [&](const Rect& o) { return !apart(*it, o, 1); });
            if (touch) own.push_back(*it), it = other.erase(it), grew = true;
            else ++it;
        }
    }
    const int via = t["via.1a"] + 2 * t["via.4a"];           // 0.26: Magic's drawn via1
    const int ext = t["via.5a"] - t["via.4a"];               // met1/met2 extra, one direction
    const int ct = t["ct.1"];
    const int px = (li.x0 + li.x1) / 2, py = (li.y0 + li.y1) / 2;

    Landing best;
    long best_cost = std::numeric_limits<long>::max();
    const int mcon_ext = t["m1.5"], mcon_in = t["m1.4"];
    const int m1_space = t["m1.2"], m2_space = t["m2.2"];  // read once: consider() runs millions of times
    // via at (x, y); with an mcon at (px, ym) on the pin (ym < 0: none) under the same met1 (their bounding box)
    auto consider = [&](int x, int y, int ym, const Rect* strip) {
        // the cost does not depend on the shapes: a candidate that cannot beat the best is not drawn
        const long cost = std::labs(x - px) + std::labs(y - py) + (ym >= 0 ? std::labs(ym - py) : 0) +
                          (strip ? strip->w() : 0);
        if (cost >= best_cost) return;
        for (bool tall : {true, false})
            for (bool mtall : {true, false})
                for (bool split : {false, true}) {
                    if (ym < 0 && (!mtall || split)) continue;
                    if (split && strip) continue;
                    Landing l;
                    l.via = centred(x, y, via, via);
                    l.m2 = tall ? centred(x, y, via, via + 2 * ext) : centred(x, y, via + 2 * ext, via);
                    l.m1 = l.m2;
                    l.has_mcon = ym >= 0;
                    if (strip) l.has_strip = true, l.strip = *strip;
                    if (l.has_mcon) {
                        l.mcon = centred(px, ym, ct, ct);
                        const int ex = mtall ? mcon_in : mcon_ext, ey = mtall ? mcon_ext : mcon_in;
                        const Rect e{l.mcon.x0 - ex, l.mcon.y0 - ey, l.mcon.x1 + ex, l.mcon.y1 + ey};
                        if (!split) {
                            l.m1 = {std::min(l.m1.x0, e.x0), std::min(l.m1.y0, e.y0), std::max(l.m1.x1, e.x1), std::max(l.m1.y1, e.y1)};
                        } else {
                            // the mcon pad drawn out sideways to the via pad, within the pad's height: a T, not
                            // their bounding box (a pin between two pads of a neighbour's column)
                            if (e.y0 < l.m1.y0 || e.y1 > l.m1.y1) continue;
                            l.has_strip = true;
                            l.strip = {std::min(e.x0, l.m1.x0), e.y0, std::max(e.x1, l.m1.x1), e.y1};
                        }
                    }
                    if (l.m1.x0 < m1_space / 2 || l.m1.x1 > leaf.width - m1_space / 2) continue;  // room for a neighbour
                    if (l.m1.y0 < 0 || l.m1.y1 > leaf.height) continue;
                    bool ok = true;
                    for (const Rect& m : other) ok &= apart(l.m1, m, m1_space) && (!l.has_strip || apart(l.strip, m, m1_space));
                    for (const Rect& m : own) {  // join it or keep clear
                        ok &= !apart(l.m1, m, 0) || apart(l.m1, m, m1_space);
                        if (split) ok &= !apart(l.strip, m, 0) || apart(l.strip, m, m1_space);
                    }
                    for (const Rect& m : keep_m2) ok &= apart(l.m2, m, m2_space);
                    if (!ok) continue;
                    if (cost < best_cost) best_cost = cost, best = l;
                }
    };
    // mcon on the pin, clear of the leaf's: every other dbu, and the pin's top end (odd or even)
    const int ct_space = t["ct.2"];
    std::vector<int> yms;
    for (int ym = li.y0 + ct / 2; ym + ct - ct / 2 <= li.y1; ym += 2) yms.push_back(ym);
    if (!yms.empty() && yms.back() != li.y1 - (ct - ct / 2)) yms.push_back(li.y1 - (ct - ct / 2));
    for (int ym : yms) {
        const Rect c = centred(px, ym, ct, ct);
        bool ok = true;
        for (const Rect& m : leaf.mcon) ok &= apart(c, m, ct_space);
        if (!ok) continue;
        for (int y = 0; y <= leaf.height; y += 2) consider(px, y, ym, nullptr);
        // or beside the pin, the met1 pad stretched across to the via (a crowded pin column)
        for (int x = px - kJog; x <= px + kJog; x += 2) consider(x, ym, ym, nullptr);
    }
    for (const Rect& w : own)  // on the pin's own met1 wire (no mcon needed), or on its lengthening
        for (int x = 0; x <= leaf.width; ++x) {
            const Rect strip{std::min(x, w.x0), w.y0, std::max(x, w.x1), w.y1};
            const bool on = x >= w.x0 && x <= w.x1;
            for (int y = w.y0; y <= w.y1; ++y) consider(x, y, -1, on ? nullptr : &strip);
        }
    if (best_cost == std::numeric_limits<long>::max())
        throw std::runtime_error("no room for a via landing on pin " + pin + " of " + leaf.name);
    return best;
}

void keep_clear_of(LeafView& leaf, const Landing& l) {
    leaf.met1.push_back(l.m1);
    if (l.has_strip) leaf.met1.push_back(l.strip);
    if (l.has_mcon) leaf.mcon.push_back(l.mcon);
}

namespace {

Landings land_once(const LeafView& v, const std::vector<std::string>& pins, const std::vector<std::string>& twin,
                   const rules::Table& t, const std::vector<Rect>& keep_m2, std::string& failed) {
    Landings out;
    std::vector<Rect> bands = keep_m2;
    std::vector<std::pair<std::string, Landing>> done;
    // the leaf with the landings so far of pins other than `pin` (their met1 and mcon to keep clear of)
    auto view = [&](const std::string& pin) {
        LeafView w = v;
        for (const auto& [p, l] : done)
            if (p != pin) keep_clear_of(w, l);
        return w;
    };
    // a stub is as wide as via2, wider than a via1 landing by `slack` a side: bands carry it
    const int half = (t["via2.1a"] + 2 * t["via2.4"]) / 2, slack = half - (t["via.1a"] + 2 * t["via.4a"]) / 2;
    auto place = [&](const std::string& p, Landing& slot) {
        failed = p;
        slot = land(view(p), p, bands, t);
        done.push_back({p, slot});
        bands.push_back({std::min(slot.m2.x0, slot.x() - half) - slack, 0, std::max(slot.m2.x1, slot.x() + half) + slack,
                         v.height});
    };
    for (const std::string& p : pins) place(p, out.even[p]);
    for (const std::string& p : twin) place(p, out.odd[p]);
    failed.clear();
    return out;
}

}  // namespace

Landings land_all(const LeafView& v, std::vector<std::string> pins, const std::vector<std::string>& twin,
                  const rules::Table& t, const std::vector<Rect>& keep_m2) {
    for (size_t tries = 0;; ++tries) {
        std::string failed;
        try {
            return land_once(v, pins, twin, t, keep_m2, failed);
        } catch (const std::runtime_error&) {
            auto it = std::find(pins.begin(), pins.end(), failed);
            if (it == pins.end() || it == pins.begin() || tries >= pins.size()) throw;
            std::rotate(pins.begin(), it, it + 1);
        }
    }
}

}  // namespace array
