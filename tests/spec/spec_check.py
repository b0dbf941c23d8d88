#!/usr/bin/env python3
"""Spec values under test: the table of docs/spec.md against what the flows read and write.

  spec_check.py --subject S [--build DIR] [--work WORK] [--require] [--result FILE] [-v]
  spec_check.py --damage NAME [--build DIR] [--work WORK] [--require] [--result FILE]
  spec_check.py --all [--build DIR] [--work WORK] [--require]   every subject and damage (one process each)
  spec_check.py --list                               subjects and damages

Subjects (docs/spec.md says which rows each reads):
  sdc           the SDC_FILE of tests/cases/{ixblk,add16,useradd}/config.mk (evaluated by make with
                ORFS's variables.mk) and views/sta.tcl
  derate        no set_timing_derate in any SDC, repo or platform script; no platform derate.tcl
  limits        Liberty defaults and pin limits (lib/*.lib, the platform's kit Liberty), SDC limits,
                ORFS repair margins
  corners       Liberty headers, Liberty <-> extraction <-> SPICE pairs, the ORFS Liberty/RC of
                each config, the Magic extraction style, and every simulation's deck header as
                its script's own deck writer produces it (no ngspice run)
  orfs_outputs  the SDCs ORFS wrote for ixblk (DIR/views/orfs/results/...) and useradd
                (DIR/userblk/orfs/results/...) and the Liberty/RC files their logs show they read
  sim_decks     the ngspice decks the runs left in DIR (model file, section, temperature,
                supply) and the style line of every Magic .ext file there
A subject whose flow output is absent says "not read"; that is a FAIL only with --require
(make runs it after the flow). Damaged copies (DAMAGES below) are written under
WORK/dmg/<name>/ (default WORK = DIR/spec) and run through the same subject: PASS when it fails for the damaged item.
Result line: "PASS spec <subject>" / "FAIL spec <subject>: why"; "PASS spec-dmg <name>" when caught.
"""
import argparse, contextlib, fnmatch, importlib, importlib.util, io, os, re, shutil, subprocess, sys
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM_DIR = Path(FLOW_HOME) / "platforms" / "sky130hd"
KIT_LIB = PLATFORM_DIR / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
TECH = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
MODEL_FILES = {"combined": f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice",
               "ngspice": f"{PDK_ROOT}/sky130A/libs.tech/ngspice/sky130.lib.spice"}
SUBJECTS = ["sdc", "derate", "limits", "corners", "orfs_outputs", "sim_decks"]
# rows a subject must compare every time (sim rows: by their writer; decks when the runs left them)
OWNS = {"sdc": ("sdc",), "derate": ("derate",), "limits": ("limits",), "corners": ("corners", "sim")}
NOT_OWNED = {"sdc": {("sdc", "ixblk orfs added"), ("sdc", "useradd orfs added")}}
SPEC_FILE = [ROOT / "docs" / "spec.md"]
# the ORFS designs (tests/cases/<design>/config.mk) and, for those `make check` runs, their results and logs
DESIGNS = ("ixblk", "add16", "useradd")
ORFS_RUNS = {"ixblk": ("views/orfs/results/sky130hd/ixblk/base", "views/orfs/logs/sky130hd/ixblk/base"),
             "useradd": ("userblk/orfs/results/sky130hd/useradd/base", "userblk/orfs/logs/sky130hd/useradd/base")}


class NotRead(Exception):
    """A flow output the subject needs is absent."""


# ------------------------------------------------------------------ the spec table
def read_spec(path):
    """{(subject, item): (value text, read-from text)} from the one table of docs/spec.md."""
    rows, in_table = {}, False
    for ln in Path(path).read_text().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")] if ln.lstrip().startswith("|") else None
        if cells and [c.lower() for c in cells[:4]] == ["subject", "item", "value", "read from"]:
            in_table = True
            continue
        if not in_table:
            continue
        if cells is None:
            if rows:
                break
            continue
        if set(cells[0]) <= set("-: "):
            continue
        m = re.search(r"`([^`]*)`", cells[2])
        if len(cells) < 4 or not m:
            raise SystemExit(f"spec: row without a `value`: {ln}")
        key = (cells[0], cells[1])
        if key in rows:
            raise SystemExit(f"spec: row {key} twice")
        rows[key] = (m.group(1).strip(), cells[3])
    if not rows:
        raise SystemExit(f"spec: no table with columns subject | item | value | read from in {path}")
    return rows


def atom(x):
    x = x.strip()
    try:
        return round(float(x), 9)
    except ValueError:
        return x


def canon(text):
    """A value as a sorted tuple of groups (' + ' separates groups); a group is a frozenset of
    (key, value) where a bare token has key '' and a comma list is a sorted tuple."""
    groups = []
    for g in str(text).split(" + "):
        items = []
        for tok in g.split():
            k, eq, v = tok.partition("=")
            if not eq:
                k, v = "", tok
            vals = tuple(sorted((atom(a) for a in v.split(",") if a != ""), key=str))
            items.append((k, vals[0] if len(vals) == 1 else vals))
        groups.append(frozenset(items))
    return tuple(sorted(groups, key=lambda s: sorted(map(str, s))))


def fmt_num(x):
    try:
        return f"{float(x):g}"
    except ValueError:
        return str(x)


class Report:
    def __init__(self, spec):
        self.spec, self.bad, self.info, self.used, self.n = spec, [], [], set(), 0

    def row(self, subject, item):
        self.used.add((subject, item))
        if (subject, item) not in self.spec:
            self.bad.append(f"no spec row '{subject} | {item}'")
            return None
        return self.spec[(subject, item)][0]

    def check(self, subject, item, got, where, fields=None):
        """got: value text; fields: compare only these keys (a writer that sets only some)."""
        want = self.row(subject, item)
        if want is None:
            return
        w, g = canon(want), canon(got)
        if fields is not None:
            keep = lambda c: tuple(frozenset((k, v) for k, v in grp if k in fields) for grp in c)
            w, g = keep(w), keep(g)
        self.n += 1
        self.info.append(f"{subject} | {item} ({where}): read `{got}`")
        if w != g:
            if len(w) == len(g) == 1:        # one group: name the keys that differ
                wd, gd = dict(w[0]), dict(g[0])
                diff = [k for k in sorted(set(wd) | set(gd)) if wd.get(k) != gd.get(k)]
                show = lambda d, k: ",".join(map(str, d[k])) if isinstance(d.get(k), tuple) else str(d.get(k, "-"))
                self.bad.append(f"{item} ({where}): " + "; ".join(
                    f"{k or 'value'} spec {show(wd, k)}, read {show(gd, k)}" for k in diff))
            else:
                self.bad.append(f"{item} ({where}): spec `{want}`, read `{got}`")

    def fail(self, msg):
        self.bad.append(msg)


