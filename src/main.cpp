// ixslice: draws SKY130 leaf cells and tiles them into bit-sliced adders.
#include <unistd.h>
#include <algorithm>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "array/array.hpp"
#include "cells/leaf.hpp"
#include "rules/frame.hpp"
#include "rules/rules.hpp"
#include "version.hpp"  // generated (CMakeLists.txt)

namespace {

const char* kUsage =
    "usage: ixslice <command> [options]     (ixslice --version: version and commit)\n"
    "commands:\n"
    "  leaf NAME [options] [-o PATH.mag]     solve and write one leaf cell (ixslice leaf --help)\n"
    "  array NAME --bits N --slice S [--timing T] [--leaves DIR] [-o PATH/NAME.mag]\n"
    "                                        tile leaves into an N-bit array (ixslice array --help)\n"
    "  compare NAME [--corners tt,ss]        the same Verilog through ORFS with sky130_fd_sc_hd: area, carry delay,\n"
    "                                        energy per add on the extracted layout, beside our adder array\n"
    "                                        (hours of CPU: ixslice compare --help)\n";

// The words of `text`; "->" stays with the word after it (the cell name it points to).
std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> out;
    for (std::string w; in >> w;) {
        if (!out.empty() && out.back() == "->") out.back() += " " + w;
        else out.push_back(w);
    }
    return out;
}

void leaf_help() {
    std::cout << "usage: ixslice leaf NAME [leaf options] [--pitch N] [-o PATH.mag]\n"
                 "Solves the layout of leaf NAME with z3 and writes a Magic .mag. The cell name (the first word the\n"
                 "tool prints) follows from NAME and the options below; -o must name it: Magic names a cell by\n"
                 "its file. The folder of -o is created if missing and must be writable; both are checked\n"
                 "before the solve. The library (cells/leaves.txt, `make library`) uses each leaf's defaults.\n"
                 "  -o PATH.mag        output (default ./CELL.mag); written whole or not at all\n"
                 "  --pitch N          row height in 0.34 um tracks, 8..16 (default 8 = 2.72 um, the unithd row that\n"
                 "                     the library, arrays, LEF and Liberty use). Devices do not grow above 8: a\n"
                 "                     taller pitch only adds met1 tracks (16 = 5.44 um, the kit's tallest row).\n"
                 "                     -> CELL_pN for N other than 8\n"
                 "  --max-sites N      widest cell allowed, in 0.46 um sites; unsatisfiable if too narrow\n"
                 "                     -> CELL_maxN\n"
                 "  --rlimit N         z3 resource count per solver step, in thousands (default 4000; the first\n"
                 "                     placement gets 25 steps). A count, not a time: every machine writes the same\n"
                 "                     cell. Raise it when the tool says the budget was spent -> CELL_rN for N other\n"
                 "                     than 4000 (a larger budget may find another layout)\n"
                 "  --drop-rule NAME   fault injection: the solver reads rule NAME (e.g. difftap.3) as 0, so DRC\n"
                 "                     must catch the result; keeps the cell name (a damaged copy stands in for the\n"
                 "                     cell in the checks), warns, and marks the .mag (ixslice_dropped_rule)\n"
                 "leaves (NAME, what it is -> the cell name with the default options):\n";
    for (const cells::Recipe& r : cells::recipes()) {
        std::printf("  %-11s %s -> %s\n", r.name.c_str(), r.summary.c_str(), (r.cell ? r.cell({}) : r.name).c_str());
        for (const cells::Option& o : r.options) {
            std::string line = "      " + o.flag + " " + o.values;
            line.resize(std::max<size_t>(line.size() + 2, 26), ' ');
            for (const std::string& word : words(o.help)) {  // wrapped at 100 columns
                if (line.size() + word.size() > 100) std::printf("%s\n", line.c_str()), line = std::string(26, ' ');
                line += (line.back() == ' ' ? "" : " ") + word;
            }
            std::printf("%s\n", line.c_str());
        }
    }
}

