#include "cells/row.hpp"

#include <algorithm>
#include <map>
#include <stdexcept>

namespace cells {

using geom::Layer;
using geom::Layout;
using geom::PortDir;
using geom::Rect;

int row_width(const rules::Frame& f, int content) { return std::max(1, (content + f.site - 1) / f.site) * f.site; }

void draw_frame(Layout& l, const rules::Frame& f, const rules::Table& t, Implants bands) {
    const int W = l.width(), H = f.height;
    const int half = t["ct.1"] / 2;
    l.add(Layer::nwell, {-f.well_ext, f.nwell_y0, W + f.well_ext, H + f.well_ext});
    l.add(Layer::pwell, {0, -f.well_ext, W, f.nwell_y0});
    for (int y : {0, H}) {
        l.add(Layer::metal1, {0, y - f.rail_m1_half, W, y + f.rail_m1_half});
        l.add(Layer::locali, {0, y - f.rail_li_half, W, y + f.rail_li_half});
        for (int x = f.site / 2; x < W; x += f.site) l.add(Layer::viali, {x - half, y - half, x + half, y + half});
    }
    l.port({kVdd, Layer::metal1, {0, H - f.rail_m1_half, W, H + f.rail_m1_half}, PortDir::inout, "power"});
    l.port({kGnd, Layer::metal1, {0, -f.rail_m1_half, W, f.rail_m1_half}, PortDir::inout, "ground"});
    const int s = rules::um(0.1);
    l.port({"VPB", Layer::nwell, {s, H - 2 * s, 2 * s, H - s}, PortDir::inout, "power"});
    l.port({"VNB", Layer::pwell, {s, -s, 2 * s, 0}, PortDir::inout, "ground"});
    const int e = f.well_ext;
    l.hint("HVTP", {-f.hvtp_ext, f.hvtp_y0, W + f.hvtp_ext, f.hvtp_y1});
    if (bands == Implants::logic) {
        l.hint("NSDM", {0, -e, W, f.nsdm_y1});
        l.hint("PSDM", {0, f.psdm_y0, W, H + e});
        l.hint("NPC", {0, f.npc_y0, W, f.npc_y1});
    } else {  // taps: p+ tap in the lower band, n+ tap in the upper band
        l.hint("NSDM", {0, -e, W, e});
        l.hint("NSDM", {0, f.nwell_y0 + rules::um(0.09), W, H - e});
        l.hint("PSDM", {0, e, W, f.npc_y0});
        l.hint("PSDM", {0, H - e, W, H + e});
    }
}

namespace {

struct Span {
    int y0, y1;
    void add(int a, int b) { y0 = std::min(y0, a), y1 = std::max(y1, b); }
};

Layer device_layer(Kind k) {
    switch (k) {
        case Kind::nfet_lvt: return Layer::nmoslvt;
        case Kind::nfet: return Layer::nmos;
        case Kind::pfet: return Layer::pmos;
        case Kind::pfet_hvt: return Layer::pmoshvt;
    }
    return Layer::nmos;
}

}  // namespace

Layout draw_placed(const Circuit& c, const solve::Placement& p, const rules::Frame& f, const rules::Table& t) {
    const int pitch = f.col_pitch;
    const int content = 2 * f.col_x0 + (p.slots - 1) * pitch;
    const int W = row_width(f, content);
    const int x0 = f.col_x0 + (W - content) / 2;
    auto X = [&](int slot) { return x0 + slot * pitch; };
    const int half = t["licon.1"] / 2, li5 = t["li.5"];
    const int diff_end = half + t["licon.5c"];
    const int wire_end = t["ct.1"] / 2 + t["m1.5"];

    Layout l(c.name, W, f.height);
    draw_frame(l, f, t, Implants::logic);
    // LVTN as a full-width band over the nfet half (like NSDM): Magic's own LVTN stops
    // inside the cell and leaves lvtn.2 gaps between mirrored rows that share VGND.
    int lvt = 0, nfets = 0;
    for (const Device& d : c.devices)
        if (is_n(d.kind)) nfets++, lvt += d.kind == Kind::nfet_lvt;
    if (lvt > 0 && lvt != nfets) throw std::invalid_argument(c.name + ": mixes lvt and standard nfets; the LVTN band would cover both");
    if (lvt > 0) l.hint("LVTN", {0, -f.well_ext, W, f.nsdm_y1});

    // Count gate and diffusion pins per net (for contact-less shared nodes).
    std::map<std::string, int> gates, terms;
    for (const Device& d : c.devices) gates[d.gate]++, terms[d.a]++, terms[d.b]++;
    auto track_y = [&](const std::string& n) { return f.m1_tracks.at(p.track.at(n)); };
    auto routed = [&](const std::string& n) { return p.track.count(n) > 0; };

    std::map<std::pair<int, std::string>, Span> li;  // (slot, net) -> li1 stub
    std::map<std::string, std::pair<int, int>> reach;  // net -> first/last slot with an mcon
    auto stub = [&](int slot, const std::string& net, int y0, int y1) {
        if (is_rail(net)) (net == kGnd ? y0 : y1) = net == kGnd ? 0 : f.height;
        if (routed(net)) {
            const int ty = track_y(net);
            y0 = std::min(y0, ty - half), y1 = std::max(y1, ty + half);
            auto it = reach.find(net);
            if (it == reach.end()) reach[net] = {slot, slot};
            else it->second = {std::min(it->second.first, slot), std::max(it->second.second, slot)};
        }
        auto it = li.find({slot, net});
        if (it == li.end()) li[{slot, net}] = {y0, y1};
        else it->second.add(y0, y1);
    };

    for (const solve::Column& col : p.columns) {
        const int g = X(col.slot);
        const Device& gd = c.devices[col.n >= 0 ? col.n : col.p];
        const int L = gd.l;
        // Poly: through both devices, or from the device to the contact pad.
        const int pad_y0 = f.pc_y - half - t["licon.8a"], pad_y1 = f.pc_y + half + t["licon.8a"];
        int py0 = pad_y0, py1 = pad_y1;
        for (int dev : {col.n, col.p}) {
            if (dev < 0) continue;
            const Device& d = c.devices[dev];
            const bool n = dev == col.n;
            if (d.l != L) throw std::logic_error("devices in one column differ in L");
            const int dy0 = n ? f.ndiff_y0 : f.pdiff_y1 - d.w, dy1 = n ? f.ndiff_y0 + d.w : f.pdiff_y1;
            l.add(n ? Layer::ndiff : Layer::pdiff, {X(col.slot - 1) - diff_end, dy0, X(col.slot + 1) + diff_end, dy1});
            l.add(device_layer(d.kind), {g - L / 2, dy0, g + L - L / 2, dy1});
            if (n) py0 = dy0 - t["poly.8"];
            else py1 = dy1 + t["poly.8"];
            const bool flip = n ? col.flip_n : col.flip_p;
            const solve::ContactSpan cs = solve::diff_contact(f, t, n, d.w);
            for (const auto& [net, dx] : {std::pair{d.a, flip ? 1 : -1}, std::pair{d.b, flip ? -1 : 1}}) {
                const bool shared_node = !is_rail(net) && !c.is_port(net) && gates[net] == 0 && terms[net] == 2 && !routed(net);
                if (shared_node) continue;
                const int x = X(col.slot + dx);
                l.add(n ? Layer::ndiffc : Layer::pdiffc, {x - half, cs.y0, x + half, cs.y1});
                stub(col.slot + dx, net, cs.y0 - li5, cs.y1 + li5);
            }
        }
        l.add(Layer::poly, {g - L / 2, py0, g + L - L / 2, py1});
        const int pad_x = half + t["licon.8"];
        l.add(Layer::poly, {g - pad_x, pad_y0, g + pad_x, pad_y1});
        l.add(Layer::polycont, {g - half, f.pc_y - half, g + half, f.pc_y + half});
        stub(col.slot, gd.gate, f.pc_y - half - li5, f.pc_y + half + li5);
    }

    // pin access: a gate-pad port's li1 ends flush with the cut of a free track (docs/frame.md)
    for (const auto& [net, k] : p.pin_track)
        for (auto& [key, s] : li)
            if (key.second == net) s.add(f.m1_tracks[k] - half, f.m1_tracks[k] + half);
    std::map<std::string, std::vector<int>> pads;  // net -> x of its mcons
    for (const auto& [key, s] : li) {
        const int x = X(key.first);
        l.add(Layer::locali, {x - half, s.y0, x + half, s.y1});
        if (routed(key.second)) {
            const int ty = track_y(key.second);
            l.add(Layer::viali, {x - half, ty - half, x + half, ty + half});
            pads[key.second].push_back(x);
        }
    }
    // met1 pads over the mcons (m1.4/m1.5); pads closer than m1.2 merge (no notch in the wire)
    for (auto& [net, xs] : pads) {
        std::sort(xs.begin(), xs.end());
        const int ty = track_y(net);
        for (size_t i = 0; i < xs.size();) {
            size_t j = i;
            while (j + 1 < xs.size() && xs[j + 1] - xs[j] - 2 * wire_end < t["m1.2"]) ++j;
            l.add(Layer::metal1, {xs[i] - wire_end, ty - f.m1_wire / 2, xs[j] + wire_end, ty + f.m1_wire / 2});
            i = j + 1;
        }
    }
    for (const auto& [net, r] : reach) {
        const int ty = track_y(net);
        // the wire between pads at met1's minimum width: room for a via1 landing between two tracks
        l.add(Layer::metal1, {X(r.first), ty - t["m1.1"] / 2, X(r.second), ty + t["m1.1"] / 2});
    }
    for (const PortSpec& ps : c.ports) {
        auto best = std::find_if(li.begin(), li.end(), [&](const auto& kv) { return kv.first.second == ps.net; });
        if (best == li.end()) throw std::logic_error("port " + ps.net + " of " + c.name + " touches no device");
        const Span s = best->second;
        const int x = X(best->first.first);
        l.port({ps.net, Layer::locali, {x - half, s.y0, x + half, s.y1}, ps.dir, "signal"});
    }
    return l;
}

}  // namespace cells
