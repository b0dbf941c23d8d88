#!/usr/bin/env python3
"""Print the `ixslice compare` table from build/compare/<design>/:
kit side  area.txt (kit_area.tcl) and kit_<corner>.json (adder_bench.py);
our side  array_area.txt and array_<corner>.json in the same formats (`make compare-array`), "n/a (array pending)"
          until they exist. A side whose ngspice run failed ("failed" in its JSON) shows "none (ngspice failed)"
          and the reason under the table. The array's delays are from EN rising (the self-timed add's start), not from CI.
  table.py --design add16 --dir build/compare/add16 --corners "tt ss" [--records FILE]
--records: unmet-list records (checks/unmet.py), our figure against the kit's: ids "compare <design>
area", "compare <design> <corner> delay|energy"; a miss where ours is worse or not measured.
"""
import argparse, json
from pathlib import Path

PENDING = "n/a (array pending)"
RUN_FAILED = "none (ngspice failed)"   # a side whose run failed ("failed" in its JSON: the reason)


def areas(path):
    if not path.exists():
        return {}
    out = {}
    for ln in path.read_text().splitlines():
        t = ln.split()
        if len(t) == 3 and t[0] == "AREA":
            out[t[1]] = float(t[2])
    return out


def sim(path):
    return json.loads(path.read_text()) if path.exists() else {}


def goal(ours, kit):
    """Our figure meets the goal when it is measured and not worse (larger) than the kit's."""
    return isinstance(ours, (int, float)) and isinstance(kit, (int, float)) and ours <= kit


def write_records(path, design, ka, oa, sims):
    recs = [(f"compare {design} area", oa.get("cells_all_um2"), ka.get("cells_all_um2"), "um^2")]
    for k, (ks, os_) in sims.items():
        recs.append((f"compare {design} {k} delay", os_.get("worst_ci_co_ps"), ks.get("worst_ci_co_ps"), "ps"))
        recs.append((f"compare {design} {k} energy", os_.get("energy_per_add_fJ"), ks.get("energy_per_add_fJ"), "fJ"))
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as f:
        for rid, ours, kit, unit in recs:
            if kit is None:   # the kit side did not run: nothing to judge
                continue
            val = f"{ours:g} {unit} vs kit {kit:g}" if ours is not None else f"not measured (kit {kit:g} {unit})"
            f.write(f"{'MET' if goal(ours, kit) else 'MISS'}\t{rid}\t{val}\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--design", default="add16")
    ap.add_argument("--dir", required=True)
    ap.add_argument("--corners", default="tt ss")
    ap.add_argument("--records")
    a = ap.parse_args()
    d = Path(a.dir)
    rows = []
    ka, oa = areas(d / "area.txt"), areas(d / "array_area.txt")
    for key, label in (("die_um2", "die area um^2"), ("core_um2", "core area um^2"),
                       ("cells_logic_um2", "logic cell area um^2"), ("cells_all_um2", "all cells incl. taps/fill um^2")):
        rows.append((label, ka.get(key), oa.get(key)))
    for k in a.corners.split():
        ks, os_ = sim(d / f"kit_{k}.json"), sim(d / f"array_{k}.json")
        tag = ks.get("corner", k)
        for key, label in (("worst_ci_co_ps", "carry chain ps (kit CI->CO, array EN->CO)"),
                           ("worst_ci_s_msb_ps", "to S_msb ps (kit CI->S, array EN->S)"),
                           ("completion_ps", "completion ps (array EN->DONE)"),
                           ("energy_per_add_fJ", "energy/add fJ")):
            kit = ks.get(key, "n/a (no such signal)") if ks else None  # the kit adder has no completion output
            ours = os_.get(key) if os_ else None
            if os_ and ours is None:   # never measured: the chain stalled, or no random vector was run (energy)
                ours = "n/a (0 random vectors)" if key == "energy_per_add_fJ" and not os_.get("random_vectors") \
                    else "none (failed)"
            if ks.get("failed") and key != "completion_ps":
                kit = RUN_FAILED
            if os_.get("failed"):
                ours = RUN_FAILED
            rows.append((f"{tag} {label}", kit, ours))
        rows.append((f"{tag} all vectors correct",
                     (not ks["errors"]) if ks else None, (not os_["errors"]) if os_ else None))
    fmt = lambda v, miss: (miss if v is None else v if isinstance(v, str) else
                           "yes" if v is True else "NO" if v is False else f"{v:g}")
    w = max(len(r[0]) for r in rows)
    print(f"{'':{w}}  {'kit (sky130_fd_sc_hd, ORFS)':>28}  {'ixslice array':>20}")
    for label, kv, ov in rows:
        print(f"{label:{w}}  {fmt(kv, 'missing'):>28}  {fmt(ov, PENDING):>20}")
    for k in a.corners.split():
        for side, f in (("kit", f"kit_{k}.json"), ("array", f"array_{k}.json")):
            if sim(d / f).get("failed"):
                print(f"{side} {k}: {sim(d / f)['failed']}")
    if a.records:
        write_records(Path(a.records), a.design, ka, oa, {k: (sim(d / f"kit_{k}.json"), sim(d / f"array_{k}.json"))
                                                           for k in a.corners.split()})
    os_ = sim(d / f"array_{a.corners.split()[0]}.json")
    if os_:
        print(f"array: {os_['bits']}-bit self-timed (docs/array.md): A, B, CI switch while EN is low, the add starts on "
              f"EN rising; period {os_['period_ns']:g} ns (EN high {os_['eval_ns']:g} ns), {os_['load_fF']:g} fF per "
              f"output, energy over {os_['random_vectors']} random vectors (evaluate + reset)")
    ks = sim(d / f"kit_{a.corners.split()[0]}.json")
    if ks:
        print(f"stimulus: {ks['bits']}-bit, inputs ideal {ks['input_edge_ps']} ps ramps, {ks['load_fF']:g} fF per output, "
              f"period {ks['period_ns']:g} ns ({a.corners.split()[0]}), energy over {ks['random_vectors']} random "
              f"vectors (seed {ks['seed']}), R+C extracted layout")


if __name__ == "__main__":
    main()
