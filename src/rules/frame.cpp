#include "rules/frame.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace rules {

namespace {
constexpr int kTrack = um(0.34);      // routing track (met2 pitch of sky130_fd_sc_hd)

std::string um_text(int tracks) {
    char s[32];
    std::snprintf(s, sizeof s, "%.2f um", tracks * 0.34);
    return s;
}
}  // namespace

Frame make_frame(const Table& t, int tracks) {
    if (tracks < kStdTracks)
        throw std::invalid_argument("pitch " + std::to_string(tracks) + " tracks (" + um_text(tracks) +
                                    ") is below the 8-track unithd row that the rails, wells and devices need");
    if (tracks > kMaxTracks)
        throw std::invalid_argument("pitch " + std::to_string(tracks) + " tracks (" + um_text(tracks) +
                                    ") is above 16 (5.44 um, the kit's tallest row): devices stop growing at 8, "
                                    "more height only adds empty met1 tracks; the library and arrays use 8");
    Frame f{};
    f.tracks = tracks;
    f.height = tracks * kTrack;
    f.site = um(0.46);
    f.rail_m1_half = um(0.24);
    f.rail_li_half = t["li.1"] / 2;
    f.well_ext = um(0.19);
    // Bottom half is fixed by the kit's band layout; the top half follows the top rail.
    f.nwell_y0 = f.height - um(1.415);          // 1.305 um at 8 tracks
    f.ndiff_y0 = um(0.235);
    // HVTP band, hvtp.1 wide, centred on the VPWR edge: two mirrored rows share one band, and a
    // row with no row above still has a full-width band. The pfet gates stay hvtp.4 below it.
    const int hvtp_half = (t["hvtp.1"] + 1) / 2;
    f.hvtp_y0 = f.height - hvtp_half;
    f.hvtp_y1 = f.height + hvtp_half;
    // One site past each side edge: a kit neighbour's band ends at 1.25..2.72, and a band that ended at our
    // edge would meet its top corner at a 0.19 um neck (hvtp.1); overhangs of two leaves either side of a
    // kit cell then meet (0.46, 0.92 um kit cells) or leave >= 0.46 um (hvtp.2).
    f.hvtp_ext = f.site;
    f.pdiff_y1 = f.hvtp_y0 - t["hvtp.4"];
    f.nsdm_y1 = um(1.015);
    f.psdm_y0 = f.height - um(1.365);
    f.npc_y0 = um(0.975);
    f.npc_y1 = um(1.345);
    f.pc_y = um(1.16);
    const int pc_half = t["licon.1"] / 2;
    // ndiff top: polycont spacing (licon.14) and nwell spacing (difftap.9)
    int ndiff_top = std::min(f.pc_y - pc_half - t["licon.14"], f.nwell_y0 - t["difftap.9"]);
    ndiff_top = std::min(ndiff_top, f.nsdm_y1 - um(0.125));
    f.nw_max = ndiff_top - f.ndiff_y0;
    // pdiff bottom: polycont to pdiff (licon.9) and nwell enclosure (difftap.8)
    int pdiff_bot = std::max(f.pc_y + pc_half + t["licon.9"], f.nwell_y0 + t["difftap.8"]);
    pdiff_bot = std::max(pdiff_bot, f.psdm_y0 + um(0.125));
    f.pw_max = f.pdiff_y1 - pdiff_bot;
    // Columns: neighbouring li1 lines (li.1 + li.3) and neighbouring mcons (ct.1 + ct.2).
    f.col_pitch = std::max(t["li.1"] + t["li.3"], t["ct.1"] + t["ct.2"]);
    f.edge_diff = (t["difftap.3"] + 1) / 2;
    f.l_max = 2 * (f.col_pitch - t["licon.1"] / 2 - t["licon.5c"] - t["poly.4"]);
    f.col_x0 = f.edge_diff + t["licon.1"] / 2 + t["licon.5c"];
    f.col_x0 = (f.col_x0 + 1) / 2 * 2;   // keep half-widths on the 0.005 um grid
    // met1 tracks: wire over an mcon is ct.1 + 2*m1.4 high; keep m1.2 from the rails and each other.
    f.m1_wire = t["ct.1"] + 2 * t["m1.4"];
    f.grid_y0 = kTrack / 2, f.grid_pitch = kTrack;
    const int pitch = f.m1_wire + t["m1.2"];
    const int first = f.rail_m1_half + t["m1.2"] + f.m1_wire / 2;
    const int last = f.height - f.rail_m1_half - t["m1.2"] - f.m1_wire / 2;
    for (int y = first; y <= last; y += pitch) f.m1_tracks.push_back(y);
    if (f.nw_max < t["dev.wmin"] || f.pw_max < t["dev.wmin"])
        throw std::invalid_argument("pitch leaves no room for a minimum-width device");
    return f;
}

}  // namespace rules
