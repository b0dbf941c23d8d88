// ctrl_drv_N: the control/enable line driver, a buffer A -> X whose output
// stage has N parallel fingers (N = 1, 4 or 16). Drive 16: the first inverter has
// four fingers (fan-out 4 into the output stage). Column loads: checks/sim/drive_bench.py.
#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

namespace {

int drive_of(const LeafArgs& a) {
    const int drive = a.get("drive", 1);
    if (drive != 1 && drive != 4 && drive != 16) throw std::invalid_argument("ctrl_drv: --drive must be 1, 4 or 16");
    return drive;
}

std::string cell_of(const LeafArgs& a) { return "ctrl_drv_" + std::to_string(drive_of(a)); }

}  // namespace

Recipe ctrl_drv_recipe() {
    return {"ctrl_drv", "control-line buffer A -> X",
            {{"--drive", "1|4|16",
              "output-stage fingers (default 1; 16 also gives the first inverter 4) -> ctrl_drv_1, ctrl_drv_4, "
              "ctrl_drv_16"}},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                const int drive = drive_of(a);
                Circuit c{cell_of(a), {}, {{"A", geom::PortDir::input}, {"X", geom::PortDir::output}}};
                const bool big = drive > 1;  // first inverter: minimum, or one full finger
                const int first = drive == 16 ? 4 : 1;  // fingers of the first inverter
                for (int i = 0; i < first; ++i) {
                    const std::string s = first == 1 ? "" : "_" + std::to_string(i);
                    c.devices.push_back({"MN1" + s, Kind::nfet_lvt, "A", kGnd, "AN", um(big ? 0.65 : 0.42), um(0.15)});
                    c.devices.push_back({"MP1" + s, Kind::pfet, "A", kVdd, "AN", um(big ? 0.86 : 0.65), um(0.15)});
                }
                for (int i = 0; i < drive; ++i) {
                    const std::string s = std::to_string(i);
                    c.devices.push_back({"MN2_" + s, Kind::nfet_lvt, "AN", kGnd, "X", um(0.65), um(0.15)});
                    c.devices.push_back({"MP2_" + s, Kind::pfet, "AN", kVdd, "X", um(0.86), um(0.15)});
                }
                return solve_and_draw(c, a.solver, f, t);
            },
            cell_of};
}

}  // namespace cells