# ------------------------------------------------------------------ Tcl / SDC
def tcl_words(text):
    """Top-level commands of a Tcl text as lists of (word, kind); kind: bare, brace, bracket, quote."""
    cmds, words, i, n = [], [], 0, len(text)
    while i < n:
        c = text[i]
        if c == "\\" and i + 1 < n and text[i + 1] == "\n":
            i += 2
            continue
        if c in " \t\r":
            i += 1
            continue
        if c in "\n;":
            if words:
                cmds.append(words)
                words = []
            i += 1
            continue
        if c == "#" and not words:
            while i < n and text[i] != "\n":
                i += 1
            continue
        if c in "{[":
            close = "}" if c == "{" else "]"
            depth, j = 0, i
            while j < n:
                if text[j] == "\\":
                    j += 2
                    continue
                if text[j] == c:
                    depth += 1
                elif text[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            words.append((text[i + 1:j] if c == "{" else text[i:j + 1], "brace" if c == "{" else "bracket"))
            i = j + 1
            continue
        if c == '"':
            j = text.index('"', i + 1)
            words.append((text[i + 1:j], "quote"))
            i = j + 1
            continue
        j = i
        while j < n and text[j] not in " \t\r\n;":
            if text[j] == "[":
                depth = 0
                while j < n:
                    depth += text[j] == "["
                    depth -= text[j] == "]"
                    j += 1
                    if depth == 0:
                        break
                continue
            j += 1
        words.append((text[i:j], "bare"))
        i = j
    if words:
        cmds.append(words)
    return cmds


def verilog_ports(path, module=None):
    """(inputs, outputs) of an ANSI module header; buses as name[i] bits. A `#(parameter N = v, ...)`
    list gives the default values that bus ranges such as [N-1:0] are taken at."""
    txt = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S))
    m = re.search(r"\bmodule\s+" + (re.escape(module) if module else r"\w+") +
                  r"\s*(?:#\s*\((.*?)\)\s*)?\((.*?)\)\s*;", txt, re.S)
    if not m:
        raise SystemExit(f"spec: no module header in {path}")
    params = dict(re.findall(r"(?:parameter\s+)?(\w+)\s*=\s*(\d+)", m.group(1) or ""))

    def bound(expr):
        e = re.sub(r"\b[A-Za-z_]\w*\b", lambda w: params.get(w.group(0), w.group(0)), expr)
        if not re.fullmatch(r"[\d\s+\-*()]+", e):
            raise SystemExit(f"spec: cannot evaluate bus bound '{expr}' of {path}")
        return int(eval(e))  # digits and + - * ( ) only
    ins, outs, cur, rng = [], [], None, None
    for part in m.group(2).split(","):
        mm = re.match(r"\s*(input|output|inout)?\s*(?:wire|reg)?\s*(\[\s*([^:\]]+?)\s*:\s*([^\]]+?)\s*\])?\s*(\w+)\s*$",
                      part)
        if not mm:
            raise SystemExit(f"spec: cannot read port '{part.strip()}' of {path}")
        if mm.group(1):
            cur, rng = mm.group(1), (bound(mm.group(3)), bound(mm.group(4))) if mm.group(2) else None
        name = mm.group(5)
        bits = [f"{name}[{k}]" for k in range(min(rng), max(rng) + 1)] if rng else [name]
        (ins if cur == "input" else outs).extend(bits)
    return ins, outs


SDC_COMMANDS = {"create_clock", "create_generated_clock", "set_input_delay", "set_output_delay",
                "set_input_transition", "set_load", "set_driving_cell", "set_drive", "set_max_transition",
                "set_max_capacitance", "set_max_fanout", "set_timing_derate", "set_propagated_clock",
                "set_clock_uncertainty", "set_clock_latency", "set_clock_transition", "set_false_path",
                "set_multicycle_path", "set_max_delay", "set_min_delay", "set_case_analysis",
                "set_clock_groups", "group_path", "set_units", "current_design", "set_wire_load_model",
                "set_operating_conditions", "set_max_area", "set_fanout_load", "set_disable_timing",
                "set_ideal_network", "set_sense", "set_logic_zero", "set_logic_one", "set_min_capacitance",
                "set_max_time_borrow", "set_data_check", "set_clock_sense", "set_resistance"}
VALUED = {"-name", "-period", "-waveform", "-clock", "-reference_pin", "-lib_cell", "-library", "-pin",
          "-from_pin", "-input_transition_rise", "-input_transition_fall", "-multiply_by", "-source",
          "-divide_by", "-edges", "-master_clock"}


