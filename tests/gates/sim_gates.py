"""Gates of the simulation checks and the numeric views (checks/sim/*.py, views/resim.py,
views/numcmp.py, compare/adder_bench.py): edge cases that call each check's OWN decision function
with synthetic numbers (no ngspice run). The limits that the Makefiles pass to a script (skew bound,
wiring bound, views-diff tolerances) are read from the .mk file, so a loosened Makefile fails here
too; the cases use the stated limits as plain numbers.
"""
import contextlib, importlib.util, io, re, sys
from pathlib import Path

from framework import gate

ROOT = Path(__file__).resolve().parents[2]


def _load(rel, name):
    """Import a script by path (its own sys.path inserts and imports run as in the bench).
    sys.path is restored afterwards so that other gate modules are not shadowed."""
    if name in sys.modules:
        return sys.modules[name]
    saved = list(sys.path)
    try:
        spec = importlib.util.spec_from_file_location(name, ROOT / rel)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    finally:
        sys.path[:] = saved
    return mod


def _mk(rel, var):
    """Value of `VAR := x` / `VAR ?= x` in a Makefile fragment (first assignment, comment stripped)."""
    for ln in (ROOT / rel).read_text().splitlines():
        m = re.match(rf"^{re.escape(var)}\s*[:?]?=\s*([^#]*)", ln)
        if m:
            return m.group(1).strip()
    raise KeyError(f"{var} not set in {rel}")


def _mk_recipe_opt(rel, pattern, opt):
    """Option value of a recipe line matching `pattern` (e.g. the LEF numcmp call)."""
    for ln in (ROOT / rel).read_text().splitlines():
        if re.search(pattern, ln):
            m = re.search(rf"{re.escape(opt)}\s+(\S+)", ln)
            if m:
                return m.group(1)
    raise KeyError(f"{opt} of /{pattern}/ not in {rel}")


spice = _load("checks/sim/spice.py", "spice")
logic = _load("checks/sim/logic_bench.py", "logic_bench")
margins = _load("checks/sim/margins.py", "ixs_margins")
trim = _load("checks/sim/trim_bench.py", "ixs_trim_bench")
wiring = _load("checks/sim/wiring_balance.py", "ixs_wiring_balance")
skew = _load("checks/sim/skew_bench.py", "ixs_skew_bench")
drive = _load("checks/sim/drive_bench.py", "ixs_drive_bench")
pulse = _load("checks/sim/pulse_bench.py", "ixs_pulse_bench")
tfaults = _load("checks/sim/timing_faults.py", "ixs_timing_faults")
sdamage = _load("checks/sim/damage.py", "ixs_sim_damage")
faults = _load("checks/sim/faults.py", "ixs_faults")
tdc = _load("checks/sim/tdc_bench.py", "ixs_tdc_bench")
aadd = _load("checks/sim/array_adder_bench.py", "array_adder_bench")
cadd = _load("compare/adder_bench.py", "adder_bench")
resim = _load("views/resim.py", "ixs_resim")
numcmp = _load("views/numcmp.py", "ixs_numcmp")

# ======================================================================== views/resim.py
g = gate("resim-tol", check="views-resim", limit="|lib - sim| <= 10 % of sim (err = (lib - sim) / sim)",
         source="views/resim.py:within_tolerance")
for sim in (1.0, 0.0437):
    g.case(f"+9.5 % passes (sim {sim} ns)", True, lambda s=sim: resim.within_tolerance(s * 1.095, s)[0])
    g.case(f"-9.5 % passes (sim {sim} ns)", True, lambda s=sim: resim.within_tolerance(s * 0.905, s)[0])
    g.case(f"+10.5 % fails (sim {sim} ns)", False, lambda s=sim: resim.within_tolerance(s * 1.105, s)[0])
    g.case(f"-10.5 % fails (sim {sim} ns)", False, lambda s=sim: resim.within_tolerance(s * 0.895, s)[0])
g.case("equal passes", True, lambda: resim.within_tolerance(0.2, 0.2)[0])

g = gate("resim-dmg", check="views-resim-dmg", limit="damaged Liberty copy: PASS only when |err| > 10 %",
         source="views/resim.py:verdict")
g.case("halved arc (-50 %) caught", True, lambda: resim.verdict(resim.within_tolerance(0.5, 1.0)[0], True))
g.case("-10.5 % caught", True, lambda: resim.verdict(resim.within_tolerance(0.895, 1.0)[0], True))
g.case("-9.5 % not caught fails", False, lambda: resim.verdict(resim.within_tolerance(0.905, 1.0)[0], True))
g.case("+9.5 % not caught fails", False, lambda: resim.verdict(resim.within_tolerance(1.095, 1.0)[0], True))
g.case("without --expect-fail: +10.5 % fails", False, lambda: resim.verdict(resim.within_tolerance(1.105, 1.0)[0], False))


def _bilinear_ok(x, y):
    try:
        resim.bilinear([0.01, 0.1, 1.0], [0.001, 0.01], [[1, 2], [3, 4], [5, 6]], x, y)
        return True
    except SystemExit:
        return False


g = gate("resim-axis", check="views-resim", limit="the off-grid point lies inside both table axes",
         source="views/resim.py:bilinear")
g.case("inside passes", True, lambda: _bilinear_ok(0.05, 0.005))
g.case("on the last index passes", True, lambda: _bilinear_ok(1.0, 0.01))
g.case("slew below the axis fails", False, lambda: _bilinear_ok(0.0099, 0.005))
g.case("load above the axis fails", False, lambda: _bilinear_ok(0.05, 0.0101))

# ======================================================================== views/numcmp.py
LIB_REL, LIB_ABS = float(_mk("views/views.mk", "VW_REL")), float(_mk("views/views.mk", "VW_ABS"))
LEF_REL = float(_mk_recipe_opt("views/views.mk", r"numcmp\.py lef/", "--rel"))
LEF_ABS = float(_mk_recipe_opt("views/views.mk", r"numcmp\.py lef/", "--abs"))


def _lib_ok(a, b):
    return numcmp.compare(a, b, LIB_REL, LIB_ABS)[0] is None


def _lef_ok(a, b):
    return numcmp.compare(a, b, LEF_REL, LEF_ABS)[0] is None


LIBROW = 'values ("0.10000, {x}, 0.30000") ; /* cell_rise */'
g = gate("views-diff-lib", check="views-diff", limit="Liberty: |a - b| <= 0.01 x max(|a|,|b|) + 2e-5; words and token count equal",
         source="views/numcmp.py:compare (VW_REL, VW_ABS in views/views.mk)")
