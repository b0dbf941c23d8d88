"""SPICE netlist helpers shared by the ixslice benches and fault scripts.

* read_spice: the .subckt blocks of a netlist (schematic or Magic-extracted) and their ports.
* connect: a .subckt's ports to bench nodes BY PORT NAME (extracted netlists reorder ports,
  add VSUBS, may merge VPB/VNB into VPWR/VGND).
* swap_nets / cut_net / swap_gates / reverse_ports: one net edit inside one .subckt, for the
  planted faults (checks/sim/damage.py, checks/sim/faults.py).
Net names of extracted netlists may carry suffixes (EN.n1, X#3): a net matches by its part
before the first '.' or '#'.
"""
import re, signal, subprocess, sys, threading, time
from pathlib import Path

SUBSTRATE = {"VSUBS", "VSUB", "SUB", "GND"}


# .spiceinit of every run: one OpenMP thread (ngspice starts 2 unless told, and OMP_NUM_THREADS is
# not read: with `make -j` on every core that oversubscribes the machine), and `set skywaterpdk`,
# ngspice's mode for this kit's model files: the same waveforms (tdc48's completion deck, 2708
# instances: identical wrdata; the cmmf_sum ss resim point: identical) with less than half the
# set-up (that deck: 200 -> 90 s). Not `set ngbehavior=hsa`: it changes results (cmmf_sum PS->S at
# ss 100 C 1.6 V: 3.37 -> 5.27 ns, the resim point).
SPICEINIT = "set num_threads=1\nset skywaterpdk\n"
# Every ngspice run is bounded: killed when its resident memory passes this (MB).
MEM_LIMIT_MB = 4096
# Progress lines (stderr) every PROGRESS_S seconds of a run that lasts longer.
PROGRESS_S = 60
_VEC = re.compile(r"\b([vi])\(\s*([^()\s]+?)\s*\)", re.I)
_ANALYSIS = re.compile(r"^\s*(tran|op|dc|ac|noise)\b", re.I)


def save_measured(deck):
    """The deck with a `save` line before the first analysis of its .control block that names every
    v(node) and i(source) the block reads (meas, let, print, wrdata), so ngspice keeps only those
    vectors (a 40k-element R+C netlist otherwise holds every node: 6 GB). Decks with their own
    `save`, or without a .control analysis, are returned as they are."""
    lines = deck.splitlines()
    try:
        c0 = next(i for i, l in enumerate(lines) if l.strip().lower() == ".control")
        c1 = next(i for i in range(c0, len(lines)) if lines[i].strip().lower() == ".endc")
    except StopIteration:
        return deck
    block = lines[c0 + 1:c1]
    if any(l.strip().lower().startswith("save") for l in block):
        return deck
    first = next((i for i, l in enumerate(block) if _ANALYSIS.match(l)), None)
    if first is None:
        return deck
    vecs = []
    for l in block:
        for kind, node in _VEC.findall(l):
            v = f"{kind.lower()}({node.lower()})"
            if v not in vecs:
                vecs.append(v)
    if not vecs:
        return deck
    save = ["save " + " ".join(vecs[i:i + 32]) for i in range(0, len(vecs), 32)]
    out = lines[:c0 + 1 + first] + save + lines[c0 + 1 + first:]
    return "\n".join(out) + ("\n" if deck.endswith("\n") else "")


def _tstop(deck):
    """Stop time (s) of the deck's one tran, or None (none, several, or one in a loop: no fraction)."""
    trans = re.findall(r"^\s*\.?tran\s+\S+\s+(\S+)", deck, re.I | re.M)
    if len(trans) != 1 or re.search(r"^\s*(while|dowhile|repeat|foreach)\b", deck, re.I | re.M):
        return None
    m = re.match(r"(\S+)", trans[0])
    sc = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    t = m.group(1).lower()
    mm = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)s?", t)
    return float(mm.group(1)) * sc.get(mm.group(2), 1.0) if mm else None


