#!/usr/bin/env python3
"""Plot of the TDC benches (checks/sim/tdc_bench.py --out JSON): code against TAU with the linear
fit, and where the TDC read add4's completion against the EN -> DONE time on the waveform.

  python3 checks/sim/tdc_plot.py A.json [B.json ...] -o reports/tdc_curve.png
"""
import argparse, json
from pathlib import Path

from report_stamp import png_metadata, python_sources, leaf_mags, EXTRACTION, ROOT

# the TDC (tdc48) and the adder it reads (add4): their leaves and the array tiler
LEAVES = ["tap", "fill_1", "fill_2", "ctrl_drv_4", "dly_trim_1_2_4", "tdc_latch", "pulsegen", "pulsegen_sum",
          "enable", "cmmf_carry", "cmmf_sum"]


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("json", nargs="+")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for f in a.json:
        j = json.loads(Path(f).read_text())
        pts = [(t, k) for t, k in j["curve"] if k is not None]
        line, = ax.plot([t / 1000 for t, _ in pts], [k for _, k in pts], "o", label=f"{j['corner']}: samples")
        if j.get("lsb_ps"):
            lsb, off, n = j["lsb_ps"], j["offset_ps"], j["bits"]
            xs = [off, off + n * lsb]
            ax.plot([x / 1000 for x in xs], [0, n], "-", color=line.get_color(), alpha=0.5,
                    label=f"fit: LSB {lsb:.1f} ps, INL {j['inl_lsb']:.2f} LSB")
        if "completion_code" in j:
            ax.axvline(j["completion_wave_ps"] / 1000, color=line.get_color(), ls=":",
                       label=f"add4 EN->DONE {j['completion_wave_ps']:.0f} ps (waveform)")
            ax.plot([j["completion_tdc_ps"] / 1000], [j["completion_code"]], "*", ms=12, color=line.get_color(),
                    label=f"TDC reading code {j['completion_code']} ({j['completion_error_lsb']:+.2f} LSB)")
    ax.set(xlabel="STOP after START (ns)", ylabel="thermometer code", title="tdc48 (extracted R+C), trim code 0")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    srcs = (python_sources(__file__, Path(__file__).with_name("tdc_bench.py")) + leaf_mags(*LEAVES) + EXTRACTION
            + sorted(str(p.relative_to(ROOT)) for p in (ROOT / "src/array").glob("*.[ch]pp")))
    fig.savefig(a.out, dpi=110, metadata=png_metadata("make tdc", srcs))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
