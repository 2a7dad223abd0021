"""Core sizing report: the schematic run of the complementary LC VCO core (architecture sec. 9,
"Sizing order"), before the pair cells are laid out. Not a sign-off: vco.limits.toml binds on the
extracted core.

    python -m kimcoil.docs.core_sizing doc/reports/core_sizing.rst           (simulate, record, render)
    python -m kimcoil.docs.core_sizing --record doc/reports/core_sizing.rst  (render the committed record)
    python -m kimcoil.docs.core_sizing --size-res-tail                      (size res_tail's resistor; prints it)

Sizes from design/core_sizing.toml. Each corner of vco.limits.toml (tt 27 C, ss 85 C, ff -40 C; MOS,
res and cap corner) at VDD 1.1, 1.2 and 1.3 V and at both ends of the band plan's tank C: 18
transients (kimcoil/templates/core_sizing.sp.j2, mode tran) and 9 bias-point / .ac runs of the
core with the tank removed (mode ac), ngspice one thread a run, one run folder each, up to JOBS at
once, nothing random. The tank spiral is spiral_tank's pi at the corner's res and cap corner
(kimcoil.model.pi_elements from design/spiral_tank.toml, in memory; kimcoil.netlist.pi_subckt), its
temperature through the deck's .temp. Waveform figures by kimcoil.measure.osc. The record
(doc/reports/core_sizing/runs.json) holds every figure of every run, the sizes and the ngspice
version; build_report(path, "record") renders the .rst from it without simulating.

The same 18 + 9 runs are made for each topology the template knows (TOPOLOGIES: nmos_tail, pmos_tail,
res_tail, no_tail; same pairs): the design's ([core] topology) go to the record's runs and ac, the
others to its alternatives, and the report's sec. 6 compares them (worst current, least swing, worst
t90, the current source's Vds - Vdsat). res_tail's resistor is ideal (a schematic study only), sized
by size_res_tail (--size-res-tail).
"""

from __future__ import annotations

import concurrent.futures as cf
import datetime
import json
import math
import sys
import tempfile
import tomllib
from pathlib import Path

import jinja2
import numpy as np

from .. import KimcoilError
from ..measure import MeasureError, osc
from . import list_table, ngspice_version, run_kit_deck, read_record as _read_record, recorded_report, report_main

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "core_sizing.toml"
SPIRAL = ROOT / "design" / "spiral_tank.toml"
TEMPLATE = "core_sizing.sp.j2"
COMMAND = "python -m kimcoil.docs.core_sizing doc/reports/core_sizing.rst"
RUNS = "runs.json"
JOBS = 6

# vco.limits.toml corners: MOS section, temperature, pi corner (res, cap), cap scale of the ideal C
CORNERS = {"tt": {"mos": "tt", "temp": 27.0, "res": "typ", "cap": "typ", "c_scale": 1.0},
           "ss": {"mos": "ss", "temp": 85.0, "res": "wcs", "cap": "wcs", "c_scale": 1.1},
           "ff": {"mos": "ff", "temp": -40.0, "res": "bcs", "cap": "bcs", "c_scale": 0.9}}
VDDS = (1.1, 1.2, 1.3)
# the whole tank's differential C at the band plan's ends (doc/primitives.rst sec. 2, "capbank4_array")
C_ENDS = {"c_min": (2.372e-12, 2.715e9), "c_max": (3.799e-12, 2.145e9)}
L_BAND_NH = 1.449  # the pi's L at 2.4 GHz that gave C_ENDS (doc/reports/model.rst)
# rows of vco.limits.toml this run holds with margin (not a sign-off)
ROW_I_MA, ROW_SWING_V, ROW_T90_NS = 4.0, 0.8, 100.0
# the margins this sizing holds itself to (stated in the report)
MARGIN_I_MA, MARGIN_SWING_V, MARGIN_T90_NS, MARGIN_HEADROOM_V = 3.4, 1.0, 60.0, 0.05

# the bench (kimcoil/templates/core_sizing.sp.j2)
BENCH = {"c_load_ff": 10.0, "t_ramp_ns": 1.0, "t_kick_ns": 1.5, "kick_uv": 100.0, "kick_edge_ps": 5.0,
         "kick_flat_ps": 20.0, "tstep_ps": 2.0, "tstop_ns": 300.0, "ac_points": 41, "ac_f1_ghz": 2.0,
         "ac_f2_ghz": 3.0}


class ReportError(KimcoilError):
    pass


# --- sizes ---------------------------------------------------------------------------------------

DEVICES = ("nmos_pair", "pmos_pair", "tail", "mirror", "ptail", "pmirror")
# the topologies the template knows: nmos_tail (NMOS tail mirrored from IREF), pmos_tail (tail at the
# top, PMOS mirrored from IREF), res_tail (an ideal resistor at the NMOS pair's sources), no_tail
TOPOLOGIES = ("nmos_tail", "pmos_tail", "res_tail", "no_tail")
TOPO_TEXT = {"nmos_tail": "NMOS tail from the NMOS pair's sources to VSS, mirrored from IREF",
             "pmos_tail": "tail at the top: PMOS source from VDD to the PMOS pair's sources, mirrored from IREF "
                          "through a PMOS diode; NMOS pair's sources at VSS",
             "res_tail": "an ideal resistor from the NMOS pair's sources to VSS; no IREF",
             "no_tail": "PMOS pair's sources at VDD, NMOS pair's at VSS; no IREF"}
# the current source of each topology: (device in the block, PSP model) or None
TAIL_DEV = {"nmos_tail": ("xmt", "nsg13_lv_nmos"), "pmos_tail": ("xmt", "nsg13_lv_pmos"), "res_tail": None,
            "no_tail": None}


def load_design(path=DESIGN) -> dict:
    """{topology, iref_ua, r_tail_ohm, nmos_pair, pmos_pair, tail, mirror, ptail, pmirror: {w_um, l_um, ng}} of
    design/core_sizing.toml."""
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: the core's sizes are missing") from None
    except tomllib.TOMLDecodeError as e:
        raise ReportError(f"{path}: not TOML: {e}") from None
    try:
        out = {"topology": str(d["core"]["topology"]), "iref_ua": float(d["bias"]["iref_ua"]),
               "r_tail_ohm": float(d["res_tail"]["r_ohm"])}
        for dev in DEVICES:
            w, l, ng = float(d[dev]["w_um"]), float(d[dev]["l_um"]), int(d[dev]["ng"])
            if not (w > 0 and l > 0 and ng >= 1):
                raise ReportError(f"{path}: [{dev}] w_um {w}, l_um {l}, ng {ng}: each must be above zero")
            out[dev] = {"w_um": w, "l_um": l, "ng": ng}
    except KeyError as e:
        raise ReportError(f"{path}: no {e}") from None
    if out["topology"] not in TOPOLOGIES:
        raise ReportError(f"{path}: topology {out['topology']!r}; the template knows {', '.join(TOPOLOGIES)}")
    if not (math.isfinite(out["r_tail_ohm"]) and out["r_tail_ohm"] > 0):
        raise ReportError(f"{path}: [res_tail] r_ohm {out['r_tail_ohm']} must be above zero")
    for dev in ("nmos_pair", "pmos_pair"):
        if out[dev]["ng"] % 2:
            raise ReportError(f"{path}: [{dev}] ng {out[dev]['ng']} is odd; the pair's fingers are even (ABBA)")
    if not out["iref_ua"] > 0:
        raise ReportError(f"{path}: iref_ua {out['iref_ua']} must be above zero")
    return out


def mirror_ratio(sz: dict, tail: str = "tail", mirror: str = "mirror") -> float:
    t, b = sz[tail], sz[mirror]
    return (t["w_um"] / t["l_um"]) / (b["w_um"] / b["l_um"])


