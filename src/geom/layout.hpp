// Geometry core: rectangles on Magic layers, labels and ports, written as a
// Magic .mag file in 0.005 um units (magscale 1 2). Integer units only.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace geom {

struct Rect {
    int x0, y0, x1, y1;
    int w() const { return x1 - x0; }
    int h() const { return y1 - y0; }
};

// Magic layers in the order they are painted when Magic reads the file:
// wells, diffusion, poly, device types, li1, met1, then contacts on top.
enum class Layer {
    nwell, pwell, ndiff, pdiff, psubdiff, nsubdiff, poly,
    nmoslvt, nmos, pmos, pmoshvt, locali, metal1, metal2, metal3, metal4,
    polycont, ndiffc, pdiffc, psubdiffcont, nsubdiffcont, viali, via1, via2, via3,
};
const char* layer_name(Layer l);

enum class PortDir { input, output, inout };

// A subcell placed by Magic's `use`: transform a b c d e f maps child (x, y) to
// (a x + b y + c, d x + e y + f); box is the child's bounding box in its own units.
struct Use {
    std::string cell, instance, dir;  // dir: where cell.mag lies ("" = next to the parent)
    int a, b, c, d, e, f;
    Rect box;
};

struct Port {
    std::string name;
    Layer layer;
    Rect at;
    PortDir dir;
    std::string use;  // signal | power | ground
};

class Layout {
public:
    Layout(std::string name, int width, int height) : name_(std::move(name)), width_(width), height_(height) {}
    void add(Layer l, Rect r);
    void port(Port p) { ports_.push_back(std::move(p)); }
    void hint(const std::string& mask, Rect r) { hints_[mask].push_back(r); }
    void property(const std::string& key, const std::string& value) { props_[key] = value; }
    void use(Use u) { uses_.push_back(std::move(u)); }
    // A block of subcells, not a row cell: no LEF row-cell properties.
    void set_block() { block_ = true; }
    void set_size(int width, int height) { width_ = width, height_ = height; }

    const std::string& name() const { return name_; }
    int width() const { return width_; }
    int height() const { return height_; }
    const std::vector<Rect>& rects(Layer l) const;
    const std::vector<Port>& ports() const { return ports_; }

    std::string mag_text() const;
    // Writes atomically (temporary file, then rename): a failed run leaves nothing.
    void write_mag(const std::string& path) const;

private:
    std::string name_;
    int width_, height_;
    std::map<Layer, std::vector<Rect>> rects_;
    std::vector<Port> ports_;
    std::map<std::string, std::vector<Rect>> hints_;
    std::map<std::string, std::string> props_;
    std::vector<Use> uses_;
    bool block_ = false;
};

}  // namespace geom
