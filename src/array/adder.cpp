// The self-timed CMMF adder (thesis sec. 4.5, docs/array.md): one bit per row,
//   tap P tap E tap D tap C tap S tap Q tap
// P pulsegen (EN_i -> PC_i), E enable (EN_i, PC_i -> ENO_i), D dly_trim_1_2_4 (ENO_i -> EN_i+1,
// the matched delay, trim bits T0..T2 on vertical met2 lines through every row), C cmmf_carry
// (A_i, B_i, C_i, EN_i, PC_i -> CO = C_i+1, CON_i), S cmmf_sum (EN_i+1, PS_i -> S_i), Q pulsegen_sum
// (EN_i+1 -> PS_i, a pulse ~2.8x the carry's: the sum's 3I/2.5I decision is slow at ss): the sum
// is released and evaluates once its own bit's carry is complete, as the thesis' sum (initialised
// by the next stage's enable, PS_i from EN_i+1).
// EN_0 = pin EN, C_0 = CI; EN_N = DONE (completion), C_N = CO. Pins A_i, B_i, S_i and those are
// labels on the nets' trunks. Every net but T0..T2 is routed by route.cpp.
#include <cstdio>
#include <stdexcept>

#include "array/array.hpp"
#include "array/route.hpp"

namespace array {

using geom::Layer;
using geom::Rect;

namespace {

constexpr const char* kTrim = "dly_trim_1_2_4";
const std::vector<std::string> kTrimBits{"T0", "T1", "T2"};

}  // namespace

geom::Layout adder(const Spec& s, const rules::Frame& f, const rules::Table& t) {
    if (s.timing != "dly_trim")
        throw std::invalid_argument("slice cmmf needs --timing dly_trim (the matched delay between stages)");
    const LeafView tap = read_leaf("tap", s.leaves), pg = read_leaf("pulsegen", s.leaves),
                   en = read_leaf("enable", s.leaves), dly = read_leaf(kTrim, s.leaves),
                   car = read_leaf("cmmf_carry", s.leaves), sum = read_leaf("cmmf_sum", s.leaves),
                   pgs = read_leaf("pulsegen_sum", s.leaves);

    // Landings in leaf coordinates, the same in every row (odd rows mirror them); the carry's CO
    // starts a riser to the row above, so it has a second landing for odd rows.
    const Landings l_pg = land_all(pg, {"EN", "PC"}, {}, t), l_pgs = land_all(pgs, {"EN", "PC"}, {}, t),
                   l_en = land_all(en, {"EN", "PC", "ENO"}, {}, t);
    std::vector<std::string> dly_pins = kTrimBits;
    dly_pins.insert(dly_pins.end(), {"IN", "OUT"});
    const Landings l_dly = land_all(dly, dly_pins, {}, t);
    const Landings l_car = land_all(car, {"A", "B", "C", "EN", "PC", "CO", "CON"}, {"CO"}, t);
    const Landings l_sum = land_all(sum, {"A", "B", "C", "CON", "EN", "PS", "S"}, {}, t);

    Block b(s.name, f, t);
    // C, S and Q mirrored in x: the carry's A, B, C face the sum's, the sum's PS faces Q's PC
    enum { P = 1, E = 3, D = 5, C = 7, S = 9, Q = 11 };  // leaf index in the row
    std::vector<Slot> at;
    for (int r = 0; r < s.bits; ++r)
        at = b.row({&tap, &pg, &tap, &en, &tap, &dly, &tap, &car, &tap, &sum, &tap, &pgs, &tap},
                   {false, false, false, false, false, false, false, true, false, true, false, true, false});
    const int W = at.back().dx + tap.width;

    // Trim lines: one vertical met2 line per bit through every row's landing, port at the bottom.
    b.column_lines(kTrimBits, l_dly, s.bits, at[D]);

    // A net is routed as one part per key. EN<i+1> has two: "EN<i+1>/row" in row i (D's OUT, S's and
    // Q's EN) and "EN<i+1>" in row i+1 (P's, E's and C's EN); they meet on a riser in a tap column
    // (between D and C above even rows, between E and D above odd rows, so risers never line up).
    Parts nets;
    auto port = [&](const std::string& key, const std::string& name, geom::PortDir d) {
        nets[key].port = name, nets[key].dir = d;
    };
    auto term = [&](const std::string& key, const Landings& ls, const std::string& pin, int r, int leaf) {
        land_term(b, nets, key, ls.at(pin, r), r, at[leaf]);
    };
    for (int r = 0; r < s.bits; ++r) {
        const std::string i = std::to_string(r), next = std::to_string(r + 1);
        for (auto [ls, leaf] : {std::pair{&l_pg, P}, {&l_en, E}, {&l_car, C}}) {
            term("EN" + i, *ls, "EN", r, leaf);
            term("PC" + i, *ls, "PC", r, leaf);
        }
        term("ENO" + i, l_en, "ENO", r, E);
        term("ENO" + i, l_dly, "IN", r, D);
        term("EN" + next + "/row", l_dly, "OUT", r, D);
        term("EN" + next + "/row", l_sum, "EN", r, S);
        term("EN" + next + "/row", l_pgs, "EN", r, Q);
        if (r + 1 < s.bits) {
            const Slot& col = at[r % 2 ? E + 1 : D + 1];
            add_riser(b, nets, "EN" + next + "/row", "EN" + next, r, col.dx + col.w / 2);
        }
        term("PS" + i, l_pgs, "PC", r, Q);
        term("PS" + i, l_sum, "PS", r, S);
        for (const char* pin : {"A", "B", "C", "CON"}) {
            term(pin + i, l_car, pin, r, C);
            term(pin + i, l_sum, pin, r, S);
        }
        term("C" + next, l_car, "CO", r, C);
        {  // where the carry leaves bit r (the damaged copy in checks/array.mk cuts it)
            const Term& co = nets["C" + next].terms.back();
            char at_um[64];
            std::snprintf(at_um, sizeof at_um, "%.3f %.3f", co.x / double(rules::kDbuPerUm), co.y / double(rules::kDbuPerUm));
            b.property("ixslice_carry_via" + i, at_um);
        }
        term("S" + i, l_sum, "S", r, S);
        port("A" + i, "A" + i, geom::PortDir::input);
        port("B" + i, "B" + i, geom::PortDir::input);
        port("S" + i, "S" + i, geom::PortDir::output);
    }
    const std::string last = std::to_string(s.bits);
    port("EN0", "EN", geom::PortDir::input);
    port("C0", "CI", geom::PortDir::input);
    port("EN" + last + "/row", "DONE", geom::PortDir::output);
    port("C" + last, "CO", geom::PortDir::output);
    return route_and_finish(b, nets, W, t);
}

}  // namespace array