# --- decks ---------------------------------------------------------------------------------------

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(__file__).resolve().parents[1] / "templates")),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _dev(d: dict) -> dict:
    return {"w": f"{d['w_um']:g}u", "l": f"{d['l_um']:g}u", "ng": d["ng"]}


def c_ideal(corner: str, c_key: str) -> float:
    return C_ENDS[c_key][0] * CORNERS[corner]["c_scale"]


def has_tail(topology: str) -> bool:
    return topology != "no_tail"


def has_bias(topology: str) -> bool:
    return TAIL_DEV[topology] is not None


def deck(mode: str, corner: str, vdd: float, sz: dict, c_key: str | None = None, bench: dict = BENCH,
         topology: str | None = None) -> str:
    """The ngspice deck of one run (mode "tran": start-up transient with the tank; "ac": bias point and
    the core's differential admittance with the tank removed); topology: the design's unless given."""
    topology = topology or sz["topology"]
    if topology not in TOPOLOGIES:
        raise ReportError(f"topology {topology!r}; the template knows {', '.join(TOPOLOGIES)}")
    cn = CORNERS[corner]
    kw = dict(mode=mode, corner=corner, mos=cn["mos"], temp=f"{cn['temp']:g}", res=cn["res"], cap=cn["cap"],
              vdd=f"{vdd:g}", iref_ua=f"{sz['iref_ua']:g}", topology=topology, c_scale=f"{cn['c_scale']:g}",
              n=_dev(sz["nmos_pair"]), p=_dev(sz["pmos_pair"]), t=_dev(sz["tail"]), b=_dev(sz["mirror"]),
              pt=_dev(sz["ptail"]), pb=_dev(sz["pmirror"]), r_tail=f"{sz['r_tail_ohm']:g}",
              tail=has_tail(topology), bias=has_bias(topology), **{k: f"{v:g}" for k, v in bench.items()})
    tag = "" if topology == sz["topology"] else f" {topology}"
    if mode == "tran":
        c = c_ideal(corner, c_key)
        area_s = (bench["kick_flat_ps"] + bench["kick_edge_ps"]) * 1e-12
        kw.update(title=f"core_sizing{tag} {corner} {vdd:g} V {c_key}", c_ideal_pf=f"{c * 1e12:.6g}",
                  kick_a=f"{bench['kick_uv'] * 1e-6 * c / area_s:.6g}")
    else:
        kw.update(title=f"core_sizing{tag} {corner} {vdd:g} V bias point and .ac", c_ideal_pf="(none: tank removed)")
    return _env.get_template(TEMPLATE).render(**kw)


def pi_texts() -> dict:
    """{corner: spiral_tank's pi subcircuit text at the corner's res and cap corner}, and the Pi objects."""
    from .. import model, netlist, stack
    from ..layout import spiral

    _layout, rec = spiral.build(SPIRAL)
    rec = json.loads(json.dumps(rec))
    st = stack.load()
    pis = {c: model.pi_elements(rec["geometry"], st, cell=rec["cell"], shield=True, deck=model.record_deck(rec),
                                corner=c) for c in CORNERS}
    return {c: (netlist.pi_subckt(p, "spiral_tank_pi"), p) for c, p in pis.items()}


def spiral_y_diff(pi, f_hz: float, temp_c: float) -> complex:
    """The pi's differential admittance across OUTP-OUTN (its shield node grounded), closed form."""
    from .. import model

    y = model.y_matrix(pi, f_hz, temp_c)[0]
    return complex((y[0, 0] - y[0, 1] - y[1, 0] + y[1, 1]) / 4.0)


def spiral_c_diff(pi, f_hz: float, temp_c: float) -> float:
    """The spiral's own differential C at f_hz: Im(Y_diff) less its series branch's, over omega."""
    w = 2 * math.pi * f_hz
    ys = 1.0 / complex(pi.z_series(np.array([f_hz]), temp_c)[0])
    return (spiral_y_diff(pi, f_hz, temp_c).imag - ys.imag) / w


# --- running ngspice -----------------------------------------------------------------------------

def run_deck(text: str, pi_text: str, raw: str, run_dir: Path) -> tuple[Path, str]:
    """Run one deck with `ngspice -b` in run_dir (made fresh); returns (raw file path, output)."""
    out = run_kit_deck(run_dir, {"deck.sp": text, "spiral_tank_pi.spice": pi_text}, "kimcoil.docs.core_sizing",
                       ReportError)
    rp = run_dir / raw
    if not rp.is_file():
        raise ReportError(f"{run_dir}/deck.sp: ngspice wrote no {raw}")
    return rp, out


def _prints(out: str) -> dict:
    vals = {}
    for ln in out.splitlines():
        if " = " in ln:
            k, _, v = ln.partition(" = ")
            try:
                vals[k.strip().lower()] = float(v.split()[0])
            except (ValueError, IndexError):
                pass
    return vals


def measure_tran(raw: Path, bench: dict = BENCH, topology: str = "nmos_tail", vdd: float | None = None) -> dict:
    """Every figure of one start-up transient (kimcoil.measure.osc). tail_vds_*: the voltage across the
    tail (nmos_tail, res_tail: v(tail); pmos_tail: VDD - v(tail), the PMOS source's |Vds|); None with no tail."""
    tail = has_tail(topology)
    if topology == "pmos_tail" and vdd is None:
        raise ReportError(f"{raw}: pmos_tail: the tail's |Vds| wants the run's VDD")
    v = osc.read_tran(raw, ["v(outp)", "v(outn)"] + (["v(xc.tail)"] if tail else []) + ["i(vdd)"])
    t, vd = v["time"], v["v(outp)"] - v["v(outn)"]
    vt = None
    if tail:
        vt = (vdd - v["v(xc.tail)"]) if topology == "pmos_tail" else v["v(xc.tail)"]
    t_kick_end = (bench["t_kick_ns"] * 1e3 + 2 * bench["kick_edge_ps"] + bench["kick_flat_ps"]) * 1e-12
    st = osc.t90(t, vd, t_kick_end, bench["kick_uv"] * 1e-6)
    try:
        fr = osc.frequency(t, vd)
        sw = osc.swing(t, vd)
    except MeasureError as e:  # a dead or unsettled run: recorded as a miss with its reason, no figure
        return {"error": str(e), "t90_ns": st["t90_ns"], "t90_reason": st["reason"]}
    a, b = fr["t_start_s"], fr["t_end_s"]
    idd = -osc.period_mean(t, v["i(vdd)"], a, b)
    win = (t >= a) & (t <= b)
    return {"f_ghz": fr["f_hz"] / 1e9, "f_first_ghz": fr["f_first_hz"] / 1e9, "f_last_ghz": fr["f_last_hz"] / 1e9,
            "t_window_ns": [a * 1e9, b * 1e9], "swing_vpp": sw["vpp_least"], "swing_vpp_greatest": sw["vpp_greatest"],
            "idd_ma": idd * 1e3, "tail_vds_mean_v": None if vt is None else osc.period_mean(t, vt, a, b),
            "tail_vds_min_v": None if vt is None else float(np.min(vt[win])), "t90_ns": st["t90_ns"],
            "t90_reason": st["reason"], "steady_amp_v": st["steady_amp_v"], "steady_spread": st["spread"],
            "kick_seen_uv": st["kick_seen_v"] * 1e6}


