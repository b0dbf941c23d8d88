"""Gates of the physical checks: DRC counts (Magic, KLayout), LVS (netgen, device-less cells),
the damaged-copy "caught" decisions, the routed block's DRC/LVS verdicts, the LEF checks, the
kit XOR and the OpenSTA read.

Every case runs the check's OWN code: the scripts the checks run (checks/run.sh, checks/lvs.sh,
checks/lvs_nodev.py, checks/lyrdb_count.py, checks/magic_drc.tcl, views/block_check.sh,
views/lefcheck.py, views/pinaccess.py, views/lefgds.py, checks/xor_kit.py, views/sta_check.sh),
either on tiny real inputs through the real tools (magic, klayout, netgen, sta) or, through the
scripts' `verdict` entries or decision functions (lefgds.decide), on synthetic logs, reports and
shapes. Damaged inputs are written at test time.

Inputs: GATES_BUILD (default build/) holds mag/<leaf>.mag (`make library`); committed files:
cells/<leaf>.sch.spice, lef/ixslice.lef, lib/ixslice_tt_025C_1v80.lib. Scratch: GATES_WORK
(default <GATES_BUILD>/work/gates_phys). Kit geometry (xor cases) is copied into a temporary
directory under /tmp only, removed after use.
"""
import functools, json, os, re, shutil, subprocess, tempfile
from pathlib import Path

from framework import gate

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("GATES_BUILD", ROOT / "build")).resolve()
MAG = BUILD / "mag"
WORK = Path(os.environ.get("GATES_WORK", BUILD / "work" / "gates_phys")).resolve()
ENV = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
KPY = os.environ.get("PYTHON_EXE") or "python3"   # the Python with klayout.db (xor_kit.py)
RUN, LVS = ROOT / "checks/run.sh", ROOT / "checks/lvs.sh"
BLOCK = ROOT / "views/block_check.sh"
LEAF = "ctrl_drv_1"   # 4 devices: XN1 w=0.42 (the narrowest W of the library), XP1 0.65, XN2 0.65, XP2 0.86
SHORTS = "VPWR=VPB VGND=VNB"


def _sh(args, env=None, cwd=ROOT):
    return subprocess.run([str(a) for a in args], cwd=cwd, env=dict(ENV, **(env or {})),
                          capture_output=True, text=True)


def _dir(*parts):
    d = WORK.joinpath(*parts)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---- LVS --------------------------------------------------------------------------------
def _sch(cell=LEAF):
    return (ROOT / "cells" / f"{cell}.sch.spice").read_text()


def _set(text, dev, key, old, new):
    """The schematic with `key=old` of device `dev` set to `new` (the damage must apply)."""
    pat = re.compile(rf"^({re.escape(dev)} .*\b{key}=){re.escape(old)}(\s|$)", re.M)
    out, n = pat.subn(rf"\g<1>{new}\2", text)
    if n != 1:
        raise ValueError(f"{dev} {key}={old} not in the schematic")
    return out


def _add(text, line, cell=LEAF):
    if f".ends {cell}" not in text:
        raise ValueError(f".ends {cell} not in the schematic")
    return text.replace(f".ends {cell}", f"{line}\n.ends {cell}")


def _move_terminal(text, dev, old_net, new_net):
    """Device `dev`'s first terminal on old_net moved to a new net (one net split off)."""
    pat = re.compile(rf"^({re.escape(dev)} (?:\S+ )*?){re.escape(old_net)} ", re.M)
    out, n = pat.subn(rf"\g<1>{new_net} ", text, count=1)
    if n != 1:
        raise ValueError(f"{dev} has no terminal {old_net}")
    return out


@functools.lru_cache(maxsize=None)
def lvs(tag, sch_text, cell=LEAF, mag=None, shorts=""):
    """checks/lvs.sh on build/mag/<cell>.mag (or `mag`) against the schematic text -> (rc, line, report)."""
    d = _dir("lvs", tag)
    sch = _write(d / f"{cell}.sch.spice", sch_text)
    p = _sh([LVS, cell, mag or MAG / f"{cell}.mag", sch, d / "work"], env={"LVS_SHORTS": shorts})
    return p.returncode, p.stdout.strip(), d / "work" / "lvs.out"


def lvs_pass(tag, sch_text, **kw):
    rc, line, _ = lvs(tag, sch_text, **kw)
    if rc not in (0, 1):
        raise RuntimeError(f"lvs.sh broke (rc {rc}): {line}")
    return rc == 0 and line.startswith("LVS_PASS")


g = gate("lvs-leaf", check="lvs/<leaf>",
         limit="netgen: same devices and nets, 'Final result: Circuits match uniquely.' and no property error "
               "(checks/netgen_setup.tcl: W, L within 0.01 % of their mean, the kit allows 1 %; one 0.005 um "
               "grid step on any device is past it)",
         source="checks/lvs.sh:verdict")
S = _sch()
g.case(f"{LEAF} intact passes", True, lambda: lvs_pass("intact", S))
g.case("one extra device (nfet X-A-VGND) fails", False,
       lambda: lvs_pass("extra_dev", _add(S, "XN3 X A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")))
g.case("a parallel copy of XN1 (netgen merges it: W 0.84, only the property check sees it) fails", False,
       lambda: lvs_pass("parallel_dev", _add(S, "XN3 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")))
g.case("XP1 drain moved to a new net (net AN split) fails", False,
       lambda: lvs_pass("split_net", _move_terminal(S, "XP1", "AN", "AN2")))
g.case("XN1 W 0.42 -> 0.415 (one 0.005 um grid step, -1.2 %) fails", False,
       lambda: lvs_pass("w_minus_step", _set(S, "XN1", "w", "0.42", "0.415")))
g.case("XN1 L 0.15 -> 0.155 (one grid step, +3.3 %) fails", False,
       lambda: lvs_pass("l_plus_step", _set(S, "XN1", "l", "0.15", "0.155")))
g.case("XN1 L 0.15 -> 0.145 (one grid step, -3.4 %) fails", False,
       lambda: lvs_pass("l_minus_step", _set(S, "XN1", "l", "0.15", "0.145")))
g.case("XN1 W 0.41996 (0.0095 % below, inside 0.01 %) passes", True,
       lambda: lvs_pass("w_in_low", _set(S, "XN1", "w", "0.42", "0.41996")))
g.case("XN1 W 0.41995 (0.0119 % below) fails", False,
       lambda: lvs_pass("w_out_low", _set(S, "XN1", "w", "0.42", "0.41995")))
g.case("XN1 W 0.42004 (0.0095 % above) passes", True,
       lambda: lvs_pass("w_in_high", _set(S, "XN1", "w", "0.42", "0.42004")))
g.case("XN1 W 0.42005 (0.0119 % above) fails", False,
       lambda: lvs_pass("w_out_high", _set(S, "XN1", "w", "0.42", "0.42005")))
g.case("XP2 W 0.86 -> 0.865 (one grid step on the widest device, 0.58 %) fails", False,
       lambda: lvs_pass("w_wide_step", _set(S, "XP2", "w", "0.86", "0.865")))


T = _sch("tap")


