#include "array/leafmag.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "cells/leaf.hpp"

namespace array {

LeafView read_leaf(const std::string& name, const LeafDir& dir) {
    const std::filesystem::path p = std::filesystem::path(dir.path) / (name + ".mag");
    std::ifstream f(p);
    if (!f) {
        const std::string cmd = cells::leaf_command(name);
        throw std::runtime_error("leaf " + name + ".mag not found in " + dir.path + " (make it: " +
                                 (cmd.empty() ? "ixslice leaf ..." : cmd) + " -o " + p.string() +
                                 "; make library writes every leaf to build/mag)");
    }
    LeafView v;
    v.name = name;
    v.dir = dir.use_path;
    std::string line, layer;
    while (std::getline(f, line)) {
        std::istringstream s(line);
        std::string word;
        s >> word;
        geom::Rect r{};
        if (word == "<<") {
            s >> layer;
        } else if (word == "rect" && s >> r.x0 >> r.y0 >> r.x1 >> r.y1) {
            if (layer == "metal1") v.met1.push_back(r);
            else if (layer == "viali") v.mcon.push_back(r);
        } else if (word == "flabel") {
            std::string lay, sticky, font, pin;
            int size, rot, ox, oy;
            s >> lay >> sticky >> r.x0 >> r.y0 >> r.x1 >> r.y1 >> rot >> font >> size >> rot >> ox >> oy >> pin;
            if (lay == "locali") v.pins[pin] = r;
        } else if (word == "string") {
            std::string key;
            int x0, y0;
            if (s >> key && key == "FIXED_BBOX" && s >> x0 >> y0 >> v.width >> v.height) v.width -= x0, v.height -= y0;
        }
    }
    if (v.width <= 0) throw std::runtime_error(p.string() + " has no FIXED_BBOX");
    return v;
}

}  // namespace array
