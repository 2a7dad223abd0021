"""Optimiser report: the thesis's three studies (sec. 4-3 a to c) on the kit's stack, optimiser
runs on TopMetal2, the tank spiral's choice, and the speed benchmark's figures.

    python -m kimcoil.docs.optimiser doc/reports/optimiser.rst           (make docs: searches, plots)

Writes the .rst whole or not at all, its plots and the record of its searches beside it
(doc/reports/optimiser/*.png, runs.json). The searches (optimise, grid_check) take minutes; the
record keeps the geometry each one found, so that build_report(..., searches="record") redraws
the whole text in seconds: every figure re-evaluated from the model at the recorded
geometries, the sweeps and the tank probe rerun (tests/test_optimiser_report.py). The speed
figures come from doc/reports/optimiser/bench.json (python benchmarks/bench_speed.py).
"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import KimcoilError, write_text
from . import list_table, write_report
from .. import optimise as o

COMMAND = "python -m kimcoil.docs.optimiser doc/reports/optimiser.rst"
BENCH_COMMAND = "python benchmarks/bench_speed.py"
JOBS = 1  # worker processes of each search and grid check (main's -j; kimcoil.optimise)
RUNS, BENCH, PROBE = "runs.json", "bench.json", "tank_probe.spice"

# the thesis's studies, sec. 4-3: one outline area for every shape
THESIS_AREA_UM2 = 70685.83
D_OUT = {"square": 265.86, "octagon": 292.10, "symmetric": 292.10}  # area 70681.5, 70683.5, 70683.5 um^2
LEAD_STUDY_UM = 67.0  # admits w up to the kit's Slt.c, 30 um, on the symmetric spiral (the layout's lead rule)
STUDY = {
    "a": {"title": "spacing s", "var": "s_um", "values": [round(2.0 + 0.5 * k, 2) for k in range(17)],
          "fixed": {"n": 3, "w_um": 10.0}, "thesis": "W 25 um, N 3, S 0.5 to 10 um"},
    "b": {"title": "width w", "var": "w_um", "values": [float(w) for w in range(2, 31)],
          "fixed": {"n": 2, "s_um": 2.0}, "thesis": "N 2, S 2 um, W 16 to 28 um (circular)"},
    "c": {"title": "turns N", "var": "n", "values": [1, 2, 3, 4],
          "fixed": {"w_um": 10.0, "s_um": 2.0}, "thesis": "N 1 to 4, S and W fixed (values not given)"},
}
SHAPE_ORDER = ("square", "octagon", "symmetric")
AREA_MAX_UM2 = THESIS_AREA_UM2  # area bound of every optimiser run here
# w from TM2.a to the kit's Slt.c (the widest TopMetal2 line without slits; kimcoil draws none):
# kimcoil.optimise.w_max_um reads it from the kit's rule file, and the run stops if it is not this
W_BOUNDS, S_BOUNDS = (2.0, 30.0), (2.0, 10.0)
GRID_STEP = {"runs": 1.0, "tank": 0.5}  # grid check steps (um) in w and s

# band plan (architecture sec. 9) and rows (vco.limits.toml)
F_LO, F_HI = 2.19e9, 2.67e9  # tt design band
CAP_SS = 1.1  # ss corner: cap wcs, C x 1.1
T_SS = 85.0
V_PP_MIN = 0.8  # row 3: swing, V differential p-p
I_ROW = 4.0e-3  # row 2: core current with bias
I_TAIL = 3.0e-3  # analysis: tail current, the probe's 2 x 1.5 mA
MIM_SHARE = 0.70  # architecture sec. 9: MIM about 70 % of the tank at C_max
Q_BANK = 40.0  # assumed: the switched bank's Q at the band's low edge (its switches sized for it)
C_WIRE = 50e-15  # assumed: tank wiring, differential
L_SCAN_NH = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)


class ReportError(KimcoilError):
    pass


# --- small helpers --------------------------------------------------------------------------------

_table = list_table  # kimcoil.docs


def _geom(p: o.Point, lead_um: float | None = None) -> dict:
    """A point's geometry for the record: its drawn lead (the least the layout takes when the search
    ran with lead None) and, symmetric, whether it carries the centre tap."""
    lead = p.extra.get("lead_um", lead_um) if p.extra else lead_um
    return {"shape": p.shape, "n": p.n, "d_out_um": p.d_out_um, "w_um": p.w_um, "s_um": p.s_um,
            "shield": p.shield, "lead_um": lead, "tap": bool(p.extra.get("tap")) if p.extra else False}


def _models(base: o.PiModel) -> dict:
    """get(lead_um, tap): the model with that lead (None: the least the layout takes at each w) and,
    on the symmetric spiral, with or without the centre tap."""
    cache = {}

    def get(lead_um, tap=False):
        if (lead_um, tap) not in cache:
            cache[(lead_um, tap)] = base.with_fixed(base.fixed.with_lead(lead_um)).with_tap(tap)
        return cache[(lead_um, tap)]
    return get


def _point(get, g: dict) -> o.Point:
    return get(g["lead_um"], bool(g.get("tap", False))).point(g["shape"], g["n"], g["d_out_um"], g["w_um"],
                                                              g["s_um"], g["shield"])


def _shield_word(s):
    return "shield" if s else "no shield"


def _short(p: o.Point) -> str:
    return f"N {p.n}, d_out {p.d_out_um:g}, w {p.w_um:g}, s {p.s_um:g} um"


# --- the probe (ngspice, the kit's MOS models) ---------------------------------------------------

def run_probe(deck: Path) -> dict:
    """Run doc/reports/optimiser/tank_probe.spice; {name: value} of its print lines."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set: the tank probe runs the kit's MOS models")
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise ReportError(f"{init}: the kit's .spiceinit (OSDI PSP) is missing")
    if not deck.is_file():
        raise ReportError(f"{deck}: the tank probe deck is missing")
    with tempfile.TemporaryDirectory(prefix="kimcoil-probe-") as tmp:
        shutil.copy(init, Path(tmp) / ".spiceinit")
        shutil.copy(deck, Path(tmp) / deck.name)
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp, env=env, capture_output=True,
                                 text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise ReportError(f"{deck}: ngspice: {e}") from None
    text = out.stdout + out.stderr
    if out.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise ReportError(f"{deck}: ngspice failed (exit {out.returncode}): {text[-600:]}")
    vals = {}
    for m in re.finditer(r"^(\S+)\s=\s([-+0-9.eE]+)\s*$", text, flags=re.M):
        vals[m.group(1)] = float(m.group(2))
    n, p = "@n.xn.nsg13_lv_nmos", "@n.xp.nsg13_lv_pmos"
    need = [f"{d}[{k}]" for d in (n, p) for k in ("gm", "gds", "cgs", "cgsol", "cgd", "cgdol", "cjd")]
    need += ["v(out)", "v(tail)", "@n.xson.nsg13_lv_nmos[gds]", "@n.xsoff.nsg13_lv_nmos[cgdol]",
             "@n.xsoff.nsg13_lv_nmos[cgd]", "@n.xsoff.nsg13_lv_nmos[cjd]"]
    missing = [k for k in need if k not in vals]
    if missing:
        raise ReportError(f"{deck}: ngspice printed no {', '.join(missing)}")

    def dev(d):
        cgs = vals[f"{d}[cgs]"] + vals[f"{d}[cgsol]"]
        cgd = vals[f"{d}[cgd]"] + vals[f"{d}[cgdol]"]
        return {"gm": vals[f"{d}[gm]"], "gds": vals[f"{d}[gds]"], "cgs": cgs, "cgd": cgd, "cdb": vals[f"{d}[cjd]"]}

    nm, pm = dev(n), dev(p)
    # differential C of the pair across OUTP-OUTN: each node's Cgs + Cdb to AC ground, halved in
    # series; both Cgd of a cross-coupled pair sit straight across the two nodes
    c_pair = ((nm["cgs"] + nm["cdb"]) + (pm["cgs"] + pm["cdb"])) / 2 + 2 * (nm["cgd"] + pm["cgd"])
    r_on_um = 10.0 / vals["@n.xson.nsg13_lv_nmos[gds]"]  # ohm um, W = 10 um
    c_off_um = (vals["@n.xsoff.nsg13_lv_nmos[cgdol]"] + vals["@n.xsoff.nsg13_lv_nmos[cgd]"]
                + vals["@n.xsoff.nsg13_lv_nmos[cjd]"]) / 10.0  # F/um
    return {"n": nm, "p": pm, "v_out": vals["v(out)"], "v_tail": vals["v(tail)"], "c_pair": c_pair,
            "r_dev": 2.0 / (nm["gds"] + pm["gds"]), "g_neg": (nm["gm"] + pm["gm"]) / 2,
            "r_on_um": r_on_um, "c_off_um": c_off_um, "tau": r_on_um * c_off_um}


