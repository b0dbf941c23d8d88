#!/usr/bin/env python3
"""Write one Liberty file from the characterisation JSONs of one corner.

  python3 views/mklib.py --corner tt|ss --lef lef/ixslice.lef --json DIR --cells "..." --out lib/X.lib

Power/ground pins come from the LEF (Magic merges VPB/VNB into VPWR/VGND in tap and endcap,
so those carry two pg_pins); areas from the LEF SIZE. Cells without a JSON (tap, fill, endcap)
get pg_pins and area only. Fixed number formats: ns %.5f, pF %.6f, pJ %.6f, nW %.5f.
"""
import argparse, json, sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lefcheck import read_lef  # noqa: E402

CORNERS = {"tt": ("tt_025C_1v80", 1.8, 25.0), "ss": ("ss_100C_1v60", 1.6, 100.0)}
PHYS_ONLY = {"tap", "endcap"}


def f5(x):
    return f"{x:.5f}"


def f6(x):
    return f"{x:.6f}"


def idx(vals, f=f5):
    return '"' + ", ".join(f(v) for v in vals) + '"'


def table(kind, tmpl, i1, i2, vals, ind, fmt=f5, f2=f6):
    o = [f"{ind}{kind} ({tmpl}) {{", f"{ind}  index_1 ({idx(i1)});"]
    if i2 is not None:
        o.append(f"{ind}  index_2 ({idx(i2, f2)});")
        rows = ['"' + ", ".join(fmt(v) for v in r) + '"' for r in vals]
        sep = ", \\\n" + ind + "          "
        o.append(f"{ind}  values ({sep.join(rows)});")
    else:
        o.append(f"{ind}  values ({idx(vals, fmt)});")
    o.append(f"{ind}}}")
    return o


def lef_pg(macro):
    """pg pins from LEF pins with USE POWER/GROUND: nwell/pwell-only pins are bias pins."""
    pg = []
    for name, p in macro["pins"].items():
        if p["use"] not in ("POWER", "GROUND"):
            continue
        layers = {l for l, _ in p["rects"]}
        if layers == {"nwell"}:
            t = "nwell"
        elif layers == {"pwell"}:
            t = "pwell"
        else:
            t = "primary_power" if p["use"] == "POWER" else "primary_ground"
        pg.append((name, t))
    order = {"primary_power": 0, "primary_ground": 1, "nwell": 2, "pwell": 3}
    return sorted(pg, key=lambda x: order[x[1]])


def pg_block(pg):
    o = []
    names = {t: n for n, t in pg}
    for n, t in pg:
        o += [f"    pg_pin ({n}) {{", f"      pg_type : {t};", f"      voltage_name : {n};"]
        if t == "primary_power" and "nwell" in names:
            o.append(f"      related_bias_pin : {names['nwell']};")
        if t == "primary_ground" and "pwell" in names:
            o.append(f"      related_bias_pin : {names['pwell']};")
        if t in ("nwell", "pwell"):
            o.append("      physical_connection : device_layer;")
        o.append("    }")
    return o


def sig_pin_head(name, direction, pg, extra=()):
    names = {t: n for n, t in pg}
    o = [f"    pin ({name}) {{", f"      direction : {direction};",
         f"      related_power_pin : {names['primary_power']};", f"      related_ground_pin : {names['primary_ground']};"]
    if "nwell" in names and "pwell" in names:
        o.append(f'      related_bias_pin : "{names["nwell"]} {names["pwell"]}";')
    return o + [f"      {e}" for e in extra]


def cap_lines(c):
    return [f"capacitance : {f6((c['rise'] + c['fall']) / 2)};", f"rise_capacitance : {f6(c['rise'])};",
            f"fall_capacitance : {f6(c['fall'])};", "max_transition : 1.50000;"]


def leak_lines(leak):
    o = []
    for w in sorted(leak):
        o += ["    leakage_power () {", f'      when : "{w}";', f"      value : {f5(leak[w])};", "    }"]
    avg = sum(leak.values()) / len(leak)
    return [f"    cell_leakage_power : {f5(avg)};"] + o


def nd(j):
    return f"{len(j['slews'])}x{len(j['loads'])}"


