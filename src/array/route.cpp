#include "array/route.hpp"

#include <z3++.h>

#include <algorithm>
#include <map>
#include <tuple>
#include <stdexcept>

#include "array/landing.hpp"

namespace array {

using geom::Layer;
using geom::Rect;

namespace {

struct Shape {
    Layer layer;
    Rect r;
};

// One way to route a net: trunk on `layer` (3 or 4), track `track` of row `row`.
struct Option {
    int row, layer, track;
    std::vector<Shape> shapes;
    Rect box;
};

struct Sizes {
    int v2, v2_m2, v2_m3;  // via2 drawn, met2 extra beyond it (one direction), met3 margin around it
    int v3, v3_m3, v3_m4;  // via3 drawn, met3 extra beyond it (one direction), met4 margin around it
    int m3_trunk, m4_trunk, pad3_w, pad3_h, min_len3, min_len4, m3_space, pitch, pitch2;
    explicit Sizes(const rules::Table& t, int row_h) {
        v2 = t["via2.1a"] + 2 * t["via2.4"];
        v2_m2 = t["via2.4a"] - t["via2.4"];
        v2_m3 = t["m3.4"] - t["via2.4"];
        v3 = t["via3.1"] + 2 * t["via3.4"];
        v3_m3 = t["via3.5"] - t["via3.4"];
        v3_m4 = t["m4.3"] - t["via3.4"];
        m3_trunk = std::max(t["m3.1"], v2 + 2 * v2_m3);
        m4_trunk = std::max(t["m4.1"], v3 + 2 * v3_m4);
        pad3_h = std::max(v3 + 2 * v3_m3, v2 + 2 * v2_m3);  // the via3's one-direction extra in y
        pad3_w = std::max({v3, v2 + 2 * v2_m3, (t["m3.6"] + pad3_h - 1) / pad3_h});
        pad3_w += pad3_w % 2;  // drawn as centre +- half
        min_len3 = (t["m3.6"] + m3_trunk - 1) / m3_trunk;
        min_len4 = (t["m4.4a"] + m4_trunk - 1) / m4_trunk;
        m3_space = t["m3.2"];
        const int need = std::max({m3_trunk, pad3_h, m4_trunk}) + std::max(t["m3.2"], t["m4.2"]);
        pitch = row_h / (row_h / need);  // whole tracks per row, spread evenly (also across rows)
        pitch2 = row_h / (row_h / (v2 + t["m2.2"]));  // met2 trunks: as wide as a stub
    }
};

Rect join(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}
// A horizontal bar x0..x1 around y, at least min_len long.
// A terminal's met2 stub from its landing to height y: as wide as via2 and the landing.
Rect stub(const Term& tm, int y0, int y1, int half) {
    Rect r{tm.x - half, std::min(tm.y, y0), tm.x + half, std::max(tm.y, y1)};
    return tm.pad.x1 > tm.pad.x0 ? join(r, tm.pad) : r;
}

Rect bar(int x0, int x1, int y, int h, int min_len, int w) {
    if (x1 - x0 < min_len) {
        const int add = min_len - (x1 - x0);
        x0 -= add / 2, x1 += add - add / 2;
        if (x0 < 0) x1 -= x0, x0 = 0;
        if (x1 > w) x0 -= x1 - w, x1 = w;
    }
    return {x0, y - h / 2, x1, y + h - h / 2};
}

// pad_track[j] >= 0: terminal j's via stack (met4 trunks) sits on that track, joined to the trunk by met4.
Option make_option(const Net& n, int row, int layer, int track, const Sizes& s, int row_h, int w,
                   const std::vector<int>& pad_track = {}) {
    Option o{row, layer, track, {}, {}};
    const int h2 = s.v2 / 2;
    int x0 = w, x1 = 0;
    if (layer == 2) {  // a met2 trunk, as wide as a stub, joined by the stubs without vias
        const int y = row * row_h + s.pitch2 / 2 + track * s.pitch2;
        for (const Term& tm : n.terms) {
            o.shapes.push_back({Layer::metal2, stub(tm, y - h2, y + h2, h2)});
            x0 = std::min(x0, tm.x), x1 = std::max(x1, tm.x);
        }
        o.shapes.push_back({Layer::metal2, {x0 - h2, y - h2, x1 + h2, y + h2}});
        o.box = o.shapes.front().r;
        for (const Shape& sh : o.shapes) o.box = join(o.box, sh.r);
        return o;
    }
    const int y_trunk = row * row_h + s.pitch / 2 + track * s.pitch;
    std::vector<Rect> pads3;
    for (size_t j = 0; j < n.terms.size(); ++j) {
        const Term& tm = n.terms[j];
        const int y = j < pad_track.size() && pad_track[j] >= 0 ? row * row_h + s.pitch / 2 + pad_track[j] * s.pitch : y_trunk;
        if (y != y_trunk)
            o.shapes.push_back({Layer::metal4, {tm.x - s.m4_trunk / 2, std::min(y, y_trunk) - s.m4_trunk / 2,
                                                tm.x + s.m4_trunk / 2, std::max(y, y_trunk) + s.m4_trunk / 2}});
        o.shapes.push_back({Layer::metal2, stub(tm, y - h2 - s.v2_m2, y + h2 + s.v2_m2, h2)});
        o.shapes.push_back({Layer::via2, {tm.x - h2, y - h2, tm.x + h2, y + h2}});
        if (layer == 4) {
            o.shapes.push_back({Layer::via3, {tm.x - s.v3 / 2, y - s.v3 / 2, tm.x + s.v3 / 2, y + s.v3 / 2}});
            pads3.push_back({tm.x - s.pad3_w / 2, y - s.pad3_h / 2, tm.x + s.pad3_w / 2, y + s.pad3_h / 2});
        }
        x0 = std::min(x0, tm.x), x1 = std::max(x1, tm.x);
    }
    // met3 pads under via3 of one net closer than met3 spacing become one bar
    std::sort(pads3.begin(), pads3.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
    for (size_t i = 0; i < pads3.size(); ++i) {
        Rect p = pads3[i];
        while (i + 1 < pads3.size() && pads3[i + 1].x0 < p.x1 + s.m3_space) p = join(p, pads3[++i]);
        o.shapes.push_back({Layer::metal3, p});
    }
    const int half = (layer == 3 ? s.m3_trunk : s.m4_trunk) / 2;
    x0 -= half, x1 += half;
    o.shapes.push_back({layer == 3 ? Layer::metal3 : Layer::metal4,
                        bar(x0, x1, y_trunk, layer == 3 ? s.m3_trunk : s.m4_trunk, layer == 3 ? s.min_len3 : s.min_len4, w)});
    o.box = o.shapes.front().r;
    for (const Shape& sh : o.shapes) o.box = join(o.box, sh.r);
    return o;
}

// Spacing of the routing metals (met2..met4), read once from the rule table.
struct Spacing {
    int m2, m3, m4, widest;
    explicit Spacing(const rules::Table& t)
        : m2(t["m2.2"]), m3(t["m3.2"]), m4(t["m4.2"]), widest(std::max({m2, m3, m4})) {}
    int of(Layer l) const { return l == Layer::metal2 ? m2 : l == Layer::metal3 ? m3 : l == Layer::metal4 ? m4 : -1; }
};

bool touch(const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

// Two options clash if their metal breaks a spacing rule: between nets, or between two edges
// of one net that come close without joining (Magic's spacing rules are not net-aware).
bool clash(const Option& a, const Option& b, bool same_net, const Spacing& sp) {
    if (apart(a.box, b.box, sp.widest)) return false;
    for (const Shape& x : a.shapes)
        for (const Shape& y : b.shapes)
            if (x.layer == y.layer && sp.of(x.layer) >= 0 && !apart(x.r, y.r, sp.of(x.layer)) && !(same_net && touch(x.r, y.r)))
                return true;
    return false;
}

// A net's terminals in x order, joined pairwise: each pair is routed on its own trunk.
std::vector<Net> edges(const std::vector<Net>& nets) {
    std::vector<Net> out;
    for (const Net& n : nets) {
        std::vector<Term> ts = n.terms;
        std::sort(ts.begin(), ts.end(), [](const Term& a, const Term& b) { return std::tie(a.x, a.row) < std::tie(b.x, b.row); });
        for (size_t i = 0; i + 1 < std::max<size_t>(ts.size(), 2); ++i) {
            Net e{n.name, {ts[i]}, i == 0 ? n.port : "", n.dir};
            if (i + 1 < ts.size()) e.terms.push_back(ts[i + 1]);
            out.push_back(e);
        }
    }
    return out;
}

}  // namespace

void route(Block& b, const std::vector<Net>& all, int w, const rules::Table& t) {
    const std::vector<Net> nets = edges(all);
    const int H = b.row_height();
    const Sizes s(t, H);
    const int tracks = H / s.pitch;
    // Options of every net that keep clear of the met2 already drawn (other nets' landings, lines).
    std::vector<std::vector<Option>> opts(nets.size());
    for (size_t i = 0; i < nets.size(); ++i) {
        std::vector<int> rows;
        for (const Term& tm : nets[i].terms) rows.push_back(tm.row);
        std::sort(rows.begin(), rows.end());
        rows.erase(std::unique(rows.begin(), rows.end()), rows.end());
        for (int row : rows)
            for (int layer : {2, 3, 4})
                for (int k = 0; k < (layer == 2 ? H / s.pitch2 : tracks); ++k)
                    for (int jog = 0; jog < (layer == 4 ? 2 * tracks + 1 : 1); ++jog) {
                        std::vector<int> pt;  // met4: terminal (jog-1)/tracks's via stack on track (jog-1)%tracks
                        if (jog > 0) {
                            if ((jog - 1) % tracks == k || (jog - 1) / tracks >= (int)nets[i].terms.size()) continue;
                            pt.assign(nets[i].terms.size(), -1);
                            pt[(jog - 1) / tracks] = (jog - 1) % tracks;
                        }
                        Option o = make_option(nets[i], row, layer, k, s, H, w, pt);
                        bool ok = true;
                        for (const auto& [net, r] : b.met2_shapes())
                            if (net != nets[i].name)
                                for (const Shape& sh : o.shapes) ok &= sh.layer != Layer::metal2 || apart(sh.r, r, t["m2.2"]);
                        if (ok) opts[i].push_back(std::move(o));
                    }
        if (opts[i].empty()) throw std::runtime_error("net " + nets[i].name + ": every track is blocked by a landing");
    }
    // Track assignment, bottom up in windows of kWindow rows: the edges whose lowest row is in the
    // window are solved together (z3: no two chosen options clash, met3 before met4), and the
    // choices of those in its first kStep rows are kept (all of them in the window that reaches the
    // top row); an option that clashes with a kept choice is out. One problem over every row grows
    // too fast for z3 (add6: 37 s; add16 did not finish in 35 min); up to kWindow rows (add4) it is
    // that one problem.
    constexpr int kWindow = 4, kStep = 2;
    const Spacing sp(t);
    std::vector<int> low(nets.size()), chosen(nets.size(), -1);
    int top = 0;
    for (size_t i = 0; i < nets.size(); ++i) {
        low[i] = nets[i].terms.front().row;
        for (const Term& tm : nets[i].terms) low[i] = std::min(low[i], tm.row);
        top = std::max(top, low[i]);
    }
    for (int r = 0; r <= top; r += kStep) {
        const bool last = r + kWindow - 1 >= top;
        const int keep_below = last ? top + 1 : r + kStep;  // rows whose choices this window keeps
        std::vector<size_t> win;
        for (size_t i = 0; i < nets.size(); ++i)
            if (chosen[i] < 0 && low[i] < r + kWindow) win.push_back(i);
        z3::context c;
        z3::optimize solver(c);
        std::vector<std::vector<size_t>> cand(win.size());  // options of win[w] clear of the kept choices
        std::vector<std::vector<z3::expr>> x(win.size());
        for (size_t w = 0; w < win.size(); ++w) {
            const size_t i = win[w];
            z3::expr_vector any(c);
            for (size_t k = 0; k < opts[i].size(); ++k) {
                bool ok = true;
                for (size_t j = 0; j < nets.size() && ok; ++j)
                    if (chosen[j] >= 0) ok = !clash(opts[i][k], opts[j][chosen[j]], nets[i].name == nets[j].name, sp);
                if (!ok) continue;
                cand[w].push_back(k);
                x[w].push_back(c.bool_const((nets[i].name + "_" + std::to_string(k)).c_str()));
                any.push_back(x[w].back());
                if (opts[i][k].layer == 4) solver.add_soft(!x[w].back(), 1);  // met3 where it fits
            }
            solver.add(z3::mk_or(any));
        }
        for (size_t v = 0; v < win.size(); ++v)
            for (size_t w = v + 1; w < win.size(); ++w) {
                const bool same = nets[win[v]].name == nets[win[w]].name;
                for (size_t a = 0; a < cand[v].size(); ++a)
                    for (size_t bb = 0; bb < cand[w].size(); ++bb)
                        if (clash(opts[win[v]][cand[v][a]], opts[win[w]][cand[w][bb]], same, sp))
                            solver.add(!x[v][a] || !x[w][bb]);
            }
        if (solver.check() != z3::sat)
            throw std::runtime_error("no track assignment routes every net of " + b.name() + " (rows " +
                                     std::to_string(r) + "-" + std::to_string(std::min(top, r + kWindow - 1)) + ")");
        const z3::model m = solver.get_model();
        for (size_t w = 0; w < win.size(); ++w) {
            if (low[win[w]] >= keep_below) continue;
            size_t k = 0;
            while (!m.eval(x[w][k], true).is_true()) ++k;
            chosen[win[w]] = static_cast<int>(cand[w][k]);
        }
        if (last) break;
    }
    for (size_t i = 0; i < nets.size(); ++i) {
        const Option& o = opts[i][chosen[i]];
        for (const Shape& sh : o.shapes) {
            if (sh.layer == Layer::metal2) b.met2(nets[i].name, sh.r);
            else b.paint(sh.layer, sh.r);
        }
        if (!nets[i].port.empty())  // the trunk carries the port
            b.port(nets[i].port, o.shapes.back().layer, o.shapes.back().r, nets[i].dir, "signal");
    }
}

void add_term(Parts& nets, const std::string& key, const Term& tm) {
    Net& n = nets[key];
    n.name = key.substr(0, key.find('/'));
    n.terms.push_back(tm);
}

void land_term(Block& b, Parts& nets, const std::string& key, const Landing& l, int row, const Slot& s) {
    b.landing(key.substr(0, key.find('/')), l, row, s);
    const Rect v = b.place(l.via, row, s);
    add_term(nets, key, {row, (v.x0 + v.x1) / 2, (v.y0 + v.y1) / 2, b.place(l.m2, row, s)});
}

void add_riser(const Block& b, Parts& nets, const std::string& below, const std::string& above, int row, int x) {
    const int y = (row + 1) * b.row_height();
    add_term(nets, below, {row, x, y, {}});
    add_term(nets, above, {row + 1, x, y, {}});
}

geom::Layout route_and_finish(Block& b, const Parts& nets, int w, const rules::Table& t) {
    std::vector<Net> all;
    for (const auto& [key, n] : nets) all.push_back(n);
    route(b, all, w, t);
    b.power_straps();
    return b.finish();
}

}  // namespace array