# --- the tank analysis ----------------------------------------------------------------------------

def own_c(p: o.Point, f_hz: float) -> float:
    """The spiral's own differential capacitance at f_hz: Cs plus the two shunt branches in series,
    and a centre tap's C to LA and to LB in series (LC sits at the differential ground, so its C to
    the shield carries no differential current)."""
    pi, fig = p.extra["pi"], p.extra["figures"]
    y = o.y_matrix(pi, f_hz)[0]
    ysh = y[0, 0] + y[0, 1]
    c = pi.cs_f + (ysh / 2).imag / (2 * math.pi * f_hz)
    if isinstance(fig, o.Tapped) and fig.c_la_f + fig.c_lb_f > 0:
        c += fig.c_la_f * fig.c_lb_f / (fig.c_la_f + fig.c_lb_f)
    return c


def tank_figures(p: o.Point, probe: dict, get) -> dict:
    """The tank at inductance p.ls_h with the spiral p (see section 6 of the report)."""
    L = p.ls_h
    w_lo, w_hi = 2 * math.pi * F_LO, 2 * math.pi * F_HI
    c_max, c_min = 1 / (w_lo ** 2 * L), 1 / (w_hi ** 2 * L)
    fig = p.extra["figures"]
    c_self = own_c(p, F_LO)
    dc = c_max - c_min
    c_bank_off = probe["tau"] * Q_BANK * w_lo * dc / 2
    c_fix = probe["c_pair"] + c_self + C_WIRE + c_bank_off
    # worst swing: ss (C x 1.1, 85 C) at the band's low edge
    f_ss = F_LO / math.sqrt(CAP_SS)
    w_ss = 2 * math.pi * f_ss
    y = o.y_matrix(fig, f_ss, T_SS)[0]
    yd = (y[0, 0] - y[0, 1] - y[1, 0] + y[1, 1]) / 4
    r_l = 1 / yd.real
    r_c = Q_BANK / (w_ss * CAP_SS * (c_max - c_fix))
    r_tot = 1 / (1 / r_l + 1 / r_c + 1 / probe["r_dev"])
    v_pp = 8 / math.pi * I_TAIL * r_tot
    return {"L": L, "c_max": c_max, "c_min": c_min, "c_self": c_self, "c_bank_off": c_bank_off, "c_fix": c_fix,
            "c_budget": (1 - MIM_SHARE) * c_max, "c_margin": (1 - MIM_SHARE) * c_max / c_fix,
            "fits_c_min": c_fix <= c_min, "f_ss": f_ss, "r_l": r_l, "r_c": r_c, "r_tot": r_tot, "v_pp": v_pp,
            "v_margin": v_pp / V_PP_MIN, "loop_gain": probe["g_neg"] * r_tot}


# --- the searches -----------------------------------------------------------------------------------

def _result_record(res: o.Result, lead_um: float | None, gc: o.GridCheck | None) -> dict:
    rec = {"best": _geom(res.best, lead_um), "evaluations": res.evaluations, "ls_calls": res.ls_calls,
           "active": res.active,
           "per_n": {str(n): (_geom(v, lead_um) if isinstance(v, o.Point) else v) for n, v in res.per_n.items()}}
    if gc is not None:
        rec["grid"] = {"best": _geom(gc.best, lead_um), "points": gc.points, "feasible": gc.feasible,
                       "resolution": gc.resolution, "steps_um": list(gc.steps_um)}
    return rec


def _search_task(args) -> dict:
    """One search (and its grid check when grid_step), in one process: the record of _result_record."""
    m, lead_um, shape, l_target, shield, grid_step, bounds = args
    kw = dict(shield=shield, area_max_um2=AREA_MAX_UM2, w_bounds_um=W_BOUNDS, s_bounds_um=S_BOUNDS)
    kw.update(bounds)
    try:
        res = o.optimise(shape, l_target, model=m, jobs=1, **kw)
    except o.OptimiseError as err:
        return {"error": str(err)}
    gc = o.grid_check(res, w_step_um=grid_step, s_step_um=grid_step, model=m, jobs=1) if grid_step else None
    return _result_record(res, lead_um, gc)


def _run_searches(get, tasks: dict, log) -> dict:
    """{key: record} of the searches {key: (lead_um, tap, shape, l_target, shield, grid_step, bounds)},
    each in one process, JOBS of them at a time (kimcoil.tables.pool_map); the searches with a grid
    check first, the longest."""
    from ..tables import pool_map

    keys = sorted(tasks, key=lambda k: tasks[k][5] is None)
    log(f"{len(keys)} searches in {min(JOBS, len(keys))} worker processes: " + ", ".join(keys))
    args = [(get(t[0], t[1]),) + (t[0],) + tuple(t[2:]) for t in (tasks[k] for k in keys)]
    return dict(zip(keys, pool_map(JOBS, _search_task, args)))


def searches(get, probe: dict, log=print) -> dict:
    """Every optimiser run of the report; the record (runs.json) holds what each found."""
    if tuple(W_BOUNDS) != (o.TM2_MIN_UM, o.w_max_um()):
        raise ReportError(f"W_BOUNDS {W_BOUNDS} um is not TM2.a to the kit's Slt.c ({o.TM2_MIN_UM:g} to "
                          f"{o.w_max_um():g} um): rewrite the studies' bounds")
    rec = {"made_by": COMMAND, "tank_scan": {}, "one_variable": {}, "runs": {}}
    log("tank scan")
    got = _run_searches(get, {f"{l_nh:g}": (None, False, "symmetric", l_nh * 1e-9, True, None, {})
                              for l_nh in L_SCAN_NH}, log)
    rec["tank_scan"] = {f"{l_nh:g}": got[f"{l_nh:g}"] for l_nh in L_SCAN_NH}
    l_tank = choose_l(rec, get, probe)[0]
    rec["l_tank_nh"] = l_tank
    tasks = {}
    for tap in (True, False):
        tasks[TANK_KEY[tap]] = (None, tap, "symmetric", l_tank * 1e-9, True, GRID_STEP["tank"], {})
    for shape in SHAPE_ORDER:
        for shield in (False, True):
            tasks[f"runs/{shape}/{int(shield)}"] = (LEAD_STUDY_UM, False, shape, l_tank * 1e-9, shield,
                                                    GRID_STEP["runs"], {})
    for key, st in STUDY.items():
        fx = st["fixed"]
        b = {"n_bounds": (fx["n"], fx["n"]) if "n" in fx else (1, 4),
             "w_bounds_um": (fx["w_um"], fx["w_um"]) if "w_um" in fx else W_BOUNDS,
             "s_bounds_um": (fx["s_um"], fx["s_um"]) if "s_um" in fx else S_BOUNDS}
        for shape in SHAPE_ORDER:
            for shield in (False, True):
                tasks[f"one_variable/{key}/{shape}/{int(shield)}"] = (LEAD_STUDY_UM, False, shape, l_tank * 1e-9,
                                                                       shield, None, b)
    log(f"tank {l_tank} nH, the studies and the runs")
    got = _run_searches(get, tasks, log)
    for tap in (True, False):
        rec[TANK_KEY[tap]] = got[TANK_KEY[tap]]
    rec["tank"] = rec[TANK_KEY[tank_tap(rec, get)]]
    for key, st in STUDY.items():
        for shape in SHAPE_ORDER:
            for shield in (False, True):
                rec["one_variable"][f"{key}/{shape}/{int(shield)}"] = got[f"one_variable/{key}/{shape}/{int(shield)}"]
    for shape in SHAPE_ORDER:
        for shield in (False, True):
            rec["runs"][f"{shape}/{int(shield)}"] = got[f"runs/{shape}/{int(shield)}"]
    return rec


