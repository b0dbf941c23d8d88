// Track router of `ixslice array`: a net's terminals (via1 landings) are joined pairwise in x
// order, each pair on one horizontal trunk (a met3, met4 or met2 track of one of the pair's rows)
// reached from both terminals by vertical met2 stubs; a stub from the neighbouring row is a riser.
// z3 picks one option per pair so that no metal breaks a spacing rule (docs/array.md).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "array/array.hpp"

namespace array {

struct Term {
    int row, x, y;     // via1 centre of the terminal's landing, block coordinates
    geom::Rect pad{};  // the landing's met2 (empty for a riser point between rows)
};

struct Net {
    std::string name;
    std::vector<Term> terms;
    std::string port;  // a port on the net's (first) trunk
    geom::PortDir dir = geom::PortDir::input;
};

// Routes nets in b (whose met2 so far, landings and fixed lines, are obstacles); block width w.
// Throws std::runtime_error when no assignment of tracks exists.
void route(Block& b, const std::vector<Net>& nets, int w, const rules::Table& t);

// The nets of a block as the slices collect them: one part per key, "NET" or "NET/part" (a net whose
// parts in two rows meet on a riser); each part is routed on its own.
using Parts = std::map<std::string, Net>;
// Adds a terminal to part `key` (the net is the key up to '/').
void add_term(Parts& nets, const std::string& key, const Term& tm);
// Draws the landing l of part `key` on the leaf at slot s of row `row` and adds its via as a terminal.
void land_term(Block& b, Parts& nets, const std::string& key, const Landing& l, int row, const Slot& s);
// A riser at block x from part `below` in row `row` to part `above` in the row over it.
void add_riser(const Block& b, Parts& nets, const std::string& below, const std::string& above, int row, int x);

// Routes the parts, draws the power straps and returns the finished block.
geom::Layout route_and_finish(Block& b, const Parts& nets, int w, const rules::Table& t);

}  // namespace array