def measure_ac(raw: Path, out: str, f_at: list, topology: str = "nmos_tail", r_tail_ohm: float | None = None) -> dict:
    """Bias point and the core's differential admittance (loads included in the raw; taken off here).
    vds, vdss, ids: the current source's (PSP; pmos_tail's as PSP reports them, magnitudes); res_tail: the
    resistor's voltage and v/R, vdss None; no_tail: all None."""
    from .. import extract as _x

    try:
        v = _x.read_raw(raw)
    except _x.ExtractError as e:
        raise ReportError(str(e)) from None
    if "yd" not in v or "frequency" not in v:
        raise ReportError(f"{raw}: no vector yd or frequency")
    f, yd = np.real(v["frequency"]), np.asarray(v["yd"], dtype=complex)
    p = _prints(out)
    need = {"gmn": "@n.xc.xmn1.nsg13_lv_nmos[gm]", "gmp": "@n.xc.xmp1.nsg13_lv_pmos[gm]",
            "vgsn": "@n.xc.xmn1.nsg13_lv_nmos[vgs]", "vgsp": "@n.xc.xmp1.nsg13_lv_pmos[vgs]", "vout": "v(outp)",
            "idd": "i(vdd)"}
    if TAIL_DEV[topology]:
        tail = "@n.xc.{}.{}".format(*TAIL_DEV[topology])
        need.update(vds=f"{tail}[vds]", vdss=f"{tail}[vdss]", ids=f"{tail}[ids]")
    if has_tail(topology):
        need["vtail"] = "v(xc.tail)"
    miss = [k for k in need.values() if k not in p]
    if miss:
        raise ReportError(f"{raw.parent}/deck.sp: ngspice printed no {', '.join(miss)}")
    c_load = BENCH["c_load_ff"] * 1e-15 / 2.0
    w = 2 * math.pi * f
    c_core = yd.imag / w - c_load
    g_core = yd.real
    res = {k: p[n] for k, n in need.items()}
    if topology == "res_tail":
        if not (r_tail_ohm and r_tail_ohm > 0):
            raise ReportError(f"{raw.parent}/deck.sp: res_tail wants the resistor's value")
        res.update(vds=res["vtail"], vdss=None, ids=res["vtail"] / r_tail_ohm)
    elif topology == "no_tail":
        res.update(vds=None, vdss=None, ids=None)
    res["idd"] = -res["idd"]
    res["f_ghz"] = (f / 1e9).tolist()
    res["c_pairs_ff"] = (c_core * 1e15).tolist()
    res["g_ms"] = (g_core * 1e3).tolist()
    res["c_pairs_at_ff"] = {k: float(np.interp(x, f, c_core) * 1e15) for k, x in f_at}
    return res


# --- the whole run -------------------------------------------------------------------------------

def _key(corner, vdd, c_key=None):
    return f"{corner}_{vdd:g}" + (f"_{c_key}" if c_key else "")


def simulate(sz: dict, work: Path, jobs: int = JOBS, only=None, log=None, topology: str | None = None) -> dict:
    """Run the 18 transients and 9 bias-point/.ac decks of one topology (the design's unless given; only:
    a list of (corner, vdd, c_key) to run instead, each with its corner's .ac); the record's runs."""
    log = log or (lambda *a: None)
    topo = topology or sz["topology"]
    if topo not in TOPOLOGIES:
        raise ReportError(f"topology {topo!r}; the template knows {', '.join(TOPOLOGIES)}")
    pis = pi_texts()
    trans = [(c, v, k) for c in CORNERS for v in VDDS for k in C_ENDS] if only is None else list(only)
    acs = sorted({(c, v) for c, v, _ in trans}, key=lambda x: (list(CORNERS).index(x[0]), x[1]))

    def do_tran(job):
        c, v, k = job
        d = work / topo / _key(c, v, k)
        raw, _ = run_deck(deck("tran", c, v, sz, k, topology=topo), pis[c][0], "tran.raw", d)
        try:
            m = measure_tran(raw, topology=topo, vdd=v)
        except MeasureError as e:
            raise ReportError(f"{d}: {e}") from None
        log(f"{topo} {_key(c, v, k)}: {m['error']}" if "error" in m else f"{topo} {_key(c, v, k)}: f {m['f_ghz']:.4f} GHz, {m['swing_vpp']:.3f} V p-p, {m['idd_ma']:.3f} mA, "
            f"t90 {m['t90_ns']:.1f} ns")
        return job, m

    def do_ac(job):
        c, v = job
        d = work / topo / (_key(c, v) + "_ac")
        raw, out = run_deck(deck("ac", c, v, sz, topology=topo), pis[c][0], "ac.raw", d)
        return job, (raw, out)

    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        tr = dict(ex.map(do_tran, trans))
        ac_raw = dict(ex.map(do_ac, acs))
    runs = []
    ac = {}
    for (c, v), (raw, out) in ac_raw.items():
        f_at = [(k, tr[(c, v, k)]["f_ghz"] * 1e9) for cc, vv, k in trans if (cc, vv) == (c, v) and "error" not in tr[(c, v, k)]]
        ac[(c, v)] = measure_ac(raw, out, f_at, topo, sz["r_tail_ohm"])
    for (c, v, k) in trans:
        m = tr[(c, v, k)]
        cn = CORNERS[c]
        if "error" in m:
            runs.append({"corner": c, "vdd": v, "c_key": k, "c_ideal_pf": c_ideal(c, k) * 1e12, **m})
            continue
        pi = pis[c][1]
        f = m["f_ghz"] * 1e9
        w = 2 * math.pi * f
        ci = c_ideal(c, k)
        c_load = BENCH["c_load_ff"] * 1e-15 / 2.0
        ysp = spiral_y_diff(pi, f, cn["temp"])
        # method 1: at the oscillation frequency Im(Y) of the whole tank is zero
        c_pairs_f = -ysp.imag / w - ci - c_load
        a = ac[(c, v)]
        runs.append({"corner": c, "vdd": v, "c_key": k, "mos": cn["mos"], "temp_c": cn["temp"], "res": cn["res"],
                     "cap": cn["cap"], "c_ideal_pf": ci * 1e12, **m,
                     "l_eff_nh": float(pi.l_series(np.array([f]), cn["temp"])[0] * 1e9),
                     "c_spiral_ff": spiral_c_diff(pi, f, cn["temp"]) * 1e15,
                     "c_pairs_f_ff": c_pairs_f * 1e15, "c_pairs_ac_ff": a["c_pairs_at_ff"][k],
                     "tail_vds_op_v": a["vds"], "tail_vdsat_op_v": a["vdss"],
                     "headroom_v": None if a["vdss"] is None else m["tail_vds_mean_v"] - a["vdss"]})
    acs_out = []
    for (c, v), a in ac.items():
        acs_out.append({"corner": c, "vdd": v, **{k: a[k] for k in ("vds", "vdss", "ids", "gmn", "gmp", "vgsn", "vgsp",
                                                                     "vout", "idd", "f_ghz", "c_pairs_ff", "g_ms")}})
    return {"runs": runs, "ac": acs_out}


def alternatives(sz: dict) -> tuple:
    """The topologies other than the design's, in TOPOLOGIES order."""
    return tuple(t for t in TOPOLOGIES if t != sz["topology"])


def run_all(sz: dict, jobs: int = JOBS, log=None, keep: Path | None = None) -> dict:
    """The design's topology (runs, ac) and each alternative (alternatives: {topology: {runs, ac}})."""
    with tempfile.TemporaryDirectory(prefix="kimcoil-core-sizing-") as tmp:
        work = Path(keep) if keep else Path(tmp)
        rec = simulate(sz, work, jobs, log=log)
        rec["alternatives"] = {t: simulate(sz, work, jobs, log=log, topology=t) for t in alternatives(sz)}
    now = datetime.datetime.now(datetime.timezone.utc)
    return {"generator": COMMAND, "date": now.strftime("%Y-%m-%d %H:%M UTC"), "ngspice": ngspice_version(),
            "design": sz, "bench": BENCH, "c_ends": {k: {"c_pf": c * 1e12, "f_ghz": f / 1e9} for k, (c, f) in C_ENDS.items()},
            **rec}


SIZE_AT = ("tt", 1.2, "c_max")  # where res_tail's resistor is sized


