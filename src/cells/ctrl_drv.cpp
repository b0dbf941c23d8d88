// ctrl_drv_N: the control/enable line driver, a buffer A -> X whose output
// stage has N parallel fingers (N = 1 or 4).
#include <stdexcept>

#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe ctrl_drv_recipe() {
    return {"ctrl_drv", "control-line buffer A -> X", {"--drive 1|4"},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                const int drive = a.get("drive", 1);
                if (drive != 1 && drive != 4) throw std::invalid_argument("ctrl_drv: --drive must be 1 or 4");
                Circuit c{"ctrl_drv_" + std::to_string(drive), {}, {{"A", geom::PortDir::input}, {"X", geom::PortDir::output}}};
                const bool big = drive > 1;  // first inverter: minimum, or one full finger
                c.devices.push_back({"MN1", Kind::nfet_lvt, "A", kGnd, "AN", um(big ? 0.65 : 0.42), um(0.15)});
                c.devices.push_back({"MP1", Kind::pfet, "A", kVdd, "AN", um(big ? 0.98 : 0.65), um(0.15)});
                for (int i = 0; i < drive; ++i) {
                    const std::string s = std::to_string(i);
                    c.devices.push_back({"MN2_" + s, Kind::nfet_lvt, "AN", kGnd, "X", um(0.65), um(0.15)});
                    c.devices.push_back({"MP2_" + s, Kind::pfet, "AN", kVdd, "X", um(0.98), um(0.15)});
                }
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