def _rss_mb(pid):
    try:
        for ln in Path(f"/proc/{pid}/status").read_text().splitlines():
            if ln.startswith("VmRSS:"):
                return int(ln.split()[1]) / 1024
    except OSError:
        pass
    return 0.0


class Run(subprocess.CompletedProcess):
    """An ngspice run: returncode, stdout, stderr, and peak_mb (peak resident memory), seconds,
    killed (the reason when the runner stopped it)."""

    def reason(self):
        """'' for a clean exit, else why it failed: the exit signal or code, the runner's kill, the
        last ngspice error line, and the peak memory."""
        if self.returncode == 0 and not self.killed:
            return ""
        rc = self.returncode
        why = [self.killed] if self.killed else []
        if rc and rc < 0:
            why.append(f"killed by {signal.Signals(-rc).name}" + (" (out of memory?)" if -rc == 9 and not self.killed else ""))
        elif rc:
            why.append(f"exit {rc}")
        errs = [l.strip() for l in (self.stdout + self.stderr).splitlines()
                if re.search(r"rror|atal|too small|abort|not found|unknown", l)]
        if errs:
            why.append("last error: " + errs[-1][:200])
        why.append(f"peak {self.peak_mb:.0f} MB after {self.seconds:.0f} s")
        return "; ".join(why)


def ngspice(deck_file, cwd, tag=None):
    """`ngspice -b deck_file` in cwd with the project's .spiceinit (ngspice reads the one in its
    working directory), the deck given a `save` line of the vectors it measures (save_measured),
    memory bounded by MEM_LIMIT_MB, and a progress line on stderr every PROGRESS_S seconds
    (simulated time of the transient, estimate of the time left, memory). Returns a Run."""
    cwd = Path(cwd)
    path = Path(deck_file) if Path(deck_file).is_absolute() else cwd / deck_file
    deck = path.read_text()
    saved = save_measured(deck)
    if saved != deck:
        path.write_text(saved)
    (cwd / ".spiceinit").write_text(SPICEINIT)
    tag = tag or path.stem
    tstop = _tstop(saved)
    p = subprocess.Popen(["ngspice", "-b", str(deck_file)], cwd=cwd, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE)
    out, err, sim_t = [], [], [0.0]

    def read(stream, buf, track):
        for raw in iter(lambda: stream.read(4096), b""):
            s = raw.decode(errors="replace")
            buf.append(s)
            if track:
                m = re.findall(r"Reference value\s*:\s*(\S+)", s)
                if m:
                    try:
                        sim_t[0] = float(m[-1])
                    except ValueError:
                        pass
    readers = [threading.Thread(target=read, args=(p.stdout, out, True), daemon=True),
               threading.Thread(target=read, args=(p.stderr, err, True), daemon=True)]
    for r in readers:
        r.start()
    t0, last, peak, killed = time.time(), time.time(), 0.0, ""
    while p.poll() is None:
        time.sleep(0.5)
        rss = _rss_mb(p.pid)
        peak = max(peak, rss)
        if rss > MEM_LIMIT_MB and not killed:
            killed = f"stopped at the {MEM_LIMIT_MB} MB memory bound ({rss:.0f} MB, t = {sim_t[0]:.3g} s)"
            p.kill()
        now = time.time()
        if now - last >= PROGRESS_S:
            last = now
            el = now - t0
            msg = f"progress ngspice {tag}: {el / 60:.0f} min"
            if tstop and sim_t[0] > 0:
                f = min(sim_t[0] / tstop, 1.0)
                msg += f", t = {sim_t[0] * 1e9:.4g} of {tstop * 1e9:.4g} ns ({100 * f:.0f} %)"
                if f > 0.02:
                    msg += f", about {el * (1 - f) / f / 60:.0f} min left"
            print(msg + f", {rss:.0f} MB", file=sys.stderr, flush=True)
    for r in readers:
        r.join()
    res = Run(p.args, p.returncode, "".join(out), "".join(err))
    res.peak_mb, res.seconds, res.killed = peak, time.time() - t0, killed
    return res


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