TANK_KEY = {True: "tank_tapped", False: "tank_untapped"}


def tank_tap(rec: dict, get) -> bool:
    """The tank's centre tap: with it (inductor3) when its optimum's Q at 2.4 GHz is the higher, else
    without (inductor2; also on equal Q within 1e-9, fewer conductors drawn)."""
    q = {}
    for tap, key in TANK_KEY.items():
        r = rec[key]
        if "error" not in r:
            q[tap] = _point(get, r["best"]).q
    if not q:
        raise ReportError(f"neither tank search is feasible: {rec[TANK_KEY[True]]['error']}; "
                          f"{rec[TANK_KEY[False]]['error']}")
    return max(q, key=lambda t: q[t] + (1e-9 if not t else 0.0))


def choose_l(rec: dict, get, probe: dict) -> tuple:
    """(L nH, table rows): the scan's L with the largest of min(swing margin, capacitance margin)."""
    rows, best = [], None
    for key, r in rec["tank_scan"].items():
        if "error" in r:
            rows.append((float(key), None, r["error"]))
            continue
        p = _point(get, r["best"])
        t = tank_figures(p, probe, get)
        rows.append((float(key), p, t))
        score = min(t["v_margin"], t["c_margin"])
        if t["fits_c_min"] and (best is None or score > best[1]):
            best = (float(key), score)
    if best is None:
        raise ReportError("no inductance of the scan fits the tank: see the scan's rows")
    return best[0], rows


# --- sweeps -----------------------------------------------------------------------------------------

def study_sweeps(get) -> dict:
    m = get(LEAD_STUDY_UM)
    out = {}
    for key, st in STUDY.items():
        for shape in SHAPE_ORDER:
            for shield in (False, True):
                args = {"n": st["fixed"].get("n"), "d_out_um": D_OUT[shape], "w_um": st["fixed"].get("w_um"),
                        "s_um": st["fixed"].get("s_um")}
                args[st["var"]] = list(st["values"])
                pts = o.sweep(m, shape, shield, **args)
                out[(key, shape, shield)] = pts
    return out


def _trend(xs, ys, flat=0.03):
    """rises / falls / flat (within flat of the mean) / peaks at x / dips at x, over the drawn points."""
    pts = [(x, y) for x, y in zip(xs, ys) if y is not None]
    if len(pts) < 2:
        return "too few points"
    x, y = zip(*pts)
    y = np.array(y)
    if (y.max() - y.min()) <= flat * abs(y.mean()):
        return "flat"
    d = np.diff(y)
    if np.all(d >= 0):
        return "rises"
    if np.all(d <= 0):
        return "falls"
    k = int(np.argmax(y))
    if 0 < k < len(y) - 1 and np.all(d[:k] >= -1e-12) and np.all(d[k:] <= 1e-12):
        return f"peaks at {x[k]:g}"
    k = int(np.argmin(y))
    if 0 < k < len(y) - 1 and np.all(d[:k] <= 1e-12) and np.all(d[k:] >= -1e-12):
        return f"dips at {x[k]:g}"
    k = int(np.argmax(y))
    return f"not monotonic, largest at {x[k]:g}"


FIGS = (("q", "Q (2.4 GHz)"), ("ls", "Ls (nH)"), ("rs", "Rs (2.4 GHz, ohm)"), ("srf", "self-resonance (GHz)"))


def _fig(p: o.Point, name):
    if p is None:
        return None
    return {"q": p.q, "ls": p.ls_h * 1e9, "rs": p.rs_ohm, "srf": p.srf_hz / 1e9}[name]


# the thesis's trend (sec. 4-3) and ours, one line each; a changed trend of ours stops the generator
THESIS_TRENDS = {
    ("a", "q"): "Q nearly constant, a pseudo-stability, higher for the circle (thesis, sec. 4-3 a, fig. 35)",
    ("a", "ls"): "Ls falls with s: less mutual inductance (thesis, sec. 4-3 a, fig. 34)",
    ("a", "rs"): "Rs falls with s, by less skin effect as the thesis reads it (thesis, sec. 4-3 a, fig. 34)",
    ("a", "srf"): "self-resonance rises with s: less capacitance (thesis, sec. 4-3 a, fig. 35)",
    ("b", "q"): "Q rises with w (thesis, sec. 4-3 b, fig. 38, 39)",
    ("b", "ls"): "Ls falls slightly with w, 2.26 to 2.07 nH (-8 %) from 16 to 28 um at 2 GHz (thesis, sec. 4-3 b, "
                 "fig. 36)",
    ("b", "rs"): "Rs falls linearly with w (thesis, sec. 4-3 b, fig. 37)",
    ("b", "srf"): "self-resonance falls with w (thesis, sec. 4-3 b, fig. 39)",
    ("c", "q"): "Q_max, the peak over frequency, falls with N (thesis, sec. 4-3 c, fig. 42)",
    ("c", "qpk"): "Q_max falls with N (thesis, sec. 4-3 c, fig. 42)",
    ("c", "ls"): "Ls rises with N (thesis, sec. 4-3 c, fig. 40)",
    ("c", "rs"): "Rs rises with N (thesis, sec. 4-3 c, fig. 40)",
    ("c", "srf"): "self-resonance falls with N (thesis, sec. 4-3 c, fig. 42)",
}
# ours as the model gives it, checked at every run: (cases: None all, or the shield flag; the trend
# words allowed; the verdict). A trend outside its words stops the generator.
OUR_TRENDS = {
    ("a", "q"): [(None, {"flat", "peaks"}, "Agrees: the pseudo-stability. In kimcoil's form a wider s relieves "
                  "the proximity loss between turns while, at a fixed outline, it shortens the inner turns and "
                  "loses Ls; the two nearly cancel")],
    ("a", "ls"): [(None, {"falls"}, "Agrees")],
    ("a", "rs"): [(None, {"falls"}, "Agrees in sign; here both causes act: shorter inner turns and less proximity "
                   "loss (kimcoil's cross-section solve)")],
    ("a", "srf"): [(None, {"rises"}, "Agrees")],
    ("b", "q"): [(None, {"rises"}, "Agrees; the current crowding of kimcoil's cross-section solve slows the rise "
                  "but does not turn Q over below 30 um, the kit's Slt.c")],
    ("b", "ls"): [(None, {"falls"}, "Agrees in sign; ours falls faster. The outline here is 266 to 292 um against "
                   "the thesis's 300 um circle, and the leads are included; the cause of the rest is not "
                   "established here")],
    ("b", "rs"): [(None, {"falls"}, "Agrees in sign, not in shape: at a near-fixed length Rs falls about as 1 / w, "
                   "a hyperbola, not the thesis's line")],
    ("b", "srf"): [(True, {"rises", "flat"}, "Differs: over the Metal1 shield the model's C grows with w more "
                    "slowly than Ls falls, so the self-resonance holds or rises; the thesis's spirals sit on its "
                    "own substrate, without this shield"),
                   (False, {"rises", "not monotonic"}, "Differs: Cox sits in series with the substrate's "
                    "capacitance to the tie ring, so the spiral's own capacitance grows slowly with w while Ls "
                    "falls by more than half")],
    ("c", "q"): [(None, {"peaks"}, "Differs, and is not the thesis's figure: at 2.4 GHz Q is about omega Ls / Rs; "
                  "at a fixed outline Ls grows about as N^2 and Rs about as N, so Q at 2.4 GHz rises until the "
                  "self-resonance comes near 2.4 GHz and turns it over. The peak over frequency is the next line")],
    ("c", "qpk"): [(None, {"falls"}, "Agrees: the peak frequency falls with N too (table above)")],
    ("c", "ls"): [(None, {"rises"}, "Agrees")],
    ("c", "rs"): [(None, {"rises"}, "Agrees")],
    ("c", "srf"): [(None, {"falls"}, "Agrees")],
}


