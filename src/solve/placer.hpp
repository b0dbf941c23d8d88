#pragma once
#include <map>
#include <string>
#include <vector>

#include "cells/circuit.hpp"
#include "rules/frame.hpp"

namespace solve {

// A gate column: at most one nfet and one pfet sharing a gate net.
struct Column {
    int n = -1, p = -1;        // device indices into Circuit::devices, -1 if none
    bool flip_n = false, flip_p = false;  // false: terminal a on the left
    int slot = 0;              // column index of the gate; diffusion columns at slot-1, slot+1
};

struct Placement {
    std::vector<Column> columns;          // left to right
    std::map<std::string, int> track;     // met1 track index of each net routed on met1
    int slots = 0;                        // columns used, including the last diffusion column
    double seconds = 0;
    bool width_proven = false;            // the model proved no narrower cell exists
    bool pin_access = false;              // every port without met1 is reachable (docs/frame.md)
    std::map<std::string, int> pin_track; // gate-pad ports whose li1 is extended to this track
    // dbu of routing: li1 stubs to the track (all pins; nfet / pfet drain pins), met1 span
    struct Wiring { int li1 = 0, met1 = 0, li1_down = 0, li1_up = 0; };
    std::map<std::string, Wiring> wiring;      // every net that is not a rail
};

struct Options {
    int max_width = 0;  // dbu; 0 = no limit (the slice may fix the width)
    // Net pairs whose wiring should match (rise and fall paths of a delay).
    std::vector<std::pair<std::string, std::string>> balance;
    // Nets whose wiring (li1 stubs + met1 span) is minimised right after the width, before the
    // total: the slow nodes of a current-mode half (its decision node and evaluate tail).
    std::vector<std::string> critical;
    unsigned step_rlimit = 4000000;  // z3 resource count per improvement step (--rlimit, in thousands)
};

// Throws std::runtime_error when unsatisfiable or when the first placement exceeds its budget.
Placement place(const cells::Circuit& c, const rules::Frame& f, const rules::Table& t, const Options& o);

// Pairs devices into gate columns (same gate net and L), before ordering.
std::vector<Column> pair_columns(const cells::Circuit& c);

// Pure geometry of a pin's contact span, shared by the model and the drawer.
struct ContactSpan { int y0, y1; };
ContactSpan diff_contact(const rules::Frame& f, const rules::Table& t, bool n_row, int w);

}  // namespace solve