def size_res_tail(sz: dict, work: Path, r0: float = 88.0, rel: float = 2e-3, count: int = 8, log=None) -> dict:
    """The ideal resistor of res_tail such that its core current (= I_VDD, no IREF) at SIZE_AT equals
    nmos_tail's tail current there (I_VDD - IREF): secant on R, at most `count` transients; fails when it
    does not come within `rel`. {r_ohm, target_ma, got_ma, steps: [(r_ohm, i_ma)]}."""
    log = log or (lambda *a: None)
    base = dict(sz, topology="nmos_tail")
    ref = simulate(base, work / "size_ref", 1, only=[SIZE_AT])["runs"][0]
    if "error" in ref:
        raise ReportError(f"size_res_tail: nmos_tail at {SIZE_AT}: {ref['error']}")
    target = ref["idd_ma"] - sz["iref_ua"] / 1e3

    def current(r):
        got = simulate(dict(sz, r_tail_ohm=r), work / f"size_{r:.4f}", 1, only=[SIZE_AT], topology="res_tail")["runs"][0]
        if "error" in got:
            raise ReportError(f"size_res_tail: res_tail {r:.3f} ohm at {SIZE_AT}: {got['error']}")
        log(f"size_res_tail: {r:.3f} ohm: {got['idd_ma']:.4f} mA (target {target:.4f} mA)")
        return got["idd_ma"]

    steps = [(r0, current(r0))]
    r1 = r0 * 1.1
    steps.append((r1, current(r1)))
    while abs(steps[-1][1] / target - 1) > rel:
        if len(steps) >= count:
            raise ReportError(f"size_res_tail: {count} transients and the current is {steps[-1][1]:.4f} mA "
                              f"against {target:.4f} mA")
        (ra, ia), (rb, ib) = steps[-2], steps[-1]
        if ib == ia:
            raise ReportError("size_res_tail: the current does not move with R")
        r = rb + (target - ib) * (rb - ra) / (ib - ia)
        if not r > 0:
            raise ReportError(f"size_res_tail: the secant asks for R = {r:.3f} ohm")
        steps.append((r, current(r)))
    return {"r_ohm": steps[-1][0], "target_ma": target, "got_ma": steps[-1][1], "steps": steps}


# --- the record ----------------------------------------------------------------------------------

