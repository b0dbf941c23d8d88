#include "cells/circuit.hpp"

namespace cells {

const char* model_name(Kind k) {
    switch (k) {
        case Kind::nfet_lvt: return "sky130_fd_pr__nfet_01v8_lvt";
        case Kind::nfet: return "sky130_fd_pr__nfet_01v8";
        case Kind::pfet: return "sky130_fd_pr__pfet_01v8";
        case Kind::pfet_hvt: return "sky130_fd_pr__pfet_01v8_hvt";
    }
    return "?";
}

bool Circuit::is_port(const std::string& net) const {
    for (const PortSpec& p : ports)
        if (p.net == net) return true;
    return false;
}

}  // namespace cells
