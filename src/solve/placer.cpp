// The layout model, solved with z3's optimiser.
//
// A leaf is a row of gate columns. Each column holds at most one nfet and one
// pfet on a shared vertical poly gate, with a diffusion column on either side
// (0.36 um column pitch from the rule table). The model chooses:
//   slot[c]    the column index of each gate (diffusion columns at slot-1,
//              slot+1); their order is the left-to-right order of the columns;
//   flip_n/p   which diffusion terminal of each device faces left;
//   lo/hi[n]   the leftmost and rightmost column that net n touches;
//   track[n]   the met1 track of every net that spans more than one column.
// Constraints:
//   - neighbours share a diffusion column (2 columns apart) when the facing
//     terminals carry the same net, in every row that has a device on both
//     sides; otherwise the diffusions break, and the gap follows difftap.3
//     (never one column in between: two diffusion columns a pitch apart);
//     Stated for every pair of columns: a pair with a column between is 4
//     apart anyway, so this is exact while a break needs at most 4;
//   - identical columns (fingers) keep their given order (symmetry breaking);
//   - two nets on one met1 track keep m1.2 between their wire ends;
//   - in each diffusion column the li1 stub of the nfet terminal (from its
//     contacts to its rail or track) stays li.3 below the pfet terminal's stub;
//   - a two-terminal internal node shared in diffusion needs no contact;
//   - a port without met1 keeps a frame track inside its li1 free of other nets'
//     met1 near its column (pin access for the router's mcon, docs/frame.md;
//     added only when the solution without it breaks it, see place(); then also in a
//     stronger form: every port keeps an li1 access, li1-only ports not in neighbouring columns);
//   - for balanced net pairs a -> b (the two nodes of a delay, --balance rf) the
//     rise and fall paths should see the same R: one output edge is driven
//     through a's nfet and b's pfet drains, the other through a's pfet and b's
//     nfet drains (both charge the same met1). After the width, the model
//     minimises |li1_dn(a) + li1_up(b) - li1_up(a) - li1_dn(b)|, where li1_dn/up
//     of a net = sum over its nfet/pfet drain pins of |track - contact|.
// Objective, lexicographic: fewest columns (cell width), then (if asked)
// the rise/fall wiring mismatch, then (if asked) the li1 + met1 wiring of the
// critical nets (Options::critical), then least met1 length; each improved by tightening a bound under a fixed z3 resource limit
// (deterministic, unlike a timer, so the same input always gives the same
// cell). The tool says whether the width was proven minimal.
#include "solve/placer.hpp"

#include <z3++.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <stdexcept>