int fail(const std::string& msg) {
    std::cerr << "ixslice: " << msg << '\n';
    return 1;
}

// The kit: PDK_ROOT must hold sky130A, and PDK (as ORFS and volare name it), when set, must say
// sky130A. Returns an error message, or "" when the kit is there. `what` is a path in sky130A.
std::string kit_error(const std::string& what) {
    const char* kit = std::getenv("PDK");
    if (kit && *kit && std::string(kit) != "sky130A")
        return std::string("unknown kit PDK=") + kit + ": ixslice draws for sky130A only";
    const char* pdk = std::getenv("PDK_ROOT");
    if (!pdk || !*pdk) return "PDK_ROOT is not set (it must hold sky130A)";
    if (!std::filesystem::exists(std::filesystem::path(pdk) / "sky130A" / what))
        return std::string("no sky130A under PDK_ROOT=") + pdk + " (looked for sky130A/" + what + ")";
    return "";
}

bool whole_number(const std::string& s) {
    return !s.empty() && s.size() < 4 && s.find_first_not_of("0123456789") == std::string::npos;
}

// "NAME -x V --y W ..." after NAME as (flag, value) pairs. Returns -1 to go on, or the
// exit code when --help was asked for (help printed) or an argument is stray (reported).
int options(const std::vector<std::string>& args, std::vector<std::pair<std::string, std::string>>& out,
            void (*help)()) {
    for (size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a == "--help" || a == "-h") return help(), 0;
        if (i + 1 >= args.size() || a.rfind("-", 0) != 0) return fail("unexpected argument '" + a + "'");
        out.push_back({a, args[++i]});
    }
    return -1;
}

// The folder of `out` is created if missing and must take a new file (one is created and removed
// there): checked before any solve, so a path that cannot be written costs no work. Returns an
// error message, or "" when `out` can be written.
std::string output_error(const std::string& out) {
    namespace fs = std::filesystem;
    const fs::path dir = fs::path(out).parent_path().empty() ? fs::path(".") : fs::path(out).parent_path();
    std::error_code ec;
    fs::create_directories(dir, ec);
    if (ec) return "cannot write " + out + ": cannot make folder " + dir.string() + " (" + ec.message() + ")";
    std::string probe = (dir / ".ixslice-probe-XXXXXX").string();
    const int fd = mkstemp(probe.data());
    if (fd < 0)
        return "cannot write " + out + ": folder " + dir.string() + " takes no new file (" + std::strerror(errno) + ")";
    ::close(fd);
    std::remove(probe.c_str());
    return "";
}

