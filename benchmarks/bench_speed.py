"""Speed benchmark (not a test): geometry to pi netlist for one spiral, one pi cold and warm in
each model form, one optimise() run, and the optimiser's evaluation over 10,000 geometries in one
process and in worker processes (-j). Wall-clock times on this machine, in one run.

    python benchmarks/bench_speed.py            (writes doc/reports/optimiser/bench.json)

Forms (FORMS): the thesis's (Rs eq. 2-12, shunt eq. 2-14 to 2-16); kimcoil's Rs (the cross-section
table, kimcoil.tables) with the thesis's shunt; kimcoil's whole form (Rs and shunt, from the tables
kimcoil.tables and kimcoil.shunt_table, a point they do not hold solved directly). Cold: every
cache of the solves and the tables' memos emptied before each call (the tables stay loaded). The bars (ratios in this run): kimcoil's form within 2x of eq. 2-12 for
one pi cold and for one optimise run in one process. A run too long for this benchmark is not run
and says so, with the one-pi figure it follows from. doc/reports/optimiser.rst
(kimcoil.docs.optimiser) prints the figures. Counts are fixed (repeats, grid points); no limit
here is a time.
"""

from __future__ import annotations

import json
import platform
import statistics
import sys
import time
from pathlib import Path

from kimcoil import formulas, model, netlist, optimise as o, shunt, shunt_table, tables, write_text, xsection

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "reports" / "optimiser" / "bench.json"
COMMAND = "python benchmarks/bench_speed.py"
REPEATS = 200
COLD_REPEATS = 41
# (key, label, rs_form, shunt_form)
FORMS = (("eq2-12", "thesis: Rs eq. 2-12, shunt eq. 2-14 to 2-16", "eq2-12", "eq2-14"),
         ("kimcoil-rs", "kimcoil's Rs (table), shunt eq. 2-14 to 2-16", "kimcoil", "eq2-14"),
         ("kimcoil", "kimcoil's form: Rs and shunt from the cross-section tables", "kimcoil", "kimcoil"))
RUN_MAX_S = 600.0  # an optimise run or grid whose estimate (evaluations x one pi cold) passes this is not run
# one spiral: design/spiral_sym.toml's geometry, over its shield
ONE = ("symmetric", 2, 200.0, 8.0, 2.0, True)
# the grid: symmetric over its shield, L target 2.0 nH, lead 30 um (the layout's rule: w <= 11.5 um);
# 4 N x 50 w x 50 s = 10,000 geometries, each with d_out solved for the target and its figures
L_TARGET = 2.0e-9
N_W = N_S = 50
W0, DW = 2.0, 0.18  # 2.00 to 10.82 um
S0, DS = 2.0, 0.16  # 2.00 to 9.84 um


def machine() -> str:
    cpu = platform.processor() or platform.machine()
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                cpu = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    import os

    return f"{cpu}, {os.cpu_count()} cores, Python {platform.python_version()}"


def timed(fn, repeats=REPEATS):
    ts = []
    for _ in range(repeats):
        t = time.perf_counter()
        out = fn()
        ts.append(time.perf_counter() - t)
    return statistics.median(ts), out


def one_spiral(m: o.PiModel) -> dict:
    shape, n, d, w, s, shield = ONE
    steps = {}
    steps["geometry (kimcoil.geometry.SymmetricSpiral)"], sp = timed(lambda: o.spiral(shape, n, d, w, s, m.fixed))
    steps["record with shield table (kimcoil.optimise.record)"], g = timed(
        lambda: o.record(shape, n, d, w, s, m.fixed, shield))
    steps["Ls alone (kimcoil.formulas.greenhouse)"], _ = timed(lambda: formulas.greenhouse(g["segments"], m.stack))
    steps["pi elements (kimcoil.model.pi_elements)"], pi = timed(
        lambda: model.pi_elements(g, m.stack, cell="bench", shield=shield, tc1=m.tc1))
    steps["pi netlist (kimcoil.netlist.pi_subckt)"], _ = timed(lambda: netlist.pi_subckt(pi))
    steps["Q at 2.4 GHz and self-resonance (closed form)"], _ = timed(lambda: (o.q_at(pi, o.F_Q_HZ), o.srf_hz(pi)))
    steps["geometry to pi netlist, whole"], _ = timed(
        lambda: netlist.pi_subckt(model.pi_elements(o.record(shape, n, d, w, s, m.fixed, shield), m.stack,
                                                     cell="bench", shield=shield, tc1=m.tc1)))
    return steps


def grid(m: o.PiModel, jobs: int = 1) -> dict:
    """The 10,000 geometries, each turn count in a worker process when jobs > 1 (kimcoil.optimise's pool)."""
    prob = o.problem("symmetric", L_TARGET, shield=True, area_max_um2=70685.83)
    kws = [o._k(round(W0 + DW * i, 2)) for i in range(N_W)]
    kss = [o._k(round(S0 + DS * j, 2)) for j in range(N_S)]
    m.calls = {"ls": 0, "point": 0}
    t = time.perf_counter()
    if jobs > 1:
        table = {}
        for part in o._pool(jobs, o._grid_worker, [(prob, m, n, kws, kss) for n in range(1, 5)]):
            table.update(part)
    else:
        solver = o.Solver(prob, m)
        table = {(n, i, j): solver.evaluate(n, kw, ks) for n in range(1, 5) for i, kw in enumerate(kws)
                 for j, ks in enumerate(kss)}
    wall = time.perf_counter() - t
    if len(table) != 4 * N_W * N_S:
        raise SystemExit(f"bench: the grid holds {len(table)} distinct geometries, not {4 * N_W * N_S}")
    return {"points": len(table), "jobs": jobs, "wall_s": wall, "per_point_ms": wall / len(table) * 1e3,
            "feasible": sum(e.feasible for e in table.values())}