def _trend_word(trend: str) -> str:
    return trend.split(" at ")[0].split(",")[0]


# --- plots ------------------------------------------------------------------------------------------

def _plots(out_dir: Path, sweeps: dict, tank_rows: list) -> list:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    names = []
    for key, st in STUDY.items():
        fig, axs = plt.subplots(2, 2, figsize=(9, 6), dpi=100)
        for ax, (name, label) in zip(axs.flat, FIGS):
            for shape in SHAPE_ORDER:
                for shield in (False, True):
                    pts = sweeps[(key, shape, shield)]
                    xy = [(x, _fig(p, name)) for x, p in zip(st["values"], pts) if p is not None]
                    if xy:
                        x, y = zip(*xy)
                        ax.plot(x, y, marker="." if key != "c" else "o", ls="-" if shield else "--",
                                label=f"{shape}, {_shield_word(shield)}")
            ax.set_xlabel({"s_um": "s (um)", "w_um": "w (um)", "n": "N"}[st["var"]])
            ax.set_ylabel(label)
            ax.grid(True, lw=0.3)
        axs.flat[0].legend(fontsize=7)
        fig.suptitle(f"study {key}: {st['title']} (thesis, sec. 4-3 {key}); {COMMAND}", fontsize=8)
        fig.tight_layout()
        names.append(_save(fig, out_dir, f"study_{key}.png"))
        plt.close(fig)
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    rows = [(l, p, t) for l, p, t in tank_rows if p is not None]
    ls = [r[0] for r in rows]
    ax[0].plot(ls, [t["v_margin"] for _, _, t in rows], "o-", label="swing margin (ss, f_lo)")
    ax[0].plot(ls, [t["c_margin"] for _, _, t in rows], "s-", label="capacitance margin")
    ax[0].axhline(1.0, color="k", lw=0.8, ls=":")
    ax[0].set_xlabel("L target (nH)")
    ax[0].legend(fontsize=7)
    ax[0].grid(True, lw=0.3)
    ax[1].plot(ls, [p.q for _, p, _ in rows], "o-")
    ax[1].set_xlabel("L target (nH)")
    ax[1].set_ylabel("optimum Q (2.4 GHz)")
    ax[1].grid(True, lw=0.3)
    fig.suptitle(f"tank scan (report sec. 6); {COMMAND}", fontsize=8)
    fig.tight_layout()
    names.append(_save(fig, out_dir, "tank.png"))
    plt.close(fig)
    return names


def _save(fig, out_dir, name):
    tmp = out_dir / (name + ".tmp.png")
    fig.savefig(tmp, metadata={"Software": None})
    os.replace(tmp, out_dir / name)
    return name


# --- the report -------------------------------------------------------------------------------------

def _run_rows(get, rec: dict, label: str) -> list:
    if "error" in rec:
        return [[label, "infeasible", "", "", "", "", "", "", rec["error"]]]
    p = _point(get, rec["best"])
    return [[label, f"{p.n}", f"{p.d_out_um:g}", f"{p.w_um:g}", f"{p.s_um:g}", f"{p.ls_h * 1e9:.4f}", f"{p.q:.3f}",
             f"{p.srf_hz / 1e9:.2f}", f"{p.area_um2:.0f}; " + (", ".join(rec["active"]) or "none")]]


def _grid_line(get, rec: dict) -> str:
    g = rec["grid"]
    p, gb = _point(get, rec["best"]), _point(get, g["best"])
    ratio = p.q / gb.q
    ok = ratio >= 0.99 and p.q <= gb.q + g["resolution"] + 1e-12
    return (f"grid check ({g['steps_um'][0]:g} um steps in w and s, N in its bounds, d_out solved): "
            f"{g['points']} points, {g['feasible']} feasible; grid's best Q {gb.q:.3f} at {_short(gb)}; "
            f"optimum / grid best = {ratio:.4f}, resolution {g['resolution']:.3f}: "
            + ("passed" if ok else "FAILED"))


