#include "geom/layout.hpp"

#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace geom {

const char* layer_name(Layer l) {
    switch (l) {
        case Layer::nwell: return "nwell";
        case Layer::pwell: return "pwell";
        case Layer::ndiff: return "ndiff";
        case Layer::pdiff: return "pdiff";
        case Layer::psubdiff: return "psubdiff";
        case Layer::nsubdiff: return "nsubdiff";
        case Layer::poly: return "poly";
        case Layer::nmoslvt: return "nmoslvt";
        case Layer::nmos: return "nmos";
        case Layer::pmos: return "pmos";
        case Layer::pmoshvt: return "pmoshvt";
        case Layer::locali: return "locali";
        case Layer::metal1: return "metal1";
        case Layer::metal2: return "metal2";
        case Layer::metal3: return "metal3";
        case Layer::metal4: return "metal4";
        case Layer::polycont: return "polycont";
        case Layer::ndiffc: return "ndiffc";
        case Layer::pdiffc: return "pdiffc";
        case Layer::psubdiffcont: return "psubdiffcont";
        case Layer::nsubdiffcont: return "nsubdiffcont";
        case Layer::viali: return "viali";
        case Layer::via1: return "via1";
        case Layer::via2: return "via2";
        case Layer::via3: return "via3";
    }
    return "?";
}

void Layout::add(Layer l, Rect r) {
    if (r.x1 <= r.x0 || r.y1 <= r.y0)
        throw std::logic_error(std::string("empty rectangle on ") + layer_name(l) + " in " + name_);
    rects_[l].push_back(r);
}

const std::vector<Rect>& Layout::rects(Layer l) const {
    static const std::vector<Rect> none;
    auto it = rects_.find(l);
    return it == rects_.end() ? none : it->second;
}

static std::string rect_text(const Rect& r) {
    std::ostringstream s;
    s << r.x0 << ' ' << r.y0 << ' ' << r.x1 << ' ' << r.y1;
    return s.str();
}

std::string Layout::mag_text() const {
    std::ostringstream o;
    o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const auto& [layer, rs] : rects_) {  // std::map keeps the enum's paint order
        o << "<< " << layer_name(layer) << " >>\n";
        for (const Rect& r : rs) o << "rect " << rect_text(r) << '\n';
    }
    if (!ports_.empty()) {
        o << "<< labels >>\n";
        int index = 1;
        for (const Port& p : ports_) {
            const char* dir = p.dir == PortDir::input ? "input" : p.dir == PortDir::output ? "output" : "bidirectional";
            o << "flabel " << layer_name(p.layer) << " s " << rect_text(p.at) << " 0 FreeSans 100 0 0 0 " << p.name
              << '\n';
            o << "port " << index++ << " nsew " << p.use << ' ' << dir << '\n';
        }
    }
    for (const Use& u : uses_) {
        o << "use " << u.cell << ' ' << u.instance << (u.dir.empty() ? "" : " " + u.dir) << "\ntimestamp 0\n";
        o << "transform " << u.a << ' ' << u.b << ' ' << u.c << ' ' << u.d << ' ' << u.e << ' ' << u.f << '\n';
        o << "box " << rect_text(u.box) << '\n';
    }
    o << "<< properties >>\n";
    if (!block_) o << "string LEFclass CORE\nstring LEFsite unithd\nstring LEFsymmetry X Y\n";
    for (const auto& [mask, rs] : hints_) {
        o << "string MASKHINTS_" << mask;
        for (const Rect& r : rs) o << ' ' << rect_text(r);
        o << '\n';
    }
    for (const auto& [k, v] : props_) o << "string " << k << ' ' << v << '\n';
    o << "string FIXED_BBOX 0 0 " << width_ << ' ' << height_ << '\n';
    o << "<< end >>\n";
    return o.str();
}

void Layout::write_mag(const std::string& path) const {
    // A temporary file in the same folder, renamed over `path` once complete: an interrupted or
    // failed run never leaves a half-written .mag (rename is atomic within one file system).
    const std::filesystem::path p(path);
    const std::filesystem::path dir = p.parent_path().empty() ? std::filesystem::path(".") : p.parent_path();
    std::string tmp = (dir / ("." + p.filename().string() + ".XXXXXX")).string();
    const int fd = mkstemp(tmp.data());
    if (fd < 0) throw std::runtime_error("cannot write " + path + ": " + std::strerror(errno));
    const mode_t mask = umask(0);  // mkstemp makes 0600; give the mode a plain create would
    umask(mask);
    const std::string text = mag_text();
    bool ok = fchmod(fd, 0666 & ~mask) == 0;
    for (size_t done = 0; ok && done < text.size();) {
        const ssize_t n = ::write(fd, text.data() + done, text.size() - done);
        ok = n > 0;
        if (ok) done += static_cast<size_t>(n);
    }
    ok = ::close(fd) == 0 && ok;
    if (!ok || std::rename(tmp.c_str(), path.c_str()) != 0) {
        const std::string why = std::strerror(errno);
        std::remove(tmp.c_str());
        throw std::runtime_error("cannot write " + path + ": " + why);
    }
}

}  // namespace geom
