"""Shared pieces of the ixslice timing benches (trim_bench, pulse_bench, drive_bench).

* read_spice (from spice.py): the .subckt blocks of a netlist (schematic or Magic-extracted), with their ports.
* inst: one instance line connected BY PORT NAME (extracted netlists reorder ports, add
  VSUBS, may merge VPB/VNB into VPWR/VGND).
* run: one ngspice batch transient, waveforms written with wrdata and read back; its end on
  stderr as `progress ngspice <tag>: done in M min, peak N MB` (corners.py reads the peak); a
  failed run raises RuntimeError("ngspice failed: <reason> (log <file>)").
* cross: interpolated threshold crossings of a waveform.
Every deck sets `.option rshunt=1e12` (a 1 Tohm shunt on every node) so that a cut, floating
node is simulated as a defined (leaking) node instead of stopping ngspice; its effect on a
driven node is nil (1.8 V / 1e12 = 1.8 pA).
"""
import os, sys
from pathlib import Path

from spice import read_spice, connect, ngspice, reached_end, SUBSTRATE  # noqa: F401  (read_spice, SUBSTRATE: used by the benches)

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
# The combined (continuous) models stop ngspice-45 at ss on pfet_01v8_hvt bin 46
# (W 0.42 L 0.5: "Dsub is negative", BSIM4 fatal) -- the kit's dlygate4sd3_1 uses it.
# Kit reference cells fall back to the binned ngspice library when that happens.
LIB_LEGACY = f"{PDK_ROOT}/sky130A/libs.tech/ngspice/sky130.lib.spice"
KIT_SPICE = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER = ["VPWR", "VGND", "VPB", "VNB"]


def inst(name, cell, ports, nets):
    """Instance line of `cell` (ports as in its .subckt) with nets given by port name.
    VPB/VNB missing from nets default to VPWR/VGND; substrate aliases go to VGND;
    any other unknown port is left on its own node with a 1e12 ohm leak (spice.connect)."""
    nodes, extra, missing, _ = connect(ports, nets, name + "_open_")
    if missing:
        raise ValueError(f"{cell}: port(s) {' '.join(missing)} not on its .subckt line")
    return "\n".join(extra + [f"X{name} {' '.join(nodes)} {cell}"])


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}p {v:.6g}" for t, v in points) + ")"


def run(deck, wd, tag, vecs, tstop_ps, step_ps, maxstep_ps):
    """Run one transient; return {vector: list} with 'time' in seconds, or raise."""
    wd = Path(wd)
    wave = wd / f"{tag}.wave"
    if wave.exists():
        wave.unlink()
    ctl = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
           f"tran {step_ps:g}p {tstop_ps:g}p 0 {maxstep_ps:g}p\n"
           f"wrdata {wave.name} {' '.join(vecs)}\n.endc\n.end\n")
    f = wd / f"{tag}.sp"
    f.write_text(deck + ctl)
    r = ngspice(f.name, wd, tag)
    (wd / f"{tag}.log").write_text(r.stdout + r.stderr)
    print(f"progress ngspice {tag}: done in {r.seconds / 60:.1f} min, peak {r.peak_mb:.0f} MB", file=sys.stderr, flush=True)
    if not wave.exists() or r.killed:
        raise RuntimeError(f"ngspice failed: {r.reason() or 'no waveform written'} (log {wd / tag}.log)")
    rows = [l.split() for l in wave.read_text().splitlines() if l.strip()]
    head = [h.lower() for h in rows[0]]
    cols = {h: [] for h in head}
    for r_ in rows[1:]:
        for h, x in zip(head, r_):
            cols[h].append(float(x))
    if not reached_end(cols["time"][-1], tstop_ps, 1e-12):
        raise RuntimeError(f"ngspice failed: stopped at {cols['time'][-1]:.3g} s of {tstop_ps * 1e-12:.3g} s (log {wd / tag}.log)")
    return cols


def cross(ts, vs, level, rising, t_after=0.0):
    """First time >= t_after where vs crosses level in the given direction (None if never)."""
    for i in range(1, len(ts)):
        if ts[i] < t_after:
            continue
        a, b = vs[i - 1], vs[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            if ts[i - 1] < t_after:
                continue
            return ts[i - 1] + (level - a) / (b - a) * (ts[i] - ts[i - 1])
    return None


def window(ts, vs, t0, t1):
    return [v for t, v in zip(ts, vs) if t0 <= t <= t1]


def header(lib, corner):
    """Deck header; corner is a model section (tt, ss, ff, sf, fs), optionally "@T" for T C (default 27)."""
    section, _, temp = corner.partition("@")
    return f"* ixslice timing bench\n.lib {lib} {section}\n.option temp={temp or 27} rshunt=1e12\n"


def finish(lines, extra, ok, wd, write):
    """End of a bench: PASS/FAIL lines to stdout, `extra` (report lines) to wd/report.txt
    beside them when `write`; exit code 0 if ok."""
    if write:
        (Path(wd) / "report.txt").write_text("\n".join(lines + extra) + "\n")
    print("\n".join(lines))
    return 0 if ok else 1