class Sdc:
    """The constraints of one SDC (or the SDC commands of a Tcl script) as spec items."""

    def __init__(self, path, ports, tcl=False):
        self.path, (self.ins, self.outs) = path, ports
        self.clocks, self.delays, self.trans, self.loads, self.drive = {}, {}, {}, {}, {}
        self.limits, self.derate, self.prop, self.other = {}, [], set(), []
        for words in tcl_words(Path(path).read_text()):
            cmd = words[0][0]
            if cmd not in SDC_COMMANDS:
                if not tcl:
                    self.other.append(cmd)
                continue
            self.take(cmd, words[1:])

    def objects(self, word):
        """(kind, names) of an object argument: ports, clocks or a bare list (ports)."""
        text, kind = word
        if kind == "bracket":
            w = tcl_words(text[1:-1])[0]
            cmd, args = w[0][0], [a for a, _ in w[1:] if not a.startswith("-")]
            if cmd == "all_inputs":  # -no_clocks: without the source ports of the clocks defined so far
                clock_ports = {p for _, src, _ in self.clocks.values() for p in src.split(",")}
                return "ports", set(self.ins) - (clock_ports if "-no_clocks" in (a for a, _ in w[1:]) else set())
            if cmd == "all_outputs":
                return "ports", set(self.outs)
            if cmd == "all_clocks":
                return "clocks", set(self.clocks)
            pats = [p for a in args for p in a.split()]
            if cmd == "get_clocks":
                return "clocks", {c for c in self.clocks if any(fnmatch.fnmatchcase(c, p) for p in pats)} or set(pats)
            if cmd == "get_ports":
                got = set()
                for p in pats:
                    hit = {b for b in self.ins + self.outs  # a bus bit by its name, a[0], too
                           if b == p or fnmatch.fnmatchcase(b, p) or b.split("[")[0] == p}
                    got |= hit or {p + "(no such port)"}
                return "ports", got
            return cmd, set(pats)
        return "ports", set(text.split())

    def ports_text(self, ps):
        ps = set(ps)
        if ps == set(self.ins):
            return "all_inputs"
        if ps == set(self.outs):
            return "all_outputs"
        return ",".join(sorted(ps))

    def parse_args(self, args):
        flags, vals, pos, k = set(), {}, [], 0
        while k < len(args):
            a = args[k]
            if a[1] != "bracket" and re.match(r"-[a-z_]", a[0]):
                if a[0] in VALUED and k + 1 < len(args):
                    vals[a[0]] = args[k + 1]
                    k += 2
                    continue
                flags.add(a[0])
            else:
                pos.append(a)
            k += 1
        return flags, vals, pos

    def minmax(self, flags):
        tag = [f[1:] for f in ("-min", "-max", "-rise", "-fall", "-clock_fall") if f in flags]
        return "/".join(tag) or "both"

    def take(self, cmd, args):
        flags, vals, pos = self.parse_args(args)
        need = {"set_input_delay": 2, "set_output_delay": 2, "set_input_transition": 2, "set_load": 2}
        if len(pos) < need.get(cmd, 0):
            self.other.append(cmd + "(unread)")
            return
        if cmd == "create_clock":
            name = vals["-name"][0] if "-name" in vals else None
            src = self.objects(pos[0])[1] if pos else set()
            name = name or (sorted(src)[0] if src else "?")
            wf = vals.get("-waveform")
            self.clocks[name] = (vals["-period"][0] if "-period" in vals else "?",
                                 ",".join(sorted(src)) if src else "virtual",
                                 ",".join(wf[0].split()) if wf else None)
        elif cmd in ("set_input_delay", "set_output_delay"):
            kind = cmd[4:]
            clk = vals.get("-clock")
            clk = ",".join(sorted(self.objects(clk)[1])) if clk and clk[1] == "bracket" else (clk[0] if clk else "none")
            for p in self.objects(pos[1])[1] if len(pos) > 1 else []:
                self.delays.setdefault(kind, {})[(p, self.minmax(flags))] = (pos[0][0], clk)
        elif cmd == "set_input_transition":
            for p in self.objects(pos[1])[1]:
                self.trans[(p, self.minmax(flags))] = pos[0][0]
        elif cmd == "set_load":
            for p in self.objects(pos[1])[1]:
                self.loads[(p, self.minmax(flags))] = pos[0][0]
        elif cmd in ("set_driving_cell", "set_drive"):
            for p in self.objects(pos[-1])[1] if pos else []:
                self.drive[p] = vals["-lib_cell"][0] if "-lib_cell" in vals else (pos[0][0] if len(pos) > 1 else "?")
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            tgt = self.objects(pos[1])[1] if len(pos) > 1 else {"design"}
            self.limits.setdefault(cmd[8:], []).append(f"value={pos[0][0]} on={','.join(sorted(tgt))}")
        elif cmd == "set_timing_derate":
            self.derate.append(" ".join(w for w, _ in args))
        elif cmd == "set_propagated_clock":
            kind, names = self.objects(pos[0]) if pos else ("clocks", set())
            self.prop |= names
        elif cmd == "current_design":
            pass
        else:
            self.other.append(cmd)

    def grouped(self, table, with_clock):
        """value text of {(port, minmax): v or (v, clock)}: one group per (value, clock, minmax)."""
        if not table:
            return "none"
        groups = {}
        for (p, mm), v in table.items():
            val, clk = (v if with_clock else (v, None))
            groups.setdefault((fmt_num(val), clk, mm), set()).add(p)
        out = []
        for (val, clk, mm), ps in sorted(groups.items()):
            out.append(f"value={val}" + (f" clock={clk}" if with_clock else "") +
                       (f" edge={mm}" if mm != "both" else "") + f" ports={self.ports_text(ps)}")
        return " + ".join(out)

    def items(self):
        it = {f"clock {n}": f"period={fmt_num(p) if p != '?' else p} source={s}" + (f" waveform={w}" if w else "")
              for n, (p, s, w) in self.clocks.items()}
        it["input_delay"] = self.grouped(self.delays.get("input_delay", {}), True)
        it["output_delay"] = self.grouped(self.delays.get("output_delay", {}), True)
        it["input_transition"] = self.grouped(self.trans, False)
        it["load"] = self.grouped(self.loads, False)
        if self.drive:
            groups = {}
            for p, c in self.drive.items():
                groups.setdefault(c, set()).add(p)
            it["driving_cell"] = " + ".join(f"cell={c} ports={self.ports_text(ps)}" for c, ps in sorted(groups.items()))
        else:
            it["driving_cell"] = "none"
        it["propagated_clock"] = ("clocks=" + ",".join(sorted(self.prop))) if self.prop else "none"
        it["other"] = ("commands=" + ",".join(sorted(set(self.other)))) if self.other else "none"
        return it


def check_sdc(rep, design, sdc, where, skip=()):
    """Every SDC item of `design` against the sdc rows; derate and limits against their rows."""
    items = sdc.items()
    want_clocks = {i for (s, i) in rep.spec if s == "sdc" and i.startswith(f"{design} clock ")}
    for key, val in items.items():
        if key in skip:
            continue
        if key.startswith("clock ") and f"{design} {key}" not in want_clocks:
            rep.fail(f"{design} {key} ({where}): {val}, not in the spec")
            continue
        rep.check("sdc", f"{design} {key}", val, where)
    for item in sorted(want_clocks):
        if item[len(design) + 1:] not in items:
            rep.fail(f"{item} ({where}): no such clock")
    rep.check("derate", "set_timing_derate", "; ".join(sdc.derate) if sdc.derate else "none", where)
    for lim in ("transition", "capacitance", "fanout"):
        got = sdc.limits.get(lim)
        rep.check("limits", f"sdc max_{lim}", " + ".join(got) if got else "none", where)


# ------------------------------------------------------------------ ORFS configs (evaluated by make)
_ORFS_VARS = ["LIB_FILES", "ADDITIONAL_LIBS", "LAYER_PARASITICS_FILE", "SET_RC_TCL", "RCX_RULES", "SDC_FILE",
              "CAP_MARGIN", "SLEW_MARGIN", "PLATFORM", "PLATFORM_DIR", "VERILOG_FILES", "DESIGN_NAME"]


_CFG = {}


def orfs_config(config, work):
    """The variables ORFS derives from a design config (config.mk, then scripts/variables.mk
    with the platform's config.mk and defaults), as the flow's make sees them."""
    key = str(Path(config).resolve())
    if key not in _CFG:
        _CFG[key] = _orfs_config(config, work)
    return _CFG[key]


def _orfs_config(config, work):
    work.mkdir(parents=True, exist_ok=True)
    mk = work / "print_vars.mk"
    mk.write_text("include $(DESIGN_CONFIG)\ninclude $(FLOW_HOME)/scripts/variables.mk\nspec-print:\n\t@printf '%s\\n' "
                  + " ".join(f"'{v}=$({v})'" for v in _ORFS_VARS) + "\n")
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    p = subprocess.run(["make", "-s", "-f", str(mk), "spec-print", f"DESIGN_CONFIG={Path(config).resolve()}",
                        f"FLOW_HOME={FLOW_HOME}", f"IX={ROOT}", "TAP_CELL_NAME=tap", f"WORK_HOME={work}"],
                       capture_output=True, text=True, env=env, cwd=work)
    if p.returncode:
        raise SystemExit(f"spec: make could not evaluate {config}: {p.stderr.strip()[-300:]}")
    out = {}
    for ln in p.stdout.splitlines():
        k, _, v = ln.partition("=")
        out[k] = v.strip()
    return out


def plat_name(path):
    """A flow file named by its basename when it is the platform's, else by its full path."""
    p = Path(path)
    return p.name if p.parent == PLATFORM_DIR or PLATFORM_DIR in p.parents else str(p)


def orfs_pair(cfg):
    libs = [Path(f).name.removesuffix(".lib") for f in cfg["LIB_FILES"].split()]
    rc = cfg["LAYER_PARASITICS_FILE"] or str(PLATFORM_DIR / "setRC.tcl")
    return (f"liberty={','.join(libs)} rc={plat_name(rc)} rcx={plat_name(cfg['RCX_RULES']) if cfg['RCX_RULES'] else 'none'}")


