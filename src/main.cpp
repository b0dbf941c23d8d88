// ixslice: draws SKY130 leaf cells and tiles them into bit-sliced adders.
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cells/leaf.hpp"
#include "rules/frame.hpp"
#include "rules/rules.hpp"

namespace {

const char* kUsage =
    "usage: ixslice <command> [options]\n"
    "commands:\n"
    "  leaf NAME [--pitch N] [-o PATH.mag]   solve and write one leaf (ixslice leaf --help)\n"
    "  array NAME ...                        tile slices into an array (not yet implemented)\n"
    "  compare NAME ...                      compare against sky130_fd_sc_hd rows (not yet implemented)\n";

void leaf_help() {
    std::cout << "usage: ixslice leaf NAME [--pitch N] [-o PATH.mag] [leaf options]\n"
                 "  --pitch N          bit pitch in 0.34 um tracks (default 8 = the 2.72 um unithd row)\n"
                 "  -o PATH.mag        output; the file name must be the cell name (default ./CELL.mag)\n"
                 "  --timeout S        solver time limit in seconds (default 60)\n"
                 "  --max-sites N      widest cell allowed, in 0.46 um sites (unsatisfiable if too narrow)\n"
                 "  --drop-rule NAME   fault injection: the solver reads rule NAME as 0 (DRC must catch it)\n"
                 "leaves:\n";
    for (const cells::Recipe& r : cells::recipes()) {
        std::string opts;
        for (const std::string& o : r.options) opts += " " + o;
        std::printf("  %-11s %s%s%s\n", r.name.c_str(), r.summary.c_str(), opts.empty() ? "" : "; options:", opts.c_str());
    }
}

int fail(const std::string& msg) {
    std::cerr << "ixslice: " << msg << '\n';
    return 1;
}

bool whole_number(const std::string& s) {
    return !s.empty() && s.size() < 4 && s.find_first_not_of("0123456789") == std::string::npos;
}

int leaf(const std::vector<std::string>& args) {
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        leaf_help();
        return args.empty() ? 2 : 0;
    }
    const std::string name = args[0];
    const cells::Recipe* recipe = cells::find_recipe(name);
    if (!recipe) return fail("unknown leaf '" + name + "' (ixslice leaf --help lists them)");

    cells::LeafArgs la;
    std::string out, pitch = "8", drop;
    int max_sites = 0;
    for (size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a == "--help" || a == "-h") {
            leaf_help();
            return 0;
        }
        if (i + 1 >= args.size() || a.rfind("-", 0) != 0) return fail("unexpected argument '" + a + "'");
        const std::string& v = args[++i];
        if (a == "-o") out = v;
        else if (a == "--pitch") pitch = v;
        else if (a == "--drop-rule") drop = v;
        else if (a == "--max-sites") {
            if (!whole_number(v) || v == "0") return fail("--max-sites takes a whole number of sites");
            max_sites = std::stoi(v);
        } else if (a == "--timeout") {
            if (!whole_number(v) || v == "0") return fail("--timeout takes whole seconds");
            la.solver.timeout_ms = static_cast<unsigned>(std::stoi(v)) * 1000u;
        } else if (a.rfind("--", 0) == 0) {
            const std::string key = a.substr(2);
            bool known = false;
            for (const std::string& o : recipe->options) known |= o.rfind(a + " ", 0) == 0;
            if (!known) return fail("leaf " + name + " takes no option " + a);
            la.opts[key] = v;
        } else
            return fail("unexpected argument '" + a + "'");
    }
    if (!whole_number(pitch)) return fail("pitch '" + pitch + "' is not a whole number of 0.34 um tracks");

    const char* pdk = std::getenv("PDK_ROOT");
    if (!pdk || !*pdk) return fail("PDK_ROOT is not set (it must hold sky130A)");
    if (!std::filesystem::exists(std::filesystem::path(pdk) / "sky130A/libs.tech/magic/sky130A.tech"))
        return fail(std::string("no sky130A under PDK_ROOT=") + pdk);

    try {
        rules::Table table;
        if (!drop.empty() && !table.drop(drop)) return fail("no rule named '" + drop + "' to drop");
        const rules::Frame frame = rules::make_frame(table, std::stoi(pitch));
        la.solver.max_width = max_sites * frame.site;
        cells::Built b = recipe->build(la, frame, table);
        const std::string cell = b.layout.name();
        if (out.empty()) out = cell + ".mag";
        const std::filesystem::path op(out);
        if (op.extension() != ".mag" || op.stem() != cell)
            return fail("output must be named " + cell + ".mag (Magic names a cell by its file), not " + out);
        if (!drop.empty()) std::cerr << "ixslice: WARNING rule " << drop << " dropped (fault injection)\n";
        b.layout.write_mag(out);
        std::printf("%s: %.2f x %.2f um (%d sites)", cell.c_str(), b.layout.width() / 200.0, b.layout.height() / 200.0,
                    b.layout.width() / frame.site);
        if (b.solved) {
            std::printf(", %zu gate columns, %zu met1 nets, solved in %.3f s%s", b.placement.columns.size(),
                        b.placement.track.size(), b.placement.seconds,
                        b.placement.width_proven ? " (width proven minimal)" : " (best width within the step budget)");
        }
        std::printf(" -> %s\n", out.c_str());
        for (const std::string& net : b.report_nets) {
            const auto& w = b.placement.wiring.at(net);
            std::printf("  wiring %-4s li1 %.2f um (pull-down %.2f, pull-up %.2f), met1 %.2f um\n", net.c_str(),
                        w.li1 / 200.0, w.li1_down / 200.0, w.li1_up / 200.0, w.met1 / 200.0);
        }
    } catch (const std::exception& e) {
        return fail(e.what());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        std::cout << kUsage;
        leaf_help();
        return args.empty() ? 2 : 0;
    }
    const std::string cmd = args[0];
    args.erase(args.begin());
    if (cmd == "leaf") return leaf(args);
    if (cmd == "array" || cmd == "compare") {
        std::cerr << "ixslice: " << cmd << " is not yet implemented\n";
        return 2;
    }
    return fail("unknown command '" + cmd + "'\n" + kUsage);
}
