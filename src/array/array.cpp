#include "array/array.hpp"

#include <algorithm>
#include <stdexcept>

#include "array/landing.hpp"
#include "cells/circuit.hpp"

namespace array {

using geom::Layer;
using geom::Rect;

const std::vector<std::string>& slices() {
    static const std::vector<std::string> all{"enable", "cmmf", "tdc"};
    return all;
}

void check(const Spec& s) {
    if (s.bits < 1) throw std::invalid_argument("--bits must be a whole number >= 1");
    if (s.slice == "enable" && !s.timing.empty() && s.timing != "none")
        throw std::invalid_argument("slice enable takes no timing leaf (--timing none)");
    const std::vector<std::string>& all = slices();
    if (std::find(all.begin(), all.end(), s.slice) != all.end()) return;
    std::string known;
    for (const std::string& k : all) known += " " + k;
    throw std::invalid_argument("unknown slice '" + s.slice + "' (slices:" + known + ")");
}

geom::Layout build(const Spec& s, const rules::Frame& f, const rules::Table& t) {
    check(s);
    if (s.slice == "enable") return enable_column(s, f, t);
    if (s.slice == "cmmf") return adder(s, f, t);
    return tdc(s, f, t);
}

Block::Block(const std::string& name, const rules::Frame& f, const rules::Table& t)
    : f_(f), t_(t), layout_(name, 0, 0) {}

std::vector<Slot> Block::row(const std::vector<const LeafView*>& leaves, const std::vector<bool>& flip) {
    std::vector<Slot> xs;
    const int base = rows_ * f_.height;
    const bool mirrored = rows_ % 2 == 1;
    int x = 0;
    for (const LeafView* v : leaves) {
        if (v->height != f_.height)
            throw std::runtime_error(v->name + " is " + std::to_string(v->height) + " units high, not the row height");
        const bool fx = xs.size() < flip.size() && flip[xs.size()];
        geom::Use u{v->name, "r" + std::to_string(rows_) + "_" + std::to_string(xs.size()) + "_" + v->name, v->dir,
                    fx ? -1 : 1, 0, fx ? x + v->width : x, 0, mirrored ? -1 : 1, mirrored ? base + f_.height : base,
                    {0, 0, v->width, v->height}};
        layout_.use(u);
        xs.push_back({x, v->width, fx});
        x += v->width;
    }
    width_ = std::max(width_, x);
    narrowest_ = rows_ == 0 ? x : std::min(narrowest_, x);
    rows_++;
    return xs;
}

Rect Block::place(const Rect& r, int row, const Slot& s) const {
    const int base = row * f_.height;
    const int x0 = s.flip ? s.dx + s.w - r.x1 : s.dx + r.x0, x1 = s.flip ? s.dx + s.w - r.x0 : s.dx + r.x1;
    if (row % 2 == 0) return {x0, r.y0 + base, x1, r.y1 + base};
    return {x0, base + f_.height - r.y1, x1, base + f_.height - r.y0};
}

void Block::met2(const std::string& net, const Rect& r) {
    layout_.add(Layer::metal2, r);
    met2_.push_back({net, r});
}

void Block::landing(const std::string& net, const Landing& l, int row, const Slot& dx) {
    paint(Layer::metal1, place(l.m1, row, dx));
    paint(Layer::via1, place(l.via, row, dx));
    if (l.has_mcon) paint(Layer::viali, place(l.mcon, row, dx));
    if (l.has_strip) paint(Layer::metal1, place(l.strip, row, dx));
    met2(net, place(l.m2, row, dx));
}

void Block::column_lines(const std::vector<std::string>& pins, const Landings& l, int rows, const Slot& s) {
    const int line = rules::um(0.2);
    for (const std::string& pin : pins) {
        const Landing& p = l.even.at(pin);
        for (int r = 0; r < rows; ++r) landing(pin, p, r, s);
        const int x = p.x() + s.dx;
        met2(pin, {x - line / 2, 0, x + line / 2, rows * f_.height});
        port(pin, Layer::metal2, {x - line / 2, 0, x + line / 2, 2 * line}, geom::PortDir::input, "signal");
    }
}

void Block::port(const std::string& net, Layer l, const Rect& r, geom::PortDir d, const std::string& use) {
    layout_.port({net, l, r, d, use});
}

void Block::power_straps() {
    const int via = t_["via.1a"] + 2 * t_["via.4a"], gap = t_["m2.2"];
    const int via_pitch = via + t_["via.2"] - 2 * t_["via.4a"];  // drawn vias 0.06 um apart
    const int end = via / 2 + t_["via.5a"] - t_["via.4a"];          // strap end past the last via
    // Free columns: x over every row's rails, clear of the signal met2 by m2.2.
    std::vector<std::pair<int, int>> taken;
    for (const auto& [net, r] : met2_) taken.push_back({r.x0 - gap, r.x1 + gap});
    std::sort(taken.begin(), taken.end());
    std::vector<std::pair<int, int>> free;
    int x = 0;
    for (const auto& [a, b] : taken) {
        if (a > x) free.push_back({x, std::min(a, narrowest_)});
        x = std::max(x, b);
    }
    if (x < narrowest_) free.push_back({x, narrowest_});
    std::vector<std::pair<const char*, std::pair<int, int>>> straps;
    const int widest = t_["m2.3b.w"] / 2;  // far from the wide-metal spacing (met2.3b)
    for (auto [a, b] : free) {
        if (b - a > 2 * widest + gap) a = (a + b - 2 * widest - gap) / 2, b = a + 2 * widest + gap;
        if (b - a >= 2 * via + gap) {
            const int mid = a + (b - a - gap) / 2;
            straps.push_back({cells::kGnd, {a, mid}});
            straps.push_back({cells::kVdd, {mid + gap, b}});
        } else if (b - a >= via) {
            straps.push_back({straps.size() % 2 ? cells::kVdd : cells::kGnd, {a, b}});
        }
    }
    bool pin_gnd = false, pin_pwr = false;
    for (const auto& [net, span] : straps) {
        const bool gnd = net == std::string(cells::kGnd);
        const auto [x0, x1] = span;
        const int n = 1 + (x1 - x0 - via) / via_pitch, first = (x0 + x1 - (n - 1) * via_pitch) / 2;
        for (int rail = gnd ? 0 : 1; rail <= rows_; rail += 2)  // row 0 is upright: VGND at y 0
            for (int k = 0; k < n; ++k) {
                const int cx = first + k * via_pitch, y = rail * f_.height;
                layout_.add(Layer::via1, {cx - via / 2, y - via / 2, cx + via / 2, y + via / 2});
            }
        const Rect r{x0, -end, x1, rows_ * f_.height + end};
        met2(net, r);
        bool& pinned = gnd ? pin_gnd : pin_pwr;
        if (!pinned)
            port(net, Layer::metal2, {x0, r.y0, x1, r.y0 + 2 * end}, geom::PortDir::inout, gnd ? "ground" : "power");
        pinned = true;
    }
    if (!pin_gnd || !pin_pwr) throw std::runtime_error("no room for the VGND and VPWR straps in " + layout_.name());
}

geom::Layout Block::finish() {
    for (size_t i = 0; i < met2_.size(); ++i)
        for (size_t j = i + 1; j < met2_.size(); ++j)
            if (met2_[i].first != met2_[j].first && !apart(met2_[i].second, met2_[j].second, t_["m2.2"]))
                throw std::logic_error("met2 of " + met2_[i].first + " and " + met2_[j].first + " too close in " +
                                       layout_.name());
    layout_.set_size(width_, rows_ * f_.height);
    layout_.set_block();
    return layout_;
}

}  // namespace array