def arc_tables(j, t, keys, ind="        "):
    """delay/transition tables (keys: liberty name -> JSON table) of one timing group."""
    o = []
    for k, src in keys:
        o += table(k, f"delay_{nd(j)}", j["slews"], j["loads"], t[src], ind)
    return o


def power_group(j, related, pairs, ind="      "):
    o = [f"{ind}internal_power () {{", f'{ind}  related_pin : "{related}";']
    for k, vals in pairs:
        o += table(k, f"power_{nd(j)}", j["slews"], j["loads"], vals, ind + "  ", f6)
    return o + [f"{ind}}}"]


def comb_cell(j, pg):
    l = j["loads"]
    o = leak_lines(j["leak"])
    for p in j["pin_cap"]:
        o += sig_pin_head(p, "input", pg, cap_lines(j["pin_cap"][p])) + ["    }"]
    for out in sorted(j["function"]):
        fn = j["function"][out]
        # A plain buffer (one input, one output equal to it: ctrl_drv_*) is written without `function`:
        # OpenSTA calls such a cell a buffer (LibertyCell::isBuffer) and OpenROAD's remove_buffers (ORFS
        # global place, RSZ-0026) and repair_timing's unbuffer move delete its instances; dont_use does not
        # protect them. The timing arcs (timing_sense) stay, so STA timing is unchanged.
        buf = len(j["pin_cap"]) == 1 and len(j["function"]) == 1 and fn == next(iter(j["pin_cap"]))
        o += sig_pin_head(out, "output", pg, ([] if buf else [f'function : "{fn}";']) + [f"max_capacitance : {f6(l[-1])};"])
        for a in (x for x in j["arcs"] if x["out"] == out):
            t = a["tables"]
            sense = "positive_unate" if a["sense"] > 0 else "negative_unate"
            o += ["      timing () {", f'        related_pin : "{a["in"]}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
            o += arc_tables(j, t, [(k, k) for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")])
            o += ["      }"]
        for a in (x for x in j["arcs"] if x["out"] == out and x["power"]):
            o += power_group(j, a["in"], [(k, a["tables"][k]) for k in ("rise_power", "fall_power")])
        o += ["    }"]
    return o


def pulsegen_cell(j, pg):
    """EN rising -> PC pulse: PC rise and the self-timed PC fall both timed from EN rising."""
    l, t = j["loads"], j["tables"]
    e = j["en_fall_energy"]
    o = leak_lines(j["leak"])
    o += sig_pin_head("EN", "input", pg, cap_lines(j["pin_cap"]["EN"]))
    o += ["      internal_power () {", "        rise_power (scalar) { values (\"0.000000\"); }",
          f"        fall_power (scalar) {{ values (\"{f6(e)}\"); }}", "      }", "    }"]
    o += sig_pin_head("PC", "output", pg, [f"max_capacitance : {f6(l[-1])};"])
    o += ["      timing () {", '        related_pin : "EN";', "        timing_sense : non_unate;",
          "        timing_type : combinational_rise;"]
    o += arc_tables(j, t, [("cell_rise", "d1"), ("rise_transition", "t1"), ("cell_fall", "d2"), ("fall_transition", "t2")])
    o += ["      }"] + power_group(j, "EN", [("rise_power", t["p1"]), ("fall_power", t["p2"])]) + ["    }"]
    return o


def enable_cell(j, pg):
    """ENO rises after PC rises (EN high), falls with EN."""
    l, t = j["loads"], j["tables"]
    o = leak_lines(j["leak"])
    for p in ("EN", "PC"):
        o += sig_pin_head(p, "input", pg, cap_lines(j["pin_cap"][p])) + ["    }"]
    o += sig_pin_head("ENO", "output", pg, [f"max_capacitance : {f6(l[-1])};"])
    o += ["      timing () {", '        related_pin : "PC";', "        timing_sense : positive_unate;",
          "        timing_type : combinational_rise;"]
    o += arc_tables(j, t, [("cell_rise", "d1"), ("rise_transition", "t1")]) + ["      }"]
    o += ["      timing () {", '        related_pin : "EN";', "        timing_sense : positive_unate;",
          "        timing_type : combinational_fall;"]
    o += arc_tables(j, t, [("cell_fall", "d2"), ("fall_transition", "t2")]) + ["      }"]
    o += power_group(j, "PC", [("rise_power", t["p1"])]) + power_group(j, "EN", [("fall_power", t["p2"])])
    return o + ["    }"]


def cmmf_cell(j, pg):
    s, l, T, cs = j["slews"], j["loads"], j["tables"], j["cslews"]
    clk, q, qn = j["clk"], j["q"], j["qn"]
    o = leak_lines(j["leak"])
    o += ['    ff (IQ, IQN) {', f'      clocked_on : "{clk}";', f'      next_state : "{j["next_state"]}";',
          '      clear : "!EN";', "    }"]
    for p in j["data"]:
        o += sig_pin_head(p, "input", pg, cap_lines(j["pin_cap"][p]))
        o += ["      timing () {", f'        related_pin : "{clk}";', "        timing_type : setup_rising;"]
        o += table("rise_constraint", "constraint_3x3", cs, cs, j["setup"][f"{p}_rise"], "        ", f5, f5)
        o += table("fall_constraint", "constraint_3x3", cs, cs, j["setup"][f"{p}_fall"], "        ", f5, f5)
        o += ["      }", "    }"]
    o += sig_pin_head("EN", "input", pg, cap_lines(j["pin_cap"]["EN"])) + ["    }"]
    e = j["pc_noflip_energy"] / 2
    o += sig_pin_head(clk, "input", pg, ["clock : true;"] + cap_lines(j["pin_cap"][clk]))
    o += ["      timing () {", f'        related_pin : "{clk}";', "        timing_type : min_pulse_width;"]
    o += table("rise_constraint", "mpw_3", cs, None, j["mpw_pc"], "        ")
    o += ["      }", "      internal_power () {", f"        rise_power (scalar) {{ values (\"{f6(e)}\"); }}",
          f"        fall_power (scalar) {{ values (\"{f6(e)}\"); }}", "      }", "    }"]
    for out, fn, edge_pc, edge_en in ((q, "IQ", "rise", "fall"), (qn, "IQN", "fall", "rise")):
        t = T[out]
        o += sig_pin_head(out, "output", pg, [f'function : "{fn}";', f"max_capacitance : {f6(l[-1])};"])
        o += ["      timing () {", f'        related_pin : "{clk}";', "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
        o += table(f"cell_{edge_pc}", "delay_6x6", s, l, t["pc_d"], "        ")
        o += table(f"{edge_pc}_transition", "delay_6x6", s, l, t["pc_t"], "        ")
        o += ["      }", "      timing () {", '        related_pin : "EN";']
        if out == q:
            o += ["        timing_sense : positive_unate;", "        timing_type : clear;"]
        else:
            o += ["        timing_sense : negative_unate;", "        timing_type : preset;"]
        o += table(f"cell_{edge_en}", "delay_6x6", s, l, t["en_d"], "        ")
        o += table(f"{edge_en}_transition", "delay_6x6", s, l, t["en_t"], "        ")
        o += ["      }"]
        if out == q:             # the whole evaluate / precharge energy is booked on the true output only
            o += ["      internal_power () {", f'        related_pin : "{clk}";']
            o += table("rise_power", "power_6x6", s, l, t["pc_e"], "        ", f6)
            o += ["      }", "      internal_power () {", '        related_pin : "EN";']
            o += table("fall_power", "power_6x6", s, l, t["en_e"], "        ", f6)
            o += ["      }"]
        o += ["    }"]
    return o


def latch_cell(j, pg):
    """Transparent while the enable is low (as the kit's dlxtn): D -> Q combinational, enable -> Q
    on its falling (opening) edge, setup and hold of D to its rising (closing) edge."""
    s, l, cs = j["slews"], j["loads"], j["cslews"]
    dn, en, q = j["d"], j["en"], j["q"]
    o = leak_lines(j["leak"])
    o += ["    latch (IQ, IQN) {", f'      enable : "!{en}";', f'      data_in : "{dn}";', "    }"]
    o += sig_pin_head(dn, "input", pg, cap_lines(j["pin_cap"][dn]))
    for kind in ("setup", "hold"):
        o += ["      timing () {", f'        related_pin : "{en}";', f"        timing_type : {kind}_rising;"]
        o += table("rise_constraint", "constraint_3x3", cs, cs, j[kind]["rise"], "        ", f5, f5)
        o += table("fall_constraint", "constraint_3x3", cs, cs, j[kind]["fall"], "        ", f5, f5)
        o += ["      }"]
    o += ["    }"]
    o += sig_pin_head(en, "input", pg, ["clock : true;"] + cap_lines(j["pin_cap"][en]))
    o += ["      timing () {", f'        related_pin : "{en}";', "        timing_type : min_pulse_width;"]
    o += table("fall_constraint", "mpw_3", cs, None, j["mpw_en_low"], "        ") + ["      }", "    }"]
    o += sig_pin_head(q, "output", pg, ['function : "IQ";', f"max_capacitance : {f6(l[-1])};"])
    for rel, t, sense, ttype in ((dn, j["d_q"], "positive_unate", "combinational"),
                                 (en, j["en_q"], "non_unate", "falling_edge")):
        o += ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
              f"        timing_type : {ttype};"]
        o += arc_tables(j, t, [(k, k) for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")])
        o += ["      }"]
    for rel, t in ((dn, j["d_q"]), (en, j["en_q"])):
        o += power_group(j, rel, [(k, t[k]) for k in ("rise_power", "fall_power")])
    return o + ["    }"]


CELL_WRITERS = {"comb": comb_cell, "cmmf": cmmf_cell, "pulsegen": pulsegen_cell, "enable": enable_cell,
                "latch": latch_cell}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--lef", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    name, v, temp = CORNERS[a.corner]
    macros = read_lef(a.lef)
    o = [f"/* ixslice row cells, {name}: characterised in ngspice on Magic-extracted R+C netlists",
         "   (views/char.py); generated by views/mklib.py, do not edit. */",
         f"library (ixslice_{name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
         '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;", "  default_max_transition : 1.5;",
         "  nom_process : 1;", f"  nom_temperature : {temp:.1f};", f"  nom_voltage : {v:.2f};",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {temp:.1f};",
         f"    voltage : {v:.2f};", "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : {name};",
         f"  voltage_map (VPWR, {v:.2f});", "  voltage_map (VGND, 0.00);",
         f"  voltage_map (VPB, {v:.2f});", "  voltage_map (VNB, 0.00);",
         ]
    for n in (6, 5):
        ix = ", ".join(str(k + 1) for k in range(n))
        o += [f"  lu_table_template (delay_{n}x{n}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{ix}");', f'    index_2 ("{ix}");', "  }",
              f"  power_lut_template (power_{n}x{n}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{ix}");', f'    index_2 ("{ix}");', "  }"]
    o += ["  lu_table_template (constraint_3x3) {", "    variable_1 : related_pin_transition;",
         "    variable_2 : constrained_pin_transition;",
         '    index_1 ("1, 2, 3");', '    index_2 ("1, 2, 3");', "  }",
         "  lu_table_template (mpw_3) {", "    variable_1 : related_pin_transition;",
         '    index_1 ("1, 2, 3");', "  }"]
    for cell in a.cells.split():
        if cell not in macros:
            sys.exit(f"mklib: {cell} not in {a.lef}")
        m = macros[cell]
        pg = lef_pg(m)
        o += [f"  cell ({cell}) {{", f"    area : {m['size'][0] * m['size'][1]:.4f};"]
        jf = Path(a.json) / f"{cell}_{a.corner}.json"
        if cell in PHYS_ONLY or not jf.exists():
            if cell not in PHYS_ONLY and not cell.startswith("fill"):
                sys.exit(f"mklib: no characterisation for {cell}: {jf}")
            o += ["    dont_touch : true;", "    dont_use : true;", "    cell_leakage_power : 0.00000;"]
            o += pg_block(pg)
        else:
            j = json.loads(jf.read_text())
            o += pg_block(pg)
            o += CELL_WRITERS[j["kind"]](j, pg)
        o.append("  }")
    o.append("}")
    Path(a.out).write_text("\n".join(o) + "\n")


if __name__ == "__main__":
    main()