def build_report(out_rst, searches_mode: str = "run", plots: bool = True, log=None) -> str:
    """Write the report. searches_mode "run": run every search and write runs.json beside the
    report; "record": take the searches' geometries from runs.json and re-evaluate them."""
    out_rst = Path(out_rst)
    out_dir = out_rst.parent / out_rst.stem
    assets = Path(__file__).resolve().parents[2] / "doc" / "reports" / "optimiser"
    log = log or (lambda *a: None)
    base = o.PiModel()
    lead_kept = base.fixed.lead_um
    get = _models(base)
    probe = run_probe(assets / PROBE)
    runs_path = out_dir / RUNS
    if searches_mode == "run":
        rec = searches(get, probe, log)
        out_dir.mkdir(parents=True, exist_ok=True)
        write_text(runs_path, json.dumps(rec, indent=1) + "\n")
    elif searches_mode == "record":
        src = runs_path if runs_path.is_file() else assets / RUNS
        try:
            rec = json.loads(src.read_text())
        except FileNotFoundError:
            raise ReportError(f"{src}: the searches' record is missing: run {COMMAND}") from None
        except json.JSONDecodeError as e:
            raise ReportError(f"{src}: not JSON: {e}") from None
    else:
        raise ReportError(f"searches_mode {searches_mode!r} is neither 'run' nor 'record'")
    bench_path = assets / BENCH
    try:
        bench = json.loads(bench_path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{bench_path}: the speed benchmark's figures are missing: run {BENCH_COMMAND}") from None
    except json.JSONDecodeError as e:
        raise ReportError(f"{bench_path}: not JSON: {e}") from None
    try:
        return _render(out_rst, rec, bench, probe, get, lead_kept, plots)
    except KeyError as e:
        raise ReportError(f"{runs_path}: the record lacks {e}: regenerate with {COMMAND}") from None


def _render(out_rst, rec, bench, probe, get, lead_kept, plots) -> str:
    base = get(lead_kept)
    fx = base.fixed
    l_tank, scan_rows = choose_l(rec, get, probe)
    if abs(l_tank - rec["l_tank_nh"]) > 1e-12:
        raise ReportError(f"the tank choice is now {l_tank} nH, the record's searches ran at {rec['l_tank_nh']} nH: "
                          f"regenerate with {COMMAND}")
    sweeps = study_sweeps(get)
    L = []
    title = "Optimiser report: spirals on TopMetal2"
    L += [title, "=" * len(title), ""]
    L += [f"Generated by ``{COMMAND}`` (``make docs``); do not edit by hand. There is no field solver here: "
          "every figure is kimcoil's own pi model (kimcoil.model, architecture sec. 6) evaluated by "
          "kimcoil.optimise, Q = -Im(Y11)/Re(Y11) of the pi's Y in closed form (LA driven, LB grounded, LC "
          "open, the substrate or shield node grounded), 27 C unless said.", ""]
    L += [f"Run: this generator. Searches (kimcoil.optimise.optimise and grid_check) recorded in "
          f"doc/reports/optimiser/{RUNS} and re-evaluated at the recorded geometries; sweeps, the tank probe "
          f"(doc/reports/optimiser/{PROBE}, ngspice, the kit's MOS models) and every figure recomputed at each "
          f"run. Speed figures: doc/reports/optimiser/{BENCH} (``{BENCH_COMMAND}``). Plots: "
          "optimiser/study_a.png, study_b.png, study_c.png, tank.png.", ""]
    # 1 method
    L += ["1. Method", "---------", ""]
    L += [f"- Form: kimcoil's (kimcoil.optimise.RS_FORM = {o.RS_FORM!r}, kimcoil.model's default): Rs(f, T) from "
          "the 2-D cross-section current solves with proximity and current crowding, the shunt (Cox, Csub, Rsub) "
          "and the turns' coupling Cs from the 2-D solves of kimcoil.shunt, both through the committed tables "
          "(doc/reports/model.rst). The project's first searches ran on thesis eq. 2-12 and chose w 16 um; every "
          "figure here is kimcoil's form.",
          "- Figures: Ls Greenhouse over the drawn segments, body and leads (kimcoil.formulas), Q and "
          "self-resonance from the pi's Y in closed form (the first zero of Im(Y11)); the closed form equals "
          "ngspice .ac of kimcoil.netlist.pi_subckt to 1e-9 (tests/test_optimise.py). The symmetric spiral of "
          "the studies and runs (sec. 2 to 5) is drawn without its centre tap (kit inductor2): the path alone; "
          "sec. 6.1 weighs the tap.",
          "- Area: the outline, d_out^2 (square), 2 (sqrt 2 - 1) d_out^2 (octagon, symmetric; d_out across flats).",
          f"- Rules: w, s >= {o.TM2_MIN_UM:.2f} um (TM2.a, TM2.b), w <= {W_BOUNDS[1]:g} um (Slt.c: no slits "
          f"drawn), every length on the {o.STEP_UM} um step; geometries that kimcoil.geometry refuses, that the "
          "model refuses (segments overlapping: a short), with a via landing that holds no cut (a wide turn's "
          "landing past the 45-degree corner), or whose symmetric lead the layout refuses (lead_um >= shield "
          "margin + 1 um + 2 w, kimcoil.layout.spiral) are infeasible.",
          f"- Leads, port pads, shield and its tie from {Path(fx.source).relative_to(o.ROOT).as_posix()}: stub "
          f"{fx.stub_um:g} um; shield Metal1 fingers {fx.finger_um:g} um, slots {fx.slot_um:g} um, spines "
          f"{fx.spine_um:g} um, outline {fx.margin_um:g} um beyond the spiral. Shield under the octagon and the "
          "symmetric spiral: kimcoil.layout.shield.Shield at apothem d_out / 2 + margin; under the square: "
          "kimcoil.layout.shield.SquareShield at the same apothem, as kimcoil.layout draws them.",
          "- optimise(): for each N, d_out solved for the target on the 0.02 um grid (regula falsi on the grid "
          "index), scipy differential_evolution over w and s (seed "
          f"{o.SEARCH['seed']}, popsize {o.SEARCH['popsize']}, {o.SEARCH['maxiter']} generations), then a "
          f"pattern search on the grid (steps {', '.join(str(k) for k in o.SEARCH['polish_steps'])} x 0.02 um). "
          "Feasible: |Ls / L_target - 1| <= 2 %, self-resonance >= 5.5 GHz, area <= the bound. No feasible point "
          "raises OptimiseError naming the bound.",
          "- grid_check(): brute force over (N, w, s) on a grid, d_out solved the same way; the optimum must be "
          "within 1 % of the grid's best Q and not above it by more than the grid's resolution (the largest Q "
          "step from the grid's best to a neighbour).", ""]
    # 2-4 studies
    for sec, (key, st) in zip((2, 3, 4), STUDY.items()):
        head = f"{sec}. Study {key}: {st['title']} (thesis, sec. 4-3 {key})"
        L += [head, "-" * len(head), ""]
        fixed = ", ".join(f"{'N' if k == 'n' else k.replace('_um', '')} {v:g}" + (" um" if k.endswith("_um") else "")
                          for k, v in st["fixed"].items())
        vals = st["values"]
        L += [f"Sweep: {'N' if st['var'] == 'n' else st['var'].replace('_um', '')} from {vals[0]:g} to {vals[-1]:g}"
              + (" um" if st["var"].endswith("_um") else "")
              + f", {fixed}; outline {THESIS_AREA_UM2:.0f} um^2 as in the thesis (d_out {D_OUT['square']:g} um "
              f"square, {D_OUT['octagon']:g} um octagon and symmetric); lead {LEAD_STUDY_UM:g} um. The thesis's: "
              f"{st['thesis']}, square and circular spirals of one area. "
              + ({"a": "w is 10 um here, not 25: at 25 um the two-port spirals' inner end and jogs leave no room "
                       "inside three turns of this outline (kimcoil.geometry), and s starts at the kit's 2.00 um.",
                  "b": "The sweep runs from the kit's 2 um (TM2.a) to 30 um (Slt.c), past the thesis's 28 um; "
                       "points the geometry or the layout refuses are left out.",
                  "c": "w 10 um and s 2 um here (the thesis gives no values)."}[key]), ""]
        L += [f"Plot: optimiser/study_{key}.png. Table: each figure at the sweep's first, middle and last "
              "drawn points; refused: points the geometry refuses.", ""]
        rows = []
        for shape in SHAPE_ORDER:
            for shield in (False, True):
                pts = sweeps[(key, shape, shield)]
                drawn = [(x, p) for x, p in zip(vals, pts) if p is not None]
                if not drawn:
                    rows.append([f"{shape}, {_shield_word(shield)}", "all refused", "", "", "", ""])
                    continue
                sel = [drawn[0], drawn[len(drawn) // 2], drawn[-1]]
                cells = [f"{shape}, {_shield_word(shield)}", " / ".join(f"{x:g}" for x, _ in sel)]
                for name, _ in FIGS:
                    fmt = {"q": "{:.2f}", "ls": "{:.3f}", "rs": "{:.2f}", "srf": "{:.1f}"}[name]
                    cells.append(" / ".join(fmt.format(_fig(p, name)) for _, p in sel))
                cells.append(str(sum(p is None for p in pts)))
                rows.append(cells)
        var = st["var"].replace("_um", " (um)") if st["var"] != "n" else "N"
        L += _table(["case", f"{var}: first / middle / last", *[f for _, f in FIGS], "refused"], rows)
        if key == "c":
            qrows = []
            for shape in SHAPE_ORDER:
                for shield in (False, True):
                    cells = [f"{shape}, {_shield_word(shield)}"]
                    for p in sweeps[(key, shape, shield)]:
                        if p is None:
                            cells.append("refused")
                        else:
                            qp, fp = o.q_peak(p.extra["pi"])
                            cells.append(f"{qp:.2f} at {fp / 1e9:.2f} GHz")
                    qrows.append(cells)
            L += ["Q peak over frequency (the thesis's Q_max, fig. 42), below self-resonance:", ""]
            L += _table(["case", *[f"N {n}" for n in vals]], qrows)
        L += ["Trends against the thesis's, over the six cases (change: first to last drawn point):", ""]
        figs = list(FIGS) + ([("qpk", "Q peak over frequency")] if key == "c" else [])
        for name, label in figs:
            trends, change = {}, {}
            for shape in SHAPE_ORDER:
                for shield in (False, True):
                    pts = sweeps[(key, shape, shield)]
                    if name == "qpk":
                        ys = [None if p is None else o.q_peak(p.extra["pi"])[0] for p in pts]
                    else:
                        ys = [_fig(p, name) for p in pts]
                    trends[(shape, shield)] = _trend(vals, ys)
                    drawn = [y for y in ys if y is not None]
                    change[(shape, shield)] = drawn[-1] / drawn[0] - 1
            L += [f"- {label}: thesis: {THESIS_TRENDS[(key, name)]}."]
            for cases, expect, verdict in OUR_TRENDS[(key, name)]:
                sel = [k for k in trends if cases is None or k[1] == cases]
                words = {_trend_word(trends[k]) for k in sel}
                if not words <= expect:
                    raise ReportError(f"study {key}, {label}: the model's trend is now {sorted(words)}, the "
                                      f"report's comparison was written for {sorted(expect)}: rewrite OUR_TRENDS")
                ts = {trends[k] for k in sel}
                ours = (f"every case {ts.pop()}" if len(ts) == 1 else
                        "; ".join(f"{s}, {_shield_word(sh)} {trends[(s, sh)]}" for s, sh in sel))
                lo, hi = min(change[k] for k in sel), max(change[k] for k in sel)
                rng = f"{lo:+.0%}" if abs(hi - lo) < 0.005 else f"{lo:+.0%} to {hi:+.0%}"
                extra = ""
                if (key, name) == ("b", "ls"):
                    k16, k28 = vals.index(16.0), vals.index(28.0)
                    ch = [sweeps[(key,) + k][k28].ls_h / sweeps[(key,) + k][k16].ls_h - 1 for k in sel
                          if sweeps[(key,) + k][k28] is not None]
                    extra = f"; from 16 to 28 um {min(ch):+.0%} to {max(ch):+.0%}"
                who = "" if cases is None else f" ({_shield_word(cases)})"
                L += [f"  ours{who}: {ours}; change {rng}{extra}. {verdict}."]
        L += [""]
        L += [f"Optimiser, one variable (the other two fixed as in the sweep), at the tank's target "
              f"{rec['l_tank_nh']:g} nH (sec. 6), area <= {AREA_MAX_UM2:.0f} um^2, self-resonance >= 5.5 GHz, "
              "d_out solved for the target:", ""]
        rows = []
        for shape in SHAPE_ORDER:
            for shield in (False, True):
                rows += _run_rows(get, rec["one_variable"][f"{key}/{shape}/{int(shield)}"],
                                  f"{shape}, {_shield_word(shield)}")
        L += _table(["case", "N", "d_out (um)", "w (um)", "s (um)", "Ls (nH)", "Q", "self-res. (GHz)",
                     "area (um^2); binding", ], [r[:9] for r in rows])
    # 5 optimiser runs
    L += ["5. Optimiser runs: N, w and s free", "----------------------------------", ""]
    L += [f"Target {rec['l_tank_nh']:g} nH +- 2 %, area <= {AREA_MAX_UM2:.0f} um^2, self-resonance >= 5.5 GHz, N 1 "
          f"to 4, w {W_BOUNDS[0]:g} to {W_BOUNDS[1]:g} um, s {S_BOUNDS[0]:g} to {S_BOUNDS[1]:g} um, lead "
          f"{LEAD_STUDY_UM:g} um; each optimum with its grid check.", ""]
    rows, checks = [], []
    for shape in SHAPE_ORDER:
        for shield in (False, True):
            r = rec["runs"][f"{shape}/{int(shield)}"]
            rows += _run_rows(get, r, f"{shape}, {_shield_word(shield)}")
            if "grid" in r:
                checks.append(f"- {shape}, {_shield_word(shield)}: {r['evaluations']} (N, w, s) points evaluated; "
                              + _grid_line(get, r) + ".")
    L += _table(["case", "N", "d_out (um)", "w (um)", "s (um)", "Ls (nH)", "Q", "self-res. (GHz)",
                 "area (um^2); binding"], rows)
    L += checks + [""]
    L += ["Binding: the constraint or bound that holds each optimum (kimcoil.optimise: within 0.5 % of a limit, "
          "on a bound, or a next step refused).", ""]
    L += _tank_section(rec, get, probe, scan_rows, l_tank, fx)
    L += _bench_section(bench)
    L += _weak_section()
    text = "\n".join(L).rstrip("\n") + "\n"
    if plots:
        _plots(out_rst.parent / out_rst.stem, sweeps, scan_rows)
    return write_report(out_rst, text, ReportError)


def _tank_section(rec, get, probe, scan_rows, l_tank, fx) -> list:
    L = ["6. The tank spiral", "------------------", ""]
    f = probe
    L += ["Band plan (architecture sec. 9): tt band "
          f"{F_LO / 1e9:g} to {F_HI / 1e9:g} GHz, so C_max / C_min = {(F_HI / F_LO) ** 2:.3f} of the whole "
          f"differential tank; MIM about {MIM_SHARE:.0%} of it at C_max, so pair, switches off, wiring and the "
          f"spiral's own capacitance must stay under {1 - MIM_SHARE:.0%} of C_max (and under C_min). Rows "
          f"(vco.limits.toml): swing >= {V_PP_MIN:g} V differential p-p at the least code (row 3) at <= "
          f"{I_ROW * 1e3:g} mA with bias (row 2).", ""]
    L += ["Analysis, per target L (the optimiser's symmetric spiral without a centre tap over its shield at "
          "that L, its lead the least the layout takes at its w):", "",
          f"1. C_max = 1 / (omega_lo^2 L), C_min = 1 / (omega_hi^2 L).",
          f"2. Pair (doc/reports/optimiser/{PROBE}, ngspice, mos_tt, 27 C): NMOS 120/0.13 um and PMOS 240/0.13 um "
          f"at 1.5 mA a side (I_tail {I_TAIL * 1e3:g} mA: row 2's {I_ROW * 1e3:g} mA less the bias branch and "
          f"margin): gm {f['n']['gm'] * 1e3:.1f} and {f['p']['gm'] * 1e3:.1f} mS, gds {f['n']['gds'] * 1e3:.2f} "
          f"and {f['p']['gds'] * 1e3:.2f} mS; differential C = (Cgs + Cdb)_n+p / 2 + 2 (Cgd_n + Cgd_p) = "
          f"{f['c_pair'] * 1e15:.0f} fF (overlaps included); output resistance 2 / (gds_n + gds_p) = "
          f"{f['r_dev']:.0f} ohm; OUT {f['v_out']:.3f} V, TAIL {f['v_tail']:.3f} V at balance.",
          f"3. Bank switches (same probe, NMOS W 10 um): r_on {f['r_on_um']:.0f} ohm um, C_off "
          f"{f['c_off_um'] * 1e18:.0f} aF/um, tau = r_on C_off = {f['tau'] * 1e12:.3f} ps. Sized for a bank Q of "
          f"{Q_BANK:g} at f_lo (assumed) on the switched C_max - C_min, the off switches leave "
          "tau Q omega_lo (C_max - C_min) / 2 across the tank.",
          f"4. C_fix = pair + spiral's own (Cs and its two shunt branches in series, at f_lo) + wiring "
          f"{C_WIRE * 1e15:g} fF (assumed) + switches off. Capacitance margin = {1 - MIM_SHARE:.2f} C_max / C_fix.",
          f"5. Worst swing: ss, C x {CAP_SS:g}, {T_SS:g} C, at f_lo / sqrt({CAP_SS:g}) = "
          f"{F_LO / math.sqrt(CAP_SS) / 1e9:.3f} GHz. R_p = spiral's 1 / Re(Y_diff) (the pi at 85 C) || bank "
          f"Q / (omega C_bank) || pair's output resistance; swing = (8 / pi) I_tail R_p (a complementary core "
          f"limited by its current: the tank current switches between +-I_tail); swing margin = swing / "
          f"{V_PP_MIN:g} V.",
          "6. Choice: the L of the scan with the largest min(swing margin, capacitance margin) whose C_fix fits "
          "under C_min.", ""]
    rows = []
    for l_nh, p, t in scan_rows:
        if p is None:
            rows.append([f"{l_nh:g}", "infeasible", "", "", "", "", "", "", "", "", t])
            continue
        rows.append([f"{l_nh:g}", f"{p.q:.2f}", f"{_short(p)}", f"{t['c_max'] * 1e12:.3f} / {t['c_min'] * 1e12:.3f}",
                     f"{t['c_self'] * 1e15:.0f}", f"{t['c_bank_off'] * 1e15:.0f}", f"{t['c_fix'] * 1e15:.0f}",
                     f"{t['c_margin']:.2f}", f"{t['r_l']:.0f} / {t['r_tot']:.0f}",
                     f"{t['v_pp']:.2f} ({t['v_margin']:.2f})", f"{t['loop_gain']:.2f}"])
    L += _table(["L (nH)", "Q 2.4 GHz", "spiral", "C_max / C_min (pF)", "spiral C (fF)", "switches off (fF)",
                 "C_fix (fF)", "C margin", "R_p spiral / total (ohm), ss", "swing V p-p (margin), ss",
                 "(gm_n + gm_p) / 2 R_p, ss"], rows)
    ok = [r for r in scan_rows if r[1] is not None]
    k = [r[0] for r in ok].index(l_tank)
    t = ok[k][2]

    def lesser(tt):
        return ("swing", tt["v_margin"]) if tt["v_margin"] < tt["c_margin"] else ("capacitance", tt["c_margin"])

    near = []
    for j in (k - 1, k + 1):
        if 0 <= j < len(ok):
            which, v = lesser(ok[j][2])
            near.append(f"at {ok[j][0]:g} nH the {which} margin ({v:.2f})")
    L += [f"Chosen: L = {l_tank:g} nH (plot optimiser/tank.png): min(swing margin {t['v_margin']:.2f}, capacitance "
          f"margin {t['c_margin']:.2f}) = {min(t['v_margin'], t['c_margin']):.2f}, the largest of the scan; "
          + ", ".join(near) + " is the lesser. The choice moves with the assumed bank Q, wiring and pair: it "
          "is a first cut for the VCO's benches. The pair's probe sizes leave TAIL "
          f"at {f['v_tail']:.3f} V at tt: the headroom at 1.2 V (architecture sec. 9) is the VCO's first "
          "experiment, not settled here.", ""]
    L += _tap_section(rec, get, l_tank, fx)
    return L


def _tap_row(get, r: dict, label: str) -> list:
    if "error" in r:
        return [label, "infeasible", "", "", "", "", "", "", "", r["error"]]
    p = _point(get, r["best"])
    fig = p.extra["figures"]
    tap = (f"{fig.c_la_f * 1e15:.2f} / {fig.c_lb_f * 1e15:.2f} / {fig.c_b_f * 1e15:.2f}"
           if isinstance(fig, o.Tapped) else "none")
    return [label, _short(p), f"{r['best']['lead_um']:g}", f"{p.ls_h * 1e9:.4f}", f"{p.q:.3f}",
            f"{o.q_at(fig, o.F_Q_HZ, T_SS):.3f}", f"{p.srf_hz / 1e9:.2f}", f"{own_c(p, F_LO) * 1e15:.1f}", tap,
            ", ".join(r["active"]) or "none"]


def _tap_section(rec, get, l_tank, fx) -> list:
    L = ["6.1 With or without the centre tap", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^", ""]
    L += [f"A complementary core feeds the tank from its pairs and leaves the centre tap unconnected (architecture "
          f"sec. 9); a tap of N >= 3 turns still draws its Metal5 underpass across the coil's hole and a TopMetal1 "
          f"landing under the LA and LB leads. Both spirals searched at {l_tank:g} nH over the shield: "
          f"kimcoil.optimise.optimise('symmetric', {l_tank:g} nH, shield=True, area_max_um2={AREA_MAX_UM2:.0f}, "
          f"srf_min_hz=5.5e9, N 1 to 4, w {W_BOUNDS[0]:g} to {W_BOUNDS[1]:g} um (TM2.a to Slt.c), s "
          f"{S_BOUNDS[0]:g} to {S_BOUNDS[1]:g} um), each spiral's lead the least the layout takes at its w "
          "(kimcoil.optimise.lead_um_for). With the tap (kit inductor3) the figures carry the tap's conductors "
          "on the series branch's midpoint LC (kimcoil.optimise.Tapped: C to LA, to LB and to the shield from "
          "kimcoil.tap, LC open); without it (kit inductor2) the spiral is its path alone.", ""]
    rows = [_tap_row(get, rec[TANK_KEY[t]], "with the tap (inductor3)" if t else "without (inductor2)")
            for t in (True, False)]
    L += _table(["spiral", "geometry", "lead (um)", "Ls (nH)", "Q 2.4 GHz, 27 C", "Q 2.4 GHz, 85 C",
                 "self-res. (GHz)", "own differential C at f_lo (fF)", "tap C to LA / LB / shield (fF)", "binding"],
                rows)
    for t in (True, False):
        r = rec[TANK_KEY[t]]
        if "grid" in r:
            L += [f"- {'with' if t else 'without'} the tap: {r['evaluations']} (N, w, s) points evaluated; "
                  + _grid_line(get, r) + "."]
    tapped = rec[TANK_KEY[True]]
    if "error" not in tapped:
        pt = _point(get, tapped["best"])
        route = pt.extra["figures"].parts.get("route")
        if route == "direct":
            L += ["", f"At N {pt.n} the tap runs straight up between the LA and LB leads (route direct, no "
                  "underpass): its coupling to them is already a conductor pair of the model's Cs (kimcoil.model, "
                  "turn_pairs), so the LA and LB columns read 0; its C to the shield is kimcoil.tap's."]
    alt = rec["tank_scan"].get("1.75")
    if alt and "error" not in alt and alt["best"]["n"] >= 3:
        g = alt["best"]
        a_un, a_tap = _point(get, dict(g, tap=False)), _point(get, dict(g, tap=True))
        ft = a_tap.extra["figures"]
        L += ["", f"Where the tap needs its underpass: the 1.75 nH scan's optimum ({_short(a_un)}, sec. 6) drawn "
              f"with its tap reads Q {a_tap.q:.3f} against {a_un.q:.3f} and self-resonance "
              f"{a_tap.srf_hz / 1e9:.2f} against {a_un.srf_hz / 1e9:.2f} GHz; the tap's C to LA / LB / the shield "
              f"{ft.c_la_f * 1e15:.2f} / {ft.c_lb_f * 1e15:.2f} / {ft.c_b_f * 1e15:.2f} fF (LA and LB weighted by "
              "(1 - 2 u / L)^2, kimcoil.optimise.tap_c). A point evaluation at that geometry, not a search."]
    tap = tank_tap(rec, get)
    q = {t: _point(get, rec[TANK_KEY[t]]["best"]).q for t in (True, False) if "error" not in rec[TANK_KEY[t]]}
    if len(q) == 2:
        L += ["", f"Chosen: {'with' if tap else 'without'} the centre tap, Q {q[tap]:.3f} against {q[not tap]:.3f} "
              f"at 2.4 GHz, 27 C ({q[tap] / q[not tap] - 1:+.2%}); kimcoil.docs.optimiser.tank_tap: the higher Q, "
              "the untapped spiral on a tie.", ""]
    else:
        L += ["", f"Chosen: {'with' if tap else 'without'} the centre tap, the only feasible search.", ""]
    tk = rec["tank"]
    p = _point(get, tk["best"])
    q85 = o.q_at(p.extra["figures"], o.F_Q_HZ, T_SS)
    L += _table(["figure", "value", "condition"], [
        ["N", f"{p.n}", "turns (kimcoil.geometry.MAX_TURNS 4)"],
        ["d_out", f"{p.d_out_um:g} um", "across flats"],
        ["w / s", f"{p.w_um:g} / {p.s_um:g} um", "TopMetal2"],
        ["d_in", f"{p.d_in_um:g} um", ""],
        ["lead", f"{tk['best']['lead_um']:g} um", "the least the layout takes at this w"],
        ["centre tap", "yes (inductor3)" if tap else "no (inductor2)", ""],
        ["Ls", f"{p.ls_h * 1e9:.4f} nH", "Greenhouse, leads included"],
        ["Rs", f"{p.rs_ohm:.3f} ohm", "2.4 GHz, 27 C, kimcoil's form"],
        ["Q", f"{p.q:.3f}", "2.4 GHz, 27 C (sym_q stretch row: >= 10)"],
        ["Q", f"{q85:.3f}", "2.4 GHz, 85 C"],
        ["self-resonance", f"{p.srf_hz / 1e9:.2f} GHz", "27 C (sym_srf row: >= 5.5 GHz)"],
        ["area", f"{p.area_um2:.0f} um^2", "octagon outline"],
    ])
    at_bound = "w_bounds_um (upper)" in tk["active"]
    L += [f"w may run to the kit's Slt.c, {W_BOUNDS[1]:g} um (the widest TopMetal2 line without slits; kimcoil "
          "draws none), read from the kit's rule file (kimcoil.optimise.w_max_um); eq. 2-12's bound of 16 um is "
          "gone. Study b (sec. 3), at fixed N, s and outline, shows kimcoil's form, with the current crowding of "
          "its cross-section solve, still gaining Q up to that width. "
          + (f"The tank's optimum sits on it (binding: {', '.join(tk['active'])})." if at_bound else
             f"The tank's optimum stops inside it, at w {p.w_um:g} um (binding: {', '.join(tk['active']) or 'none'}); "
             "the grid check above, to the bound, finds no higher Q at wider turns."), "",
          "design/spiral_tank.toml holds these values (tests/test_optimiser_report.py holds it to this run's "
          "geometry):", "",
          "::", "",
          "    [spiral]",
          "    shape = \"symmetric\"",
          f"    turns = {p.n}",
          f"    d_out_um = {p.d_out_um:.2f}",
          f"    w_um = {p.w_um:.2f}",
          f"    s_um = {p.s_um:.2f}",
          f"    lead_um = {tk['best']['lead_um']:.2f}",
          f"    stub_um = {fx.stub_um:.2f}      # kept; [shield] and [tap] kept",
          f"    centre_tap = {'true' if tap else 'false'}", ""]
    return L


def _bench_section(b: dict) -> list:
    L = ["7. Speed", "--------", ""]
    try:
        L += [f"Measured in one run on this machine ({b['machine']}; the cores shared with other jobs at the time), "
              f"by ``{b['command']}``; wall-clock times, the one-spiral steps the median of {b['repeats']} repeats, "
              f"one pi cold and warm the medians of {b['cold_repeats']} (every solve's cache and the tables' memos emptied "
              "before each cold call; the forms interleaved in each repeat). "
              "Not a test: figures only.", ""]
        rows = [[k, f"{v * 1e3:.2f} ms"] for k, v in b["one_spiral_s"].items()]
        L += ["Geometry to pi netlist, one spiral (" + b["one_spiral_case"] + "), the default form "
              "(kimcoil.optimise.RS_FORM):", ""]
        L += _table(["step", "median time"], rows)
        L += [f"Each form on the same spiral, one optimise() run in one process, and the optimiser's evaluation "
              f"over {b['grid_case']} (10,000 geometries, each with d_out solved for the target), in one process "
              f"and in {b['jobs']} worker processes (-j):", ""]
        rows = []
        for f in b["forms"].values():
            op, g, gj = f["optimise"], f["grid"], f.get("grid_jobs", {})
            rows.append([f["label"], f"{f['pi']['cold_s'] * 1e3:.1f} ms", f"{f['pi']['warm_s'] * 1e3:.2f} ms",
                         f"{op['wall_s']:.1f} s, {op['evaluations']} geometries" if "wall_s" in op
                         else "not run: " + op["not_run"],
                         f"{g['wall_s']:.1f} s" if "wall_s" in g else "not run: " + g["not_run"],
                         f"{gj['wall_s']:.1f} s" if "wall_s" in gj else "-"])
        L += _table(["form", "one pi, cold", "one pi, warm", "optimise(), one process", "grid, one process",
                     f"grid, -j {b['jobs']}"], rows)
        rows = []
        for k, r in b["ratios"].items():
            lab = b["forms"][k]["label"]
            for what, v in (("one pi cold", r["pi_cold"]), ("one optimise run", r["optimise"])):
                rows.append([lab, what, "-" if v is None else f"{v:.2f}",
                             f"within {b['bar']:g}x", "not run" if v is None else ("met" if v <= b["bar"] else "missed")])
        L += ["The bars, ratios to the thesis's form in this run:", ""]
        L += _table(["form", "figure", "ratio", "bar", "result"], rows)
        if any(r[-1] == "missed" for r in rows):
            L += ["A missed bar is listed on signoff/pending (``brief:r1:optimiser:speed``) with its best figure and "
                  "its reason. The -j grid is split by turn count (kimcoil.optimise's workers: one task a turn "
                  "count), so at most four workers run and the largest turn count sets the time.", ""]
    except (KeyError, TypeError) as e:
        raise ReportError(f"{BENCH}: lacks {e}: rerun {BENCH_COMMAND}") from None
    return L


def _weak_section() -> list:
    return ["8. Limits of these figures", "--------------------------", "",
            "- Rs and the shunt are kimcoil's form, held against the vendor's measured L3 2n0 "
            "(doc/reports/silicon.rst): within its bars at 1 and 2.4 GHz; R +12.8 % and Q -11.8 % at 5 GHz and "
            "the self-resonance -5.5 % are listed misses (signoff/pending). Nothing in it is fitted to that coil.",
            "- kimcoil.shunt refuses a coil over the bare silicon whose outer ring (the circle of its perimeter) "
            "reaches past the substrate tie ring it takes at the marker's outline (the circle of its area): single "
            "square turns above about 400 um. The searches count those infeasible (reason model), so a large "
            "unshielded square is never offered.",
            "- The centre tap's C (kimcoil.tap) is a strip and plate estimate of its drawn conductors, above "
            "Magic's extraction of the drawn tap (tests/test_tap.py, listed misses: C to the shield 57.3 against "
            "33.6 fF on spiral_sym, part of it Magic's, which counts no C to the silicon inside the IND marker); "
            "its eddy loss and its share of the path's C to the shield are not in the figures.",
            "- The tank analysis rests on assumptions named where used: bank Q 40, wiring 50 fF, a first-cut pair "
            "at tt 27 C, the current-limited swing formula; the VCO's benches replace them.",
            "- At the least d_out that kimcoil.geometry draws, symmetric spirals with s well above w have "
            "TopMetal2 segments that overlap (formulas.greenhouse refuses them as a short); kimcoil.optimise "
            "counts them infeasible.", ""]


def main(argv=None) -> int:
    global JOBS
    argv = sys.argv[1:] if argv is None else argv
    JOBS = o.default_jobs()
    if len(argv) == 3 and argv[0] == "-j" and argv[1].isdigit() and int(argv[1]) >= 1:
        JOBS, argv = int(argv[1]), argv[2:]
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python -m kimcoil.docs.optimiser [-j N] doc/reports/optimiser.rst (N worker processes, "
              "default the machine's cores)", file=sys.stderr)
        return 2
    try:
        build_report(argv[0], "run", plots=True, log=lambda *a: print("kimcoil.docs.optimiser:", *a, file=sys.stderr))
    except KimcoilError as e:
        print(f"kimcoil.docs.optimiser: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