def _tap_untied():
    """tap.mag without its nsubdiffcont: the n-tap no longer ties VPWR to VPB."""
    d = WORK / "lvs" / "tap_untied_mag"
    d.mkdir(parents=True, exist_ok=True)
    lines, layer, cut = (MAG / "tap.mag").read_text().splitlines(), None, 0
    out = []
    for ln in lines:
        if ln.startswith("<< "):
            layer = ln.split()[1]
        if layer == "nsubdiffcont" and ln.startswith("rect "):
            cut += 1
            continue
        out.append(ln)
    if cut == 0:
        raise ValueError("tap.mag has no nsubdiffcont")
    _write(d / "tap.mag", "\n".join(out) + "\n")
    return str(d / "tap.mag")


g = gate("lvs-nodev", check="lvs/tap, lvs/endcap",
         limit="device-less cell: no device on either side, every schematic port in the layout, "
               "exactly one port per merged group (LVS_SHORTS VPWR=VPB VGND=VNB)",
         source="checks/lvs_nodev.py")
g.case("tap intact passes", True, lambda: lvs_pass("tap_intact", T, cell="tap", shorts=SHORTS))
g.case("tap without its n-tap contact (VPWR and VPB both ports) fails", False,
       lambda: lvs_pass("tap_untied", T, cell="tap", mag=_tap_untied(), shorts=SHORTS))
g.case("tap schematic with one extra port Z fails", False,
       lambda: lvs_pass("tap_port", T.replace(".subckt tap VPWR VGND VPB VNB", ".subckt tap VPWR VGND VPB VNB Z"),
                        cell="tap", shorts=SHORTS))
