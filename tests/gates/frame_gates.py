"""Gates of the frame's HVTP band (docs/frame.md, "HVTP band"): no HVTP over or within hvtp.4 of one
of our pfet gates (checks/hvtp_gate.py through checks/run.sh's verdict), and the corner wrapper's
kit deck count on leaves with and without the band (checks/run.sh drc-klayout).

The hvtp-gate cases write tiny GDS files (one pfet gate, one HVTP rectangle) with the klayout
Python ($PYTHON_EXE) and run the check's own script and verdict on them. Scratch: GATES_WORK.
"""
import functools, os, subprocess
from pathlib import Path

from framework import gate

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("GATES_BUILD", ROOT / "build")).resolve()
WORK = Path(os.environ.get("GATES_WORK", BUILD / "work" / "gates_frame")).resolve()
KPY = os.environ.get("PYTHON_EXE") or "python3"
RUN = ROOT / "checks/run.sh"

# one pfet: diff x -0.3..0.45, gate (poly) x 0..0.15, both y 1.5..GATE_TOP; HVTP x -1..1 above
GDS_SCRIPT = """
import sys, klayout.db as db
out, top, hv0, hv1 = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
ly = db.Layout(); ly.dbu = 0.001; c = ly.create_cell("t")
box = lambda l, d, x0, y0, x1, y1: c.shapes(ly.layer(l, d)).insert(db.DBox(x0, y0, x1, y1))
box(64, 20, -2, 1.2, 2, 3.0); box(94, 20, -2, 1.3, 2, 3.0)
box(65, 20, -0.3, 1.5, 0.45, top); box(66, 20, 0, 1.37, 0.15, top + 0.13)
box(78, 44, -1, hv0, 1, hv1)
ly.write(out)
"""


@functools.lru_cache(maxsize=None)
def _verdict(top, hv0, hv1, kit):
    WORK.mkdir(parents=True, exist_ok=True)
    tag = f"{top}_{hv0}_{hv1}_{int(kit)}"
    gds, log = WORK / f"hvtp_{tag}.gds", WORK / f"hvtp_{tag}.log"
    subprocess.run([KPY, "-c", GDS_SCRIPT, str(gds), str(top), str(hv0), str(hv1)], check=True)
    with open(log, "w") as f:
        subprocess.run([KPY, str(ROOT / "checks/hvtp_gate.py")] + (["--kit"] if kit else []) + [str(gds)],
                       stdout=f, stderr=subprocess.STDOUT, check=True)
    p = subprocess.run(["bash", str(RUN), "verdict", "hvtp-gate", str(log)], capture_output=True, text=True)
    return p.stdout.startswith("PASS")


g = gate("hvtp-gate", check="hvtp-gate/<leaf>, hvtp-gate/corner_<leaf>",
         limit="no HVTP over one of our pfet gates; every pfet gate >= 0.18 um (hvtp.4) from HVTP; "
               "with --kit a gate wholly under HVTP is the kit's hvt pfet and allowed",
         source="checks/hvtp_gate.py:violations + checks/run.sh:v_hvtp_gate")
g.case("gate top 2.35, band from 2.53 (0.180 um, the frame) passes", True, lambda: _verdict(2.35, 2.53, 2.91, False))
g.case("gate top 2.35, band from 2.525 (0.175 um) fails", False, lambda: _verdict(2.35, 2.525, 2.905, False))
g.case("band over the whole gate fails (leaf: a pfet_01v8_hvt)", False, lambda: _verdict(2.35, 1.0, 2.91, False))
g.case("band over the whole gate passes with --kit (the kit's hvt pfet)", True, lambda: _verdict(2.35, 1.0, 2.91, True))
g.case("band over part of the gate fails with --kit", False, lambda: _verdict(2.35, 2.0, 2.91, True))
g.case("band touching the gate (0 um) fails", False, lambda: _verdict(2.35, 2.35, 2.73, False))