g.case("identical passes", True, lambda: _lib_ok(LIBROW.format(x="1.00000"), LIBROW.format(x="1.00000")))
g.case("new +1.01 % passes", True, lambda: _lib_ok(LIBROW.format(x="1.00000"), LIBROW.format(x="1.01010")))
g.case("new +1.02 % (larger) fails", False, lambda: _lib_ok(LIBROW.format(x="1.00000"), LIBROW.format(x="1.01020")))
g.case("new -1.001 % passes", True, lambda: _lib_ok(LIBROW.format(x="1.00000"), LIBROW.format(x="0.98999")))
g.case("new -1.003 % (smaller) fails", False, lambda: _lib_ok(LIBROW.format(x="1.00000"), LIBROW.format(x="0.98997")))
g.case("negative, new -1.02 % fails", False, lambda: _lib_ok(LIBROW.format(x="-1.00000"), LIBROW.format(x="-1.01020")))
g.case("near 0: 0 vs 1.9e-5 passes", True, lambda: _lib_ok(LIBROW.format(x="0"), LIBROW.format(x="1.9e-5")))
g.case("near 0: 0 vs 2.1e-5 fails", False, lambda: _lib_ok(LIBROW.format(x="0"), LIBROW.format(x="2.1e-5")))
g.case("a word differs fails", False, lambda: _lib_ok(LIBROW.format(x="1.0"), LIBROW.format(x="1.0").replace("cell_rise", "cell_fall")))
g.case("a number where a word was fails", False, lambda: _lib_ok("related_pin : A ;", "related_pin : 1 ;"))
g.case("one token more fails", False, lambda: _lib_ok(LIBROW.format(x="1.0"), LIBROW.format(x="1.0") + " ;"))
g.case("one number less fails", False, lambda: _lib_ok(LIBROW.format(x="1.0"), LIBROW.format(x="1.0").replace("0.30000", "")))

LEFROW = "RECT 0.000 0.000 {x} 2.720 ;"
g = gate("views-diff-lef", check="views-diff", limit="LEF: |a - b| <= 0.0005 um (rel 0); words and token count equal",
         source="views/numcmp.py:compare (numcmp.py lef/ recipe in views/views.mk)")
g.case("identical passes", True, lambda: _lef_ok(LEFROW.format(x="10.000"), LEFROW.format(x="10.000")))
g.case("+0.0004 passes", True, lambda: _lef_ok(LEFROW.format(x="10.0000"), LEFROW.format(x="10.0004")))
g.case("+0.0006 (larger) fails", False, lambda: _lef_ok(LEFROW.format(x="10.0000"), LEFROW.format(x="10.0006")))
g.case("-0.0004 passes", True, lambda: _lef_ok(LEFROW.format(x="10.0000"), LEFROW.format(x="9.9996")))
g.case("-0.0006 (smaller) fails", False, lambda: _lef_ok(LEFROW.format(x="10.0000"), LEFROW.format(x="9.9994")))
g.case("a word differs fails", False, lambda: _lef_ok("LAYER li ;", "LAYER met ;"))
g.case("one rectangle more fails", False, lambda: _lef_ok(LEFROW.format(x="1.0"), LEFROW.format(x="1.0") * 2))

# ======================================================================== logic_bench.py
TRUTH_LIMIT = ">= 0.75 VDD is 1, <= 0.25 VDD is 0, else X (a fail); every sample equals the Verilog model"


def _lb_sample(v, vdd, exp):
    return logic.vector_ok([exp], [logic.level(v * vdd, vdd)])


g = gate("sim-level", check="sim-tt, sim-ss", limit=TRUTH_LIMIT, source="checks/sim/logic_bench.py:level, vector_ok")
for vdd in (1.8, 1.6):
    g.case(f"1 at 0.755 VDD passes ({vdd} V)", True, lambda vdd=vdd: _lb_sample(0.755, vdd, "1"))
    g.case(f"1 at 0.745 VDD fails (X) ({vdd} V)", False, lambda vdd=vdd: _lb_sample(0.745, vdd, "1"))
    g.case(f"0 at 0.245 VDD passes ({vdd} V)", True, lambda vdd=vdd: _lb_sample(0.245, vdd, "0"))
    g.case(f"0 at 0.255 VDD fails (X) ({vdd} V)", False, lambda vdd=vdd: _lb_sample(0.255, vdd, "0"))
g.case("1 expected, 0 seen fails", False, lambda: _lb_sample(0.1, 1.8, "1"))

_MAJ = [("v" + f"{i:03b}", [str(int(bin(i).count("1") >= 2)), str(int(bin(i).count("1") < 2))]) for i in range(8)]


def _lb_table(flip=None, model=None, drop_all=False):
    labels = [lab for lab, _ in _MAJ]
    exps = [None if drop_all else (model.get(lab, e) if model else e) for lab, e in _MAJ]
    gots = [list(e) for _, e in _MAJ]
    if flip:
        lab, bit = flip
        j = labels.index(lab)
        gots[j][bit] = "1" if gots[j][bit] == "0" else "0"
    return not logic.truth_problems(labels, exps, gots, ["CO", "CON"])[0]


g = gate("sim-truth", check="sim-tt, sim-ss", limit="every sample equals the model; at least one sample checked",
         source="checks/sim/logic_bench.py:truth_problems")
g.case("8 right vectors pass", True, lambda: _lb_table())
g.case("one wrong bit (v011 CO) fails", False, lambda: _lb_table(("v011", 0)))
g.case("one wrong bit (v000 CON) fails", False, lambda: _lb_table(("v000", 1)))
g.case("model x on one sample: not checked, passes", True, lambda: _lb_table(("v011", 0), model={"v011": ["x", "0"]}))
g.case("model printed nothing fails", False, lambda: _lb_table(drop_all=True))

g = gate("sim-swing", check="sim-tt/ss cmmf_carry, truth-* cmmf_carry/cmmf_sum (--check-swing)",
         limit="summing node min >= 0.65 VDD and max <= VDD + 0.15 V",
         source="checks/sim/logic_bench.py:swing_ok (margins.py and datasheet.py use it)")
for vdd in (1.8, 1.2):
    lo, hi = 0.65 * vdd, vdd + 0.15
    g.case(f"min 1 mV above 0.65 VDD passes ({vdd} V)", True, lambda lo=lo, vdd=vdd: logic.swing_ok(lo + 1e-3, vdd, vdd))
    g.case(f"min 1 mV under 0.65 VDD fails ({vdd} V)", False, lambda lo=lo, vdd=vdd: logic.swing_ok(lo - 1e-3, vdd, vdd))
    g.case(f"max 1 mV under VDD + 0.15 passes ({vdd} V)", True, lambda hi=hi, vdd=vdd: logic.swing_ok(0.9 * vdd, hi - 1e-3, vdd))
    g.case(f"max 1 mV over VDD + 0.15 fails ({vdd} V)", False, lambda hi=hi, vdd=vdd: logic.swing_ok(0.9 * vdd, hi + 1e-3, vdd))
