// tdc_latch: the sampling latch of the time-to-digital slice (docs/tdc.md). Transparent
// while STOP is low (Q follows D), it holds Q from STOP's rising edge. In the TDC array D is
// one tap of the dly_trim delay line, and STOP (the adder's completion) freezes the
// thermometer code of the taps that START has reached.
// Static CMOS: INVS STOP -> SB; clocked inverter D -> XB (on while STOP low: pfet stack
// D/STOP, nfet stack SB/D); INVF XB -> QF; clocked feedback QF -> XB (on while STOP high:
// pfet stack QF/SB, nfet stack STOP/QF); INVO XB -> Q, the output. The loop XB/QF carries gate
// and drain capacitance only: with Q (and its 5 fF) in the loop, a tap that switched as STOP rose
// took ~450 ps to resolve in the array. The input side is small: D is a delay-line tap whose
// load sets the TDC's step.
#include "cells/circuit.hpp"
#include "cells/leaf.hpp"

namespace cells {

using rules::um;

Recipe tdc_latch_recipe() {
    return {"tdc_latch", "TDC sampling latch: Q = D while STOP is low, held from STOP rising", {},
            [](const LeafArgs& a, const rules::Frame& f, const rules::Table& t) {
                Circuit c{"tdc_latch", {},
                          {{"D", geom::PortDir::input}, {"STOP", geom::PortDir::input}, {"Q", geom::PortDir::output}}};
                const int n42 = um(0.42), p42 = um(0.42), p65 = um(0.65), l15 = um(0.15);
                c.devices = {
                    {"MSN", Kind::nfet_lvt, "STOP", kGnd, "SB", n42, l15},  // INVS: STOP -> SB
                    {"MSP", Kind::pfet, "STOP", kVdd, "SB", p65, l15},
                    {"MIP1", Kind::pfet, "D", kVdd, "PI", p65, l15},  // clocked inverter D -> XB
                    {"MIP2", Kind::pfet, "STOP", "PI", "XB", p65, l15},
                    {"MIN2", Kind::nfet_lvt, "SB", "XB", "NI", n42, l15},
                    {"MIN1", Kind::nfet_lvt, "D", "NI", kGnd, n42, l15},
                    {"MQFN", Kind::nfet_lvt, "XB", kGnd, "QF", n42, l15},  // INVF: XB -> QF
                    {"MQFP", Kind::pfet, "XB", kVdd, "QF", p42, l15},
                    {"MFP1", Kind::pfet, "QF", kVdd, "PF", p42, l15},  // clocked feedback QF -> XB
                    {"MFP2", Kind::pfet, "SB", "PF", "XB", p42, l15},
                    {"MFN2", Kind::nfet_lvt, "STOP", "XB", "NF", n42, l15},
                    {"MFN1", Kind::nfet_lvt, "QF", "NF", kGnd, n42, l15},
                    {"MQN", Kind::nfet_lvt, "XB", kGnd, "Q", n42, l15},  // INVO: XB -> Q, the output
                    {"MQP", Kind::pfet, "XB", kVdd, "Q", p65, l15},
                };
                return solve_and_draw(c, a.solver, f, t);
            }};
}

}  // namespace cells