// -o must be CELL.mag (Magic names a cell by its file); "" when it is.
std::string name_error(const std::string& out, const std::string& cell) {
    const std::filesystem::path op(out);
    if (op.extension() == ".mag" && op.stem() == cell) return "";
    return "output must be named " + cell + ".mag (Magic names a cell by its file), not " + out;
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
    std::string out, pitch = std::to_string(rules::kStdTracks), drop;
    int max_sites = 0;
    std::vector<std::pair<std::string, std::string>> opts;
    if (const int rc = options(args, opts, leaf_help); rc >= 0) return rc;
    for (const auto& [a, v] : opts) {
        if (a == "-o") out = v;
        else if (a == "--pitch") pitch = v;
        else if (a == "--drop-rule") drop = v;
        else if (a == "--max-sites") {
            if (!whole_number(v) || v == "0") return fail("--max-sites takes a whole number of sites");
            max_sites = std::stoi(v);
        } else if (a == "--rlimit") {
            if (v.empty() || v.size() > 6 || v.find_first_not_of("0123456789") != std::string::npos || std::stoi(v) == 0)
                return fail("--rlimit takes a whole number of thousands of z3 steps (1..999999)");
            la.solver.step_rlimit = static_cast<unsigned>(std::stoi(v)) * 1000u;
        } else if (a == "--timeout") {
            return fail("--timeout is gone: solver limits are counts (--rlimit N, thousands of z3 steps)");
        } else if (a.rfind("--", 0) == 0) {
            bool known = false;
            for (const cells::Option& o : recipe->options) known |= o.flag == a;
            if (!known) return fail("leaf " + name + " takes no option " + a);
            la.opts[a.substr(2)] = v;
        } else
            return fail("unexpected argument '" + a + "'");
    }
    if (!whole_number(pitch)) return fail("pitch '" + pitch + "' is not a whole number of 0.34 um tracks");

    if (const std::string e = kit_error("libs.tech/magic/sky130A.tech"); !e.empty()) return fail(e);

    try {
        // Everything cheap first (rules, frame, options, cell name, output): no solve on bad input.
        rules::Table table;
        if (!drop.empty() && !table.drop(drop)) return fail("no rule named '" + drop + "' to drop");
        const rules::Frame frame = rules::make_frame(table, std::stoi(pitch));
        la.solver.max_width = max_sites * frame.site;
        const std::string cell = cells::cell_name(*recipe, la, frame.tracks, max_sites);
        if (out.empty()) out = cell + ".mag";
        if (const std::string e = name_error(out, cell); !e.empty()) return fail(e);
        if (const std::string e = output_error(out); !e.empty()) return fail(e);

        if (!drop.empty()) std::cerr << "ixslice: WARNING rule " << drop << " dropped (fault injection)\n";
        cells::Built b = recipe->build(la, frame, table);
        const std::string drawn = recipe->cell ? recipe->cell(la) : recipe->name;
        if (b.layout.name() != drawn)
            throw std::logic_error("recipe " + name + " drew " + b.layout.name() + " but names it " + drawn);
        if (!drop.empty()) b.layout.property("ixslice_dropped_rule", drop);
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

void array_help() {
    std::cout << "usage: ixslice array NAME --bits N --slice S [--timing T] [--leaves DIR] [-o PATH/NAME.mag]\n"
                 "Tiles leaf cells into a block of N rows, one bit per row, with vertical met2 control lines, and\n"
                 "writes it as Magic .mag cell NAME whose `use` lines name the leaves by a path relative to the\n"
                 "output's folder: move the output and the leaf folder together and Magic finds them from any cwd.\n"
                 "  --bits N      bits = rows (1..999)\n"
                 "  --slice S     enable: a ctrl_drv_16 in row 0 drives one met2 EN line through N rows of\n"
                 "                `tap enable tap`; each enable's PC is tied to EN and its ENO is pin ENO<i>\n"
                 "                (leaves tap enable ctrl_drv_16)\n"
                 "                cmmf: the self-timed CMMF adder, one bit per row (docs/array.md; leaves tap enable\n"
                 "                pulsegen pulsegen_sum dly_trim_1_2_4 cmmf_carry cmmf_sum)\n"
                 "                tdc: delay-line time-to-digital converter, one dly_trim tap and one tdc_latch\n"
                 "                per row, STOP on a vertical line from a ctrl_drv_4 in the top row (docs/tdc.md;\n"
                 "                leaves tap fill_1 fill_2 ctrl_drv_4 dly_trim_1_2_4 tdc_latch)\n"
                 "  --timing T    timing leaf of the slice: none for enable (the default), dly_trim for cmmf and tdc\n"
                 "  --leaves DIR  the folder of the leaf .mag files, by their library names (default build/mag,\n"
                 "                relative to the cwd: `make library` writes it). Nothing else is searched; a\n"
                 "                missing leaf is an error that names the `ixslice leaf` command that makes it\n"
                 "  -o PATH.mag   output; the file name must be NAME.mag, Magic's cell name (default ./NAME.mag).\n"
                 "                Its folder is created if missing and checked writable before any work\n"
                 "examples: ixslice array add16 --bits 16 --slice cmmf --timing dly_trim -o build/array/add16.mag\n"
                 "          ixslice array encol16 --bits 16 --slice enable -o build/array/encol16.mag\n";
}

int array_cmd(const std::vector<std::string>& args) {
    namespace fs = std::filesystem;
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        array_help();
        return args.empty() ? 2 : 0;
    }
    array::Spec spec;
    spec.name = args[0];
    std::string out, bits, leaves = "build/mag";
    std::vector<std::pair<std::string, std::string>> opts;
    if (const int rc = options(args, opts, array_help); rc >= 0) return rc;
    for (const auto& [a, v] : opts) {
        if (a == "-o") out = v;
        else if (a == "--bits") bits = v;
        else if (a == "--slice") spec.slice = v;
        else if (a == "--timing") spec.timing = v;
        else if (a == "--leaves") leaves = v;
        else return fail("array takes no option " + a);
    }
    if (spec.slice.empty()) return fail("array needs --slice (ixslice array --help)");
    if (!whole_number(bits) || std::stoi(bits) < 1)
        return fail("--bits takes a whole number of bits from 1 to 999, not '" + bits + "'");
    spec.bits = std::stoi(bits);
    try {
        array::check(spec);
    } catch (const std::exception& e) {
        return fail(e.what());
    }
    if (out.empty()) out = spec.name + ".mag";
    if (const std::string e = name_error(out, spec.name); !e.empty()) return fail(e);
    std::error_code ec;
    if (!fs::is_directory(leaves, ec))
        return fail("no leaf folder " + leaves + " (--leaves DIR; `make library` writes build/mag, "
                    "`ixslice leaf NAME -o DIR/CELL.mag` one leaf)");
    if (const std::string e = output_error(out); !e.empty()) return fail(e);
    // The `use` path: the leaf folder relative to the output's (both resolved, so that Magic's
    // parent-folder + path lands on the leaf folder through any symlinks).
    const fs::path out_dir = fs::canonical(fs::absolute(out).parent_path(), ec);
    const fs::path rel = ec ? fs::path() : fs::canonical(leaves, ec).lexically_relative(out_dir);
    if (ec || rel.empty()) return fail("cannot find the leaf folder " + leaves + " from " + out + "'s folder");
    spec.leaves = {leaves, rel.string()};
    try {
        const rules::Table table;
        const geom::Layout l = array::build(spec, rules::make_frame(table, rules::kStdTracks), table);
        l.write_mag(out);
        std::printf("%s: %d bits of %s, %.2f x %.2f um, leaves from %s -> %s\n", spec.name.c_str(), spec.bits,
                    spec.slice.c_str(), l.width() / 200.0, l.height() / 200.0, rel.c_str(), out.c_str());
    } catch (const std::exception& e) {
        return fail(e.what());
    }
    return 0;
}

}  // namespace