g.case("margins.py: min 1 mV under fails", False, lambda: margins.swing_ok(0.65 * 1.6 - 1e-3, 1.6, 1.6))
g.case("margins.py: max 1 mV under passes", True, lambda: margins.swing_ok(1.2, 1.6 + 0.15 - 1e-3, 1.6))

g = gate("sim-dc", check="sim-tt, sim-ss (cells without logic)", limit="4 supplies measured, |I| <= 10 nA each",
         source="checks/sim/logic_bench.py:dc_problems")
_DC = {"vvpwr": "9.5e-09", "vvpb": "-9.5e-09", "vvgnd": "1e-12", "vvnb": "0"}
g.case("9.5 nA and -9.5 nA pass", True, lambda: not logic.dc_problems(_DC)[0])
g.case("10.5 nA fails", False, lambda: not logic.dc_problems({**_DC, "vvpwr": "1.05e-08"})[0])
g.case("-10.5 nA fails", False, lambda: not logic.dc_problems({**_DC, "vvgnd": "-1.05e-08"})[0])
g.case("only 3 supplies measured fails", False, lambda: not logic.dc_problems({k: _DC[k] for k in list(_DC)[:3]})[0])

g = gate("sim-complete", check="every ngspice transient bench (logic_bench, margins, tbench.run)",
         limit="the last time point >= 0.999 x tstop", source="checks/sim/spice.py:reached_end")
g.case("0.9995 tstop passes", True, lambda: spice.reached_end(0.9995 * 16e-9, 16000, 1e-12))
g.case("exactly tstop passes", True, lambda: spice.reached_end(16e-9, 16000, 1e-12))
g.case("0.998 tstop fails", False, lambda: spice.reached_end(0.998 * 16e-9, 16000, 1e-12))

# ======================================================================== margins.py


def _m_sample(v, vdd, exp):
    return margins.sample_problem("011/eval", ["S"], [exp], [margins.level(v * vdd, vdd)]) is None


g = gate("margins-truth", check="truth-tt, truth-ss, truth-tt-low, truth-ss-low, dmg-faults", limit=TRUTH_LIMIT,
         source="checks/sim/margins.py:level, sample_problem")
for vdd in (1.8, 1.2):
    g.case(f"1 at 0.755 VDD passes ({vdd} V)", True, lambda vdd=vdd: _m_sample(0.755, vdd, 1))
    g.case(f"1 at 0.745 VDD fails (X) ({vdd} V)", False, lambda vdd=vdd: _m_sample(0.745, vdd, 1))
    g.case(f"0 at 0.245 VDD passes ({vdd} V)", True, lambda vdd=vdd: _m_sample(0.245, vdd, 0))
    g.case(f"0 at 0.255 VDD fails (X) ({vdd} V)", False, lambda vdd=vdd: _m_sample(0.255, vdd, 0))
g.case("one wrong bit of two outputs fails", False,
       lambda: margins.sample_problem("110/eval", ["S", "SN"], [1, 0], [1, 1]) is None)
g.case("both outputs right passes", True,
       lambda: margins.sample_problem("110/eval", ["S", "SN"], [1, 0], [1, 0]) is None)


class _S:
    samples = [(100, "000/pre", [0, 1]), (200, "000/eval", [0, 1]), (300, "111/eval", [1, 0])]


g = gate("margins-model", check="truth-* (Verilog model vs the bench's expected values)",
         limit="the model prints the bench's value at every sample", source="checks/sim/margins.py:model_problems")
g.case("model agrees passes", True,
       lambda: not margins.model_problems("cmmf_carry", _S.samples, {0: ["0", "1"], 1: ["0", "1"], 2: ["1", "0"]}))
g.case("one bit differs fails", False,
       lambda: not margins.model_problems("cmmf_carry", _S.samples, {0: ["0", "1"], 1: ["0", "1"], 2: ["1", "1"]}))
g.case("a sample missing fails", False,
       lambda: not margins.model_problems("cmmf_carry", _S.samples, {0: ["0", "1"], 1: ["0", "1"]}))
g.case("model x fails", False,
       lambda: not margins.model_problems("cmmf_carry", _S.samples, {0: ["x", "1"], 1: ["0", "1"], 2: ["1", "0"]}))

g = gate("margins-pulse", check="margins.py pulse --max-pw (datasheets)", limit="min pulse <= --max-pw",
         source="checks/sim/margins.py:pulse_verdict")
g.case("0.499 ns under bound 0.5 passes", True, lambda: not margins.pulse_verdict(0.499, 0.5))
g.case("0.5 ns at bound 0.5 passes", True, lambda: not margins.pulse_verdict(0.5, 0.5))
g.case("0.501 ns over bound 0.5 fails", False, lambda: not margins.pulse_verdict(0.501, 0.5))


def _pulse(true_min, bound, hole=None, lo=0.005, hi=1.0):
    """The bisection itself with a synthetic oracle: a width passes when >= true_min (and not in `hole`)."""
    oracle = lambda ws, top: ([w >= true_min and not (hole and hole[0] <= w <= hole[1]) for w in ws], "synthetic")
    err, best, *_ = margins.pulse_search(lo, hi, 12, 0.03, oracle)
    return err is None and not margins.pulse_verdict(best, bound)


g = gate("margins-pulse-search", check="margins.py pulse (datasheets)",
         limit="bisection to 3 %: the smallest width with it and every wider one passing; then <= --max-pw",
         source="checks/sim/margins.py:pulse_search")
g.case("true min 0.30 ns, bound 0.32 passes", True, lambda: _pulse(0.30, 0.32))
g.case("true min 0.33 ns, bound 0.32 fails", False, lambda: _pulse(0.33, 0.32))
g.case("a failing width (0.6-0.65 ns, on the first grid) above the min is not skipped: bound 0.55 fails", False,
       lambda: _pulse(0.1, 0.55, hole=(0.6, 0.65)))
g.case("widest pulse fails: fails", False, lambda: _pulse(1.5, 10))
g.case("narrowest tried pulse passes: fails (lower --lo)", False, lambda: _pulse(0.001, 10))

_VS = [round(0.3 + 0.05 * i, 4) for i in range(31)]


def _vmin(true_min, bound, hole=None):
    ok = [v >= true_min - 1e-9 and not (hole and abs(v - hole) < 1e-9) for v in _VS]
    j = margins.vmin_search(_VS, ok)
    return j is not None and not margins.vmin_verdict(_VS[j], bound)


g = gate("margins-vmin", check="margins.py vmin --max-vmin (datasheets)",
         limit="lowest supply above which all pass <= --max-vmin; the highest supply must pass",
         source="checks/sim/margins.py:vmin_search, vmin_verdict")