def _clean(x):
    """The record as JSON takes it: NaN and infinities become null."""
    if isinstance(x, float):
        return x if math.isfinite(x) else None
    if isinstance(x, dict):
        return {k: _clean(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_clean(v) for v in x]
    return x


def read_record(path) -> dict:
    return _read_record(path, "the record of the runs", COMMAND, ReportError)


def build_report(out_rst, mode: str = "run", jobs: int = JOBS, log=None, design=DESIGN) -> str:
    """Write the report. mode "run": simulate every run and write runs.json beside the report, then
    render; "record": render from the committed runs.json without simulating. Either way the record's
    sizes must be design/core_sizing.toml's (kimcoil.docs.recorded_report)."""
    sz = load_design(design)

    def same_sizes(rec, path):
        if rec.get("design") != sz:
            raise ReportError(f"{path}: the record's sizes are not {Path(design).name}'s: run {COMMAND}")

    return recorded_report(out_rst, mode, lambda: _clean(run_all(sz, jobs, log)), read_record, render, ReportError,
                           COMMAND, same_sizes)


# --- rendering -----------------------------------------------------------------------------------

_table = list_table


def _f(x, fmt):
    return "-" if x is None else format(x, fmt)


def _sz_rows(sz):
    names = {"nmos_pair": "NMOS pair, each device (sg13_lv_nmos)", "pmos_pair": "PMOS pair, each device (sg13_lv_pmos)",
             "tail": "tail (sg13_lv_nmos)", "mirror": "mirror, diode-connected (sg13_lv_nmos)"}
    rows = []
    for d in DEVICES[:4]:
        x = sz[d]
        rows.append([names[d], f"{x['w_um']:g}", f"{x['l_um']:g}", str(x["ng"]), f"{x['w_um'] / x['ng']:g}"])
    return rows


def _ok(r):
    return "error" not in r


def _worst(runs, key, pick):
    good = [r for r in runs if _ok(r)]
    return pick(good, key=lambda r: r[key]) if good else None


def _where(r):
    return f"{r['corner']} {r['vdd']:g} V {r['c_key']}"


def topology_summary(runs: list, acs: list, topology: str) -> dict:
    """The comparison figures of one topology's runs: per supply and over all, the worst I_VDD, least
    swing, worst t90 (with the run), the current source's least mean Vds - Vdsat (None without a source),
    whether rows 2 to 4 hold with the margins, whether the source holds Vdsat at the lowest supply."""
    def pick(rr):
        good = [r for r in rr if _ok(r)]
        out = {"n": len(rr), "bad": [r for r in rr if not _ok(r)],
               "i": max(good, key=lambda r: r["idd_ma"]) if good else None,
               "i_least": min(good, key=lambda r: r["idd_ma"]) if good else None,
               "sw": min(good, key=lambda r: r["swing_vpp"]) if good else None,
               "t90": max(rr, key=lambda r: r["t90_ns"]) if rr else None,
               "hr": (min(good, key=lambda r: r["headroom_v"]) if good and TAIL_DEV[topology] else None)}
        out["rows"] = bool(good) and not out["bad"] and out["i"]["idd_ma"] <= MARGIN_I_MA and \
            out["sw"]["swing_vpp"] >= MARGIN_SWING_V and out["t90"]["t90_ns"] <= MARGIN_T90_NS
        return out

    if not runs:
        raise ReportError(f"{topology}: no runs in the record")
    by = {v: pick([r for r in runs if r["vdd"] == v]) for v in sorted({r["vdd"] for r in runs})}
    allr = pick(runs)
    low = by[min(by)]
    allr["headroom_low"] = None if low["hr"] is None else low["hr"]["headroom_v"] >= 0.0
    allr["by_vdd"] = by
    return allr


def _render_topologies(rec: dict) -> list:
    sz, alts = rec["design"], rec["alternatives"]
    topo = {sz["topology"]: {"runs": rec["runs"], "ac": rec["ac"]}, **alts}
    order = [t for t in TOPOLOGIES if t in topo]
    summ = {t: topology_summary(topo[t]["runs"], topo[t]["ac"], t) for t in order}
    vlow, vhigh = min(VDDS), max(VDDS)
    L = ["6. The topologies compared", "--------------------------", ""]
    L += ["The same pairs, loads, tank and bench (sec. 1, 2) with four ways of setting the current; each run at the "
          "three corners, three supplies and both ends of C, as in sec. 4.", ""]
    rows = []
    for t in order:
        if t == "nmos_tail":
            how = (f"tail {sz['tail']['w_um']:g}/{sz['tail']['l_um']:g} um, ng {sz['tail']['ng']}; mirror "
                   f"{sz['mirror']['w_um']:g}/{sz['mirror']['l_um']:g} um, ng {sz['mirror']['ng']}; IREF "
                   f"{sz['iref_ua']:g} uA from VDD into the pin; W/L ratio {mirror_ratio(sz):g}")
        elif t == "pmos_tail":
            how = (f"sg13_lv_pmos source {sz['ptail']['w_um']:g}/{sz['ptail']['l_um']:g} um, ng {sz['ptail']['ng']}; "
                   f"diode {sz['pmirror']['w_um']:g}/{sz['pmirror']['l_um']:g} um, ng {sz['pmirror']['ng']}; IREF "
                   f"{sz['iref_ua']:g} uA sunk from the pin to VSS; W/L ratio {mirror_ratio(sz, 'ptail', 'pmirror'):g}; "
                   "PMOS pair's bulk at VDD")
        elif t == "res_tail":
            how = (f"R {sz['r_tail_ohm']:g} ohm, IDEAL (no kit resistor, no corner, no temperature coefficient: "
                   "a schematic study only); no IREF, so I_VDD carries no bias branch")
        else:
            how = "no IREF; I_VDD carries no bias branch"
        rows.append([t, TOPO_TEXT[t], how])
    L += ["Topologies (kimcoil/templates/core_sizing.sp.j2; sizes from design/core_sizing.toml).", ""]
    L += _table(["topology", "connection", "devices and bias"], rows)
    ra = [r for r in topo.get("res_tail", {}).get("runs", []) if (r["corner"], r["vdd"], r["c_key"]) == SIZE_AT]
    rn = [r for r in topo.get("nmos_tail", {}).get("runs", []) if (r["corner"], r["vdd"], r["c_key"]) == SIZE_AT]
    if ra and rn and _ok(ra[0]) and _ok(rn[0]):
        L += [f"The resistor is sized (``python -m kimcoil.docs.core_sizing --size-res-tail``, secant on R) so that "
              f"the core current at {SIZE_AT[0]} {SIZE_AT[1]:g} V {SIZE_AT[2]} equals nmos_tail's tail current there: "
              f"res_tail I_VDD {ra[0]['idd_ma']:.3f} mA against nmos_tail's I_VDD - IREF = {rn[0]['idd_ma']:.3f} - "
              f"{sz['iref_ua'] / 1e3:g} = {rn[0]['idd_ma'] - sz['iref_ua'] / 1e3:.3f} mA.", ""]

    def cell(r, key, fmt):
        return "-" if r is None else f"{r[key]:{fmt}} ({r['corner']} {r['c_key']})"

    def hcell(s_, t):
        if TAIL_DEV[t] is None:
            return "no source"
        return cell(s_["hr"], "headroom_v", "+.3f")

    L += [f"Worst figure of each topology at each supply over the three corners and both C (the runs of sec. 4 for "
          f"{sz['topology']}; core_sizing/{RUNS} 'alternatives' for the others). Margins as sec. 3: I_VDD <= "
          f"{MARGIN_I_MA:g} mA (row 2: {ROW_I_MA:g}), swing >= {MARGIN_SWING_V:g} V p-p (row 3: {ROW_SWING_V:g}), "
          f"t90 <= {MARGIN_T90_NS:g} ns (row 4: {ROW_T90_NS:g}). Source margin: the current source's mean Vds - "
          "Vdsat (sec. 1 row 13; pmos_tail: VDD - v(tail) against the PMOS's vdss).", ""]
    rows = []
    for v in VDDS:
        for t in order:
            x = summ[t]["by_vdd"].get(v)
            if x is None:
                continue
            rows.append([t, f"{v:g}", cell(x["i"], "idd_ma", ".3f"), cell(x["sw"], "swing_vpp", ".3f"),
                         cell(x["t90"], "t90_ns", ".1f"), hcell(x, t), "yes" if x["rows"] else "no"])
    L += _table(["topology", "VDD (V)", "worst I_VDD (mA)", "least swing (V p-p)", "worst t90 (ns)",
                 "least source Vds - Vdsat (V)", "rows 2-4 with margin"], rows)

    rows = []
    for t in order:
        x = summ[t]
        hl = ("no source" if x["headroom_low"] is None else
              f"{'yes' if x['headroom_low'] else 'no'} ({x['by_vdd'][vlow]['hr']['headroom_v']:+.3f} V)")
        rows.append([t, cell(x["i"], "idd_ma", ".3f").replace(" (", f" ({'' if x['i'] is None else _vtag(x['i'])}", 1),
                     cell(x["i_least"], "idd_ma", ".3f").replace(" (", f" ({'' if x['i_least'] is None else _vtag(x['i_least'])}", 1),
                     cell(x["sw"], "swing_vpp", ".3f").replace(" (", f" ({'' if x['sw'] is None else _vtag(x['sw'])}", 1),
                     cell(x["t90"], "t90_ns", ".1f").replace(" (", f" ({_vtag(x['t90'])}", 1),
                     "yes" if x["rows"] else "no", hl])
    L += [f"Over every corner, supply and C ({len(topo[order[0]]['runs'])} runs each):", ""]
    L += _table(["topology", "worst I_VDD (mA)", "least I_VDD (mA)", "least swing (V p-p)", "worst t90 (ns)",
                 "rows 2-4 with margin",
                 f"source above Vdsat at {vlow:g} V (least margin)"], rows)
    for t in order:
        if summ[t]["bad"]:
            L += [f"{t}: runs without a figure: " + "; ".join(f"{_where(r)}: {r['error']}" for r in summ[t]["bad"])
                  + ".", ""]

    # the choice
    hold = [t for t in order if summ[t]["rows"]]
    fail = [t for t in order if not summ[t]["rows"]]
    src_low = [t for t in order if summ[t]["headroom_low"] is not None]
    good = [t for t in hold if summ[t]["headroom_low"] in (True, None)]
    chosen = sz["topology"]

    def why_fail(t):
        x, out = summ[t], []
        if x["bad"]:
            out.append(f"{len(x['bad'])} run(s) without a figure")
        if x["i"] and x["i"]["idd_ma"] > MARGIN_I_MA:
            n = sum(1 for r in topo[t]["runs"] if _ok(r) and r["idd_ma"] > ROW_I_MA)
            out.append(f"I_VDD up to {x['i']['idd_ma']:.3f} mA ({_where(x['i'])}), {n} of {x['n']} runs above row 2's "
                       f"{ROW_I_MA:g} mA, at ff {vhigh:g} V up to "
                       f"{max(r['idd_ma'] for r in topo[t]['runs'] if _ok(r) and r['corner'] == 'ff' and r['vdd'] == vhigh):.3f} mA")
        if x["sw"] and x["sw"]["swing_vpp"] < MARGIN_SWING_V:
            out.append(f"swing down to {x['sw']['swing_vpp']:.3f} V p-p ({_where(x['sw'])})"
                       + (f", below row 3's {ROW_SWING_V:g} V" if x["sw"]["swing_vpp"] < ROW_SWING_V else ""))
        if x["t90"]["t90_ns"] > MARGIN_T90_NS:
            why = x["t90"].get("t90_reason")
            out.append(f"t90 {x['t90']['t90_ns']:.1f} ns ({_where(x['t90'])}" + (f": {why})" if why else ")"))
        return f"{t} ({'; '.join(out)})"

    P = []
    if fail:
        P.append("Rows 2 to 4 with the margins of sec. 3 do not hold for " + ", ".join(why_fail(t) for t in fail) + ".")
    if src_low:
        def stack(t):
            st = [a["vgsn"] + abs(a["vgsp"]) for a in topo[t]["ac"] if a["vdd"] == vlow]
            return f"{min(st):.3f} to {max(st):.3f} V"
        P.append(f"Of the topologies with a current source, " + ", ".join(
            f"{t} runs {'above' if summ[t]['headroom_low'] else 'below'} Vdsat at {vlow:g} V (least "
            f"{summ[t]['by_vdd'][vlow]['hr']['headroom_v']:+.3f} V, {_where(summ[t]['by_vdd'][vlow]['hr'])})"
            for t in src_low) + f": at the bias point the stack Vgs_n + Vsg_p takes " + ", ".join(
            f"{stack(t)} ({t})" for t in src_low) + f" of {vlow:g} V, whichever rail the source sits on.")
    if chosen in good and summ[chosen]["headroom_low"] in (True, None):
        P.append(f"{chosen} holds rows 2 to 4 with margin and keeps its source above Vdsat at {vlow:g} V: kept.")
    elif any(summ[t]["headroom_low"] in (True, None) for t in good):
        g = [t for t in good if summ[t]["headroom_low"] in (True, None)]
        P.append(f"{', '.join(g)} hold(s) rows 2 to 4 with margin and headroom at {vlow:g} V while the design's "
                 f"{chosen} does not: design/core_sizing.toml [core] topology is to be changed and the run repeated.")
    else:
        P.append(f"No topology holds rows 2 to 4 with margin and keeps a current source above Vdsat at {vlow:g} V.")
        if chosen in hold:
            others = [t for t in hold if t != chosen]
            cost = ""
            if "pmos_tail" in others and chosen == "nmos_tail":
                a, b = summ["nmos_tail"], summ["pmos_tail"]
                cost = (f" pmos_tail, which also holds the rows, gains no headroom ({b['by_vdd'][vlow]['hr']['headroom_v']:+.3f} "
                        f"against {a['by_vdd'][vlow]['hr']['headroom_v']:+.3f} V at {vlow:g} V), starts slower (worst t90 "
                        f"{b['t90']['t90_ns']:.1f} against {a['t90']['t90_ns']:.1f} ns) and wants a source of "
                        f"{sz['ptail']['w_um']:g} um against {sz['tail']['w_um']:g} um for a like Vdsat; it swings more "
                        f"at the least ({b['sw']['swing_vpp']:.3f} against {a['sw']['swing_vpp']:.3f} V p-p) and draws "
                        f"less at the most ({b['i']['idd_ma']:.3f} against {a['i']['idd_ma']:.3f} mA), both inside the "
                        f"margins either way.")
            P.append(f"Kept: {chosen} (design/core_sizing.toml [core] topology), the source below Vdsat at {vlow:g} V "
                     f"acting there as a resistor tail, because it holds rows 2 to 4 with margin at every corner, "
                     f"supply and C and still limits the current where it saturates (worst I_VDD "
                     f"{summ[chosen]['i']['idd_ma']:.3f} mA, {_where(summ[chosen]['i'])}; at ff {vhigh:g} V "
                     f"{max(r['idd_ma'] for r in topo[chosen]['runs'] if _ok(r) and r['corner'] == 'ff' and r['vdd'] == vhigh):.3f} mA)."
                     + cost)
        else:
            P.append(f"The design's {chosen} does not hold the rows either; no choice is made by this run.")
    P.append(f"Run: this generator, {rec['date']}.")
    L += ["Choice. " + " ".join(P), ""]

    # every run of the alternatives
    rows = []
    for t in order:
        if t == sz["topology"]:
            continue
        for r in topo[t]["runs"]:
            if not _ok(r):
                rows.append([t, r["corner"], f"{r['vdd']:g}", r["c_key"], "-", "-", "-", "-", "-", f"{r['t90_ns']:.1f}"])
                continue
            rows.append([t, r["corner"], f"{r['vdd']:g}", r["c_key"], f"{r['f_ghz']:.4f}", f"{r['swing_vpp']:.3f}",
                         f"{r['idd_ma']:.3f}", _f(r["tail_vds_mean_v"], ".3f"), _f(r["headroom_v"], "+.3f"),
                         f"{r['t90_ns']:.1f}"])
    L += ["Every run of the alternatives (figures as sec. 1 rows 9 to 13; tail V: the source's mean |Vds|, or the "
          "resistor's mean drop; '-' where the topology has none).", ""]
    L += _table(["topology", "corner", "VDD (V)", "C", "f (GHz)", "swing (V p-p)", "I_VDD (mA)", "tail V mean (V)",
                 "Vds - Vdsat (V)", "t90 (ns)"], rows)
    rows = []
    for t in order:
        if t == sz["topology"]:
            continue
        for a in topo[t]["ac"]:
            rows.append([t, a["corner"], f"{a['vdd']:g}", _f(a["vds"], ".3f"), _f(a["vdss"], ".3f"),
                         _f(None if a["ids"] is None else abs(a["ids"]) * 1e3, ".3f"), f"{a['idd'] * 1e3:.3f}",
                         f"{a['vgsn']:.3f}", f"{abs(a['vgsp']):.3f}", f"{a['vgsn'] + abs(a['vgsp']):.3f}"])
    L += ["Bias points of the alternatives (.op of the ac deck, no oscillation). Source: the PMOS source's |Vds| "
          "and vdss as PSP reports them, or the resistor's drop; I_tail: the source's current (res_tail: drop / R); "
          "I_VDD: the supply's, which for pmos_tail also carries IREF.", ""]
    L += _table(["topology", "corner", "VDD (V)", "op source V (V)", "Vdsat (V)", "op I_tail (mA)", "op I_VDD (mA)",
                 "op Vgs NMOS (V)", "op Vsg PMOS (V)", "Vgs_n + Vsg_p (V)"], rows)
    return L


def _vtag(r):
    return f"{r['vdd']:g} V "


def render(rec: dict) -> str:
    try:
        return _render(rec)
    except (KeyError, TypeError, IndexError) as e:
        raise ReportError(f"the record lacks or garbles {e}: regenerate with {COMMAND}") from None


def _render(rec: dict) -> str:
    sz, bench, runs, acs = rec["design"], rec["bench"], rec["runs"], rec["ac"]
    c_load_diff = bench["c_load_ff"] / 2.0
    L = []
    title = "Core sizing: the complementary LC VCO core, schematic run"
    L += [title, "=" * len(title), ""]
    L += [f"Generated by ``{rec['generator']}``; do not edit by hand. ``python -m kimcoil.docs.core_sizing --record "
          "doc/reports/core_sizing.rst`` renders this page again from the record without simulating.", ""]
    alts = rec["alternatives"]
    L += [f"Run: this generator, {rec['date']}, {rec['ngspice']}, {len(runs)} transients and {len(acs)} bias-point "
          f"and .ac runs of the design's topology ({sz['topology']}) and as many of each of {len(alts)} alternatives "
          f"({', '.join(alts)}; sec. 6), one thread a run, up to {JOBS} at once; every figure of every run in "
          f"core_sizing/{RUNS}. Sizes from design/core_sizing.toml. Waveform figures by kimcoil.measure.osc.", ""]
    L += ["This is the sizing run of architecture sec. 9 (\"Sizing order\"): the spiral's pi, an ideal capacitance "
          "for the bank, the kit's MOS models. It is not a sign-off; the rows of vco.limits.toml bind on the "
          "extracted core.", ""]

    # 1 bench
    L += ["1. The bench", "------------", ""]
    L += ["Deck: kimcoil/templates/core_sizing.sp.j2 (mode tran: start-up transient; mode ac: bias point and the "
          "core's differential admittance with the tank removed).", ""]
    cends = rec["c_ends"]
    rows = [
        ["1", "corners", "tt 27 C (mos_tt, res typ, cap typ); ss 85 C (mos_ss, res wcs, cap wcs); ff -40 C "
         "(mos_ff, res bcs, cap bcs): vco.limits.toml; MOS from the kit's cornerMOSlv.lib"],
        ["2", "supply", "VDD 1.1, 1.2, 1.3 V at each corner"],
        ["3", "tank spiral", "spiral_tank's pi over its shield (kimcoil.model.pi_elements at the corner's res and cap "
         "corner, design/spiral_tank.toml built in memory; kimcoil.netlist.pi_subckt); its temperature through "
         ".temp (tc1 on every R); shield node at VSS. L at 2.4 GHz 1.449 nH, Q 17.3 at tt (*Model report: "
         "spiral_tank*, sec. 2)"],
        ["4", "bank stand-in", f"an ideal differential C, {cends['c_min']['c_pf']:g} pF (c_min) and "
         f"{cends['c_max']['c_pf']:g} pF (c_max): the whole tank's C at {cends['c_min']['f_ghz']:g} and "
         f"{cends['c_max']['f_ghz']:g} GHz (*Release 2 primitives*, sec. 2), less nothing; "
         "x0.9 at ff (cap bcs), x1.1 at ss (cap wcs)"],
        ["5", "loads", f"{bench['c_load_ff']:g} fF from each output to VSS ({c_load_diff:g} fF differential)"],
        ["6", "bias", f"IREF {sz['iref_ua']:g} uA, an ideal source from VDD into the IREF pin (the bench's, "
         "outside the block); its current is counted in the supply current"],
        ["7", "start-up", f"VDD and IREF ramp from 0 in {bench['t_ramp_ns']:g} ns; at {bench['t_kick_ns']:g} ns "
         f"a differential kick: a current pulse OUTN to OUTP of charge {bench['kick_uv']:g} uV x the ideal C "
         f"({bench['kick_edge_ps']:g} ps edges, {bench['kick_flat_ps']:g} ps top); no other asymmetry"],
        ["8", "transient", f"0 to {bench['tstop_ns']:g} ns (3 x the row's 100 ns), time step at most "
         f"{bench['tstep_ps']:g} ps, reltol 1e-4, trapezoidal; v(OUTP), v(OUTN), v(tail), i(VDD) to a binary raw file"],
        ["9", "frequency", "rising zero crossings of OUTP-OUTN, interpolated; the last two 6-period windows "
         "within 0.5 MHz or no figure; f over both (12 periods)"],
        ["10", "swing", "the least p-p of OUTP-OUTN over each of the last 10 periods (peaks by parabola)"],
        ["11", "supply current", "mean of the VDD source's current over the 12 whole periods of row 9 "
         "(IREF branch included)"],
        ["12", "t90", "from t = 0 (switch-on) to the first |OUTP-OUTN| >= 90 % of the steady amplitude (mean "
         "half p-p of the last 10 periods); 1e4 ns when dead, when those periods spread more than 1 %, when the "
         "steady p-p is below 0.8 V, or when |OUTP-OUTN| exceeds 1 mV within half a period of the kick"],
        ["13", "tail headroom", "Vds of the tail: mean of v(tail) over row 9's periods, and its least; Vdsat: "
         "the PSP device's vdss (@n.xc.xmt.nsg13_lv_nmos[vdss]) by .op at the bias point of the ac deck; "
         "margin = mean Vds - vdss"],
        ["14", "pairs' C", "(a) from the oscillation frequency: C_pairs = -Im(Y_spiral,diff(f))/(2 pi f) - C_ideal - "
         "C_load/2, Y of the pi in closed form (kimcoil.model.y_matrix) at the corner's temperature, i.e. the tank's "
         "Im(Y) is zero at f; (b) by .ac of the core with the tank removed: OUTP and OUTN held by two sources "
         f"at one node (the inductor's DC short), +-0.5 V ac, C = Im(Y_diff)/(2 pi f) - C_load/2, "
         f"{bench['ac_points']:g} points {bench['ac_f1_ghz']:g} to {bench['ac_f2_ghz']:g} GHz, read at the run's f"],
    ]
    L += _table(["#", "item", "condition"], rows)

    # 2 sizes
    L += ["2. Chosen sizes", "---------------", ""]
    L += [f"Topology: {sz['topology']} (PMOS cross-coupled pair, sources at VDD; NMOS cross-coupled pair; drains on "
          "OUTP, OUTN; the NMOS pair's sources on the tail, a sg13_lv_nmos mirrored from a diode-connected "
          "sg13_lv_nmos fed by IREF). Bulk: PMOS at VDD, NMOS at VSS. W is the total width over the fingers.", ""]
    L += _table(["device", "W (um)", "L (um)", "ng", "W a finger (um)"], _sz_rows(sz))
    L += [f"IREF {sz['iref_ua']:g} uA; tail / mirror W/L = {mirror_ratio(sz):g}: "
          f"{sz['iref_ua'] * mirror_ratio(sz) / 1000:g} mA in the tail when it saturates.", ""]

    # 3 margins
    L += ["3. Rows and margins", "-------------------", ""]
    bad = [r for r in runs if not _ok(r)]
    wi = _worst(runs, "idd_ma", max)
    ws = _worst(runs, "swing_vpp", min)
    wt = max(runs, key=lambda r: r["t90_ns"])
    rows = [
        ["2", "core_current (mA), bias included", f"<= {ROW_I_MA:g}", f"<= {MARGIN_I_MA:g}",
         _f(wi and wi["idd_ma"], ".3f"), wi and _where(wi) or "-",
         "yes" if wi and not bad and wi["idd_ma"] <= MARGIN_I_MA else "no"],
        ["3", "swing (V diff. p-p), least", f">= {ROW_SWING_V:g}", f">= {MARGIN_SWING_V:g}",
         _f(ws and ws["swing_vpp"], ".3f"), ws and _where(ws) or "-",
         "yes" if ws and not bad and ws["swing_vpp"] >= MARGIN_SWING_V else "no"],
        ["4", "startup t90 (ns)", f"<= {ROW_T90_NS:g}", f"<= {MARGIN_T90_NS:g}", f"{wt['t90_ns']:.1f}", _where(wt),
         "yes" if wt["t90_ns"] <= MARGIN_T90_NS else "no"],
    ]
    L += [f"Worst figure of the {len(runs)} runs against each row (vco.limits.toml) and the margin this sizing holds "
          "itself to.", ""]
    L += _table(["row", "figure", "limit", "margin held", "worst", "where", "margin holds"], rows)
    if bad:
        L += ["Runs without a figure: " + "; ".join(f"{_where(r)}: {r['error']}" for r in bad) + ".", ""]

    # 4 all runs
    L += ["4. Every run", "------------", ""]
    rows = []
    for r in runs:
        if not _ok(r):
            rows.append([r["corner"], f"{r['vdd']:g}", r["c_key"], f"{r['c_ideal_pf']:.4f}", "-", "-", "-", "-", "-",
                         "-", f"{r['t90_ns']:.1f}", "-"])
            continue
        rows.append([r["corner"], f"{r['vdd']:g}", r["c_key"], f"{r['c_ideal_pf']:.4f}", f"{r['f_ghz']:.4f}",
                     f"{abs(r['f_last_ghz'] - r['f_first_ghz']) * 1e3:.3f}", f"{r['swing_vpp']:.3f}",
                     f"{r['idd_ma']:.3f}", f"{r['tail_vds_mean_v']:.3f}", f"{r['headroom_v']:+.3f}",
                     f"{r['t90_ns']:.1f}", f"{r['kick_seen_uv']:.0f}"])
    L += ["f: over the last 12 periods; df: the two 6-period windows apart; kick: the largest |OUTP-OUTN| within half "
          "a period of the kick's end (the kick and the first growth).", ""]
    L += _table(["corner", "VDD (V)", "C", "C_ideal (pF)", "f (GHz)", "df (MHz)", "swing (V p-p)", "I_VDD (mA)",
                 "tail Vds mean (V)", "Vds - Vdsat (V)", "t90 (ns)", "kick (uV)"], rows)

    # 5 headroom
    L += ["5. Tail headroom", "----------------", ""]
    rows = []
    for a in acs:
        rr = [r for r in runs if r["corner"] == a["corner"] and r["vdd"] == a["vdd"] and _ok(r)]
        tr = ", ".join(f"{r['c_key']} {r['tail_vds_mean_v']:.3f} / {r['tail_vds_min_v']:.3f}" for r in rr)
        rows.append([a["corner"], f"{a['vdd']:g}", f"{a['vds']:.3f}", f"{a['vdss']:.3f}", f"{a['vds'] - a['vdss']:+.3f}",
                     tr, f"{a['ids'] * 1e3:.3f}", f"{a['vgsn']:.3f}", f"{abs(a['vgsp']):.3f}"])
    L += ["Bias point (.op of the ac deck, no oscillation) and the transient's mean / least v(tail) over the last 12 "
          "periods. Vdsat is PSP's vdss of the tail at the bias point; Vsg PMOS is the magnitude PSP reports.", ""]
    L += _table(["corner", "VDD (V)", "op Vds (V)", "Vdsat (V)", "op Vds - Vdsat (V)", "tran Vds mean / least (V)",
                 "op I_tail (mA)", "op Vgs NMOS (V)", "op Vsg PMOS (V)"], rows)
    low = [a for a in acs if a["vdd"] == min(VDDS)]
    good = [r for r in runs if _ok(r)]
    below = [r for r in good if r["headroom_v"] < 0]
    thin = [r for r in good if 0 <= r["headroom_v"] < MARGIN_HEADROOM_V]
    low_tr = [r for r in good if r["vdd"] == min(VDDS)]
    if low_tr:
        worst = min(low_tr, key=lambda r: r["headroom_v"])
        L += [f"At VDD {min(VDDS):g} V the tail's mean Vds is {min(r['tail_vds_mean_v'] for r in low_tr):.3f} to "
              f"{max(r['tail_vds_mean_v'] for r in low_tr):.3f} V against a Vdsat of {min(a['vdss'] for a in low):.3f} "
              f"to {max(a['vdss'] for a in low):.3f} V (least margin {worst['headroom_v']:+.3f} V, {_where(worst)}); the "
              f"stack Vgs_n + Vsg_p at the bias point takes {min(a['vgsn'] + abs(a['vgsp']) for a in low):.3f} to "
              f"{max(a['vgsn'] + abs(a['vgsp']) for a in low):.3f} V of it.", ""]
    L += [f"Runs with the tail below Vdsat (mean Vds - Vdsat < 0): {len(below)} of {len(good)}"
          + (": " + ", ".join(f"{_where(r)} {r['headroom_v']:+.3f} V" for r in below) if below else "") + ". "
          f"Runs within {MARGIN_HEADROOM_V:g} V of it: {len(thin)}"
          + (": " + ", ".join(f"{_where(r)} {r['headroom_v']:+.3f} V" for r in thin) if thin else "") + ".", ""]
    if below:
        L += ["A saturated tail source is not had at every corner and supply with these pairs: where it is below "
              "Vdsat the tail works as a resistor tail, the current set by the pairs' stack; where it saturates "
              "(the higher supplies) it limits the current. The tail is kept because rows 2 to 4 hold with the "
              "stated margins in every run (sec. 3, 4), the current spread over corners and supply staying inside "
              "row 2's margin. The pushing row (6), which a tail below Vdsat loads, is not run here. The "
              "alternatives (tail at the top, no tail, a resistor tail) are compared in sec. 6.", ""]

    # 6 topologies
    L += _render_topologies(rec)

    # 6 frequencies at the ideal C
    L += ["7. Frequency at the band plan's C, less nothing", "-" * 47, ""]
    rows = []
    for r in runs:
        if _ok(r):
            f_plan = 1.0 / (2 * math.pi * math.sqrt(L_BAND_NH * 1e-9 * r["c_ideal_pf"] * 1e-12)) / 1e9
            rows.append([r["corner"], f"{r['vdd']:g}", r["c_key"], f"{r['c_ideal_pf']:.4f}", f"{f_plan:.4f}",
                         f"{r['f_ghz']:.4f}", f"{100 * (r['f_ghz'] / f_plan - 1):+.2f}"])
    L += ["The ideal C at the band plan's figures with nothing taken off for the pairs, spiral and loads; "
          f"f_plan = 1/(2 pi sqrt(L C_ideal)) with L = {L_BAND_NH:g} nH. The shift is what the pairs, the spiral's "
          "own C and the loads take; the bank's share then follows as C_bank = C_tank - C_pairs - C_spiral - C_load/2.", ""]
    L += _table(["corner", "VDD (V)", "C", "C_ideal (pF)", "f_plan (GHz)", "f run (GHz)", "f / f_plan - 1 (%)"], rows)

    # 7 pairs' C
    L += ["8. The pairs' capacitance seen by the tank", "-" * 42, ""]
    rows = []
    for r in runs:
        if _ok(r):
            rows.append([r["corner"], f"{r['vdd']:g}", r["c_key"], f"{r['f_ghz']:.4f}", f"{r['l_eff_nh']:.4f}",
                         f"{r['c_spiral_ff']:.1f}", f"{r['c_pairs_f_ff']:.1f}", f"{r['c_pairs_ac_ff']:.1f}",
                         f"{100 * (r['c_pairs_f_ff'] / r['c_pairs_ac_ff'] - 1):+.1f}"])
    L += ["Differential C of both pairs (loads taken off), by the two methods of sec. 1 row 14: (a) from the "
          "oscillation frequency (large signal, averaged over the swing), (b) by .ac at the bias point (small "
          "signal). L_eff: the pi's series L at f and the corner's temperature; C_spiral: the pi's own differential "
          "C at f (Cs and the shunt).", ""]
    L += _table(["corner", "VDD (V)", "C", "f (GHz)", "L_eff (nH)", "C_spiral (fF)", "C_pairs (a) (fF)",
                 "C_pairs (b) (fF)", "(a)/(b) - 1 (%)"], rows)
    ref = [r for r in runs if r["corner"] == "tt" and r["vdd"] == 1.2 and r["c_key"] == "c_max" and _ok(r)]
    if ref:
        r = ref[0]
        ct = (r["c_ideal_pf"] * 1e3 + r["c_spiral_ff"] + r["c_pairs_ac_ff"] + c_load_diff) * 1e-15
        fh = 1.0 / (2 * math.pi * math.sqrt(r["l_eff_nh"] * 1e-9 * ct)) / 1e9
        L += ["Check at tt 1.2 V, c_max (tests/test_core_sizing.py): the oscillation frequency against "
              "1/(2 pi sqrt(L_eff C_total)) with C_total = C_ideal + C_spiral + C_pairs (b) + C_load/2 = "
              f"{r['c_ideal_pf'] * 1e3:.1f} + {r['c_spiral_ff']:.1f} + {r['c_pairs_ac_ff']:.1f} + {c_load_diff:g} = "
              f"{ct * 1e15:.1f} fF and L_eff {r['l_eff_nh']:.4f} nH: {fh:.4f} GHz against the run's "
              f"{r['f_ghz']:.4f} GHz ({100 * (r['f_ghz'] / fh - 1):+.2f} %; a factor 2 in C_pairs moves it "
              f"{100 * (math.sqrt(ct / (ct + r['c_pairs_ac_ff'] * 1e-15)) - 1):+.1f} %). The two methods of C_pairs "
              f"there: {r['c_pairs_f_ff']:.1f} and {r['c_pairs_ac_ff']:.1f} fF.", ""]

    # 8 left
    L += ["9. What was not run", "-------------------", ""]
    L += ["- The extracted core, the bank, its switches and the tank wiring: none is drawn yet (architecture sec. 7 "
          "order); every row binds there.",
          "- Mismatch, pushing (row 6) and phase noise: not in this run.",
          "- Of the alternatives (sec. 6): the resistor tail only as an ideal resistor (no kit resistor, its corners "
          "and temperature coefficient not run); the tail at the top only with the PMOS pair's bulk at VDD (an "
          "n-well at the pair's sources, which takes off its body effect, not run); none of them against pushing "
          "or phase noise, on which the tail's place and type bear.",
          "- Gate-oxide stress at the largest swing (each output swings beyond the rails at ff 1.3 V): not assessed.",
          "- The crossing corners of architecture sec. 9 (slow MOS at -40 C, fast MOS at 85 C, MOS against "
          "passives the other way round): not run.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--size-res-tail"]:
        try:
            with tempfile.TemporaryDirectory(prefix="kimcoil-core-sizing-") as tmp:
                got = size_res_tail(load_design(), Path(tmp), log=lambda *a: print("kimcoil.docs.core_sizing:", *a,
                                                                                   file=sys.stderr))
        except KimcoilError as e:
            print(f"kimcoil.docs.core_sizing: {e}", file=sys.stderr)
            return 1
        print(f"r_ohm = {got['r_ohm']:.1f}  # {got['got_ma']:.4f} mA against nmos_tail's tail {got['target_ma']:.4f} mA")
        return 0
    return report_main(argv, "kimcoil.docs.core_sizing", build_report)


if __name__ == "__main__":
    sys.exit(main())