namespace solve {

using cells::Circuit;
using cells::Device;

ContactSpan diff_contact(const rules::Frame& f, const rules::Table& t, bool n_row, int w) {
    const int li_keep = f.rail_li_half + t["li.3"] + t["li.5"];  // contact edge to rail li1
    if (n_row) return {std::max(f.ndiff_y0 + t["licon.5c"], li_keep), f.ndiff_y0 + w - t["licon.5c"]};
    return {f.pdiff_y1 - w + t["licon.5c"], std::min(f.pdiff_y1 - t["licon.5c"], f.height - li_keep)};
}

std::vector<Column> pair_columns(const Circuit& c) {
    std::vector<Column> cols;
    std::vector<bool> used(c.devices.size(), false);
    for (size_t i = 0; i < c.devices.size(); ++i) {
        if (used[i]) continue;
        used[i] = true;
        Column col;
        (cells::is_n(c.devices[i].kind) ? col.n : col.p) = static_cast<int>(i);
        for (size_t j = i + 1; j < c.devices.size(); ++j) {
            const Device& a = c.devices[i];
            const Device& b = c.devices[j];
            if (used[j] || cells::is_n(a.kind) == cells::is_n(b.kind) || a.gate != b.gate || a.l != b.l) continue;
            used[j] = true;
            (cells::is_n(b.kind) ? col.n : col.p) = static_cast<int>(j);
            break;
        }
        cols.push_back(col);
    }
    return cols;
}

namespace {

// The rise/fall mismatch descent gets this many step budgets: its steps are harder
// (sums of absolute stub lengths) and it runs once per balanced leaf.
constexpr unsigned kBalanceBudget = 8;
// The first placement (any that fits) gets this many step budgets.
constexpr unsigned kFirstBudget = 25;
const char* const kBudgetSpent = "no placement within the solver budget (raise --rlimit)";

std::string used_rlimit(const z3::solver& s) {
    const z3::stats st = s.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
        if (st.key(i) == "rlimit count") return std::to_string(st.uint_value(i));
    return "?";
}

struct Pin {
    int col;
    int dev;          // -1 for the gate pin
    bool n_row;
    bool terminal_a;  // which diffusion terminal
    std::string net;
};

// One solve; with pin_access the access rule below is a constraint, else it is only evaluated
// (Placement::pin_access says whether the result keeps it).
Placement solve_once(const Circuit& c, const rules::Frame& f, const rules::Table& t, const Options& o, bool pin_access) {
    const auto start = std::chrono::steady_clock::now();
    std::vector<Column> cols = pair_columns(c);
    const int C = static_cast<int>(cols.size());
    const int T = static_cast<int>(f.m1_tracks.size());
    const int pitch = f.col_pitch;
    const int diff_end = t["licon.1"] / 2 + t["licon.5c"];       // diff beyond a contact column centre
    const int wire_end = t["ct.1"] / 2 + t["m1.5"];             // met1 beyond an mcon centre
    const int d_share = 2;
    const int d_break = 2 + (2 * diff_end + t["difftap.3"] + pitch - 1) / pitch;
    const int m1_gap = (2 * wire_end + t["m1.2"] + pitch - 1) / pitch;

    if (d_break > 2 * d_share) throw std::logic_error("diffusion break wider than two columns is not modelled");

    z3::context z;
    z3::solver opt(z);
    z3::params prm(z);
    prm.set("random_seed", 1u);
    opt.set(prm);

    std::vector<z3::expr> slot, fn, fp;
    for (int i = 0; i < C; ++i) {
        const std::string s = std::to_string(i);
        slot.push_back(z.int_const(("slot" + s).c_str()));
        fn.push_back(z.bool_const(("flipn" + s).c_str()));
        fp.push_back(z.bool_const(("flipp" + s).c_str()));
        opt.add(slot[i] >= 1);
        if (cols[i].n < 0) opt.add(!fn[i]);
        if (cols[i].p < 0) opt.add(!fp[i]);
    }
    auto same_device = [&](int a, int b) {
        if (a < 0 || b < 0) return a == b;
        const Device &x = c.devices[a], &y = c.devices[b];
        return x.kind == y.kind && x.w == y.w && x.l == y.l && x.gate == y.gate &&
               ((x.a == y.a && x.b == y.b) || (x.a == y.b && x.b == y.a));
    };
    for (int i = 0; i < C; ++i)
        for (int j = i + 1; j < C; ++j)
            if (same_device(cols[i].n, cols[j].n) && same_device(cols[i].p, cols[j].p)) opt.add(slot[i] < slot[j]);

    // Terminal nets facing left/right, as net ids.
    std::map<std::string, int> id;
    auto net_id = [&](const std::string& n) {
        auto it = id.find(n);
        if (it != id.end()) return it->second;
        const int k = static_cast<int>(id.size());
        id[n] = k;
        return k;
    };
    auto side = [&](int dev, const z3::expr& flip, bool right) {
        const Device& d = c.devices[dev];
        const int a = net_id(d.a), b = net_id(d.b);
        return right ? z3::ite(flip, z.int_val(a), z.int_val(b)) : z3::ite(flip, z.int_val(b), z.int_val(a));
    };
    // Gate i left of gate j at distance d: a row with a device on both sides
    // shares one diffusion column (d = 2, same net) or breaks (d >= d_break);
    // in between, the two diffusion columns would sit one pitch apart.
    auto spaced = [&](int i, int j, const z3::expr& d) {
        z3::expr brk = z.bool_val(false);
        const bool both_n = cols[i].n >= 0 && cols[j].n >= 0, both_p = cols[i].p >= 0 && cols[j].p >= 0;
        if (both_n) brk = brk || side(cols[i].n, fn[i], true) != side(cols[j].n, fn[j], false);
        if (both_p) brk = brk || side(cols[i].p, fp[i], true) != side(cols[j].p, fp[j], false);
        z3::expr ok = d >= d_share && z3::implies(brk, d >= d_break);
        if (both_n || both_p) ok = ok && (d == d_share || d >= d_break);
        return ok;
    };
    for (int i = 0; i < C; ++i)
        for (int j = i + 1; j < C; ++j)
            opt.add((slot[j] > slot[i] && spaced(i, j, slot[j] - slot[i])) ||
                    (slot[i] > slot[j] && spaced(j, i, slot[i] - slot[j])));
    z3::expr width = z.int_const("width");
    for (int i = 0; i < C; ++i) opt.add(width >= slot[i] + 2);
    if (o.max_width > 0) opt.add(2 * f.col_x0 + (width - 1) * pitch <= o.max_width);

    // Pins: each gate, each diffusion terminal.
    std::vector<Pin> pins;
    std::vector<z3::expr> px;
    for (int i = 0; i < C; ++i) {
        const int g = cols[i].n >= 0 ? cols[i].n : cols[i].p;
        pins.push_back({i, -1, false, false, c.devices[g].gate});
        px.push_back(slot[i]);
        for (int dev : {cols[i].n, cols[i].p}) {
            if (dev < 0) continue;
            const bool n_row = dev == cols[i].n;
            const z3::expr& flip = n_row ? fn[i] : fp[i];
            pins.push_back({i, dev, n_row, true, c.devices[dev].a});
            px.push_back(slot[i] + z3::ite(flip, z.int_val(1), z.int_val(-1)));
            pins.push_back({i, dev, n_row, false, c.devices[dev].b});
            px.push_back(slot[i] + z3::ite(flip, z.int_val(-1), z.int_val(1)));
        }
    }

    // Net extents, tracks.
    std::set<std::string> nets;
    for (const Pin& p : pins)
        if (!cells::is_rail(p.net)) nets.insert(p.net);
    std::map<std::string, z3::expr> lo, hi, trk, spread;
    std::map<std::string, bool> contactless;  // candidate: shared internal node
    for (const std::string& n : nets) {
        lo.emplace(n, z.int_const(("lo_" + n).c_str()));
        hi.emplace(n, z.int_const(("hi_" + n).c_str()));
        trk.emplace(n, z.int_const(("trk_" + n).c_str()));
        opt.add(trk.at(n) >= 0 && trk.at(n) < T);
        z3::expr any_lo = z.bool_val(false), any_hi = z.bool_val(false);
        int gates = 0, terms = 0;
        for (size_t k = 0; k < pins.size(); ++k) {
            if (pins[k].net != n) continue;
            (pins[k].dev < 0 ? gates : terms)++;
            opt.add(lo.at(n) <= px[k] && px[k] <= hi.at(n));
            any_lo = any_lo || lo.at(n) == px[k];
            any_hi = any_hi || hi.at(n) == px[k];
        }
        opt.add(any_lo && any_hi);
        spread.emplace(n, hi.at(n) > lo.at(n));
        contactless[n] = gates == 0 && terms == 2 && !c.is_port(n);
    }
    auto routed = [&](const std::string& n) { return cells::is_rail(n) ? z.bool_val(false) : spread.at(n); };
    auto needs_contact = [&](const std::string& n) {
        return cells::is_rail(n) || !contactless.at(n) ? z.bool_val(true) : spread.at(n);
    };
    auto track_y = [&](const z3::expr& k) {
        z3::expr y = z.int_val(f.m1_tracks.back());
        for (int i = T - 2; i >= 0; --i) y = z3::ite(k == i, z.int_val(f.m1_tracks[i]), y);
        return y;
    };
    std::vector<std::string> nl(nets.begin(), nets.end());
    for (size_t a = 0; a < nl.size(); ++a)
        for (size_t b = a + 1; b < nl.size(); ++b) {
            const auto &m = nl[a], &n = nl[b];
            opt.add(z3::implies(spread.at(m) && spread.at(n) && trk.at(m) == trk.at(n),
                                hi.at(m) + m1_gap <= lo.at(n) || hi.at(n) + m1_gap <= lo.at(m)));
        }

    // li1 stubs in diffusion columns: nfet stub top below pfet stub bottom.
    const int li5 = t["li.5"], half = t["ct.1"] / 2;
    auto stub_top = [&](const Pin& p) {  // n-row pin
        const ContactSpan s = diff_contact(f, t, true, c.devices[p.dev].w);
        const int top = s.y1 + li5;
        if (p.net == cells::kVdd) return z.int_val(f.height);
        if (p.net == cells::kGnd) return z.int_val(top);
        z3::expr ty = track_y(trk.at(p.net)) + half;
        return z3::ite(routed(p.net) && ty > top, ty, z.int_val(top));
    };
    auto stub_bottom = [&](const Pin& p) {  // p-row pin
        const ContactSpan s = diff_contact(f, t, false, c.devices[p.dev].w);
        const int bot = s.y0 - li5;
        if (p.net == cells::kGnd) return z.int_val(0);
        if (p.net == cells::kVdd) return z.int_val(bot);
        z3::expr by = track_y(trk.at(p.net)) - half;
        return z3::ite(routed(p.net) && by < bot, by, z.int_val(bot));
    };
    for (size_t u = 0; u < pins.size(); ++u) {
        if (pins[u].dev < 0 || !pins[u].n_row) continue;
        for (size_t v = 0; v < pins.size(); ++v) {
            if (pins[v].dev < 0 || pins[v].n_row || pins[u].net == pins[v].net) continue;
            opt.add(z3::implies(px[u] == px[v] && needs_contact(pins[u].net) && needs_contact(pins[v].net),
                                stub_top(pins[u]) + t["li.3"] <= stub_bottom(pins[v])));
        }
    }

    // Pin access (docs/frame.md): a port without met1 is reached by the router's own mcon on
    // its li1 (one column), at a y the router tries: on its met1 grid, the li1's centre, or a
    // cut flush with the li1's end. The mcon's pad (a wire high, ct.1 + 2*m1.5 wide) keeps m1.2
    // from the other nets' met1 when no such wire runs on a track closer than a track pitch to
    // that y over the pin column or m1_gap-1 columns either side. A port of gate pads only may
    // instead extend its li1 to a free track outside it, ending flush with that track's cut.
    const int clear = f.m1_wire + t["m1.2"];
    auto free_at = [&](const std::string& n, int k, const z3::expr& col) {
        z3::expr ok = z.bool_val(true);
        for (const std::string& m : nets)
            if (m != n) ok = ok && !(spread.at(m) && trk.at(m) == k && hi.at(m) + m1_gap > col && col + m1_gap > lo.at(m));
        return ok;
    };
    auto free_track = [&](const std::string& n, int k) { return free_at(n, k, lo.at(n)); };
    // the heights a router tries for a cut in li1 [y0, y1]
    auto router_ys = [&](int y0, int y1) {
        std::vector<int> ys;
        for (int y : {(y0 + y1) / 2, y0 + half, y1 - half})
            if (y >= y0 + half && y <= y1 - half) ys.push_back(y);
        for (int g = f.grid_y0; g <= y1 - half; g += f.grid_pitch)
            if (g >= y0 + half) ys.push_back(g);
        return ys;
    };
    struct Access {
        std::string net;
        z3::expr as_drawn;                            // reachable without an extension
        std::vector<std::pair<int, z3::expr>> ext;    // (track outside the li1, free)
    };
    std::vector<Access> access;
    struct Span { int y0, y1; bool gates_only; };
    std::map<std::string, Span> pin_li;  // each port's li1 column
    for (const std::string& n : nets) {
        if (!c.is_port(n)) continue;
        Span sp{f.height, 0, true};
        for (const Pin& p : pins) {
            if (p.net != n) continue;
            ContactSpan s{f.pc_y - half, f.pc_y + half};
            if (p.dev >= 0) s = diff_contact(f, t, p.n_row, c.devices[p.dev].w), sp.gates_only = false;
            sp.y0 = std::min(sp.y0, s.y0 - li5), sp.y1 = std::max(sp.y1, s.y1 + li5);
        }
        pin_li[n] = sp;
    }
    for (const auto& [n, sp] : pin_li) {
        const int y0 = sp.y0, y1 = sp.y1;
        z3::expr reachable = spread.at(n);
        for (int y : router_ys(y0, y1)) {
            z3::expr ok = z.bool_val(true);
            for (int k = 0; k < T; ++k)
                if (std::abs(f.m1_tracks[k] - y) < clear) ok = ok && free_track(n, k);
            reachable = reachable || ok;
        }
        // The stronger form, asked for when a leaf is re-solved for pin access: a port with met1
        // also keeps a router height on the li1 of one of its pins (congested leaves: its met1
        // alone gave the router no usable pattern, DRT-0085), a cut pitch from its own mcons.
        if (pin_access) {
            z3::expr li = !spread.at(n);
            for (size_t q = 0; q < pins.size(); ++q) {
                if (pins[q].net != n) continue;
                ContactSpan cs{f.pc_y - half, f.pc_y + half};
                if (pins[q].dev >= 0) cs = diff_contact(f, t, pins[q].n_row, c.devices[pins[q].dev].w);
                for (int y : router_ys(cs.y0 - li5, cs.y1 + li5)) {
                    z3::expr ok = z3::abs(track_y(trk.at(n)) - y) >= t["ct.1"] + t["ct.2"];
                    for (int k = 0; k < T; ++k)
                        if (std::abs(f.m1_tracks[k] - y) < clear) ok = ok && free_at(n, k, px[q]);
                    li = li || ok;
                }
            }
            reachable = reachable && li;
        }
        Access acc{n, reachable, {}};
        for (int k = 0; sp.gates_only && k < T; ++k) {
            const int ty = f.m1_tracks[k];
            if (ty + half < y1 && ty - half > y0) continue;
            // the extension's pad is then the only access: no other li1-only port's li1 near
            // that height in the next columns (its own pad could not keep m1.2 from it)
            z3::expr ok = free_track(n, k);
            for (const auto& [m, o] : pin_li)
                if (m != n && o.y0 < ty + clear && o.y1 > ty - clear)
                    ok = ok && !(!spread.at(m) && lo.at(m) + m1_gap > lo.at(n) && lo.at(n) + m1_gap > lo.at(m));
            acc.ext.emplace_back(k, ok);
        }
        for (const auto& [k, ok] : acc.ext) reachable = reachable || ok;
        if (pin_access) opt.add(reachable);
        access.push_back(acc);
    }
    // Stronger form, too: two ports without met1 stay m1_gap columns apart (the router's pads on
    // neighbouring li1 columns are 0.07 um apart: no access pattern for both, DRT-0085).
    if (pin_access)
        for (auto a = pin_li.begin(); a != pin_li.end(); ++a)
            for (auto b = std::next(a); b != pin_li.end(); ++b) {
                const std::string &m = a->first, &n = b->first;
                opt.add(!(!spread.at(m) && !spread.at(n) && lo.at(m) + m1_gap > lo.at(n) && lo.at(n) + m1_gap > lo.at(m)));
            }

    // Wiring per net: met1 span and li1 stub lengths (balance, report).
    auto anchor = [&](const Pin& p) {  // y where the pin's li1 starts
        if (p.dev < 0) return f.pc_y;
        const ContactSpan s = diff_contact(f, t, p.n_row, c.devices[p.dev].w);
        return (s.y0 + s.y1) / 2;
    };
    // li1 of net n from its pins to its track: every pin, or only the nfet (pull-down) or
    // pfet (pull-up) diffusion pins.
    enum class Pins { all, pull_down, pull_up };
    auto li_len = [&](const std::string& n, Pins which = Pins::all) {
        z3::expr sum = z.int_val(0);
        const z3::expr ty = track_y(trk.at(n));
        for (const Pin& p : pins) {
            if (p.net != n) continue;
            if (which != Pins::all && (p.dev < 0 || p.n_row != (which == Pins::pull_down))) continue;
            const z3::expr d = ty - anchor(p);
            sum = sum + z3::ite(d >= 0, d, -d);
        }
        return z3::ite(spread.at(n), sum, z.int_val(0));
    };
    auto m1_len = [&](const std::string& n) { return z3::ite(spread.at(n), hi.at(n) - lo.at(n), z.int_val(0)); };
    auto absd = [&](const z3::expr& x, const z3::expr& y) { return z3::ite(x >= y, x - y, y - x); };
    z3::expr mismatch = z.int_val(0);
    for (const auto& [a, b] : o.balance) {
        if (!nets.count(a) || !nets.count(b)) throw std::invalid_argument("balance: no net " + (nets.count(a) ? b : a));
        // a -> b are the two nodes of a two-inverter delay: one output edge runs through a's
        // pull-down and b's pull-up, the other through a's pull-up and b's pull-down. Both
        // edges charge the same nets (same met1); their li1 from the driving drains differs.
        mismatch = mismatch + absd(li_len(a, Pins::pull_down) + li_len(b, Pins::pull_up),
                                   li_len(a, Pins::pull_up) + li_len(b, Pins::pull_down));
    }

    z3::expr wire = z.int_val(0);
    for (const std::string& n : nets) wire = wire + (hi.at(n) - lo.at(n));

    // First any placement, then descend: each step asks for a narrower cell, then a shorter met1
    // total. Every check runs under a z3 resource count, never a clock, so a loaded machine writes
    // the same cell. The first placement gets kFirstBudget step budgets; running out of it is an
    // error, never a different cell. IXSLICE_RLIMIT_STATS prints the count that placement used.
    const int w_max = d_break * (C - 1) + 3;
    opt.add(width <= w_max);
    auto budget = [&](unsigned rlimit) {
        z3::params rp(z);
        rp.set("rlimit", rlimit);
        opt.set(rp);
    };
    budget(o.step_rlimit * kFirstBudget);
    const z3::check_result first = opt.check();
    if (std::getenv("IXSLICE_RLIMIT_STATS")) std::fprintf(stderr, "first-check %s\n", used_rlimit(opt).c_str());
    if (first == z3::unsat) throw std::runtime_error("unsatisfiable");
    if (first != z3::sat) throw std::runtime_error(kBudgetSpent);
    z3::model m = opt.get_model();
    auto descend = [&](const z3::expr& cost, unsigned rlimit) {  // true when the last step proved no better exists
        for (int best = m.eval(cost, true).get_numeral_int();;) {
            budget(rlimit);
            z3::expr_vector bound(z);
            bound.push_back(cost < best);
            const z3::check_result r = opt.check(bound);
            if (r != z3::sat) return r == z3::unsat;
            m = opt.get_model();
            best = m.eval(cost, true).get_numeral_int();
        }
    };
    const bool width_proven = descend(width, o.step_rlimit);
    opt.add(width == m.eval(width, true));
    if (!o.balance.empty()) {
        descend(mismatch, o.step_rlimit * kBalanceBudget);
        opt.add(mismatch == m.eval(mismatch, true));
    }
    if (!o.critical.empty()) {
        z3::expr crit = z.int_val(0);
        for (const std::string& n : o.critical) {
            if (!nets.count(n)) throw std::invalid_argument("critical: no net " + n);
            crit = crit + li_len(n) + m1_len(n) * pitch;
        }
        descend(crit, o.step_rlimit);
        opt.add(crit == m.eval(crit, true));
    }
    descend(wire, o.step_rlimit);
    auto val = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
    Placement pl;
    for (int i = 0; i < C; ++i) {
        cols[i].slot = val(slot[i]);
        cols[i].flip_n = m.eval(fn[i], true).is_true();
        cols[i].flip_p = m.eval(fp[i], true).is_true();
    }
    std::sort(cols.begin(), cols.end(), [](const Column& a, const Column& b) { return a.slot < b.slot; });
    pl.columns = cols;
    pl.slots = val(width);
    pl.width_proven = width_proven;
    for (const std::string& n : nets)
        if (m.eval(spread.at(n), true).is_true()) pl.track[n] = val(trk.at(n));
    for (const std::string& n : nets)
        pl.wiring[n] = {val(li_len(n)), val(m1_len(n)) * pitch, val(li_len(n, Pins::pull_down)), val(li_len(n, Pins::pull_up))};
    // Without the rule: kept if every port is reachable as drawn. With it: a port that is not
    // gets its li1 extended to the first free track outside it.
    pl.pin_access = true;
    for (const Access& a : access) {
        if (m.eval(a.as_drawn, true).is_true()) continue;
        pl.pin_access = pin_access;
        for (const auto& [k, ok] : a.ext)
            if (pin_access && m.eval(ok, true).is_true()) {
                pl.pin_track[a.net] = k;
                break;
            }
    }
    pl.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return pl;
}

}  // namespace

// The pin access rule is solved for only when the free solution breaks it: a leaf that keeps it
// anyway keeps the layout it had before the rule existed.
Placement place(const Circuit& c, const rules::Frame& f, const rules::Table& t, const Options& o) {
    Placement pl = solve_once(c, f, t, o, false);
    if (pl.pin_access) return pl;
    const double first = pl.seconds;
    pl = solve_once(c, f, t, o, true);
    pl.seconds += first;
    return pl;
}

}  // namespace solve