g.case("min supply 0.80 V, bound 0.8 passes", True, lambda: _vmin(0.80, 0.8))
g.case("min supply 0.85 V, bound 0.8 fails", False, lambda: _vmin(0.85, 0.8))
g.case("a fail at 1.0 V above a pass at 0.8 V: bound 0.9 fails", False, lambda: _vmin(0.8, 0.9, hole=1.0))
g.case("the highest supply fails: fails", False, lambda: _vmin(1.9, 10))

# ======================================================================== trim_bench.py
PS = 1e-12


def _trim_rows(rise_delta=None, fall_delta=None, step=None, rf=None):
    """8 codes, mean 100 + 100 k ps, rise = mean + 1 ps, fall = mean - 1 ps; optional edits:
    rise_delta / fall_delta = (code, ps added to that code's edge), step = (code, its step from the
    previous code in ps: later codes keep their steps), rf = (code, rise - fall in ps)."""
    mean = [100 + 100 * k for k in range(8)]
    if step:
        c, s = step
        shift = s - 100
        mean = [m + (shift if k >= c else 0) for k, m in enumerate(mean)]
    rows = [[k, (m + 1) * PS, (m - 1) * PS] for k, m in enumerate(mean)]
    if rf:
        c, d = rf
        rows[c][1], rows[c][2] = (mean[c] + d / 2) * PS, (mean[c] - d / 2) * PS
    if rise_delta:
        rows[rise_delta[0]][1] += rise_delta[1] * PS
    if fall_delta:
        rows[fall_delta[0]][2] += fall_delta[1] * PS
    return [tuple(r) for r in rows]


g = gate("trim-monotonic", check="trim", limit="t_rise, t_fall and mean strictly increase from code to code",
         source="checks/sim/trim_bench.py:trim_checks")
g.case("even 100 ps steps pass", True, lambda: not trim.trim_checks(_trim_rows())[0])
g.case("one equal t_rise step (3 -> 4) fails", False, lambda: not trim.trim_checks(_trim_rows(rise_delta=(4, -100)))[0])
g.case("one t_fall step of -1 ps (5 -> 6) fails", False, lambda: not trim.trim_checks(_trim_rows(fall_delta=(6, -101)))[0])
g.case("one mean step of -1 ps fails", False, lambda: not trim.trim_checks(_trim_rows(step=(2, -1)))[0])
g.case("one mean step of +1 ps passes", True, lambda: not trim.trim_checks(_trim_rows(step=(2, 1)))[0])

# avg step with six 100 ps steps and one of s: (600 + s) / 7; s >= 0.25 avg <=> s >= 22.22 ps
g = gate("trim-steps", check="trim", limit="every mean step >= 25 % of the average step",
         source="checks/sim/trim_bench.py:trim_checks")
g.case("step 22.5 ps (>= 25 % of avg 88.9) passes", True, lambda: not trim.trim_checks(_trim_rows(step=(3, 22.5)))[1])
g.case("step 22.0 ps (< 25 % of avg 88.9) fails", False, lambda: not trim.trim_checks(_trim_rows(step=(3, 22.0)))[1])
g.case("equal step (0 ps) fails", False, lambda: not trim.trim_checks(_trim_rows(step=(5, 0)))[1])

g = gate("trim-rf", check="trim", limit="|t_rise - t_fall| <= 0.03 x mean + 2 ps per code",
         source="checks/sim/trim_bench.py:trim_checks")
# code 0: mean 100 ps -> bound 5 ps; code 7: mean 800 ps -> bound 26 ps
g.case("code 0 rise - fall +4.9 ps passes", True, lambda: not trim.trim_checks(_trim_rows(rf=(0, 4.9)))[2])
g.case("code 0 rise - fall -4.9 ps passes", True, lambda: not trim.trim_checks(_trim_rows(rf=(0, -4.9)))[2])
g.case("code 0 rise - fall +5.1 ps fails", False, lambda: not trim.trim_checks(_trim_rows(rf=(0, 5.1)))[2])
g.case("code 0 rise - fall -5.1 ps fails", False, lambda: not trim.trim_checks(_trim_rows(rf=(0, -5.1)))[2])
g.case("code 7 rise - fall +25.9 ps passes", True, lambda: not trim.trim_checks(_trim_rows(rf=(7, 25.9)))[2])
g.case("code 7 rise - fall -26.1 ps fails", False, lambda: not trim.trim_checks(_trim_rows(rf=(7, -26.1)))[2])

g = gate("trim-edges", check="trim", limit="OUT switches (rise and fall) for every code",
         source="checks/sim/trim_bench.py:no_edge")
g.case("every code switches passes", True, lambda: not trim.no_edge(_trim_rows()))
g.case("code 3 never falls fails", False, lambda: not trim.no_edge([r if r[0] != 3 else (3, r[1], None) for r in _trim_rows()]))

# ======================================================================== wiring_balance.py
WIRE_BOUND = float(_mk("checks/sim.mk", "TRIM_WIRE_BOUND"))


def _wire(m, expect_fail=False, swap=False, nets=("D1", "OUT")):
    d1, out = (1.0, 1.0), (1.0 + m, 1.0)           # edge 1 = 1 + 1, edge 2 = 1 + 1 + m
    if swap:
        out = (1.0, 1.0 + m)
    b = wiring.balance({"D1": d1, "OUT": out}, *nets, WIRE_BOUND, expect_fail)
    return b is not None and b[0]


g = gate("wiring-balance", check="wiring (TRIM_WIRE_BOUND in checks/sim.mk)",
         limit="li1 rise/fall drain mismatch <= 0.5 um", source="checks/sim/wiring_balance.py:balance")
g.case("0.49 um passes", True, lambda: _wire(0.49))
g.case("0.50 um passes", True, lambda: _wire(0.50))
g.case("0.51 um (edge 2 longer) fails", False, lambda: _wire(0.51))
g.case("0.51 um (edge 1 longer) fails", False, lambda: _wire(0.51, swap=True))
g.case("no wiring line for OUT fails", False, lambda: _wire(0.0, nets=("D1", "OUTX")))
g.case("from the tool's printout: 0.49 um passes", True, lambda: wiring.balance(wiring.parse(
    "wiring D1 li1 2.00 um (pull-down 1.00, pull-up 1.00), met1 0.50 um\n"
    "wiring OUT li1 3.00 um (pull-down 1.49, pull-up 1.00), met1 0.20 um\n"), "D1", "OUT", WIRE_BOUND)[0])

g = gate("wiring-balance-dmg", check="dmg-wiring (leaf solved without --balance)",
         limit="PASS (caught) only when the mismatch exceeds 0.5 um", source="checks/sim/wiring_balance.py:balance")
g.case("0.51 um caught passes", True, lambda: _wire(0.51, expect_fail=True))
g.case("0.49 um not caught fails", False, lambda: _wire(0.49, expect_fail=True))
g.case("no wiring line fails (never caught)", False, lambda: _wire(1.0, expect_fail=True, nets=("D1", "OUTX")))

