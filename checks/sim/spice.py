"""SPICE netlist helpers shared by the ixslice benches and fault scripts.

* read_spice: the .subckt blocks of a netlist (schematic or Magic-extracted) and their ports.
* connect: a .subckt's ports to bench nodes BY PORT NAME (extracted netlists reorder ports,
  add VSUBS, may merge VPB/VNB into VPWR/VGND).
* swap_nets / cut_net / swap_gates / reverse_ports: one net edit inside one .subckt, for the
  planted faults (checks/sim/damage.py, checks/sim/faults.py).
Net names of extracted netlists may carry suffixes (EN.n1, X#3): a net matches by its part
before the first '.' or '#'.
"""
import re, subprocess
from pathlib import Path

SUBSTRATE = {"VSUBS", "VSUB", "SUB", "GND"}


# .spiceinit of every run: one OpenMP thread (ngspice starts 2 unless told, and OMP_NUM_THREADS is
# not read: with `make -j` on every core that oversubscribes the machine). Not `set ngbehavior=hsa`:
# it changes results (cmmf_sum PS->S at ss 100 C 1.6 V: 3.37 -> 5.27 ns, the resim point; tt the
# same), and on these small decks it saved little set-up time.
SPICEINIT = "set num_threads=1\n"


def ngspice(deck_file, cwd):
    """`ngspice -b deck_file` in cwd with the project's .spiceinit (ngspice reads the one in its
    working directory)."""
    Path(cwd, ".spiceinit").write_text(SPICEINIT)
    return subprocess.run(["ngspice", "-b", str(deck_file)], capture_output=True, text=True, cwd=cwd)


def reached_end(t_last, tstop, unit=1.0):
    """A transient ran to its end: its last time point is at least 0.999 of tstop (tstop x unit
    in seconds; ngspice stops early on "timestep too small")."""
    return t_last >= 0.999 * tstop * unit


