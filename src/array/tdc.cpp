// The delay-line time-to-digital converter (phase 2, docs/tdc.md): one tap per row,
//   rows 0..N-1: tap D tap L tap      row N: tap fill.. ctrl_drv_4 (mirrored in x) fill.. tap
// D dly_trim_1_2_4 (the adder's matched delay leaf: TAP_i-1 -> TAP_i, TAP_-1 = pin START, trim bits
// T0..T2 on vertical met2 lines through every row, pins at the bottom), L tdc_latch (D = TAP_i,
// Q = pin Q<i>). The driver in the top row buffers pin STOP onto one vertical met2 line that lands
// on every latch's STOP pin: at right angles to the data, which runs up the column. START rising
// runs up the line; STOP rising freezes the thermometer code Q0..Q<N-1> of the taps it has reached.
// Every TAP net is routed by route.cpp (D's OUT, L's D, and a riser in a tap column to the next
// row's IN).
#include <stdexcept>

#include "array/array.hpp"
#include "array/route.hpp"

namespace array {

using geom::Layer;
using geom::Rect;

namespace {

constexpr const char* kDelay = "dly_trim_1_2_4";
constexpr const char* kDriver = "ctrl_drv_4";
const std::vector<std::string> kTrimBits{"T0", "T1", "T2"};

}  // namespace

geom::Layout tdc(const Spec& s, const rules::Frame& f, const rules::Table& t) {
    if (s.timing != "dly_trim") throw std::invalid_argument("slice tdc needs --timing dly_trim (its delay leaf)");
    const LeafView tap = read_leaf("tap", s.leaves), dly = read_leaf(kDelay, s.leaves),
                   lat = read_leaf("tdc_latch", s.leaves), drv = read_leaf(kDriver, s.leaves),
                   fill1 = read_leaf("fill_1", s.leaves), fill2 = read_leaf("fill_2", s.leaves);
    const int H = f.height, line = rules::um(0.2), N = s.bits;

    // Landings in leaf coordinates, the same in every row (odd rows mirror them). The STOP line
    // runs the height of every row at its landing's x, so the latch's other landings keep clear.
    std::vector<std::string> dly_pins = kTrimBits;
    dly_pins.insert(dly_pins.end(), {"IN", "OUT"});
    const Landings l_dly = land_all(dly, dly_pins, {}, t);
    // STOP first; D and Q then keep clear of its landing and of the line itself (0.2 um, not a
    // stub's band: the line carries no via2)
    const Landing l_stop = land(lat, "STOP", {}, t);
    LeafView lat_rest = lat;
    keep_clear_of(lat_rest, l_stop);
    const Landings l_lat = land_all(lat_rest, {"D", "Q"}, {}, t,
                                    {l_stop.m2, {l_stop.x() - line / 2, 0, l_stop.x() + line / 2, H}});

    Block b(s.name, f, t);
    enum { D = 1, L = 3 };
    std::vector<Slot> at;
    for (int r = 0; r < N; ++r) at = b.row({&tap, &dly, &tap, &lat, &tap});
    const int W = at.back().dx + tap.width;

    // Driver row: the driver mirrored in x (its A right of X) with X over the STOP line, fill to the
    // row's width. STOP: pin on the driver's A; X jogs on met2 to the line, which runs down through
    // every row.
    const int line_x = l_stop.x() + at[L].dx;  // block x of the line
    const Rect& px = drv.pins.at("X");
    const int site = fill1.width, dx_drv = (line_x - (drv.width - (px.x0 + px.x1) / 2) - tap.width) / site * site + tap.width;
    const int left = (dx_drv - tap.width) / site, right = (W - dx_drv - drv.width - tap.width) / site;
    if (left < 0 || right < 0 || dx_drv + drv.width + right * site + tap.width != W)
        throw std::runtime_error("the " + std::string(kDriver) + " row does not fill the TDC row's width");
    std::vector<const LeafView*> top{&tap};
    for (int k = 0; k < left / 2; ++k) top.push_back(&fill2);
    if (left % 2) top.push_back(&fill1);
    const size_t i_drv = top.size();
    top.push_back(&drv);
    for (int k = 0; k < right / 2; ++k) top.push_back(&fill2);
    if (right % 2) top.push_back(&fill1);
    top.push_back(&tap);
    std::vector<bool> flip(top.size(), false);
    flip[i_drv] = true;
    const Slot s_drv = b.row(top, flip)[i_drv];
    const int lx = s_drv.dx + s_drv.w - line_x;  // the line in the (mirrored) driver's coordinates
    const Landing l_x = land(drv, "X", {}, t);
    // as tall as X's met2 pad: the line and the pad leave no notch between them (Magic's m2.2 is not net-aware)
    const Rect jog{std::min(l_x.m2.x0, lx - line / 2), l_x.m2.y0, std::max(l_x.m2.x1, lx + line / 2), l_x.m2.y1};
    const Landing l_a = land(drv, "A", {jog, {lx - line / 2, 0, lx + line / 2, H}}, t);
    b.landing("STOP", l_a, N, s_drv);
    b.port("STOP", Layer::metal2, b.place(l_a.m2, N, s_drv), geom::PortDir::input, "signal");
    b.landing("STOPi", l_x, N, s_drv);
    const Rect jog_b = b.place(jog, N, s_drv);
    b.met2("STOPi", jog_b);
    const Rect first = b.place(l_stop.m2, 0, at[L]);
    b.met2("STOPi", {line_x - line / 2, std::min(first.y0, jog_b.y0), line_x + line / 2, std::max(first.y1, jog_b.y1)});
    for (int r = 0; r < N; ++r) b.landing("STOPi", l_stop, r, at[L]);

    // Trim lines through every TDC row, pins at the bottom.
    b.column_lines(kTrimBits, l_dly, N, at[D]);

    // START on row 0's IN; Q<i> on each latch's landing; TAP<i> = D's OUT in row i, L's D, and a riser
    // (in the tap left of L above even rows, the leftmost tap above odd rows) to D's IN in row i+1.
    b.landing("START", l_dly.even.at("IN"), 0, at[D]);
    b.port("START", Layer::metal2, b.place(l_dly.even.at("IN").m2, 0, at[D]), geom::PortDir::input, "signal");
    Parts nets;
    for (int r = 0; r < N; ++r) {
        const std::string i = std::to_string(r), q = "Q" + i;
        b.landing(q, l_lat.at("Q", r), r, at[L]);
        b.port(q, Layer::metal2, b.place(l_lat.at("Q", r).m2, r, at[L]), geom::PortDir::output, "signal");
        land_term(b, nets, "TAP" + i + "/row", l_dly.at("OUT", r), r, at[D]);
        land_term(b, nets, "TAP" + i + "/row", l_lat.at("D", r), r, at[L]);
        if (r + 1 < N) {
            const Slot& col = at[r % 2 ? 0 : L - 1];
            add_riser(b, nets, "TAP" + i + "/row", "TAP" + i, r, col.dx + col.w / 2);
            land_term(b, nets, "TAP" + i, l_dly.at("IN", r + 1), r + 1, at[D]);
        }
    }
    return route_and_finish(b, nets, W, t);
}

}  // namespace array