# ======================================================================== skew_bench.py
SKEW_BOUND = float(_mk("checks/array.mk", "ARR_SKEW_BOUND_encol16"))


def _skew(sr_ps, sf_ps, vdd, none=False):
    base = [1e-9 + i * 0.1e-12 for i in range(16)]
    rise = base[:-1] + [base[0] + sr_ps * PS]
    fall = [4e-9 + (t - 1e-9) for t in base[:-1]] + [4e-9 + sf_ps * PS]
    if none:
        fall[7] = None
    r = skew.skew(rise, fall, SKEW_BOUND, skew.tscale(vdd))
    return r is not None and r[0]


g = gate("skew", check="skew-tt, skew-ss, dmg-skew (ARR_SKEW_BOUND_encol16 in checks/array.mk)",
         limit="ENO0..15 skew <= 20 ps x ts on the rise and the fall (ts 1 at 1.8/1.6 V, 3 at 1.2 V)",
         source="checks/sim/skew_bench.py:skew")
g.case("19.5 / 19.5 ps at 1.8 V pass", True, lambda: _skew(19.5, 19.5, 1.8))
g.case("rise 20.5 ps at 1.8 V fails", False, lambda: _skew(20.5, 1.0, 1.8))
g.case("fall 20.5 ps at 1.8 V fails", False, lambda: _skew(1.0, 20.5, 1.8))
g.case("59.5 / 59.5 ps at 1.2 V pass", True, lambda: _skew(59.5, 59.5, 1.2))
g.case("rise 60.5 ps at 1.2 V fails", False, lambda: _skew(60.5, 1.0, 1.2))
g.case("fall 60.5 ps at 1.2 V fails", False, lambda: _skew(1.0, 60.5, 1.2))
g.case("a row that never falls fails", False, lambda: _skew(1.0, 1.0, 1.8, none=True))

# ======================================================================== drive_bench.py
g = gate("drive", check="drive_bench.py (make corners, timing datasheets)",
         limit="far-end 10-90 % rise and fall <= 250 ps x ts (ts 1 at >= 1.5 V, 3 at >= 1.1 V)",
         source="checks/sim/drive_bench.py:drive_ok")
g.case("249 / 249 ps at 1.8 V pass", True, lambda: drive.drive_ok(249 * PS, 249 * PS, 1.8))
g.case("rise 251 ps at 1.8 V fails", False, lambda: drive.drive_ok(251 * PS, 100 * PS, 1.8))
g.case("fall 251 ps at 1.8 V fails", False, lambda: drive.drive_ok(100 * PS, 251 * PS, 1.8))
g.case("749 ps at 1.2 V passes", True, lambda: drive.drive_ok(749 * PS, 749 * PS, 1.2))
g.case("fall 751 ps at 1.2 V fails", False, lambda: drive.drive_ok(100 * PS, 751 * PS, 1.2))
g.case("no fall fails", False, lambda: drive.drive_ok(100 * PS, None, 1.8))

# ======================================================================== pulse_bench.py
NS = 1e-9
# one cycle at 1.8 V: EN rise 1.025 ns, fall 4.025 ns; PC pulse 1.1 .. 1.8 ns
_PC = dict(i=0, v=1.8, pc_pre=0.0, pr=1.1 * NS, pf=1.8 * NS, f=4.025 * NS, peak=1.79, after=0.01)
g = gate("pulse-pc", check="dmg-timing (pulse_cut), pulse_bench.py (make corners, timing datasheets)",
         limit="one PC pulse per EN rise, ended before EN falls, peak >= 0.9 VDD; PC <= 0.1 VDD before EN rises, "
               "<= 0.2 VDD after EN falls", source="checks/sim/pulse_bench.py:pc_pulse_problems")
g.case("a clean pulse passes", True, lambda: not pulse.pc_pulse_problems(**_PC))
g.case("PC 0.09 VDD before EN rises passes", True, lambda: not pulse.pc_pulse_problems(**{**_PC, "pc_pre": 0.09 * 1.8}))
g.case("PC 0.11 VDD before EN rises fails", False, lambda: not pulse.pc_pulse_problems(**{**_PC, "pc_pre": 0.11 * 1.8}))
g.case("no pulse fails", False, lambda: not pulse.pc_pulse_problems(**{**_PC, "pr": None, "pf": None}))
g.case("pulse starts after EN falls fails", False, lambda: not pulse.pc_pulse_problems(**{**_PC, "pr": 4.03 * NS, "pf": None}))
g.case("PC still high when EN falls fails", False, lambda: not pulse.pc_pulse_problems(**{**_PC, "pf": 4.03 * NS}))
g.case("peak 0.91 VDD passes", True, lambda: not pulse.pc_pulse_problems(**{**_PC, "peak": 0.91 * 1.8}))
g.case("peak 0.89 VDD fails", False, lambda: not pulse.pc_pulse_problems(**{**_PC, "peak": 0.89 * 1.8}))
g.case("0.19 VDD after EN falls passes", True, lambda: not pulse.pc_pulse_problems(**{**_PC, "after": 0.19 * 1.8}))
g.case("0.21 VDD after EN falls fails", False, lambda: not pulse.pc_pulse_problems(**{**_PC, "after": 0.21 * 1.8}))

g = gate("pulse-width", check="dmg-timing (pulse_cut), pulse_bench.py (make corners, timing datasheets)",
         limit="1.25 x t_eval <= PC width <= 4 x t_eval", source="checks/sim/pulse_bench.py:pc_width_problems")
g.case("1.26 x t_eval passes", True, lambda: not pulse.pc_width_problems(0, 252 * PS, 200 * PS))
g.case("1.24 x t_eval fails", False, lambda: not pulse.pc_width_problems(0, 248 * PS, 200 * PS))
g.case("3.99 x t_eval passes", True, lambda: not pulse.pc_width_problems(0, 798 * PS, 200 * PS))
g.case("4.01 x t_eval fails", False, lambda: not pulse.pc_width_problems(0, 802 * PS, 200 * PS))
g.case("no width fails", False, lambda: not pulse.pc_width_problems(0, None, 200 * PS))
g.case("no t_eval (reference carry stuck) fails", False, lambda: not pulse.pc_width_problems(0, 500 * PS, None))

g = gate("pulse-carry", check="pulse_bench.py (make corners, timing datasheets)",
         limit="at EN fall C2 CO >= 0.9 VDD and C1 CO <= 0.1 VDD", source="checks/sim/pulse_bench.py:carry_problems")
