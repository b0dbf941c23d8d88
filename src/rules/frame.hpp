// The slice frame (docs/frame.md): row height, rails, wells, implants, device
// regions, columns and met1 tracks, all derived from the rule table and the
// bit pitch in 0.34 um tracks.
#pragma once
#include <vector>

#include "rules/rules.hpp"

namespace rules {

struct Frame {
    int tracks;          // bit pitch in 0.34 um tracks
    int height;          // row height (dbu)
    int site;            // 0.46 um unithd site
    int rail_m1_half;    // met1 rail half-height
    int rail_li_half;    // li1 rail half-height
    int nwell_y0;        // nwell bottom edge
    int well_ext;        // nwell overhang past the cell's left/right edge
    int ndiff_y0;        // nfet diffusion bottom
    int pdiff_y1;        // pfet diffusion top (hvtp.4 below the HVTP band)
    int hvtp_y0, hvtp_y1;  // HVTP band straddling the VPWR edge (docs/frame.md, "HVTP band")
    int hvtp_ext;        // HVTP band overhang past the cell's left/right edge
    int nw_max, pw_max;  // widest finger that keeps the frame
    int pc_y;            // polycont centre
    int col_x0;          // first column centre
    int col_pitch;       // column pitch
    int l_max;           // longest gate whose poly keeps poly.4 from a neighbour's diffusion jog
    int edge_diff;       // diff keep-out from the cell edge (half of difftap.3)
    std::vector<int> m1_tracks;  // met1 track centres inside the cell
    int m1_wire;         // met1 wire height over an mcon
    int grid_y0, grid_pitch;     // the router's met1 grid (sky130hd make_tracks: 0.17 + 0.34k)

    // Implant and NPC bands (kit layout), as [y0, y1].
    int nsdm_y1, psdm_y0, npc_y0, npc_y1;
};

// Pitches the tool draws, in tracks: 8 is the unithd row (2.72 um) of the library, the arrays,
// the LEF and the Liberty. Above 8 the devices do not grow (the lower half is fixed and the pfets
// hang from the top rail): a taller pitch adds only met1 tracks between them. 16 (5.44 um) is the
// kit's tallest row (unithddbl); a taller cell fits no row of the sky130hd platform.
constexpr int kStdTracks = 8, kMaxTracks = 16;

// Throws std::invalid_argument when the pitch cannot hold a row cell or is above kMaxTracks.
Frame make_frame(const Table& t, int tracks);

}  // namespace rules