def joined_lines(text):
    """Lines with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        s = ln.rstrip()
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s)
    return out


def read_spice(path):
    """Return (text of all .subckt blocks, {lower name: (name, [ports])}, .param/.option lines).
    Everything else outside subckts (.end, top-level instances, .lib) is dropped."""
    keep, subs, opts, depth = [], {}, [], 0
    for ln in joined_lines(Path(path).read_text(errors="replace")):
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            tok = ln.split()
            subs[tok[1].lower()] = (tok[1], [t for t in tok[2:] if "=" not in t])
            depth += 1
            keep.append(ln)
        elif low.startswith(".ends"):
            depth -= 1
            keep.append(ln)
        elif depth > 0:
            keep.append(ln)
        elif low.startswith((".param", ".option")):
            opts.append(ln)
    return "\n".join(keep), subs, opts


def connect(ports, nets, open_prefix):
    """Bench node per .subckt port. nets: {port name: node} (case-insensitive).
    VPB/VNB default to the VPWR/VGND nodes (extraction may merge them away); substrate
    aliases (VSUBS ...) go to the VGND node; any other port stays on its own node
    open_prefix+port with a 1e12 ohm leak.
    Returns (nodes, extra element lines, nets asked for but not ports (VPB/VNB excluded), notes)."""
    up = {k.upper(): v for k, v in nets.items()}
    up.setdefault("VPB", up.get("VPWR"))
    up.setdefault("VNB", up.get("VGND"))
    have = {p.upper() for p in ports}
    nodes, extra, notes = [], [], []
    for p in ports:
        P = p.upper()
        if up.get(P) is not None:
            nodes.append(up[P])
        elif P in SUBSTRATE:
            nodes.append(up["VGND"])
            notes.append(f"port {p} tied to VGND")
        else:
            n = open_prefix + re.sub(r"\W", "_", p)
            nodes.append(n)
            extra.append(f"R{n} {n} 0 1e12")
            notes.append(f"extra port {p} left open")
    # a rail and its well may be merged into one port in extraction (tap: VPWR into VPB)
    merged = {"VPB": "VPWR", "VNB": "VGND", "VPWR": "VPB", "VGND": "VNB"}
    missing = []
    for k in up:
        if k in have:
            continue
        if k in merged and (k in ("VPB", "VNB") or merged[k] in have):
            if k in {n.upper() for n in nets}:
                notes.append(f"port {k} absent (merged with {merged[k]} in extraction)")
        else:
            missing.append(k)
    return nodes, extra, missing, notes


# ---------------------------------------------------------------- net edits
def base(net):
    return re.split(r"[.#]", net)[0]


def _node_slots(tok):
    """Indices of the node fields of an element line (X/M: before the model, R/C: two)."""
    if tok[0][0] in "rRcC":
        return range(1, min(3, len(tok)))
    end = next((i for i, t in enumerate(tok) if i > 0 and ("=" in t or t.lower().startswith("sky130"))),
               len(tok))
    return range(1, end)


def _edit(text, cell, fn):
    """Apply fn(tokens) -> edits to every element line inside .subckt cell; returns (text, edits)."""
    out, inside, hits = [], False, 0
    for ln in joined_lines(text):
        tok = ln.split()
        low = ln.strip().lower()
        if low.startswith(".subckt") and len(tok) > 1 and tok[1].lower() == cell.lower():
            inside = True
        elif inside and low.startswith(".ends"):
            inside = False
        elif inside and tok and tok[0][0] in "xXmMrRcC":
            n = fn(tok)
            if n:
                hits += n
                ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n", hits


def swap_nets(text, cell, a, b):
    """Nets a and b exchanged on every element node inside the subckt (R and C of an
    extracted net move with it); the .subckt line is kept, so pin a now reaches net b."""
    def fn(tok):
        n = 0
        for i in _node_slots(tok):
            nb = base(tok[i])
            if nb in (a, b):
                tok[i] = (b if nb == a else a) + tok[i][len(nb):]
                n += 1
        return n
    return _edit(text, cell, fn)


def cut_net(text, cell, net, gate):
    """Every transistor gated by `gate` gets its channel terminal on `net` moved to the new
    floating net <net>_cut (the node is cut between those devices and the rest)."""
    def fn(tok):
        if tok[0][0] not in "xXmM" or len(tok) < 5 or base(tok[2]) != gate:
            return 0
        for i in (1, 3):
            if base(tok[i]) == net:
                tok[i] = net + "_cut"
                return 1
        return 0
    return _edit(text, cell, fn)


def swap_gates(text, cell, d1, d2):
    """Gate nets of the devices named d1 and d2 exchanged."""
    gates = {}
    _edit(text, cell, lambda tok: gates.__setitem__(tok[0], tok[2]) if tok[0] in (d1, d2) else 0)
    if len(gates) != 2:
        return text, 0
    def fn(tok):
        if tok[0] in gates:
            tok[2] = gates[d2 if tok[0] == d1 else d1]
            return 1
        return 0
    return _edit(text, cell, fn)


def reverse_ports(text, cell):
    """The .subckt port order reversed (a bench that connects by name must not notice)."""
    out, hits = [], 0
    for ln in joined_lines(text):
        tok = ln.split()
        if ln.strip().lower().startswith(".subckt") and len(tok) > 1 and tok[1].lower() == cell.lower():
            ports = [t for t in tok[2:] if "=" not in t]
            ln = " ".join(tok[:2] + ports[::-1] + [t for t in tok[2:] if "=" in t])
            hits += 1
        out.append(ln)
    return "\n".join(out) + "\n", hits


def scale_width(text, cell, gate, net, factor, model="pfet"):
    """Devices of a model containing `model`, gated by `gate`, with a channel terminal on `net`:
    w, ad and as scaled by factor (a weakened or strengthened device)."""
    def fn(tok):
        if (tok[0][0] not in "xXmM" or len(tok) < 5 or base(tok[2]) != gate
                or net not in (base(tok[1]), base(tok[3])) or not any(model in t for t in tok[4:])):
            return 0
        for i, t in enumerate(tok):
            k, _, v = t.partition("=")
            if k.lower() in ("w", "ad", "as"):
                tok[i] = f"{k}={float(v) * factor:.6g}"
        return 1
    return _edit(text, cell, fn)