g.case("C2 0.91, C1 0.09 VDD passes", True, lambda: not pulse.carry_problems(0, 1.8, 0.91 * 1.8, 0.09 * 1.8))
g.case("C2 0.89 VDD fails", False, lambda: not pulse.carry_problems(0, 1.8, 0.89 * 1.8, 0.0))
g.case("C1 0.11 VDD fails", False, lambda: not pulse.carry_problems(0, 1.8, 1.8, 0.11 * 1.8))

# EN rise r = 1.025 ns; C2's CO 90 % 300 ps later; ENO 50 % at er
_ENO = dict(i=0, v=1.8, r=1.025 * NS, f=4.025 * NS, er=1.025 * NS + 500 * PS, co9=1.025 * NS + 300 * PS,
            eno_end=1.8, eno_pre=0.0)
g = gate("pulse-eno", check="pulse_bench.py (make corners, timing datasheets)",
         limit="ENO rises after C2's CO 90 %, within 3 x (CO 90 % time); >= 0.9 VDD at EN fall, <= 0.1 VDD before EN rise",
         source="checks/sim/pulse_bench.py:eno_problems")
g.case("ENO 500 ps after CO90 300 ps passes", True, lambda: not pulse.eno_problems(**_ENO))
g.case("ENO 1 ps before CO 90 % fails", False, lambda: not pulse.eno_problems(**{**_ENO, "er": _ENO["co9"] - PS}))
g.case("ENO at 2.99 x CO90 passes", True, lambda: not pulse.eno_problems(**{**_ENO, "er": _ENO["r"] + 897 * PS}))
g.case("ENO at 3.01 x CO90 fails", False, lambda: not pulse.eno_problems(**{**_ENO, "er": _ENO["r"] + 903 * PS}))
g.case("ENO never rises fails", False, lambda: not pulse.eno_problems(**{**_ENO, "er": None}))
g.case("carry CO never reaches 90 % fails", False, lambda: not pulse.eno_problems(**{**_ENO, "co9": None}))
g.case("ENO 0.89 VDD at EN fall fails", False, lambda: not pulse.eno_problems(**{**_ENO, "eno_end": 0.89 * 1.8}))
g.case("ENO 0.11 VDD before EN rise fails", False, lambda: not pulse.eno_problems(**{**_ENO, "eno_pre": 0.11 * 1.8}))

# ======================================================================== planted-fault verdicts
g = gate("timing-faults-caught", check="dmg-timing", limit="the bench exits non-zero AND prints the named check's FAIL",
         source="checks/sim/timing_faults.py:caught")
_TM = ["FAIL trim_monotonic"]
g.case("FAIL trim_monotonic, rc 1: caught", True, lambda: tfaults.caught(1, "PASS trim_steps x\nFAIL trim_monotonic x tt 1.8: 1->2\n", _TM)[0])
g.case("only FAIL trim_steps, rc 1: not caught", False, lambda: tfaults.caught(1, "FAIL trim_steps x tt 1.8\n", _TM)[0])
g.case("FAIL line but rc 0: not caught", False, lambda: tfaults.caught(0, "FAIL trim_monotonic x\n", _TM)[0])
g.case("bench broke (no output), rc 1: not caught", False, lambda: tfaults.caught(1, "", _TM)[0])

g = gate("dmg-sim-verdict", check="dmg-sim", limit="each variant's bench line starts with its expected verdict",
         source="checks/sim/damage.py:as_expected")
g.case("expect FAIL, FAIL line: ok", True, lambda: sdamage.as_expected("FAIL sim cmmf_carry tt 1.8: v011/eval ...", "FAIL"))
g.case("expect FAIL, PASS line: not caught", False, lambda: sdamage.as_expected("PASS sim cmmf_carry tt 1.8", "FAIL"))
g.case("expect FAIL, no output: not caught", False, lambda: sdamage.as_expected("(no output)", "FAIL"))
g.case("control expect PASS, PASS line: ok", True, lambda: sdamage.as_expected("PASS margins truth cmmf_sum tt", "PASS"))
g.case("control expect PASS, FAIL line: bad", False, lambda: sdamage.as_expected("FAIL margins truth cmmf_sum tt: x", "PASS"))

g = gate("dmg-faults-verdict", check="dmg-faults", limit="each variant's margins verdict equals the expected one",
         source="checks/sim/faults.py:verdict_of")
g.case("expect FAIL, FAIL line: ok", True, lambda: faults.verdict_of("FAIL margins truth maj3i tt: 011#3 ...") == "FAIL")
g.case("expect FAIL, PASS line: not caught", False, lambda: faults.verdict_of("PASS margins truth maj3i tt 1.8 V") == "FAIL")
g.case("expect FAIL, no output: not caught", False, lambda: faults.verdict_of("(no output)") == "FAIL")
g.case("control expect PASS, PASS line: ok", True, lambda: faults.verdict_of("PASS margins truth maj3i tt 1.8 V") == "PASS")

# ======================================================================== tdc_bench.py
N = 48
g = gate("tdc-level", check="tdc-tt, dmg-tdc", limit="Q > 0.8 VDD is 1, < 0.2 VDD is 0, else the word fails",
         source="checks/sim/tdc_bench.py:word, thermometer")
_w = lambda volts, vdd=1.8: tdc.thermometer(tdc.word([x * vdd for x in volts], vdd)) is not None
g.case("0.805 / 0.195 VDD pass", True, lambda: _w([0.805, 0.805, 0.195, 0.195]))
g.case("a 1 at 0.795 VDD fails", False, lambda: _w([0.805, 0.795, 0.195, 0.195]))
g.case("a 0 at 0.205 VDD fails", False, lambda: _w([0.805, 0.805, 0.205, 0.195]))
g.case("at 1.6 V: 0.805 / 0.195 VDD pass", True, lambda: _w([0.805, 0.195], 1.6))

g = gate("tdc-thermometer", check="tdc-tt, dmg-tdc", limit="every word is ones then zeros (no bubble)",
         source="checks/sim/tdc_bench.py:thermometer")
_t = lambda s: tdc.thermometer([int(c) for c in s]) is not None
g.case("111000 passes", True, lambda: _t("111000"))
g.case("000000 passes", True, lambda: _t("000000"))
g.case("111111 passes", True, lambda: _t("111111"))
g.case("110100 (bubble) fails", False, lambda: _t("110100"))
g.case("011000 (leading zero) fails", False, lambda: _t("011000"))


def _curve(codes, taus=None, full=True, nbits=N):
    """Words of the given codes at TAU 150 + 1500 k ps; curve_problems' verdict."""
    taus = taus or [150 + 1500 * k for k in range(len(codes))]
    pts = [(t, [1] * c + [0] * (nbits - c)) for t, c in zip(taus, codes)]
    return not tdc.curve_problems(pts, nbits, full)[0]


