"""Gate of the generated reports (checks/sim/report_stamp.py): a report whose sources changed since
it was made fails `make check`, unless it says so (banner) and the unmet list holds it."""
import sys, tempfile
from pathlib import Path

from framework import gate

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks" / "sim"))
import report_stamp as rs  # noqa: E402

ROW = "| stale {r} | a stale report | made from its sources | stale | make x | #13 |\n"


def _verdict(kind="md", edit=None, banner=False, row=False, stamp=True, drop=False):
    """A scratch repository with one source and one report made from it, then changed by `edit`
    (bytes appended to the source) or `drop` (the source removed)."""
    with tempfile.TemporaryDirectory() as d:
        root = Path(d)
        src = root / "src.txt"
        src.write_bytes(b"leaf layout\n")
        saved = rs.ROOT
        rs.ROOT = root
        try:
            report = f"r.{kind}"
            if kind == "png":
                import matplotlib
                matplotlib.use("Agg")
                import matplotlib.pyplot as plt
                fig = plt.figure(figsize=(1, 1))
                fig.savefig(root / report, metadata=rs.png_metadata("make x", ["src.txt"]) if stamp else {})
                plt.close(fig)
            else:
                lines = ["# r", ""] + (rs.stamp_md("make x", ["src.txt"]) if stamp else []) + \
                        ([rs.STALE_BANNER + " made before src.txt changed."] if banner else []) + ["| a | 1 |"]
                (root / report).write_text("\n".join(lines) + "\n")
            if edit:
                src.write_bytes(src.read_bytes() + edit)
            if drop:
                src.unlink()
            return rs.verdict(report, ROW.format(r=report) if row else "", root)[0]
        finally:
            rs.ROOT = saved


g = gate("report-fresh", check="report-fresh/<report>",
         limit="every source named in a report's stamp hashes as when the report was made; else the report "
               "carries the stale banner and the unmet list a row `stale <report>`; a banner on a fresh report fails",
         source="checks/sim/report_stamp.py:verdict")
g.case("md, sources unchanged", True, lambda: _verdict())
g.case("md, one byte added to a source", False, lambda: _verdict(edit=b" "))
g.case("md, a source removed", False, lambda: _verdict(drop=True))
g.case("md without a stamp", False, lambda: _verdict(stamp=False))
g.case("md stale, banner and unmet row", True, lambda: _verdict(edit=b" ", banner=True, row=True))
g.case("md stale, banner without a row", False, lambda: _verdict(edit=b" ", banner=True))
g.case("md stale, row without a banner", False, lambda: _verdict(edit=b" ", row=True))
g.case("md fresh with a stale banner", False, lambda: _verdict(banner=True, row=True))
g.case("png, sources unchanged", True, lambda: _verdict("png"))
g.case("png, one byte added to a source", False, lambda: _verdict("png", edit=b" "))
g.case("png without a stamp", False, lambda: _verdict("png", stamp=False))
g.case("png stale with an unmet row", True, lambda: _verdict("png", edit=b" ", row=True))
