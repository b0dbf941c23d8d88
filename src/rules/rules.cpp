// Values: SkyWater SKY130 periphery rules, as coded in the DRC section of
// $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (rule names quoted there) and
// the kit's KLayout deck libs.tech/klayout/drc/sky130A_mr.drc.
#include "rules/rules.hpp"

#include <stdexcept>

namespace rules {

Table::Table()
    : rules_{
          // diffusion and tap
          {"difftap.1", "diff/tap width", um(0.15)},
          {"difftap.3", "diff to diff spacing", um(0.27)},
          {"difftap.8", "nwell enclosure of pdiff", um(0.18)},
          {"difftap.9", "ndiff to nwell spacing", um(0.34)},
          {"nwell.1", "nwell width", um(0.84)},
          // threshold implant (the kit cells' HVTP band; our pfets stay outside it)
          {"hvtp.1", "hvtp width", um(0.38)},
          {"hvtp.2", "hvtp spacing", um(0.38)},
          {"hvtp.4", "hvtp to pfet gate spacing", um(0.18)},
          // poly
          {"poly.1a", "poly width (= min L)", um(0.15)},
          {"poly.2", "poly spacing", um(0.21)},
          {"poly.4", "poly to diff spacing", um(0.075)},
          {"poly.7", "diff extension beyond gate", um(0.25)},
          {"poly.8", "poly extension beyond diff (endcap)", um(0.13)},
          // licon
          {"licon.1", "licon size", um(0.17)},
          {"licon.2", "licon spacing", um(0.17)},
          {"licon.5a", "diff enclosure of licon", um(0.04)},
          {"licon.5c", "diff enclosure of licon, one direction", um(0.06)},
          {"licon.7", "tap enclosure of licon, one direction", um(0.12)},
          {"licon.8", "poly enclosure of polycont", um(0.05)},
          {"licon.8a", "poly enclosure of polycont, one direction", um(0.08)},
          {"licon.11", "diff licon to gate spacing", um(0.055)},
          {"licon.14", "polycont to diff spacing", um(0.19)},
          {"licon.9", "polycont to pdiff spacing (psdm.5a)", um(0.235)},
          // li1
          {"li.1", "li1 width", um(0.17)},
          {"li.3", "li1 spacing", um(0.17)},
          {"li.5", "li1 enclosure of licon, one direction", um(0.08)},
          // mcon and met1
          {"ct.1", "mcon size", um(0.17)},
          {"ct.2", "mcon spacing", um(0.19)},
          {"m1.1", "met1 width", um(0.14)},
          {"m1.2", "met1 spacing", um(0.14)},
          {"m1.4", "met1 enclosure of mcon", um(0.03)},
          {"m1.5", "met1 enclosure of mcon, one direction", um(0.06)},
          // via1 and met2 (Magic draws via1 at via.1a + 2 * via.4a = 0.26 um)
          {"via.1a", "via1 size", um(0.15)},
          {"via.2", "via1 spacing", um(0.17)},
          {"via.4a", "met1 enclosure of via1", um(0.055)},
          {"via.5a", "met1 enclosure of via1, one direction", um(0.085)},
          {"m2.1", "met2 width", um(0.14)},
          {"m2.2", "met2 spacing", um(0.14)},
          {"m2.4", "met2 enclosure of via1", um(0.055)},
          {"m2.5", "met2 enclosure of via1, one direction", um(0.085)},
          {"m2.3b.w", "met2 width above which met2.3b's 0.28 um spacing applies", um(3.0)},
          // via2, met3, via3, met4 (array routing; Magic draws via2 at 0.28 um, via3 at 0.32 um)
          {"via2.1a", "via2 size", um(0.2)},
          {"via2.4", "met2 enclosure of via2", um(0.04)},
          {"via2.4a", "met2 enclosure of via2, one direction", um(0.085)},
          {"m3.1", "met3 width", um(0.3)},
          {"m3.2", "met3 spacing", um(0.3)},
          {"m3.4", "met3 enclosure of via2", um(0.065)},
          {"m3.6", "met3 minimum area (dbu^2)", um(0.24) * kDbuPerUm},
          {"via3.1", "via3 size", um(0.2)},
          {"via3.4", "met3 enclosure of via3", um(0.06)},
          {"via3.5", "met3 enclosure of via3, one direction", um(0.09)},
          {"m4.1", "met4 width", um(0.3)},
          {"m4.2", "met4 spacing", um(0.3)},
          {"m4.3", "met4 enclosure of via3", um(0.065)},
          {"m4.4a", "met4 minimum area (dbu^2)", um(0.24) * kDbuPerUm},
          // devices (sky130_fd_pr model limits)
          {"dev.wmin", "minimum transistor W", um(0.42)},
          {"dev.lmin", "minimum L, nfet_01v8_lvt / pfet_01v8", um(0.15)},
          {"dev.lmin.plvt", "minimum L, pfet_01v8_lvt", um(0.35)},
      } {}

int Table::operator[](const std::string& name) const {
    for (const Rule& r : rules_)
        if (r.name == name) return name == dropped_ ? 0 : r.value;
    throw std::out_of_range("no rule named " + name);
}

bool Table::drop(const std::string& name) {
    for (const Rule& r : rules_)
        if (r.name == name) {
            dropped_ = name;
            return true;
        }
    return false;
}

}  // namespace rules