# a line of 160 ps per code, offset -235 ps: code = floor((tau + 235) / 160)
_LINE = [int((150 + 1500 * k + 235) // 160) for k in range(6)]   # 2, 11, 21, 30, 39, 49 -> clipped below
_LINE = [min(c, N) for c in _LINE]
g = gate("tdc-curve", check="tdc-tt", limit="code never falls; the full sweep reaches N - 2; >= 3 points inside the range",
         source="checks/sim/tdc_bench.py:curve_problems")
g.case(f"codes {_LINE} pass", True, lambda: _curve(_LINE))
g.case("a code that falls by 1 fails", False,
       lambda: _curve([2, 11, 21, 20, 30, 39, 48], taus=[150, 1650, 3150, 3200, 4650, 6150, 7650]))
g.case("two equal codes pass (TAU closer than a step)", True,
       lambda: _curve([2, 11, 11, 21, 30, 39, 48], taus=[150, 1650, 1700, 3150, 4650, 6150, 7650]))
g.case("largest code 46 = N - 2 passes", True, lambda: _curve([2, 11, 21, 30, 39, 46], taus=[150, 1650, 3150, 4650, 6150, 7200]))
g.case("largest code 45 < N - 2 fails (range unused)", False, lambda: _curve([2, 11, 21, 30, 39, 45], taus=[150, 1650, 3150, 4650, 6150, 7000]))
g.case("only 2 points inside the range fails", False, lambda: _curve([0, 11, 30, 48, 48, 48]))
g.case("a bubble word fails", False, lambda: not tdc.curve_problems(
    [(150 + 1500 * k, [1] * c + [0] * (N - c)) for k, c in enumerate(_LINE)] + [(9150, [1] * 10 + [0, 1] + [0] * 36)], N, True)[0])


def _inl(d):
    """21 points on code = 24 + i (TAU 160 ps x i) with the middle one moved by d codes: the fit's
    slope is unchanged (the point has no leverage), its intercept moves d / 21, the middle point's
    residual is d x 20 / 21 LSB, the largest."""
    pts = [(3840 + 160 * i, 24 + i + (d if i == 0 else 0)) for i in range(-10, 11)]
    return not tdc.inl_problems(pts)[0]


g = gate("tdc-inl", check="tdc-tt", limit="every point inside the range within 1.0 LSB of the linear fit",
         source="checks/sim/tdc_bench.py:inl_problems")
g.case("residual +0.995 LSB passes", True, lambda: _inl(0.995 * 21 / 20))
g.case("residual -0.995 LSB passes", True, lambda: _inl(-0.995 * 21 / 20))
g.case("residual +1.005 LSB fails", False, lambda: _inl(1.005 * 21 / 20))
g.case("residual -1.005 LSB fails", False, lambda: _inl(-1.005 * 21 / 20))
g.case("integer codes, one code 2 late (1.9 LSB) fails", False, lambda: _inl(2))
g.case("code falling with TAU (no growth) fails", False,
       lambda: not tdc.inl_problems([(1000, 30), (2000, 20), (3000, 10)])[0])
g.case("fewer than 3 points fails", False, lambda: not tdc.inl_problems([(1000, 10), (2000, 20)])[0])

LSB, OFF = 160.0, -235.0
_k = 28
_TM_ = OFF + _k * LSB     # 4245 ps
_word = [1] * _k + [0] * (N - _k)


def _comp(err_lsb=0.0, bits=None, right=True, done=True):
    t_done = _TM_ - err_lsb * LSB if done else None
    return not tdc.completion_problems(bits or _word, t_done, right, LSB, OFF, N)[0]


g = gate("tdc-completion", check="tdc-tt", limit="TDC reading within 1.0 LSB of EN -> DONE (both signs); sum right; "
         "DONE rose; word a thermometer code inside the range", source="checks/sim/tdc_bench.py:completion_problems")
g.case("+0.99 LSB passes", True, lambda: _comp(0.99))
g.case("-0.99 LSB passes", True, lambda: _comp(-0.99))
g.case("+1.01 LSB fails", False, lambda: _comp(1.01))
g.case("-1.01 LSB fails", False, lambda: _comp(-1.01))
g.case("the adder's sum wrong fails", False, lambda: _comp(0.0, right=False))
g.case("DONE never rose fails", False, lambda: _comp(0.0, done=False))
g.case("completion word with a bubble fails", False, lambda: _comp(0.0, bits=[1] * 27 + [0, 1] + [0] * 19))
g.case("all 48 ones (beyond the range) fails", False, lambda: _comp(0.0, bits=[1] * N))

# ======================================================================== array_adder_bench.py
_NODES4 = [f"s{i}" for i in range(4)] + ["co", "done"]


def _aadd(A=0x5, B=0xA, ci=1, edit=None, end_edit=None):
    want = A + B + ci
    ev = {x: (1.0 if (x == "done" or (want >> (4 if x == "co" else int(x[1:])) & 1)) else 0.0) for x in _NODES4}
    end = {x: 0.0 for x in _NODES4}
    if edit:
        ev.update(edit)
    if end_edit:
        end.update(end_edit)
    return not aadd.vector_errors(0, A, B, ci, 4, ev, end)


g = gate("adder-array-vector", check="adder-tt, adder-ss27, dmg-adder-tt (array_adder_bench.py)",
         limit="before EN falls {CO, S} == A + B + CI and DONE high, each > 0.8 or < 0.2 VDD; all low at the period's end",
         source="checks/sim/array_adder_bench.py:vector_errors")
g.case("5 + A + 1 = 0x10 right passes", True, lambda: _aadd())
g.case("3 + 6 + 0 right passes", True, lambda: _aadd(3, 6, 0))
g.case("one wrong sum bit (S0 1 instead of 0) fails", False, lambda: _aadd(edit={"s0": 1.0}))
g.case("CO wrong fails", False, lambda: _aadd(edit={"co": 0.0}))
g.case("DONE low before EN falls fails", False, lambda: _aadd(edit={"done": 0.0}))
g.case("a 1 at 0.81 VDD passes", True, lambda: _aadd(edit={"co": 0.81}))
g.case("a 1 at 0.79 VDD fails", False, lambda: _aadd(edit={"co": 0.79}))
g.case("a 0 at 0.21 VDD fails", False, lambda: _aadd(edit={"s1": 0.21}))
g.case("reset: 0.19 VDD at the end passes", True, lambda: _aadd(end_edit={"done": 0.19}))
g.case("reset: 0.21 VDD at the end fails", False, lambda: _aadd(end_edit={"done": 0.21}))

g = gate("adder-array-chain", check="adder-tt, adder-ss27", limit="the carry chain is measured on at least one vector (CO rises)",
         source="checks/sim/array_adder_bench.py:chain_errors")
g.case("one EN->CO delay passes", True, lambda: not aadd.chain_errors([3.6e-9]))
g.case("none measured fails", False, lambda: not aadd.chain_errors([]))

# ======================================================================== compare/adder_bench.py


def _cadd(A=0x5555, B=0xAAAA, ci=1, edit=None, n=16):
    want = A + B + ci
    fr = [float(want >> i & 1) for i in range(n + 1)]
    for i, v in (edit or {}).items():
        fr[i] = v
    return not cadd.sum_errors(0, A, B, ci, n, fr)


g = gate("compare-sum", check="compare-kit, compare-kit-dmg (make compare-table)",
         limit="at the end of every period {CO, S} == A + B + CI, each > 0.8 or < 0.2 VDD",
         source="compare/adder_bench.py:sum_errors")
g.case("5555 + AAAA + 1 right passes", True, lambda: _cadd())
g.case("one wrong bit (S7) fails", False, lambda: _cadd(edit={7: 1.0}))
g.case("CO wrong fails", False, lambda: _cadd(edit={16: 0.0}))
g.case("a 1 at 0.81 VDD passes", True, lambda: _cadd(edit={16: 0.81}))
g.case("a 1 at 0.79 VDD fails", False, lambda: _cadd(edit={16: 0.79}))
g.case("a 0 at 0.21 VDD fails", False, lambda: _cadd(edit={3: 0.21}))

g = gate("compare-crossing", check="compare-kit", limit="every carry-chain output crosses 50 % within its period",
         source="compare/adder_bench.py:crossing_ok")
g.case("crossing 1 ps before the period end passes", True, lambda: cadd.crossing_ok(16e-9 - PS, 16e-9))
g.case("crossing 1 ps after the period end fails", False, lambda: cadd.crossing_ok(16e-9 + PS, 16e-9))
g.case("no crossing fails", False, lambda: cadd.crossing_ok(None, 16e-9))


def _bench_line(failed=None, errors=()):
    """The result line of an adder bench (adder_bench.finish, which array_adder_bench shares) on
    synthetic results: True when it passes. A failed ngspice run whose line does not carry the reason
    breaks the case."""
    res = {"errors": [failed] if failed else list(errors), **({"failed": failed} if failed else {})}
    with contextlib.redirect_stdout(io.StringIO()) as out:
        rc = cadd.finish(res, "adder-tt add16", "14 vectors correct", None, None)
    line = out.getvalue().strip()
    if failed and line != f"FAIL adder-tt add16: {failed}":
        raise AssertionError(f"the failure's reason is not the line: {line}")
    return rc == 0 and line.startswith("PASS")


g = gate("adder-run-failed", check="compare-kit, adder-tt, adder-ss (make compare-table)",
         limit="PASS only when ngspice ran to the end and every vector is right; an ngspice failure is FAIL with its reason",
         source="compare/adder_bench.py:finish")
g.case("a complete run, every vector right, passes", True, lambda: _bench_line())
g.case("one wrong vector fails", False, lambda: _bench_line(errors=["v3 5555+aaaa+1 bit co=0.00VDD"]))
g.case("ngspice killed at the memory bound fails with the reason", False,
       lambda: _bench_line("ngspice failed: stopped at the 4096 MB memory bound (4100 MB, t = 5.77e-08 s); "
                           "killed by SIGKILL; peak 4100 MB after 3000 s (log adder16_tt.log)"))
g.case("ngspice stopped early fails with the reason", False,
       lambda: _bench_line("ngspice failed: stopped at 2.1e-07 s of 4.2e-07 s (log adder16_tt.log)"))

g = gate("adder-array-done", check="adder-tt, adder-ss27 (array_adder_bench.py)",
         limit="on vectors whose CO rises, DONE 50 % no earlier than CO 50 %",
         source="checks/sim/array_adder_bench.py:done_errors")
g.case("DONE 1 ps after CO passes", True, lambda: not aadd.done_errors(1, 3.640e-9, 3.640e-9 + PS))
g.case("DONE with CO passes", True, lambda: not aadd.done_errors(1, 3.640e-9, 3.640e-9))
g.case("DONE 1 ps before CO fails", False, lambda: not aadd.done_errors(1, 3.640e-9, 3.640e-9 - PS))
g.case("CO stays low (no CO crossing): nothing to order, passes", True, lambda: not aadd.done_errors(0, None, 4.1e-9))

# ======================================================================== port connection (logic_bench, spice.connect)
_WANT = ["A", "X", "VPWR", "VGND", "VPB", "VNB"]
g = gate("sim-ports", check="sim-tt, sim-ss", limit="every model port and VPWR/VGND is a .subckt port (VPB/VNB may be merged)",
         source="checks/sim/logic_bench.py:connect (spice.connect)")
g.case("all ports pass", True, lambda: not logic.connect(["A", "VGND", "VNB", "VPB", "VPWR", "X"], "c", _WANT)[2])
g.case("VPB/VNB merged away pass", True, lambda: not logic.connect(["A", "VGND", "VPWR", "X"], "c", _WANT)[2])
g.case("VSUBS extra passes", True, lambda: not logic.connect(["A", "VGND", "VPWR", "X", "VSUBS"], "c", _WANT)[2])
g.case("output X missing fails", False, lambda: not logic.connect(["A", "VGND", "VPWR"], "c", _WANT)[2])
g.case("VGND merged into VNB passes", True, lambda: not logic.connect(["A", "VPWR", "X", "VNB"], "c", _WANT)[2])
g.case("VGND and VNB missing fails", False, lambda: not logic.connect(["A", "VPWR", "X", "VPB"], "c", _WANT)[2])

# ======================================================================== TDC DNL goal (MET / MISS, --unmet)


def _dnl(wide_ps, n=N):
    """Taps every 100 ps, the interval of code 20 widened to wide_ps: dnl_status of the worst |DNL|."""
    t, taps = 0.0, []
    for k in range(n):
        taps.append(t)
        t += wide_ps if k + 1 == 20 else 100.0
    return tdc.dnl_status(max(abs(x) for x in tdc.dnl(taps)[1])) == "MET"


g = gate("tdc-dnl-goal", check="tdc-tt (goal, --unmet: MET / MISS tdc.dnl.<corner>)", limit="|DNL| <= 0.5 LSB per code",
         source="checks/sim/tdc_bench.py:dnl, dnl_status")
g.case("worst 0.49 LSB met", True, lambda: tdc.dnl_status(0.49) == "MET")
g.case("worst 0.51 LSB missed", False, lambda: tdc.dnl_status(0.51) == "MET")
g.case("not measured is missed", False, lambda: tdc.dnl_status(None) == "MET")
g.case("even taps met (DNL 0)", True, lambda: _dnl(100.0))
g.case("one code 1.48 x the others met (DNL +0.47)", True, lambda: _dnl(148.0))
g.case("one code 1.56 x the others missed (DNL +0.54)", False, lambda: _dnl(156.0))
g.case("one code 0.45 x the others missed (DNL -0.55)", False, lambda: _dnl(45.0))