def one_run(m: o.PiModel) -> dict:
    m.calls = {"ls": 0, "point": 0}
    t = time.perf_counter()
    r = o.optimise("symmetric", L_TARGET, shield=True, area_max_um2=70685.83, model=m)
    return {"wall_s": time.perf_counter() - t, "evaluations": r.evaluations,
            "best": {"n": r.best.n, "d_out_um": r.best.d_out_um, "w_um": r.best.w_um, "s_um": r.best.s_um,
                     "q": r.best.q}}


def cold_caches() -> None:
    xsection._solve_cached.cache_clear()
    for f in (shunt._coil, shunt._array):
        f.cache_clear()
    for t in [*tables._CACHE.values(), *(v for k, v in shunt_table._CACHE.items() if k != "stack")]:
        t._memo.clear()


def pi_times() -> dict:
    """One pi of ONE in each form, cold and warm: the forms interleaved in each repeat, so that a
    change of the machine's speed during the run falls on all of them; medians."""
    shape, n, d, w, s, shield = ONE
    calls = {}
    for key, _label, rs_form, shunt_form in FORMS:
        m = form_model(rs_form, shunt_form)
        g = o.record(shape, n, d, w, s, m.fixed, shield)
        calls[key] = (lambda g=g, m=m, rs_form=rs_form, shunt_form=shunt_form: model.pi_elements(
            g, m.stack, cell="bench", shield=shield, tc1=m.tc1, rs_form=rs_form, shunt_form=shunt_form))
    cold = {k: [] for k in calls}
    warm = {k: [] for k in calls}
    for _ in range(COLD_REPEATS):
        for k, fn in calls.items():
            cold_caches()
            t = time.perf_counter()
            fn()
            cold[k].append(time.perf_counter() - t)
            t = time.perf_counter()
            fn()
            warm[k].append(time.perf_counter() - t)
    return {k: {"cold_s": statistics.median(cold[k]), "warm_s": statistics.median(warm[k])} for k in calls}


def form_model(rs_form: str, shunt_form: str) -> o.PiModel:
    # the symmetric spiral's path alone (no centre tap's C): the forms compared on the pi, as bench.json holds them
    return o.PiModel(rs_form=rs_form, shunt_form=shunt_form, tap=False)


def main() -> int:
    m = o.PiModel(tap=False)
    tables.load(m.stack)  # the tables read once, as any run reads them
    shunt_table.load(m.stack)
    shape, n, d, w, s, shield = ONE
    forms = {}
    pis = pi_times()
    for key, label, rs_form, shunt_form in FORMS:
        fm = form_model(rs_form, shunt_form)
        rec = {"label": label, "rs_form": rs_form, "shunt_form": shunt_form, "pi": pis[key]}
        est = rec["pi"]["cold_s"]
        if est * 1400 > RUN_MAX_S:
            rec["optimise"] = {"not_run": f"about 1,400 evaluations x {est:.2f} s a pi cold: about "
                                          f"{est * 1400 / 60:.0f} min"}
        else:
            cold_caches()
            rec["optimise"] = one_run(fm)
        if est * 4 * N_W * N_S > RUN_MAX_S * 4:
            rec["grid"] = {"not_run": f"10,000 geometries x {est:.2f} s a pi cold: about {est * 1e4 / 3600:.1f} h"}
        else:
            cold_caches()
            rec["grid"] = grid(fm)
            cold_caches()
            rec["grid_jobs"] = grid(fm, jobs=o.default_jobs())
        forms[key] = rec
    ratios = {k: {"pi_cold": forms[k]["pi"]["cold_s"] / forms["eq2-12"]["pi"]["cold_s"],
                  "optimise": (forms[k]["optimise"]["wall_s"] / forms["eq2-12"]["optimise"]["wall_s"]
                               if "wall_s" in forms[k]["optimise"] else None)}
              for k in forms if k != "eq2-12"}
    rec = {
        "command": COMMAND,
        "machine": machine(),
        "repeats": REPEATS,
        "cold_repeats": COLD_REPEATS,
        "jobs": o.default_jobs(),
        "one_spiral_case": f"{shape}, N {n}, d_out {d:g} um, w {w:g} um, s {s:g} um, "
                           f"{'over its shield' if shield else 'no shield'}",
        "one_spiral_s": one_spiral(m),
        "grid_case": f"symmetric over its shield, L target {L_TARGET * 1e9:g} nH, lead {m.fixed.lead_um:g} um, "
                     f"N 1 to 4 x w {W0:g} to {W0 + DW * (N_W - 1):g} um x s {S0:g} to {S0 + DS * (N_S - 1):g} um",
        "forms": forms,
        "ratios": ratios,
        "bar": 2.0,
    }
    write_text(OUT, json.dumps(rec, indent=1) + "\n")
    print(json.dumps(rec, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
