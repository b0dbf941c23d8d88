// A leaf's transistor netlist as its recipe states it (never read back from layout).
#pragma once
#include <string>
#include <vector>

#include "geom/layout.hpp"

namespace cells {

enum class Kind { nfet_lvt, nfet, pfet, pfet_hvt };
inline bool is_n(Kind k) { return k == Kind::nfet_lvt || k == Kind::nfet; }
const char* model_name(Kind k);  // sky130_fd_pr__nfet_01v8_lvt ...

struct Device {
    std::string name;
    Kind kind;
    std::string gate, a, b;  // a and b are the two diffusion terminals
    int w, l;                // dbu
};

struct PortSpec {
    std::string net;
    geom::PortDir dir;
};

struct Circuit {
    std::string name;
    std::vector<Device> devices;
    std::vector<PortSpec> ports;  // signal ports; VPWR VGND VPB VNB are implied
    bool is_port(const std::string& net) const;
};

constexpr const char* kVdd = "VPWR";
constexpr const char* kGnd = "VGND";
inline bool is_rail(const std::string& net) { return net == kVdd || net == kGnd; }

}  // namespace cells