// ixslice compare NAME [--corners tt,ss]: runs the make targets of checks/compare.mk in the
// repository (found from the current directory upwards, else from the tool's own path) and
// prints the table. tests/cases/NAME/config.mk is the design.
std::filesystem::path repo_root() {
    namespace fs = std::filesystem;
    std::error_code ec;
    for (fs::path p : {fs::current_path(ec), fs::read_symlink("/proc/self/exe", ec).parent_path()}) {
        for (; !p.empty(); p = p.parent_path()) {
            if (fs::exists(p / "checks/compare.mk")) return p;
            if (p == p.parent_path()) break;
        }
    }
    return {};
}

int compare(const std::vector<std::string>& args) {
    namespace fs = std::filesystem;
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        std::cout << "usage: ixslice compare NAME [--corners tt,ss]\n"
                     "  NAME       a design in tests/cases/NAME (config.mk for ORFS), e.g. add16\n"
                     "  --corners  comma-separated, from tt (25 C, 1.8 V) and ss (100 C, 1.6 V); default tt,ss\n"
                     "Runs `make compare-table` in the repository (found from the cwd upwards, else from the tool's\n"
                     "real path, so a symlink on PATH works). It runs on the cores make is given: the -jN of\n"
                     "MAKEFLAGS (e.g. MAKEFLAGS=-j2 ixslice compare add16), else every core.\n"
                     "Time and memory (about; measured figures in reports/bench.md and reports/compare.md):\n"
                     "  kit side  ORFS flow, R+C extraction, ngspice at tt and ss: about 27 CPU-minutes\n"
                     "  our side  make array-add16 (DRC, LVS, R+C, self-timed bench): several CPU-hours at tt\n"
                     "  each ngspice is bounded at 4 GB of memory\n";
        return args.empty() ? 2 : 0;
    }
    const std::string name = args[0];
    if (name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos)
        return fail("design name '" + name + "' must be lower-case letters, digits and _");
    std::string corners = "tt ss";
    for (size_t i = 1; i < args.size(); ++i) {
        if (args[i] == "--corners" && i + 1 < args.size()) {
            corners.clear();
            std::string list = args[++i] + ",";
            for (size_t s = 0, e; (e = list.find(',', s)) != std::string::npos; s = e + 1) {
                const std::string k = list.substr(s, e - s);
                if (k != "tt" && k != "ss") return fail("unknown corner '" + k + "' (tt, ss)");
                corners += (corners.empty() ? "" : " ") + k;
            }
        } else
            return fail("unexpected argument '" + args[i] + "'");
    }
    const fs::path root = repo_root();
    if (root.empty()) return fail("cannot find the ixslice repository (checks/compare.mk) from here or from the tool");
    if (!fs::exists(root / "tests/cases" / name / "config.mk"))
        return fail("no design " + name + " (tests/cases/" + name + "/config.mk)");
    if (const std::string e = kit_error("libs.ref/sky130_fd_sc_hd"); !e.empty()) return fail(e);
    const char* flow = std::getenv("FLOW_HOME");
    if (!flow || !*flow) return fail("FLOW_HOME is not set (the ORFS flow directory, e.g. /opt/orfs/flow)");
    if (!fs::exists(fs::path(flow) / "Makefile") || !fs::exists(fs::path(flow) / "platforms/sky130hd"))
        return fail(std::string("no ORFS flow with platform sky130hd under FLOW_HOME=") + flow);

    std::cout << "compare " << name << ": corners " << corners << ", repository " << root.string() << std::endl;
    const std::string cmd = "make -C '" + root.string() + "' --no-print-directory compare-table CMP_DESIGN=" + name +
                            " CMP_CORNERS='" + corners + "'";
    if (std::system(cmd.c_str()) != 0) return fail("compare " + name + " failed (see the lines above)");
    // each corner's result lines, kit side and array side: the ones that did not pass, with their reason
    // (wrong sums, or "ngspice failed: <reason>")
    int bad = 0;
    std::string list = corners + " ";
    for (size_t s = 0, e; (e = list.find(' ', s)) != std::string::npos; s = e + 1) {
        const std::string k = list.substr(s, e - s);
        for (const fs::path& r : {root / "build/results" / ("compare-kit__" + name + "_" + k + ".txt"),
                                  root / "build/corners/results" / ("adder-" + k + "__" + name + ".txt")}) {
            std::ifstream f(r);
            std::string line;
            if (std::getline(f, line) && line.rfind("PASS", 0) == 0) continue;
            std::cerr << (line.empty() ? "FAIL " + k + ": no result line in " + r.string() : line) << "\n";
            ++bad;
        }
    }
    if (bad) return fail("compare " + name + ": " + std::to_string(bad) + " corner result(s) failed (the FAIL lines above)");
    return 0;
}

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "--help" || args[0] == "-h") {
        std::cout << kUsage;
        leaf_help();
        return args.empty() ? 2 : 0;
    }
    if (args[0] == "--version" || args[0] == "-V") {
        std::cout << "ixslice " << IXSLICE_VERSION << " (" << IXSLICE_COMMIT << ")\n";
        return args.size() == 1 ? 0 : fail("--version takes no arguments");
    }
    const std::string cmd = args[0];
    args.erase(args.begin());
    if (cmd == "leaf") return leaf(args);
    if (cmd == "array") return array_cmd(args);
    if (cmd == "compare") return compare(args);
    return fail("unknown command '" + cmd + "'\n" + kUsage);
}