g.case("tap schematic with one device fails", False,
       lambda: lvs_pass("tap_dev", _add(T, "XN1 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                                        cell="tap"), cell="tap", shorts=SHORTS))
g.case(f"{LEAF} layout (4 devices) against a device-less schematic fails", False,
       lambda: lvs_pass("nodev_sch", f".subckt {LEAF} A X VPWR VGND VPB VNB\n.ends {LEAF}\n", shorts=SHORTS))


def _nodev(ext_ports, sch_ports, ext_devs=()):
    """lvs_nodev.py alone on synthetic netlists (layout ports/devices, schematic ports)."""
    d = WORK / "nodev"
    d.mkdir(parents=True, exist_ok=True)
    ext = _write(d / "ext.spice", f".subckt tap {' '.join(ext_ports)}\n" + "".join(f"{x}\n" for x in ext_devs) + ".ends\n")
    sch = _write(d / "sch.spice", f".subckt tap {' '.join(sch_ports)}\n.ends tap\n")
    p = _sh(["python3", ROOT / "checks/lvs_nodev.py", ext, sch, "tap"], env={"LVS_SHORTS": SHORTS})
    return p.returncode == 0


g.case("lvs_nodev.py: layout ports VPB VNB (the merged pair's one name each) passes", True,
       lambda: _nodev(["VPB", "VNB"], ["VPWR", "VGND", "VPB", "VNB"]))
g.case("lvs_nodev.py: layout ports VPB VNB VGND (VGND not merged into VNB) fails", False,
       lambda: _nodev(["VPB", "VNB", "VGND"], ["VPWR", "VGND", "VPB", "VNB"]))
g.case("lvs_nodev.py: layout with one device fails", False,
       lambda: _nodev(["VPB", "VNB"], ["VPWR", "VGND", "VPB", "VNB"],
                      ["X0 VPB VNB VNB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]))


# ---- damaged copies: caught-lvs --------------------------------------------------------------
def caught_lvs(tag, sch_text, base_line):
    """run.sh caught-lvs on the intact layout against a (damaged) schematic, baseline result given."""
    b = _dir("caught_lvs", tag)
    sch = _write(b / f"{LEAF}.sch.spice", sch_text)
    base = _write(b / "base.txt", base_line + "\n")
    p = _sh([RUN, "caught-lvs", LEAF, MAG / f"{LEAF}.mag", sch, base], env={"CHK_BUILD": b / "chk", "CHK_NAME": "dmg-gate-lvs"})
    return p.returncode == 0 and p.stdout.startswith("PASS")


def verdict(*args):
    p = _sh([RUN, "verdict", *args])
    if p.returncode not in (0, 1):
        raise RuntimeError(f"run.sh verdict {args[0]} broke: {p.stdout}{p.stderr}")
    return p.returncode == 0 and p.stdout.strip() == "PASS"


g = gate("caught-lvs", check="dmg-contact-lvs, dmg-swap-lvs, dmg-node-lvs",
         limit="caught only when lvs.sh exits 1 (netgen compared and found a difference) and the intact leaf passes",
         source="checks/run.sh:v_caught_lvs")
g.case("XN1 W one grid step (0.415) is caught", True,
       lambda: caught_lvs("w_step", _set(S, "XN1", "w", "0.42", "0.415"), f"PASS lvs {LEAF}"))
g.case("lvs.sh exit 0 (the copy passes LVS) is not caught", False, lambda: verdict("caught-lvs", "0"))
g.case("a baseline that does not pass cannot judge: fails", False,
       lambda: caught_lvs("nobase", _set(S, "XN1", "w", "0.42", "0.415"), f"FAIL lvs {LEAF}: x"))
g.case("lvs.sh exit 2 (run broke) is not caught", False, lambda: verdict("caught-lvs", "2"))
g.case("a DAMAGE_FAILED marker in place of the damaged .mag fails", False, lambda: _marker("caught-lvs", S))


def _marker(kind, sch_text=None):
    """run.sh caught-* on a damage.py failure marker (the damage could not be applied)."""
    b = _dir("marker", kind)
    m = _write(b / f"{LEAF}.mag", "DAMAGE_FAILED\nno such label\n")
    if kind == "caught-lvs":
        args = [m, _write(b / "s.spice", sch_text), _write(b / "base.txt", f"PASS lvs {LEAF}\n")]
    else:
        args = [m, _write(b / "base.log", "DRC_TOTAL 0\n"), MAG]
    p = _sh([RUN, kind, LEAF, *args], env={"CHK_BUILD": b / "chk", "CHK_NAME": "dmg-gate"})
    return p.stdout.startswith("PASS")


# ---- DRC counts ---------------------------------------------------------------------------------
def _m1_mag(tag, rects, layer="metal1"):
    """A one-layer .mag (0.005 um units) in WORK/drc/<tag>/gm_<tag>.mag."""
    d = WORK / "drc" / tag
    d.mkdir(parents=True, exist_ok=True)
    body = "".join(f"rect {x0} {y0} {x1} {y1}\n" for x0, y0, x1, y1 in rects)
    _write(d / f"gm_{tag}.mag", f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< {layer} >>\n{body}<< end >>\n")
    return d, f"gm_{tag}"


def chk_env(tag):
    return {"CHK_BUILD": WORK / "chk" / tag}


@functools.lru_cache(maxsize=None)
def drc_magic(tag, rects, layer="metal1"):
    d, cell = _m1_mag(tag, rects, layer)
    p = _sh([RUN, "drc-magic", tag, d, cell], env=chk_env(tag))
    return p.stdout.startswith("PASS"), WORK / "chk" / tag / "logs" / f"drc-magic__{tag}.log"


@functools.lru_cache(maxsize=None)
def drc_klayout(tag, rects, layer="metal1"):
    d, cell = _m1_mag(tag, rects, layer)
    gds = d / f"{cell}.gds"
    p = _sh([RUN, "gds", cell, d, gds], env=chk_env(tag))
    if p.returncode:
        raise RuntimeError(f"gds failed: {p.stderr}")
    p = _sh([RUN, "drc-klayout", tag, gds], env=chk_env(tag))
    return p.stdout.startswith("PASS"), WORK / "chk" / tag / "logs" / f"drc-klayout__{tag}.log"


def one_box(res, key):
    """The verdict of a real run whose layout must give exactly one box (else the case means nothing)."""
    ok, lg = res
    n = [ln.split()[1] for ln in Path(lg).read_text().splitlines() if ln.startswith(key + " ")]
    if n[-1:] != ["1"]:
        raise ValueError(f"{lg}: {key} {n[-1:] or 'missing'}, not one box")
    return ok


def log(name, text):
    return str(_write(WORK / "logs" / name, text))


M1_OK = ((0, 0, 28, 130),)     # met1 0.14 x 0.65 um: width 0.14 = met1.1, area 0.091 > 0.083
M1_BAD = ((0, 0, 27, 130),)    # 0.135 wide: one met1.1 box (Magic marks it beside the shape)
RULE = "DRC_RULE 1 Metal1 width < 0.14um (met1.1)\n"

g = gate("drc-magic-count", check="drc-magic/<subject>",
         limit="DRC_TOTAL = 0 boxes (sum of `drc listall why` over the cell and a 10 um margin), "
               "= the sum of the DRC_RULE counts",
         source="checks/magic_drc.tcl + checks/run.sh:v_drc_magic")
g.case("met1 0.14 x 0.65 um alone passes", True, lambda: drc_magic("m1_ok", M1_OK)[0])
g.case("met1 0.135 x 0.65 um alone (one met1.1 box, outside the cell's bbox) fails", False,
       lambda: one_box(drc_magic("m1_bad", M1_BAD), "DRC_TOTAL"))
g.case("a missing .mag (Magic would make an empty cell) fails", False,
       lambda: _sh([RUN, "drc-magic", "nomag", WORK / "drc" / "none", "nomag"], env=chk_env("nomag")).stdout.startswith("PASS"))
g.case("log DRC_TOTAL 0 passes", True, lambda: verdict("drc-magic", log("m0.log", "DRC_BBOX 0 0 1 1\nDRC_TOTAL 0\n")))
g.case("log with one box fails", False, lambda: verdict("drc-magic", log("m1.log", RULE + "DRC_TOTAL 1\n")))
g.case("log without DRC_TOTAL (run broke) fails", False, lambda: verdict("drc-magic", log("mnone.log", "DRC_BBOX 0 0 1 1\n")))
g.case("log DRC_TOTAL -1 (cannot load) fails", False, lambda: verdict("drc-magic", log("mneg.log", "DRC_ERROR x\nDRC_TOTAL -1\n")))
g.case("log DRC_TOTAL 0 beside a DRC_RULE 1 (inconsistent) fails", False,
       lambda: verdict("drc-magic", log("minc.log", RULE + "DRC_TOTAL 0\n")))


def lyrdb(name, cats, broken=False):
    items = "".join(f"  <item>\n   <tags/>\n   <category>'{c}'</category>\n   <cell>g</cell>\n   <visited>false</visited>\n"
                    f"   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;0,0.65)|(0.135,0.65;0.135,0)</value>\n"
                    f"   </values>\n  </item>\n" for c in cats)
    text = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>g</top-cell>\n <categories>\n'
            '  <category>\n   <name>m1.1</name>\n  </category>\n </categories>\n <cells>\n  <cell>\n   <name>g</name>\n'
            f'  </cell>\n </cells>\n <items>\n{items} </items>\n</report-database>\n')
    return str(_write(WORK / "lyrdb" / name, text[:len(text) // 2] if broken else text))


def lyrdb_chain(name, cats, broken=False):
    """lyrdb_count.py on a synthetic report, its output judged by run.sh (klayout_drc.sh's last step)."""
    p = _sh(["python3", ROOT / "checks/lyrdb_count.py", lyrdb(name, cats, broken)])
    return verdict("drc-klayout", log(name + ".log", p.stdout))


g = gate("drc-klayout-count", check="drc-klayout/<subject>",
         limit="KLAYOUT_TOTAL = 0 items in the kit deck's report (feol+beol+offgrid on), = the sum of KLAYOUT_RULE counts",
         source="checks/klayout_drc.sh + checks/lyrdb_count.py + checks/run.sh:v_drc_klayout")
g.case("met1 0.14 x 0.65 um alone passes", True, lambda: drc_klayout("m1_ok", M1_OK)[0])
g.case("met1 0.135 x 0.65 um alone (one m1.1 item, BEOL group) fails", False, lambda: one_box(drc_klayout("m1_bad", M1_BAD), "KLAYOUT_TOTAL"))
g.case("poly 0.145 x 0.6 um alone (one poly.1a item, FEOL group) fails", False,
       lambda: one_box(drc_klayout("poly_bad", ((0, 0, 29, 120),), "poly"), "KLAYOUT_TOTAL"))
g.case("report with no item passes", True, lambda: lyrdb_chain("k0", []))
g.case("report with one item fails", False, lambda: lyrdb_chain("k1", ["m1.1"]))
g.case("truncated report fails", False, lambda: lyrdb_chain("kbroken", ["m1.1"], broken=True))
g.case("log KLAYOUT_TOTAL 0 beside a KLAYOUT_RULE 1 (inconsistent) fails", False,
       lambda: verdict("drc-klayout", log("kinc.log", "KLAYOUT_RULE 1 m1.1\nKLAYOUT_TOTAL 0\n")))


# ---- damaged copies: caught-drc ----------------------------------------------------------------
SP2 = "Metal1 spacing < 0.14um (met1.2)"


def caught_log(prefix, re_, got, base, other=0):
    rule = SP2 if prefix == "DRC_RULE" else "m1.2"
    total = "DRC_TOTAL" if prefix == "DRC_RULE" else "KLAYOUT_TOTAL"
    oth = "Metal1 width < 0.14um (met1.1)" if prefix == "DRC_RULE" else "m1.1"
    dmg = log(f"c_{prefix}_{got}_{other}.log", f"{prefix} {got} {rule}\n{prefix} {other} {oth}\n{total} {got + other}\n")
    bl = log(f"c_{prefix}_base_{base}.log", f"{prefix} {base} {rule}\n{total} {base}\n")
    return verdict("caught-drc", prefix, re_, dmg, bl)


def caught_magic(tag, rects, expect):
    """run.sh caught-drc-magic on a one-box layout: damaged copy = rects, baseline = the clean met1 log."""
    d, cell = _m1_mag(tag, rects)
    _write(d / f"{cell}.mag.expect", f"magic {expect}\nklayout ^m1\\.1$\n")
    base = drc_magic("m1_ok", M1_OK)[1]
    p = _sh([RUN, "caught-drc-magic", tag, d / f"{cell}.mag", base, d], env=dict(chk_env(tag), CHK_NAME="dmg-gate-magic"))
    return p.stdout.startswith("PASS")


g = gate("caught-drc", check="dmg-space-<layer>-magic, dmg-space-<layer>-klayout",
         limit="caught when the damaged copy has more boxes of its expected rule (.expect) than the intact "
               "baseline (got > base)", source="checks/run.sh:v_caught_drc")
g.case("Magic: met1.2 count 3 against a baseline of 2 is caught", True, lambda: caught_log("DRC_RULE", r"\(met1\.2\)", 3, 2))
g.case("Magic: met1.2 count 2 against a baseline of 2 is not caught", False, lambda: caught_log("DRC_RULE", r"\(met1\.2\)", 2, 2))
g.case("Magic: one more met1.1 box but met1.2 equal is not caught", False,
       lambda: caught_log("DRC_RULE", r"\(met1\.2\)", 2, 2, other=1))
g.case("KLayout: m1.2 count 1 against a baseline of 0 is caught", True, lambda: caught_log("KLAYOUT_RULE", r"^m1\.2$", 1, 0))
g.case("KLayout: m1.2 count 0 against a baseline of 0 is not caught", False, lambda: caught_log("KLAYOUT_RULE", r"^m1\.2$", 0, 0))
g.case("no expected rule in .expect is not caught", False, lambda: caught_log("DRC_RULE", "", 3, 2))
g.case("a DAMAGE_FAILED marker in place of the damaged .mag fails", False, lambda: _marker("caught-drc-magic"))
g.case("run.sh caught-drc-magic: met1 0.135 (one met1.1 box) against the clean 0.14 baseline is caught", True,
       lambda: caught_magic("cm_bad", M1_BAD, r"\(met1\.1\)"))


# ---- the routed block's verdicts (views/block_check.sh) -----------------------------------------
def block(kind, path, top="gblk"):
    p = _sh([BLOCK, "verdict", kind, path, top])
    if p.returncode not in (0, 1):
        raise RuntimeError(f"block_check.sh verdict {kind} broke: {p.stdout}{p.stderr}")
    return p.returncode == 0 and p.stdout.startswith("PASS")


g = gate("block-drc-magic", check="views-block-drc-magic",
         limit="DRC_LISTALL_SUM = 0 boxes, = the sum of the DRC_RULE counts", source="views/block_check.sh:v_drc_magic")
g.case("log DRC_LISTALL_SUM 0 passes", True, lambda: block("drc-magic", log("b0.log", "DRC_LISTALL_SUM 0\n")))
g.case("log with one box fails", False, lambda: block("drc-magic", log("b1.log", RULE + "DRC_LISTALL_SUM 1\n")))
g.case("log without DRC_LISTALL_SUM fails", False, lambda: block("drc-magic", log("bnone.log", "EXT\n")))
g.case("log DRC_LISTALL_SUM 0 beside a DRC_RULE 1 (inconsistent) fails", False,
       lambda: block("drc-magic", log("binc.log", RULE + "DRC_LISTALL_SUM 0\n")))

g = gate("block-drc-klayout", check="views-block-drc-klayout",
         limit="0 items in the kit deck's report (counted by checks/lyrdb_count.py)", source="views/block_check.sh:v_drc_klayout")
g.case("report with no item passes", True, lambda: block("drc-klayout", lyrdb("bk0", [])))
g.case("report with one item fails", False, lambda: block("drc-klayout", lyrdb("bk1", ["m3.6"])))
g.case("truncated report fails", False, lambda: block("drc-klayout", lyrdb("bkbroken", ["m3.6"], broken=True)))
g.case("no report fails", False, lambda: block("drc-klayout", WORK / "lyrdb" / "none.lyrdb"))


def _report(tag, sch_text):
    rc, line, out = lvs(tag, sch_text)
    return out


def _subcell_mismatch():
    """The intact leaf's report with one subcell's "Netlists do not match." before the final match."""
    t = _report("intact", S).read_text()
    if "Final result: Circuits match uniquely." not in t:
        raise ValueError("intact report has no final match")
    return str(_write(WORK / "logs" / "sub_mismatch.out",
                      t.replace("Final result:", "Netlists do not match.\n\nFinal result:", 1)))


def _block_property_form(section, trailer):
    """The intact leaf's report with a property error in the form netgen 1.5.321 prints it for a
    block's subcell (seen on the routed ixblk with ctrl_drv_1's XN1 at W 0.415): the subcell's
    section says "Netlists match uniquely with property errors.", and after the top's final match
    comes "The following cells had property errors:"; there is no "Property errors were found."."""
    t = _report("intact", S).read_text()
    if t.count("Netlists match uniquely.") != 1:
        raise ValueError("intact report: no single 'Netlists match uniquely.'")
    if section:
        t = t.replace("Netlists match uniquely.", "Netlists match uniquely with property errors.\n"
                      "sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:N1:\n"
                      " w circuit1: 0.42   circuit2: 0.415   (delta=1.2%, cutoff=1%)")
    if trailer:
        t += "\nThe following cells had property errors:\n ctrl_drv_1\n"
    return str(_write(WORK / "logs" / f"block_property_{int(section)}{int(trailer)}.out", t))


g = gate("block-lvs", check="views-block-lvs",
         limit="netgen: 'Final result: Circuits match uniquely.', no 'Netlists do not match' (any subcell), "
               "no property error", source="views/block_check.sh:v_lvs -> checks/lvs.sh --verdict")
g.case("intact report passes", True, lambda: block("lvs", _report("intact", S)))
g.case("report with a property error (W one grid step) fails", False,
       lambda: block("lvs", _report("w_minus_step", _set(S, "XN1", "w", "0.42", "0.415"))))
g.case("report of an extra device fails", False,
       lambda: block("lvs", _report("extra_dev", _add(S, "XN3 X A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"))))
g.case("final match after a subcell mismatch fails", False, lambda: block("lvs", _subcell_mismatch()))
g.case("a subcell's 'Netlists match uniquely with property errors.' before the final match fails", False,
       lambda: block("lvs", _block_property_form(section=True, trailer=False)))
g.case("'The following cells had property errors:' after the final match fails", False,
       lambda: block("lvs", _block_property_form(section=False, trailer=True)))
g.case("no report fails", False, lambda: block("lvs", WORK / "logs" / "none.out"))


# ---- LEF: lefcheck.py ------------------------------------------------------------------------------
def lef_macro(name, size, pins, obs=""):
    """pins: {name: (direction, use, [(layer, (x0, y0, x1, y1) um)])}"""
    out = [f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SITE unithd ;"]
    for p, (dr, use, rs) in pins.items():
        out += [f"  PIN {p}", f"    DIRECTION {dr} ;", f"    USE {use} ;", "    PORT"]
        for layer, r in rs:
            out += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{v:.3f}" for v in r) + " ;"]
        out += ["    END", f"  END {p}"]
    if obs:
        out += ["  OBS", obs, "  END"]
    out.append(f"END {name}")
    return "VERSION 5.7 ;\n" + "\n".join(out) + "\nEND LIBRARY\n"


# Synthetic cell gl (0.005 um units): li1 strip y 100..134 from x 0 to 200 (two abutting rects,
# split at x 100), an mcon (viali) at x 20..54 under a met1 pad 14..60 x 94..140; pin A = that met1
# and the li1 kept ct.2 = 38 units clear of the mcon (x 92..200).
GL_BBOX = (0, 0, 230, 544)


def gl_mag(li=((0, 100, 100, 134), (100, 100, 200, 134)), bbox=GL_BBOX):
    li_t = "".join(f"rect {' '.join(map(str, r))}\n" for r in li)
    props = f"string FIXED_BBOX {' '.join(map(str, bbox))}\n" if bbox else ""
    return ("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< locali >>\n" + li_t +
            "<< metal1 >>\nrect 14 94 60 140\n<< viali >>\nrect 20 100 54 134\n<< labels >>\n"
            "flabel locali s 150 100 160 134 0 FreeSans 100 0 0 0 A\nport 1 nsew signal input\n"
            f"<< properties >>\n{props}<< end >>\n")


def u(*v):
    return tuple(x / 200 for x in v)


def lefcheck(tag, li=(92, 100, 200, 134), size=(1.15, 2.72), mag=None, pin="A", dr="INPUT", use="SIGNAL", met1=(14, 94, 60, 140)):
    d = WORK / "lef" / tag
    d.mkdir(parents=True, exist_ok=True)
    _write(d / "gl.mag", mag or gl_mag())
    rects = ([("li1", u(*li))] if li else []) + ([("met1", u(*met1))] if met1 else [])
    lef = _write(d / "gl.lef", lef_macro("gl", size, {pin: (dr, use, rects)}))
    p = _sh(["python3", ROOT / "views/lefcheck.py", "--lef", lef, "--mag", d, "--cells", "gl", "--subject", tag])
    return p.returncode == 0 and p.stdout.startswith("PASS")


def lefcheck_real(shift_um):
    """lef/ixslice.lef's ctrl_drv_1 with pin A's li1 rectangle moved right by shift_um, on build/mag."""
    text = (ROOT / "lef/ixslice.lef").read_text()
    m = re.search(rf"^MACRO {LEAF}\n.*?^END {LEAF}\n", text, re.M | re.S)
    body = m.group(0)
    pa = re.search(r"(  PIN A\n.*?RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)( ;)", body, re.S)
    x0, y0, x1, y1 = map(float, pa.group(2, 3, 4, 5))
    new = body[:pa.start(2)] + f"{x0 + shift_um:.3f} {y0:.3f} {x1 + shift_um:.3f} {y1:.3f}" + body[pa.end(5):]
    lef = _write(WORK / "lef" / f"real_{shift_um}.lef", "VERSION 5.7 ;\n" + new + "END LIBRARY\n")
    p = _sh(["python3", ROOT / "views/lefcheck.py", "--lef", lef, "--mag", MAG, "--cells", LEAF])
    return p.returncode == 0 and p.stdout.startswith("PASS")


g = gate("lef-pin-on-shape", check="views-lef-pins",
         limit="every LEF pin rectangle covered by drawn geometry of its layer (0.005 um off fails)",
         source="views/lefcheck.py:check_cell")
g.case(f"{LEAF} from lef/ixslice.lef on build/mag passes", True, lambda: lefcheck_real(0.0))
g.case(f"{LEAF} pin A moved 0.005 um right fails", False, lambda: lefcheck_real(0.005))
g.case("pin li1 flush with its drawn shape passes", True, lambda: lefcheck("flush"))
g.case("pin li1 0.005 um inside its shape passes", True, lambda: lefcheck("inside", li=(92, 101, 199, 133)))
g.case("pin li1 0.005 um past the right end fails", False, lambda: lefcheck("past_x", li=(92, 100, 201, 134)))
g.case("pin li1 0.005 um past the bottom fails", False, lambda: lefcheck("past_y", li=(92, 99, 200, 134)))
g.case("pin li1 over two abutting drawn rectangles passes", True,
       lambda: lefcheck("abut", mag=gl_mag(li=((0, 100, 100, 134), (100, 100, 200, 134)))))
g.case("pin li1 over a 0.005 um gap between two drawn rectangles fails", False,
       lambda: lefcheck("gap", mag=gl_mag(li=((0, 100, 100, 134), (101, 100, 200, 134)))))

g = gate("lef-size", check="views-lef-pins", limit="LEF SIZE = the .mag FIXED_BBOX exactly (a .mag without one fails)",
         source="views/lefcheck.py:check_cell")
g.case("SIZE 1.150 BY 2.720 = FIXED_BBOX 230 x 544 passes", True, lambda: lefcheck("size_ok"))
g.case("SIZE 0.005 um wider fails", False, lambda: lefcheck("size_w_plus", size=(1.155, 2.72)))
g.case("SIZE 0.005 um narrower fails", False, lambda: lefcheck("size_w_minus", size=(1.145, 2.72)))
g.case("SIZE 0.005 um taller fails", False, lambda: lefcheck("size_h_plus", size=(1.15, 2.725)))
g.case("SIZE 0.005 um lower fails", False, lambda: lefcheck("size_h_minus", size=(1.15, 2.715)))
g.case("a .mag without FIXED_BBOX fails", False, lambda: lefcheck("size_nobbox", mag=gl_mag(bbox=None)))

g = gate("lef-li1-ct2", check="views-lef-pins",
         limit="a signal pin's li1 at least ct.2 = 0.19 um from the pin's own mcons", source="views/lefcheck.py:check_cell")
g.case("li1 0.19 um from the mcon passes", True, lambda: lefcheck("ct2_ok", li=(92, 100, 200, 134)))
g.case("li1 0.185 um from the mcon fails", False, lambda: lefcheck("ct2_bad", li=(91, 100, 200, 134)))


g = gate("lef-pin-ports", check="views-lef-pins",
         limit="every .mag port is a LEF pin with geometry at its label, DIRECTION and USE as the port's class",
         source="views/lefcheck.py:check_cell")
g.case("pin A INPUT SIGNAL over its label passes", True, lambda: lefcheck("port_ok"))
g.case("pin A DIRECTION OUTPUT (port input) fails", False, lambda: lefcheck("port_dir", dr="OUTPUT"))
g.case("pin A USE POWER (port signal) fails", False, lambda: lefcheck("port_use", use="POWER"))
g.case("pin A li1 ending 0.005 um before its label (x 150) fails", False, lambda: lefcheck("port_label", li=(92, 100, 149, 134)))
g.case("pin A li1 reaching its label's edge (x 150) passes", True, lambda: lefcheck("port_label_edge", li=(92, 100, 150, 134)))
g.case("port A's label on the geometry of pin B (one net, Magic merged the ports) passes", True,
       lambda: lefcheck("port_merged", pin="B"))
g.case("port A with no LEF pin and pin B 0.005 um short of the label fails", False,
       lambda: lefcheck("port_missing", pin="B", li=(92, 100, 149, 134)))


# ---- LEF: pinaccess.py ------------------------------------------------------------------------------
def pinaccess(tag, obs_rect):
    """li1-only pin A (0.500..0.670 x 1.000..1.170: one mcon position) and one met1 OBS rectangle."""
    obs = "      LAYER met1 ;\n        RECT " + " ".join(f"{v:.3f}" for v in obs_rect) + " ;"
    lef = _write(WORK / "pin" / f"{tag}.lef",
                 lef_macro("gp", (2.3, 2.72), {"A": ("INPUT", "SIGNAL", [("li1", (0.5, 1.0, 0.67, 1.17))])}, obs))
    p = _sh(["python3", ROOT / "views/pinaccess.py", lef, "--subject", tag])
    return p.returncode == 0 and p.stdout.strip().endswith(f"PASS pin-access {tag}")


g = gate("pin-access", check="views-pin-access",
         limit="some router mcon pad (0.17 um cut + ct.4 enclosure) on an li1-only signal pin keeps m1.2 = 0.14 um "
               "from all other met1", source="views/pinaccess.py:blocked")
g.case("met1 0.14 um right of the best pad passes", True, lambda: pinaccess("right_ok", (0.84, 0.5, 1.0, 1.7)))
g.case("met1 0.135 um right of it fails", False, lambda: pinaccess("right_bad", (0.835, 0.5, 1.0, 1.7)))
g.case("met1 0.14 um left passes", True, lambda: pinaccess("left_ok", (0.1, 0.5, 0.33, 1.7)))
g.case("met1 0.135 um left fails", False, lambda: pinaccess("left_bad", (0.1, 0.5, 0.335, 1.7)))
g.case("met1 0.14 um above passes", True, lambda: pinaccess("above_ok", (0.2, 1.34, 1.0, 1.6)))
g.case("met1 0.135 um above fails", False, lambda: pinaccess("above_bad", (0.2, 1.335, 1.0, 1.6)))
g.case("met1 diagonal at 0.099 um x and y (0.1400 um) passes", True, lambda: pinaccess("diag_ok", (0.799, 1.299, 1.0, 1.6)))
g.case("met1 diagonal at 0.098 um x and y (0.1386 um) fails", False, lambda: pinaccess("diag_bad", (0.798, 1.298, 1.0, 1.6)))


# ---- LEF against the GDS: lefgds.py ------------------------------------------------------------------
import sys  # noqa: E402
sys.path.insert(0, str(ROOT / "views"))
import lefgds  # noqa: E402  (the decision is plain Python; only its GDS reader needs klayout)

# Synthetic cell gg in nm (the GDS grid): boundary 1150 x 2720; li1 drawn as two abutting boxes
# x 0..600 and 600..1000 at y 500..670 (and the li1 pin-purpose box 67/16 over them); the met1 rail
# y -240..240; nwell x -190..1340, y 1305..2910; the pwell port box 122/16 Magic writes for VNB at
# x 100..200, y -100..0. Pins A (li1, over both drawn boxes), VGND (met1), VPB (nwell), VNB (pwell:
# y -190 up to the nwell edge 1305), OBS li1 x 0..300. The substrate (pwell's place) is
# x 0..1150 (boundary), y -240..2910 (the drawn layers), outside nwell.
GG_LI = [(0, 500, 600, 670), (600, 500, 1000, 670)]


def gg_gds(li=GG_LI, boundary=((0, 0, 1150, 2720),), tops=("gg",), li_pin=((0, 500, 1000, 670),)):
    return {"tops": list(tops), "boundary": list(boundary),
            "boxes": {(67, 20): list(li), (67, 16): list(li_pin), (68, 20): [(0, -240, 1150, 240)],
                      (64, 20): [(-190, 1305, 1340, 2910)], (122, 16): [(100, -100, 200, 0)]}}


def gg_lef(tag, a=(("li1", (460, 500, 1000, 670)),), size=(1.15, 2.72), origin="0.000 0.000",
           foreign="gg", obs=(("li1", (0, 500, 300, 670)),), pwell=(0, -190, 1150, 1305)):
    """The LEF text of gg (coordinates in nm; a shape with more than 4 values is a POLYGON), read
    back with the LEF reader lefgds uses -> macro."""
    def geo(shapes):
        out = []
        for layer, v in shapes:
            out += [f"      LAYER {layer} ;",
                    f"        {'RECT' if len(v) == 4 else 'POLYGON'} " + " ".join(f"{x / 1000:.3f}" for x in v) + " ;"]
        return out
    pins = {"A": (("INPUT", "SIGNAL"), a), "VGND": (("INOUT", "GROUND"), (("met1", (0, -240, 1150, 240)),)),
            "VPB": (("INOUT", "POWER"), (("nwell", (-190, 1305, 1340, 2910)),)),
            "VNB": (("INOUT", "GROUND"), (("pwell", pwell),))}
    if pwell is None:
        del pins["VNB"]
    out = ["VERSION 5.7 ;", "MACRO gg", "  CLASS CORE ;", f"  FOREIGN {foreign} ;", f"  ORIGIN {origin} ;",
           f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;", "  SITE unithd ;"]
    for p, ((dr, use), shapes) in pins.items():
        out += [f"  PIN {p}", f"    DIRECTION {dr} ;", f"    USE {use} ;", "    PORT"] + geo(shapes) + ["    END", f"  END {p}"]
    if obs:
        out += ["  OBS"] + geo(obs) + ["  END"]
    out += ["END gg", "END LIBRARY"]
    lef = _write(WORK / "lefgds" / f"{tag}.lef", "\n".join(out) + "\n")
    return lefgds.read_lef(lef, scale=lefgds.NM)["gg"]


def lefgds_ok(tag, gds=None, **lef):
    """lefgds.decide on the synthetic LEF and GDS: True = agrees."""
    return not lefgds.decide("gg", gg_lef(tag, **lef), gds or gg_gds())


@functools.lru_cache(maxsize=None)
def lefgds_real_views():
    """LEF (views/lef.tcl + lefmerge.py --mag) and GDS (views/gds.tcl) of build/mag/ctrl_drv_1.mag,
    written by Magic as `make views` writes them -> (LEF path, GDS directory)."""
    d = _dir("lefgds", "real")
    shutil.copy(MAG / f"{LEAF}.mag", d / f"{LEAF}.mag")
    for tcl in ("lef.tcl", "gds.tcl"):
        p = _sh(["magic", "-dnull", "-noconsole", "-rcfile", f"{ENV['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc",
                 ROOT / "views" / tcl], env={"WORK": d, "CELLS": LEAF, "OUT": d})
        if f"{'LEF' if tcl == 'lef.tcl' else 'GDS'}_DONE {LEAF}" not in p.stdout:
            raise RuntimeError(f"magic {tcl}: {p.stdout[-300:]}{p.stderr[-300:]}")
    p = _sh(["python3", ROOT / "views/lefmerge.py", d / "lib.lef", "--mag", d, d / f"{LEAF}.lef"])
    if p.returncode:
        raise RuntimeError(f"lefmerge: {p.stderr[-300:]}")
    return d / "lib.lef", d


def lefgds_real(tag, damage=None):
    """views/lefgds.py (klayout) on ctrl_drv_1's LEF and GDS; damage: damage.py arguments after IN OUT."""
    lef, d = lefgds_real_views()
    if damage:
        dmg = d / f"{tag}.lef"
        p = _sh(["python3", ROOT / "views/damage.py", damage[0], lef, dmg, *damage[1:]])
        if p.returncode:
            raise RuntimeError(f"damage.py {damage}: {p.stderr}")
        lef = dmg
    p = _sh([KPY, ROOT / "views/lefgds.py", "--lef", lef, "--gds", d, "--cells", LEAF, "--subject", tag])
    if p.returncode not in (0, 1):
        raise RuntimeError(f"lefgds.py broke (rc {p.returncode}): {p.stderr[-300:]}")
    return p.returncode == 0 and f"PASS lef-gds {tag}" in p.stdout


g = gate("lef-gds-pin", check="views-lef-gds",
         limit="every LEF pin RECT/POLYGON covered by GDS drawing of its layer (li1 67/20, met1 68/20, met2 69/20, "
               "nwell 64/20; pin purpose 67/16 etc. does not count); 1 nm (the GDS grid) past fails",
         source="views/lefgds.py:decide")
g.case(f"{LEAF}: LEF and GDS written by Magic from build/mag (views/lef.tcl, gds.tcl) pass", True,
       lambda: lefgds_real("intact"))
g.case(f"{LEAF}: pin A's first rect 0.005 um right fails", False,
       lambda: lefgds_real("pin_shift", ("lef-rect-shift", LEAF, "A", "0.005")))
g.case("synthetic cell gg intact (pin A over two abutting drawn li1 boxes, flush with the end) passes", True,
       lambda: lefgds_ok("pin_intact"))
g.case("pin A 0.001 um inside the drawn end passes", True,
       lambda: lefgds_ok("pin_in", a=(("li1", (460, 500, 999, 670)),)))
g.case("pin A 0.001 um past the drawn end fails", False,
       lambda: lefgds_ok("pin_past1", a=(("li1", (460, 500, 1001, 670)),)))
g.case("pin A 0.005 um past the drawn end fails", False,
       lambda: lefgds_ok("pin_past5", a=(("li1", (460, 500, 1005, 670)),)))
g.case("pin A 0.005 um past the drawn bottom fails", False,
       lambda: lefgds_ok("pin_past_y", a=(("li1", (460, 495, 1000, 670)),)))
g.case("pin A over a 0.001 um gap between the drawn boxes fails", False,
       lambda: lefgds_ok("pin_gap", gds=gg_gds(li=[(0, 500, 600, 670), (601, 500, 1000, 670)])))
g.case("pin A on the li1 pin-purpose box 67/16 only (no drawing under x 600..1000) fails", False,
       lambda: lefgds_ok("pin_purpose", gds=gg_gds(li=[(0, 500, 600, 670)])))
g.case("pin A as an L POLYGON on drawn li1 passes", True,
       lambda: lefgds_ok("poly_in", a=(("li1", (460, 500, 1000, 500, 1000, 670, 600, 670, 600, 600, 460, 600)),)))
g.case("the L POLYGON with one edge 0.005 um past the drawn end fails", False,
       lambda: lefgds_ok("poly_past", a=(("li1", (460, 500, 1005, 500, 1005, 670, 600, 670, 600, 600, 460, 600)),)))
g.case("a diagonal POLYGON (not Manhattan) fails", False,
       lambda: lefgds_ok("poly_diag", a=(("li1", (460, 500, 1000, 500, 1000, 670)),)))
g.case("pin A on a LEF layer with no GDS layer here (poly) fails", False,
       lambda: lefgds_ok("pin_layer", a=(("poly", (460, 500, 1000, 670)),)))

g = gate("lef-gds-pwell", check="views-lef-gds",
         limit="pwell (no GDS drawing): inside the substrate (boundary x span, y span of boundary and drawn layers), "
               "clear of nwell 64/20, and covering the GDS pwell port box 122/16",
         source="views/lefgds.py:decide")
g.case("VNB pwell up to the nwell edge passes", True, lambda: lefgds_ok("pw_ok"))
g.case("VNB pwell 0.005 um into nwell fails", False, lambda: lefgds_ok("pw_nwell", pwell=(0, -190, 1150, 1310)))
g.case("VNB pwell 0.005 um past the boundary's right edge fails", False,
       lambda: lefgds_ok("pw_x", pwell=(0, -190, 1155, 1305)))
g.case("VNB pwell leaving the 122/16 port box uncovered (starts 0.005 um above it) fails", False,
       lambda: lefgds_ok("pw_port", pwell=(0, 5, 1150, 1305)))
g.case("no VNB pin (no LEF pwell) though the GDS has a 122/16 port box fails", False, lambda: lefgds_ok("pw_none", pwell=None))

g = gate("lef-gds-size", check="views-lef-gds",
         limit="SIZE W BY H at ORIGIN 0 0 = the one GDS boundary box 235/4 (0, 0, W, H) to 1 nm; FOREIGN = the GDS top cell",
         source="views/lefgds.py:decide")
g.case(f"{LEAF}: SIZE 0.005 um wider (Magic LEF and GDS) fails", False,
       lambda: lefgds_real("size_wide", ("lef-size", LEAF, "0.005")))
g.case("SIZE 1.150 BY 2.720 = boundary (0 0 1150 2720) passes", True, lambda: lefgds_ok("size_ok"))
g.case("SIZE 0.005 um wider fails", False, lambda: lefgds_ok("size_w5", size=(1.155, 2.72)))
g.case("SIZE 0.001 um wider fails", False, lambda: lefgds_ok("size_w1", size=(1.151, 2.72)))
g.case("SIZE 0.001 um narrower fails", False, lambda: lefgds_ok("size_n1", size=(1.149, 2.72)))
g.case("SIZE 0.001 um taller fails", False, lambda: lefgds_ok("size_h1", size=(1.15, 2.721)))
g.case("boundary at x 0.005 (same size) fails", False,
       lambda: lefgds_ok("size_moved", gds=gg_gds(boundary=((5, 0, 1155, 2720),))))
g.case("ORIGIN 0.005 0 fails", False, lambda: lefgds_ok("size_origin", origin="0.005 0.000"))
g.case("no boundary 235/4 in the GDS fails", False, lambda: lefgds_ok("size_nobnd", gds=gg_gds(boundary=())))
g.case("two boundary shapes fail", False,
       lambda: lefgds_ok("size_2bnd", gds=gg_gds(boundary=((0, 0, 1150, 2720), (0, 0, 1150, 2720)))))
g.case("FOREIGN naming another cell than the GDS top fails", False, lambda: lefgds_ok("size_foreign", foreign="gx"))

g = gate("lef-gds-obs", check="views-lef-gds", limit="every OBS RECT/POLYGON on GDS drawing of its layer (1 nm past fails)",
         source="views/lefgds.py:decide")
g.case("OBS li1 flush with the drawn start passes", True, lambda: lefgds_ok("obs_ok"))
g.case("OBS li1 0.001 um before the drawn start fails", False, lambda: lefgds_ok("obs_past", obs=(("li1", (-1, 500, 300, 670)),)))
g.case("OBS met1 where only li1 is drawn fails", False, lambda: lefgds_ok("obs_layer", obs=(("met1", (0, 500, 300, 670)),)))


# ---- checks/xor_kit.py ----------------------------------------------------------------------------
KITGEN = r'''
import json, os, sys, klayout.db as db
spec = json.loads(sys.argv[1])   # {out.gds: [cell name, kit cell, [extra, ...]]}
kit = db.Layout(); kit.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
for out, (name, src, extra) in spec.items():
    ly = db.Layout(); ly.dbu = kit.dbu
    top = ly.create_cell(name)
    top.copy_tree(kit.cell(src))
    for e in extra:   # layer/datatype:x0,y0,x1,y1 (um), or move:dx,dy (um, the whole cell)
        ld, r = e.split(":")
        v = list(map(float, r.split(",")))
        if ld == "move":
            top.transform(db.DTrans(*v))
        else:
            top.shapes(ly.layer(*map(int, ld.split("/")))).insert(db.DBox(*v))
    ly.write(out)
# the 'inside' box must lie in the kit's li1 (else its case would mean nothing)
k1 = db.Region(kit.cell("sky130_fd_sc_hd__inv_1").begin_shapes_rec(kit.layer(67, 20)))
sys.exit(0 if (db.Region(db.Box(900, 1000, 905, 1005)) - k1).is_empty() else 3)
'''


@functools.lru_cache(maxsize=None)
def xor_lines():
    """Kit-derived GDS in a temporary directory under /tmp (never in the repo or build/; removed
    after use), then xor_kit.py over all of them, plain and --strict -> {strict: {cell: passed}}."""
    inv, fill = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fill_1"
    cells = {
        "gx_inv_copy": (inv, []),
        "gx_inv_moved": (inv, ["move:1.0,2.0"]),
        "gx_inv_li1_box": (inv, ["67/20:1.2,1.2,1.205,1.205"]),       # 0.005 um li1 box in free space
        "gx_inv_li1_inside": (inv, ["67/20:0.9,1.0,0.905,1.005"]),    # inside the kit's li1 output strip
        "gx_inv_met2_box": (inv, ["69/20:0.2,1.0,0.6,1.4"]),
        "gx_fill_copy": (fill, ["235/4:0,0,0.46,2.72"]),              # with the boundary Magic writes
    }
    with tempfile.TemporaryDirectory(prefix="gates_phys_xor_", dir="/tmp") as t:
        d = Path(t)
        spec = {str(d / f"{n}.gds"): [n, src, extra] for n, (src, extra) in cells.items()}
        p = _sh([KPY, _write(d / "kitgen.py", KITGEN), json.dumps(spec)])
        if p.returncode:
            raise RuntimeError(f"kitgen exit {p.returncode} (3: the inside box is not in the kit li1): {p.stderr[-300:]}")
        out = {}
        for strict in (False, True):
            p = _sh([KPY, ROOT / "checks/xor_kit.py"] + (["--strict"] if strict else []) + list(spec))
            out[strict] = {m.group(2): m.group(1) == "PASS"
                           for m in re.finditer(r"^(PASS|FAIL) xor ([^\s:]+)", p.stdout, re.M)}
    return out


def xor(name, strict=False):
    v = xor_lines()[strict]
    if name not in v:
        raise RuntimeError(f"xor_kit.py gave no line for {name}")
    return v[name]


g = gate("xor-kit", check="xor/<leaf>",
         limit="FAIL when diff, poly, li1 and met1 equal a same-size kit cell's (XOR area 0); any difference on "
               "them passes; rails-only cells exempt unless --strict", source="checks/xor_kit.py:main")
g.case("a copy of kit inv_1 (renamed) fails", False, lambda: xor("gx_inv_copy"))
g.case("the copy moved by (1, 2) um fails (compared from the boundary's corner)", False, lambda: xor("gx_inv_moved"))
g.case("the copy plus one 0.005 um li1 box in free space passes", True, lambda: xor("gx_inv_li1_box"))
g.case("the copy plus one li1 box inside the kit's li1 (no change) fails", False,
       lambda: xor("gx_inv_li1_inside"))
g.case("the copy plus a met2 box (a layer not compared) fails", False, lambda: xor("gx_inv_met2_box"))
g.case("a copy of kit fill_1 (rails only) passes as exempt", True, lambda: xor("gx_fill_copy"))
g.case("the same with --strict fails", False, lambda: xor("gx_fill_copy", strict=True))


# ---- views/sta_check.sh ------------------------------------------------------------------------------
LIB = ROOT / "lib/ixslice_tt_025C_1v80.lib"
STA = ROOT / "views/sta_check.sh"


@functools.lru_cache(maxsize=None)
def sta_real(tag, damage=None):
    d = WORK / "sta"
    d.mkdir(parents=True, exist_ok=True)
    lib = LIB
    if damage:
        old, new = damage
        t = LIB.read_text()
        if t.count(old) != 1:
            raise ValueError(f"{old!r} not once in {LIB}")
        lib = _write(d / f"{tag}.lib", t.replace(old, new))
    p = _sh([STA, lib, d / f"{tag}.log", tag, d / f"{tag}.txt"])
    return p.stdout.startswith("PASS"), d / f"{tag}.log"


def sta_log(tag, edit, rc=0):
    base = sta_real("intact")[1].read_text()
    lg = _write(WORK / "sta" / f"{tag}.log", edit(base))
    p = _sh([STA, "--verdict", lg, tag, WORK / "sta" / f"{tag}.txt", str(rc)])
    return p.stdout.startswith("PASS")


def _drop_pin(t, pin):
    out = "\n".join(ln for ln in t.splitlines() if f" {pin} " not in ln and f" {pin} (" not in ln) + "\n"
    if out == t:
        raise ValueError(f"{pin} not in the log")
    return out


g = gate("sta-read", check="views-sta",
         limit="OpenSTA: exit 0, no warning or error line, STA_DONE, paths through every listed pin",
         source="views/sta_check.sh:judge")
g.case("lib/ixslice_tt_025C_1v80.lib passes", True, lambda: sta_real("intact")[0])
g.case("the Liberty with default_operating_conditions naming no condition (one warning) fails", False,
       lambda: sta_real("one_warning", ("default_operating_conditions : tt_025C_1v80;",
                                        "default_operating_conditions : nocond;"))[0])
g.case("the intact log passes the verdict", True, lambda: sta_log("log_intact", lambda t: t))
g.case("the intact log plus one Warning line fails", False,
       lambda: sta_log("log_warning", lambda t: t + "Warning 1: x.lib line 1, something.\n"))
g.case("the intact log without STA_DONE fails", False,
       lambda: sta_log("log_nodone", lambda t: t.replace("STA_DONE", "")))
g.case("the intact log without the u17/Q path fails", False, lambda: sta_log("log_nopath", lambda t: _drop_pin(t, "u17/Q")))
g.case("sta exit status 1 fails", False, lambda: sta_log("log_rc", lambda t: t, rc=1))