# ------------------------------------------------------------------ Liberty
def lib_header(path):
    text = Path(path).read_text(errors="replace")
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:cut.start()] if cut else text
    h = {"name": re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", head, re.M).group(1)}
    for k, v in re.findall(r"^\s*(\w+)\s*:\s*\"?([^;\"]+)\"?\s*;", head, re.M):
        h.setdefault(k, v.strip())
    m = re.search(r"^\s*default_operating_conditions\s*:\s*\"?(\w+)\"?", text, re.M)
    h["default_operating_conditions"] = m.group(1) if m else None
    oc = re.search(r"operating_conditions\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\}", head, re.S)
    h["oc_name"] = oc.group(1) if oc else None
    h["oc"] = dict((k, v.strip()) for k, v in re.findall(r"(\w+)\s*:\s*([^;]+);", oc.group(2))) if oc else {}
    h["voltage_map"] = dict(re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([\d.]+)\s*\)", head))
    h["comment"] = " ".join(re.findall(r"/\*(.*?)\*/", head, re.S))
    return h, text


def lib_pins(text):
    """{cell: [(pin, direction, {attr: value})]} of our Liberty (signal pins only)."""
    cells, cell, pin = {}, None, None
    for ln in text.splitlines():
        m = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", ln)
        if m:
            cell, pin = m.group(1), None
            cells[cell] = []
            continue
        m = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", ln)
        if m and cell:
            pin = [m.group(1), None, {}]
            cells[cell].append(pin)
            continue
        m = re.match(r"\s*(direction|max_capacitance|max_transition)\s*:\s*([\w.]+)\s*;", ln)
        if m and pin is not None:
            if m.group(1) == "direction":
                pin[1] = m.group(2)
            else:
                pin[2].setdefault(m.group(1), m.group(2))
    return cells


def corner_of_name(name):
    m = re.search(r"(tt|ss|ff|sf|fs)_(n?\d+)C_(\d)v(\d+)", name)
    if not m:
        return None
    t = m.group(2).replace("n", "-")
    return m.group(1), float(t), float(f"{m.group(3)}.{m.group(4)}")


# ------------------------------------------------------------------ ngspice decks
SUPPLY = re.compile(r"^v(p|pb|vpwr|vpb|dd\w*|pb\d+)$", re.I)


def model_name(path):
    path = path.strip('"\'')
    for k, v in MODEL_FILES.items():
        if os.path.normpath(path) == os.path.normpath(v):
            return k
    return path


def read_deck(text):
    """{models, section, temp, vdd, devices} of a deck (continuation lines joined)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    d = {"models": [], "section": [], "temp": None, "vdd": set(), "devices": "sky130_fd_pr__" in text}
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        low = t[0].lower()
        if low == ".lib" and len(t) >= 3:
            d["models"].append(model_name(t[1]))
            d["section"].append(t[2])
        elif low == ".temp" and len(t) >= 2:
            d["temp"] = t[1]
        elif low in (".option", ".options"):
            for tok in t[1:]:
                k, _, v = tok.partition("=")
                if k.lower() == "temp":
                    d["temp"] = v
        elif SUPPLY.match(t[0]) and len(t) >= 4:
            v = t[3].lower().removeprefix("dc")
            if v == "" and len(t) >= 5:
                v = t[4]
            try:
                d["vdd"].add(float(v))
            except ValueError:
                pass
    return d


def deck_value(d, fields):
    """The deck as a spec value (temperature: ngspice's 27 C when the deck sets none)."""
    out = []
    if "models" in fields:
        out.append("models=" + (",".join(sorted(set(d["models"]))) or "none"))
    if "section" in fields:
        out.append("section=" + (",".join(sorted(set(d["section"]))) or "none"))
    if "temp" in fields:
        out.append("temp=" + fmt_num(d["temp"] if d["temp"] is not None else 27))
    if "vdd" in fields:
        out.append("vdd=" + (",".join(fmt_num(v) for v in sorted(d["vdd"])) or "none"))
    return " ".join(out)


# ------------------------------------------------------------------ deck writers (the scripts' own code)
class Captured(Exception):
    def __init__(self, deck):
        super().__init__("deck captured")
        self.deck = deck


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def writers(src, scratch):
    """{writer name used in the spec: (fields its deck sets, function(corner[, vdd]) -> deck text)}.
    Each calls the script's own deck code; where that code would start ngspice, the runner is
    replaced for the call by one that hands the deck back (no simulation runs)."""
    for d in ("checks/sim", "views", "compare"):
        sys.path.insert(0, str(ROOT / d))
    char = load_module("char", src["char"])
    import tbench, logic_bench, margins, datasheet, array_adder_bench, tdc_bench
    import adder_bench
    scratch.mkdir(parents=True, exist_ok=True)
    cell_net = ROOT / "cells" / "ctrl_drv_1.sch.spice"

    def capture_run(deck, *a, **k):
        raise Captured(deck)

    def grab(fn):
        try:
            fn()
        except Captured as c:
            return c.deck
        raise SystemExit("spec: a deck writer returned without writing a deck")

    def w_char(corner):
        d = char.Deck("ctrl_drv_1", corner, str(cell_net))
        return "\n".join(d.head())

    def w_logic(corner, vdd):
        return logic_bench.header(corner, vdd)

    def w_margins(corner, vdd):
        net = ROOT / "cells" / "maj3i.sch.spice"
        c = margins.copy_for("maj3i", margins.vectors("maj3i", False)[:1], vdd, 1, 1.0, 1.0)
        old = margins.spice.ngspice
        margins.spice.ngspice = lambda f, wd: (_ for _ in ()).throw(Captured(Path(wd, f).read_text()))
        try:
            return grab(lambda: margins.simulate("maj3i", str(net), corner, [c], 5.0, scratch))
        finally:
            margins.spice.ngspice = old

    def w_tb(corner, lib="LIB"):
        return tbench.header(getattr(tbench, lib), corner)

    def w_main(mod, argv):
        old_run, old_argv = mod.tb.run, sys.argv
        mod.tb.run, sys.argv = capture_run, argv
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                return grab(mod.main)
        finally:
            mod.tb.run, sys.argv = old_run, old_argv

    stub = scratch / "stub_adder.spice"
    stub.write_text(".subckt add2 A[0] A[1] B[0] B[1] CI S[0] S[1] CO VPWR VGND\n.ends\n"
                    ".subckt arr2 A0 A1 B0 B1 CI S0 S1 CO DONE EN T0 T1 T2 VPWR VGND\n.ends\n")

    def w_adder(corner):
        return w_main(array_adder_bench, ["array_adder_bench.py", "--netlist", str(stub), "--bits", "2",
                                          "--corner", corner, "--vectors", "1", "--work", str(scratch)])

    def w_compare(corner):
        return w_main(adder_bench, ["adder_bench.py", "--netlist", str(stub), "--top", "add2",
                                    "--corner", corner, "--work", str(scratch)])

    def w_tdc(corner):
        a = argparse.Namespace(corner=corner)
        return "\n".join(tdc_bench.head(a, array_adder_bench.CORNERS[corner], "tdc"))

    def w_datasheet(corner, vdd):
        return datasheet.tran_deck(corner, vdd, 1, [], "", {})[0]

    full = ("models", "section", "temp", "vdd")
    head = ("models", "section", "temp")
    return {
        "char": (full, w_char), "logic_bench": (head, w_logic), "margins": (head, w_margins),
        "tbench": (head, w_tb), "tbench_legacy": (head, lambda c: w_tb(c, "LIB_LEGACY")),
        "array_adder_bench": (full, w_adder), "adder_bench": (full, w_compare), "tdc_bench": (full, w_tdc),
        "datasheet": (head, w_datasheet),
    }


def writer_files():
    """Every Python file of the repo that writes a `.lib` line into a deck."""
    out = []
    for f in sorted(ROOT.glob("**/*.py")):
        rel = f.relative_to(ROOT)
        if rel.parts[0] in ("build", "tests") or "__pycache__" in rel.parts:
            continue
        if re.search(r"\.lib [{\"]", f.read_text(errors="replace")):
            out.append(str(rel))
    return out


def writer_models(rel, src):
    """Model files a writer's `.lib` lines can name: the constants in braces, resolved statically
    (tb.X: checks/sim/tbench.py's X; a parameter: every model constant of the file)."""
    path = src["char"] if rel == "views/char.py" else ROOT / rel

    def consts(p):
        c = {}
        for name, val in re.findall(r'^(\w+)\s*=\s*f?"([^"]*sky130\.lib\.spice)"', Path(p).read_text(), re.M):
            c[name] = val.replace("{PDK_ROOT}", PDK_ROOT)
        return c
    own, tb = consts(path), consts(ROOT / "checks/sim/tbench.py")
    names = set()
    for ref in re.findall(r'\.lib "?\{([\w.]+)\}', Path(path).read_text()):
        if ref.startswith("tb."):
            names.add(tb.get(ref[3:], ref))
        elif ref in own:
            names.add(own[ref])
        else:
            names |= set(own.values()) or {ref}
    return ",".join(sorted(model_name(n) for n in names)) or "none"


# ------------------------------------------------------------------ sources (damaged copies replace one)
def sources(build):
    return {
        "build": Path(build),
        "spec": SPEC_FILE[0],
        "config": {d: ROOT / f"tests/cases/{d}/config.mk" for d in DESIGNS},
        "sdc_override": {},
        "sta": ROOT / "views" / "sta.tcl",
        "lib": {"tt": ROOT / "lib/ixslice_tt_025C_1v80.lib", "ss": ROOT / "lib/ixslice_ss_100C_1v60.lib"},
        "char": ROOT / "views" / "char.py",
        "tcl": sorted(p for d in ("checks", "views", "compare", "tests/cases") for p in (ROOT / d).glob("**/*.tcl")),
        "orfs_sdc": None,
        "deck_override": {},
    }


def spec_rows(rep, subject):
    return {i: v for (s, i), v in rep.spec.items() if s == subject}


def deck_globs(readfrom):
    return [g[len("build/"):] for g in re.findall(r"`(build/[^`]+)`", readfrom)]


def sim_rows(rep):
    """sim rows: {run: (value, writer name, writer args, deck globs, in make check)}."""
    out = {}
    for item, (val, rf) in spec_rows(rep, "sim").items():
        m = re.search(r"writer `(\w+)(?:\(([^)]*)\))?`", rf)
        args = [a.strip() for a in m.group(2).split(",")] if m and m.group(2) else []
        out[item] = (val, m.group(1) if m else None, args, deck_globs(rf), "outside make check" not in rf)
    return out


# ------------------------------------------------------------------ subjects
def subj_sdc(rep, src, work):
    for design in DESIGNS:
        cfg = orfs_config(src["config"][design], work / design)
        sdc_file = cfg["SDC_FILE"]
        rel = os.path.relpath(sdc_file, ROOT)
        rep.check("sdc", f"{design} file", rel, f"SDC_FILE of {src['config'][design].name}")
        path = src["sdc_override"].get(design, sdc_file)
        vfile = cfg["VERILOG_FILES"].split()[0]
        check_sdc(rep, design, Sdc(path, verilog_ports(vfile, cfg["DESIGN_NAME"])), rel)
    check_sdc(rep, "sta", Sdc(src["sta"], verilog_ports(ROOT / "views/sta_top.v"), tcl=True), "views/sta.tcl")


def subj_derate(rep, src, work):
    subj_sdc_models = []
    for design in DESIGNS:
        cfg = orfs_config(src["config"][design], work / design)
        path = src["sdc_override"].get(design, cfg["SDC_FILE"])
        s = Sdc(path, verilog_ports(cfg["VERILOG_FILES"].split()[0], cfg["DESIGN_NAME"]))
        subj_sdc_models.append((os.path.relpath(cfg["SDC_FILE"], ROOT), s))
    subj_sdc_models.append(("views/sta.tcl", Sdc(src["sta"], verilog_ports(ROOT / "views/sta_top.v"), tcl=True)))
    for where, s in subj_sdc_models:
        rep.check("derate", "set_timing_derate", "; ".join(s.derate) if s.derate else "none", where)
    # every script and make file of the flows: ours, the platform's and ORFS's own scripts
    files = list(src["tcl"]) + [p for p in ROOT.glob("**/*.mk") if "build" not in p.relative_to(ROOT).parts]
    files += [p for p in ROOT.glob("tests/cases/**/*") if p.is_file()]
    files += sorted(PLATFORM_DIR.glob("*.tcl")) + sorted(PLATFORM_DIR.glob("*.mk")) + sorted(Path(FLOW_HOME, "scripts").glob("*.tcl"))
    hits = sorted({str(f) for f in files if f.name != "spec.mk" and re.search(r"^\s*set_timing_derate\b",
                                                                        f.read_text(errors="replace"), re.M)})
    rep.check("derate", "flow scripts", ("files=" + ",".join(hits)) if hits else "none",
              "repo *.tcl/*.mk/tests/cases, platform *.tcl/*.mk, ORFS scripts/*.tcl")
    rep.check("derate", "orfs derate.tcl", "present" if (PLATFORM_DIR / "derate.tcl").exists() else "absent",
              str(PLATFORM_DIR / "derate.tcl"))
    for k in ("tt", "ss"):
        h, _ = lib_header(src["lib"][k])
        rep.check("derate", "ixslice slew_derate_from_library", h.get("slew_derate_from_library", "none"), src["lib"][k].name)
    h, _ = lib_header(KIT_LIB)
    rep.check("derate", "kit slew_derate_from_library", h.get("slew_derate_from_library", "none"), KIT_LIB.name)


def subj_limits(rep, src, work):
    for who, files in (("ixslice", [src["lib"]["tt"], src["lib"]["ss"]]), ("kit", [KIT_LIB])):
        for f in files:
            h, text = lib_header(f)
            for k in ("default_max_transition", "default_max_capacitance", "default_max_fanout", "default_fanout_load"):
                rep.check("limits", f"{who} {k}", h.get(k, "none"), f.name)
            if who == "ixslice":
                pins = lib_pins(text)
                tr = sorted({p[2].get("max_transition", "none") for c in pins.values() for p in c if p[1] == "input"},
                            key=str)
                rep.check("limits", "ixslice pin max_transition", f"value={','.join(tr)}", f"{f.name} input pins")
                caps = []
                for cell, ps in sorted(pins.items()):
                    v = sorted({p[2].get("max_capacitance", "none") for p in ps if p[1] == "output"}, key=str)
                    if v:
                        caps.append(f"{cell}={','.join(v)}")
                rep.check("limits", "ixslice pin max_capacitance", " ".join(caps), f"{f.name} output pins")
    for design in DESIGNS:
        cfg = orfs_config(src["config"][design], work / design)
        path = src["sdc_override"].get(design, cfg["SDC_FILE"])
        s = Sdc(path, verilog_ports(cfg["VERILOG_FILES"].split()[0], cfg["DESIGN_NAME"]))
        for lim in ("transition", "capacitance", "fanout"):
            got = s.limits.get(lim)
            rep.check("limits", f"sdc max_{lim}", " + ".join(got) if got else "none", os.path.relpath(path, ROOT))
        for v in ("CAP_MARGIN", "SLEW_MARGIN"):
            rep.check("limits", f"orfs {v}", cfg[v] or "unset", f"{design} config.mk + platform")
    s = Sdc(src["sta"], verilog_ports(ROOT / "views/sta_top.v"), tcl=True)
    for lim in ("transition", "capacitance", "fanout"):
        got = s.limits.get(lim)
        rep.check("limits", f"sdc max_{lim}", " + ".join(got) if got else "none", "views/sta.tcl")


def magic_style(src):
    """The extraction style the scripts run: one set by `extract style` in any script, else the
    tech file's default (its extract section's first style, first variant)."""
    set_by = sorted({f"{m}" for p in src["tcl"] for m in re.findall(r"^\s*extract\s+style\s+(\S+)",
                                                                     Path(p).read_text(), re.M)})
    if set_by:
        return ",".join(set_by)
    text = TECH.read_text(errors="replace")
    sec = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.M | re.S).group(1)
    m = re.search(r"^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?", sec, re.M)
    var = m.group(2).split(",")[0] if m.group(2) else ""
    return m.group(1) + var


def subj_corners(rep, src, work):
    libvals = {}
    for k, f in src["lib"].items():
        h, _ = lib_header(f)
        libvals[h["name"]] = h
        check_lib_header(rep, h, f, f"liberty {k}")
    h, _ = lib_header(KIT_LIB)
    check_lib_header(rep, h, KIT_LIB, "kit liberty")
    style = magic_style(src)
    rep.check("corners", "magic extraction style", f"style={style}", "extraction scripts + sky130A.tech")
    sims = sim_rows(rep)
    for item, val in spec_rows(rep, "corners").items():
        if not item.startswith("pair "):
            continue
        rep.row("corners", item)
        name = item[5:]
        pv = dict(t.split("=", 1) for t in val[0].split() if "=" in t)
        h = libvals.get(name)
        if h is None:
            rep.fail(f"{item}: no Liberty file named {name} in lib/")
            continue
        if pv.get("extraction") != style:
            rep.fail(f"{item}: spec pairs it with extraction {pv.get('extraction')}, the scripts run {style}")
        sim = sims.get(pv.get("sim"))
        if sim is None:
            rep.fail(f"{item}: no sim row {pv.get('sim')}")
            continue
        sv = dict(t.split("=", 1) for t in sim[0].split() if "=" in t)
        cn = corner_of_name(name)
        if (sv.get("section"), atom(sv.get("temp", "")), atom(sv.get("vdd", ""))) != (cn[0], cn[1], cn[2]) or \
                (atom(h.get("nom_temperature", "")), atom(h.get("nom_voltage", ""))) != (cn[1], cn[2]):
            rep.fail(f"{item}: Liberty {name} (nom {h.get('nom_temperature')} C {h.get('nom_voltage')} V) paired with "
                     f"{pv.get('sim')} `{sim[0]}`")
    for design in DESIGNS:
        cfg = orfs_config(src["config"][design], work / design)
        rep.check("corners", f"orfs {design}", orfs_pair(cfg), f"{design} config.mk + ORFS variables.mk")
        if cfg["RCX_RULES"]:
            m = re.search(r"^DensityRate\s+(\d+)", Path(cfg["RCX_RULES"]).read_text(), re.M)
            rep.check("corners", "orfs rcx models", f"count={m.group(1) if m else 'none'}", plat_name(cfg["RCX_RULES"]))
    idx = re.findall(r"define_process_corner\s+-ext_model_index\s+(\d+)", Path(FLOW_HOME, "scripts/final_report.tcl").read_text())
    rep.check("corners", "orfs rcx corner", f"index={','.join(sorted(set(idx))) or 'none'}", "ORFS scripts/final_report.tcl")
    # the simulations: each script's deck writer at the spec row's corner
    wr = writers(src, work / "writers")
    for run, (val, key, args, _, _) in sorted(sim_rows(rep).items()):
        if key is None:
            rep.fail(f"sim {run}: the spec names no writer")
            continue
        if key not in wr:
            rep.fail(f"sim {run}: unknown writer {key}")
            continue
        fields, fn = wr[key]
        try:
            text = fn(*[a if not re.match(r"^[\d.]+$", a) else float(a) for a in args])
        except Exception as ex:                                   # a broken writer is a FAIL
            rep.fail(f"sim {run}: writer {key}({', '.join(args)}) broke: {ex}")
            continue
        rep.check("sim", run, deck_value(read_deck(text), fields), f"writer {key}({', '.join(args)})", fields)
    files = writer_files()
    named = {i[len("writer "):] for i in spec_rows(rep, "corners") if i.startswith("writer ")}
    for rel in files:
        rep.check("corners", f"writer {rel}", f"models={writer_models(rel, src)}", rel)
    for rel in sorted(named - set(files)):
        rep.fail(f"writer {rel}: in the spec, but the file writes no .lib line")


def check_lib_header(rep, h, f, item):
    name = h["name"]
    rep.check("corners", item, f"name={name} process={h.get('nom_process', 'none')} "
                               f"temperature={h.get('nom_temperature', 'none')} voltage={h.get('nom_voltage', 'none')}", f.name)
    cn = corner_of_name(name)
    oc = h["oc"]
    bad = []
    if cn is None:
        bad.append("the library name states no corner")
    else:
        if (atom(h.get("nom_temperature", "")), atom(h.get("nom_voltage", ""))) != (cn[1], cn[2]):
            bad.append(f"nom_temperature/nom_voltage {h.get('nom_temperature')}/{h.get('nom_voltage')} against the name")
        if name not in f.name:
            bad.append(f"file name {f.name} does not carry the library name")
    if h["oc_name"] != h["default_operating_conditions"]:
        bad.append(f"default_operating_conditions {h['default_operating_conditions']} != operating_conditions {h['oc_name']}")
    for k, nk in (("process", "nom_process"), ("temperature", "nom_temperature"), ("voltage", "nom_voltage")):
        if atom(oc.get(k, "")) != atom(h.get(nk, "")):
            bad.append(f"operating_conditions {k} {oc.get(k)} != {nk} {h.get(nk)}")
    for pin in ("VPWR", "VPB"):
        if pin in h["voltage_map"] and atom(h["voltage_map"][pin]) != atom(h.get("nom_voltage", "")):
            bad.append(f"voltage_map {pin} {h['voltage_map'][pin]}")
    if item.startswith("liberty") and cn and h["oc_name"] not in h["comment"]:
        bad.append(f"header comment does not name {h['oc_name']}")
    if item.startswith("liberty"):
        named = sorted(set(re.findall(r"libs\.tech/(\w+)/sky130\.lib\.spice", h["comment"])))
        rep.check("corners", "liberty header models", f"models={','.join(named) or 'none'}", f"{f.name} header comment")
    for b in bad:
        rep.fail(f"{item} ({f.name}): {b}")


def subj_orfs_outputs(rep, src, work, build):
    for design in ORFS_RUNS:
        orfs_outputs(rep, src, work, build, design)


def orfs_outputs(rep, src, work, build, design):
    """The SDCs ORFS wrote for `design` and the Liberty/RC files its logs read (the damaged copy of
    an ORFS SDC, src["orfs_sdc"], stands for ixblk's)."""
    res, logs = (build / d for d in ORFS_RUNS[design])
    # updated_clks.sdc (write_ref_sdc.tcl, one-clock designs) is a reference, not a constraint the flow
    # applies: the clock at the period the routed design would just meet, 5 % under it
    files = sorted(f for f in res.glob("*.sdc") if f.name != "updated_clks.sdc") if res.is_dir() else []
    if src["orfs_sdc"] and design == "ixblk":
        files = [src["orfs_sdc"]]
    if not files:
        raise NotRead(f"no ORFS SDC in {res}")
    cfg = orfs_config(src["config"][design], work / design)
    ports = verilog_ports(cfg["VERILOG_FILES"].split()[0], design)
    for f in files:
        s = Sdc(f, ports)
        stage = f"{design} {f.name}"
        check_sdc(rep, design, s, f"ORFS {stage}", skip=("propagated_clock", "other"))
        want = rep.row("sdc", f"{design} orfs added")
        if want is not None:
            added = set(s.other) | ({"set_propagated_clock"} if s.prop else set())
            allowed = {t for t in re.split(r"[ ,=]", want) if t and t != "commands"}
            extra = sorted(added - allowed - {"none"})
            if extra:
                rep.fail(f"ORFS {stage}: commands the spec does not allow: {','.join(extra)}")
        if s.prop and s.prop != set(s.clocks):
            rep.fail(f"ORFS {stage}: propagated {sorted(s.prop)}, clocks {sorted(s.clocks)}")
    rep.info.append(f"{len(files)} ORFS SDC files of {design}")
    # ORFS's clock_period.txt (from the SDC, for synthesis): one of the spec's clock periods of the design
    cp = res / "clock_period.txt"
    if cp.exists() and not (src["orfs_sdc"] and design == "ixblk"):
        periods = {atom(v[0].split("period=")[1].split()[0]) for (s_, i), v in rep.spec.items()
                   if s_ == "sdc" and i.startswith(f"{design} clock ") and "period=" in v[0]}
        got = atom(cp.read_text().split()[0]) if cp.read_text().split() else None
        rep.n += 1
        if got not in periods:
            rep.fail(f"{design} clock period (ORFS clock_period.txt): {got}, the spec's clocks have {sorted(periods)}")
    # what the flow read: the Liberty files and the RC file its logs name
    texts = {p.name: p.read_text(errors="replace") for p in sorted(logs.glob("*.log"))} if logs.is_dir() else {}
    if not texts:
        raise NotRead(f"no ORFS logs in {logs}")
    rl = [ln for t in texts.values() for ln in t.splitlines() if "read_liberty" in ln]
    libs = sorted({Path(m).name.removesuffix(".lib") for ln in rl for m in re.findall(r"(\S+)\.lib\b", ln)})
    corners = sorted({m for ln in rl for m in re.findall(r"-corner\s+(\S+)", ln)})
    rcs = sorted({plat_name(m) for t in texts.values() for m in re.findall(r"source\s+(\S*setRC\S*\.tcl|\S+parasitics\S*\.tcl)", t)})
    rcx = sorted({plat_name(m) for t in texts.values() for m in re.findall(r"Reading extraction model file (\S+)", t)})
    idx = sorted({m for t in texts.values() for m in re.findall(r"process_corner \S+ with ext_model_index (\d+)", t)})
    rep.check("corners", "orfs rcx corner", f"index={','.join(idx) or 'none'}", f"ORFS {design} 6_report.log (RCX-0431)")
    got = f"liberty={','.join(libs) or 'none'} rc={','.join(rcs) or 'none'} rcx={','.join(rcx) or 'none'}" + \
        (f" corners={','.join(corners)}" if corners else "")
    rep.check("corners", f"orfs {design}", got, f"ORFS logs {logs}")


def subj_sim_decks(rep, src, work, build):
    missing = []
    for run, (val, key, args, globs, in_check) in sorted(sim_rows(rep).items()):
        files = src["deck_override"].get(run)
        if files is None:
            files = sorted({p for g in globs for p in build.glob(g)})
        decks = [(f, read_deck(Path(f).read_text(errors="replace"))) for f in files]
        decks = [(f, d) for f, d in decks if d["models"] or d["devices"]]
        if not decks:
            if in_check and globs:
                missing.append(run)
            continue
        for f, d in decks:
            rep.check("sim", run, deck_value(d, ("models", "section", "temp", "vdd")), os.path.relpath(f, build))
        rep.info.append(f"{run}: {len(decks)} decks")
    exts = [p for g in ("views/**/*.ext", "work/*/**/*.ext", "corners/work/*/**/*.ext", "compare/**/*.ext")
            for p in build.glob(g)]
    style = sorted({m for p in exts for m in re.findall(r"^style\s+(\S+)", p.read_text(errors="replace")[:400], re.M)})
    rep.info.append(f"{len(exts)} .ext files")
    if style:
        rep.check("corners", "magic extraction style", f"style={','.join(style)}", "style line of every .ext in the build")
    if missing:
        raise NotRead(f"no deck of the runs {', '.join(missing)} in {build}")


def run_subject(subject, src, require, work):
    spec = read_spec(src["spec"])
    rep = Report(spec)
    build = src["build"]
    fn = {"sdc": subj_sdc, "derate": subj_derate, "limits": subj_limits, "corners": subj_corners}
    notread = None
    try:
        if subject in fn:
            fn[subject](rep, src, work)
        elif subject == "orfs_outputs":
            subj_orfs_outputs(rep, src, work, build)
        elif subject == "sim_decks":
            subj_sim_decks(rep, src, work, build)
        else:
            raise SystemExit(f"spec: no subject {subject}")
    except NotRead as ex:
        notread = str(ex)
    # every row of the subjects this one owns must have been compared
    for (s, i) in sorted(set(spec) - rep.used):
        if s in OWNS.get(subject, ()) and not (s, i) in NOT_OWNED.get(subject, ()):
            rep.fail(f"spec row '{s} | {i}' is checked by nothing")
    return rep, notread


# ------------------------------------------------------------------ damaged copies
def copy_edit(orig, dest, pattern, repl, count=1):
    text = Path(orig).read_text()
    new, n = re.subn(pattern, repl, text, count=count, flags=re.M)
    if n == 0:
        raise SystemExit(f"damage: pattern {pattern!r} not found in {orig}")
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(new)
    return dest


def dmg_sdc(edit, design="ixblk"):
    def apply(src, d):
        src["sdc_override"][design] = copy_edit(ROOT / f"tests/cases/{design}/{design}.sdc", d / f"{design}.sdc", *edit)
    return apply


def dmg_config(edit):
    def apply(src, d):
        src["config"]["ixblk"] = copy_edit(ROOT / "tests/cases/ixblk/config.mk", d / "config.mk", *edit)
    return apply


def dmg_lib(src, d):
    src["lib"]["tt"] = copy_edit(src["lib"]["tt"], d / src["lib"]["tt"].name,
                                 r"default_max_transition : 1\.5;", "default_max_transition : 0.75;")


def dmg_rc(src, d):
    f = ROOT / "checks/rc_extract.tcl"
    new = copy_edit(f, d / "rc_extract.tcl", r"^(\s*)extract do resistance", r"\1extract style ngspice(hrhc)\n\g<0>")
    src["tcl"] = [new if p == f else p for p in src["tcl"]]


def dmg_models(src, d):
    src["char"] = copy_edit(src["char"], d / "char.py", r'("ss": \{"lib": )"ss"', r'\1"tt"')


def dmg_orfs_sdc(src, d):
    f = src["build"] / ORFS_RUNS["ixblk"][0] / "6_final.sdc"
    if not f.exists():
        raise NotRead(f"no {f}")
    src["orfs_sdc"] = copy_edit(f, d / "6_final.sdc", r"(create_clock -name clk -period )([\d.]+)",
                                lambda m: m.group(1) + f"{float(m.group(2)) * 10:g}")


def dmg_deck(src, d):
    hits = sorted(src["build"].glob("views/char/*_ss_spice/char.sp"))
    if not hits:
        raise NotRead("no char ss deck in the build")
    new = copy_edit(hits[0], d / "char.sp", r"^(\.lib \S+) ss$", r"\1 tt")
    src["deck_override"]["char-ss"] = [new]


# name: (subject, apply (writes the copy, points the sources at it), text the subject's failure must contain)
DAMAGES = {
    "period_x10": ("sdc", dmg_sdc((r"(create_clock -name clk -period )5\.0", r"\g<1>50.0")), "ixblk clock clk"),
    "io_delay": ("sdc", dmg_sdc((r"^set_output_delay 0\.5", "set_output_delay 0.4")), "ixblk output_delay"),
    "useradd_clock_delayed": ("sdc", dmg_sdc((r"\[all_inputs -no_clocks\]", "[all_inputs]"), "useradd"),
                              "useradd input_delay"),
    "derate_added": ("derate", dmg_sdc((r"\Z", "set_timing_derate -late 1.05\n")), "set_timing_derate"),
    "max_transition": ("limits", dmg_lib, "ixslice default_max_transition"),
    "tt_lib_ss_rc": ("corners", dmg_rc, "magic extraction style"),
    "ss_lib_tt_models": ("corners", dmg_models, "char-ss"),
    "orfs_ss_lib": ("corners", dmg_config((r"^(export ADDITIONAL_LIBS = .*)ixslice_tt_025C_1v80\.lib", r"\1ixslice_ss_100C_1v60.lib")), "orfs ixblk"),
    "orfs_rc": ("corners", dmg_config((r"\Z", "export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC_hrhc.tcl\n")),
                "orfs ixblk"),
    "orfs_sdc_period": ("orfs_outputs", dmg_orfs_sdc, "ixblk clock clk"),
    "deck_section": ("sim_decks", dmg_deck, "char-ss"),
}


def run_damage(name, build, scratch):
    subject, apply, expect = DAMAGES[name]
    src = sources(build)
    d = Path(scratch) / "dmg" / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    try:
        apply(src, d / "files")
    except NotRead as ex:
        return None, f"not read: {ex}"
    # the undamaged inputs must pass on the damaged item, the damaged copy must fail on it
    clean, _ = run_subject(subject, sources(build), True, d / "work_clean")
    if any(expect in b for b in clean.bad):
        return False, "the undamaged inputs fail on it already: " + next(b for b in clean.bad if expect in b)
    rep, _ = run_subject(subject, src, True, d / "work")
    mine = [b for b in rep.bad if expect in b]
    if mine:
        return True, mine[0]
    return False, ("not caught" if not rep.bad else "failed for another reason: " + rep.bad[0])


# ------------------------------------------------------------------ main
def write_result(path, line):
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(line + "\n")
    print(line)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--subject", choices=SUBJECTS)
    ap.add_argument("--damage", choices=sorted(DAMAGES))
    ap.add_argument("--all", action="store_true")
    ap.add_argument("--list", action="store_true")
    ap.add_argument("--list-damages", action="store_true", help="name:subject per damage (spec.mk)")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--work", help="scratch folder: damaged copies, evaluated configs (default BUILD/spec)")
    ap.add_argument("--require", action="store_true", help="a flow output that is absent is a FAIL")
    ap.add_argument("--result")
    ap.add_argument("--spec", help="the spec table (default docs/spec.md)")
    ap.add_argument("-v", "--verbose", action="store_true")
    a = ap.parse_args()
    build = Path(a.build).resolve()
    if a.spec:
        SPEC_FILE[0] = Path(a.spec).resolve()
    scratch = Path(a.work).resolve() if a.work else build / "spec"
    if a.list_damages:
        print(" ".join(f"{k}:{v[0]}" for k, v in DAMAGES.items()))
        return 0
    if a.list:
        print("subjects:", " ".join(SUBJECTS))
        print("damages:", " ".join(f"{k}({v[0]})" for k, v in DAMAGES.items()))
        return 0
    if a.all:
        rc = 0
        for s in SUBJECTS:
            r = subprocess.run([sys.executable, __file__, "--subject", s, "--build", str(build), "--work", str(scratch), "--spec", str(SPEC_FILE[0])]
                               + (["--require"] if a.require else []) + (["-v"] if a.verbose else []))
            rc |= r.returncode
        for n in DAMAGES:
            r = subprocess.run([sys.executable, __file__, "--damage", n, "--build", str(build), "--work", str(scratch), "--spec", str(SPEC_FILE[0])]
                               + (["--require"] if a.require else []))
            rc |= r.returncode
        return rc
    if a.damage:
        try:
            caught, why = run_damage(a.damage, build, scratch)
        except (Exception, SystemExit) as ex:           # a broken test is a FAIL, never a pass
            caught, why = False, f"spec_check broke: {type(ex).__name__}: {ex}"
        if caught is None:
            line = (f"FAIL spec-dmg {a.damage}: {why}" if a.require else f"NOT READ spec-dmg {a.damage}: {why}")
        elif caught:
            line = f"PASS spec-dmg {a.damage} (caught: {why[:200]})"
        else:
            line = f"FAIL spec-dmg {a.damage}: {why[:300]}"
        write_result(a.result, line)
        return 0 if line.startswith(("PASS", "NOT READ")) else 1
    if not a.subject:
        ap.error("--subject, --damage, --all or --list")
    try:
        rep, notread = run_subject(a.subject, sources(build), a.require, scratch / "work" / a.subject)
    except (Exception, SystemExit) as ex:
        write_result(a.result, f"FAIL spec {a.subject}: spec_check broke: {type(ex).__name__}: {str(ex)[:400]}")
        return 1
    if a.verbose:
        for i in rep.info:
            print("  info:", i, file=sys.stderr)
        for b in rep.bad:
            print("  bad:", b, file=sys.stderr)
    if rep.bad:
        line = f"FAIL spec {a.subject}: {len(rep.bad)} differences: " + "; ".join(rep.bad)[:600]
    elif notread:
        line = (f"FAIL spec {a.subject}: not read: {notread}" if a.require
                else f"NOT READ spec {a.subject}: {notread} (the flow has not run; FAIL in make check)")
    else:
        line = f"PASS spec {a.subject} ({rep.n} values as docs/spec.md)"
    write_result(a.result, line)
    return 0 if line.startswith(("PASS", "NOT READ")) else 1


if __name__ == "__main__":
    sys.exit(main())
