"""Bank sizing report: the VCO bank's unit switch, bias resistors, unit and fixed capacitance sized on
figures (architecture secs. 7 and 9; design review R16, R17). Schematic level, the kit's models; not a
sign-off.

    python -m kimcoil.docs.bank_sizing doc/reports/bank_sizing.rst           (simulate, record, render)
    python -m kimcoil.docs.bank_sizing --record doc/reports/bank_sizing.rst  (render the committed record)

Sizes from design/capbank4.toml [sizing]. One ngspice run a corner (tt 27 C, ss 85 C, ff -40 C; MOS, cap
and res corner as vco.limits.toml), one thread, nothing random: .op and one .ac point at 2.4 GHz of every
bit's slice (TP -[2^k cap_cmim]- BP -[2^k unit switches]- BN -[2^k cap_cmim]- TN, rppd from BP and BN to
VSS), on and off, with and without the bias resistors, the fixed pairs, and the unit switch at each
candidate width. The slices are linear at the .ac point and lie in parallel in the bank, so a code's
admittance is the sum of its bits' (kimcoil/templates/bank_sizing.sp.j2). The tank's other parts come from
the committed records of the pairs (doc/reports/pairs/runs.json, extracted, c_diff_ff) and of the core
sizing run (doc/reports/core_sizing/runs.json: the spiral's L_eff and own C at 1.2 V, both ends of the
band), the spiral's loss from kimcoil.model (spiral_tank's pi at the corner). Every figure in
doc/reports/bank_sizing/runs.json; build_report(path, "record") renders from it without simulating.
"""

from __future__ import annotations

import datetime
import json
import math
import sys
import tempfile
import tomllib
from pathlib import Path

import jinja2

from .. import KimcoilError
from . import list_table, ngspice_version, run_kit_deck, read_record as _read_record, recorded_report, report_main

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "capbank4.toml"
PAIRS_RECORD = ROOT / "doc" / "reports" / "pairs" / "runs.json"
CORE_RECORD = ROOT / "doc" / "reports" / "core_sizing" / "runs.json"
TEMPLATE = "bank_sizing.sp.j2"
COMMAND = "python -m kimcoil.docs.bank_sizing doc/reports/bank_sizing.rst"
RUNS = "runs.json"

CORNERS = {"tt": {"mos": "tt", "temp": 27.0, "res": "typ", "cap": "typ", "c_scale": 1.0},
           "ss": {"mos": "ss", "temp": 85.0, "res": "wcs", "cap": "wcs", "c_scale": 1.1},
           "ff": {"mos": "ff", "temp": -40.0, "res": "bcs", "cap": "bcs", "c_scale": 0.9}}
VDD = 1.2
F_HZ = 2.4e9
BITS = 4
# the kit's models (capacitors_mod.lib cmim_core, cornerCAP.lib; resistors_mod.lib rppd, cornerRES.lib)
CAP_AREA_FF_UM2 = 1.5
CAP_PERI_FF_UM = 0.04
RSH_RPPD = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_KAPPA, RPPD_PS_UM, RPPD_XW_UM, RPPD_DW_UM, RPPD_RZSPEC = 1.85, 0.18, 0.006, 0.006, 35e-6
RPPD_W_MIN_UM = 0.5  # Rppd.a, the kit's rule file
# capbank4_array's extracted bottom-plate wiring to VSS, BPk (fF), every corner, as its first extraction
# read it, under the no-fill boxes the tiler then drew (*capbank4_array: the MIM array alone,
# characterised*, sec. 2, first run): Magic read them about 125 fF low; the switched bank's trimmed
# tracks read 18.7, 26.0, 38.8, 77.6 fF (*capbank4: the switched bank*, the extraction of
# 2026-12-25). This study is to run again on those (signoff/pending brief:r2:switches:fixed-cap).
C_WIRE_FF = (14.317, 16.315, 20.312, 28.305)
# the tank's other parts
C_LOAD_FF = 5.0          # each output 10 fF to VSS: 5 fF differential (core sizing bench)
# row 1 (vco.limits.toml) and the band plan's margin (architecture secs. 6a, 9)
F_MIN_ROW, F_MAX_ROW = 2.30e9, 2.55e9
L_ERR = 0.03             # the model's L error against silicon, either way
BENCH_ERR_HZ = 2e6       # the tune bench's frequency error
BAND_TT = (2.145e9, 2.715e9)
L_BAND_NH = 1.449
# the choices
Q_SW_MIN = 40.0          # the unit switch's Q at tt, on
LOSS_MAX = 0.05          # the bias resistors' loss against the tank's, every code and corner
SW_CAND_NG = (5, 7, 9, 11, 13)   # unit switch candidates: fingers of the design's finger width
R_CAND_L_UM = tuple(float(x) for x in range(10, 61))  # R_0 candidates: l of the design's w, b
F_CAND = tuple(range(0, 21, 2))  # fixed pairs, even
OP_VARS = ("gds", "vgs", "cgg", "cgdol", "cgsol", "cjd", "cjs")


class ReportError(KimcoilError):
    pass


# --- the design ----------------------------------------------------------------------------------

def load_design(path=DESIGN) -> dict:
    """[sizing] of design/capbank4.toml: {side_um, fixed_pairs, sw_l_um, sw_ng, sw_wf_um, wiring_ff,
    r: [{w_um, l_um, b, m}] a bit}. Refuses a missing or garbled file, a field out of range, and bias
    resistors that are not R_0 / 2^k."""
    path = Path(path)
    try:
        d = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: the bank's sizes are missing") from None
    except tomllib.TOMLDecodeError as e:
        raise ReportError(f"{path}: not TOML: {e}") from None
    try:
        s = d["sizing"]
        out = {"side_um": float(s["unit_side_um"]), "fixed_pairs": int(s["fixed_pairs"]),
               "sw_l_um": float(s["switch_l_um"]), "sw_ng": int(s["switch_fingers"]),
               "sw_wf_um": float(s["switch_finger_w_um"]), "wiring_ff": float(s["wiring_allowance_ff"]),
               "r": [{"w_um": float(s[f"r{k}"]["w_um"]), "l_um": float(s[f"r{k}"]["l_um"]),
                      "b": int(s[f"r{k}"]["b"]), "m": int(s[f"r{k}"]["m"])} for k in range(BITS)]}
    except KeyError as e:
        raise ReportError(f"{path}: [sizing] has no {e}") from None
    except (TypeError, ValueError) as e:
        raise ReportError(f"{path}: [sizing]: {e}") from None
    if not (1.14 <= out["side_um"] <= 75.0) or abs(out["side_um"] * 100 - round(out["side_um"] * 100)) > 1e-6:
        raise ReportError(f"{path}: unit_side_um {out['side_um']}: 1.14 to 75 um (MIM.a, MIM.g) on the 0.01 um step")
    if out["fixed_pairs"] < 0 or out["fixed_pairs"] % 2:
        raise ReportError(f"{path}: fixed_pairs {out['fixed_pairs']}: an even count, 0 or more")
    if not (out["sw_ng"] >= 1 and out["sw_wf_um"] >= 0.15 and out["sw_l_um"] >= 0.13):
        raise ReportError(f"{path}: switch {out['sw_ng']} x {out['sw_wf_um']} um, L {out['sw_l_um']} um: out of range")
    if not out["wiring_ff"] >= 0:
        raise ReportError(f"{path}: wiring_allowance_ff {out['wiring_ff']} must be 0 or more")
    r0 = rppd_ohm(out["r"][0], "typ")
    for k, r in enumerate(out["r"]):
        if r["w_um"] < RPPD_W_MIN_UM or r["l_um"] <= 0 or r["b"] < 0 or r["m"] < 1:
            raise ReportError(f"{path}: r{k} w {r['w_um']} um (Rppd.a {RPPD_W_MIN_UM} um), l {r['l_um']} um, "
                              f"b {r['b']}, m {r['m']}: out of range")
        if abs(rppd_ohm(r, "typ") * 2 ** k / r0 - 1) > 5e-3:
            raise ReportError(f"{path}: r{k} is {rppd_ohm(r, 'typ'):.0f} ohm, not R_0 / 2^{k} = {r0 / 2 ** k:.0f} ohm")
    return out


def sw_w_um(sz: dict) -> float:
    return sz["sw_ng"] * sz["sw_wf_um"]


def mim_c_ff(side_um: float, scale: float = 1.0) -> float:
    """One cap_cmim of side x side um by the kit's model: area term scaled by the corner, CJSW not."""
    return CAP_AREA_FF_UM2 * side_um ** 2 * scale + CAP_PERI_FF_UM * 4 * side_um


def rppd_ohm(r: dict, res: str, temp: float = 27.0) -> float:
    """rppd's DC resistance by the kit's model (resistors_mod.lib): rsh leff / (w + 2 dw) (tc1 170e-6,
    tc2 0.4e-6) + two heads of rzspec / w (tc1rc -950e-6), m in parallel; leff = (b+1) l + (2/kappa weff +
    ps) b; temperatures from 27 C."""
    w, l, b = r["w_um"] * 1e-6, r["l_um"] * 1e-6, r["b"]
    weff = w + RPPD_DW_UM * 1e-6
    leff = (b + 1) * l + (2 / RPPD_KAPPA * weff + RPPD_PS_UM * 1e-6) * b
    dt = temp - 27.0
    body = RSH_RPPD[res] * leff / (weff + RPPD_XW_UM * 1e-6) * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
    return (body + 2 * RPPD_RZSPEC / w * (1 - 950e-6 * dt)) / r["m"]


# --- the deck ------------------------------------------------------------------------------------

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(__file__).resolve().parents[1] / "templates")),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _r(r):
    return {"w": f"{r['w_um']:g}", "l": f"{r['l_um']:g}", "b": r["b"], "m": r["m"]}


def slices(sz: dict) -> list:
    """Every slice of a corner's deck: bit k on / off with (R) and without (N) the bias resistors, the fixed
    pairs, and the unit switch on at each candidate finger count (bit 0's resistors)."""
    out = []
    for k in range(BITS):
        n = 2 ** k
        for on in (True, False):
            for withr in (True, False):
                name = f"b{k}{'on' if on else 'off'}{'R' if withr else 'N'}"
                out.append({"name": name, "n": n, "on": on, "fixed": False, "sw_w": f"{sw_w_um(sz):g}",
                            "sw_ng": sz["sw_ng"], "r": _r(sz["r"][k]) if withr else None,
                            "c_wire_ff": f"{C_WIRE_FF[k]:g}",
                            "what": f"bit {k}, {n} units a half, gate {'VDD' if on else 'VSS'}, "
                                    f"{'bias resistors r' + str(k) if withr else 'no bias resistors'}"})
    if sz["fixed_pairs"]:
        out.append({"name": "fix", "n": sz["fixed_pairs"], "on": True, "fixed": True, "r": _r(sz["r"][0]),
                    "what": f"the fixed capacitance, {sz['fixed_pairs']} unit pairs"})
    for ng in SW_CAND_NG:
        out.append({"name": f"c{ng}", "n": 1, "on": True, "fixed": False, "sw_w": f"{ng * sz['sw_wf_um']:g}",
                    "sw_ng": ng, "r": _r(sz["r"][0]), "c_wire_ff": f"{C_WIRE_FF[0]:g}",
                    "what": f"candidate unit switch {ng} x {sz['sw_wf_um']:g} um, on"})
    return out


def deck(corner: str, sz: dict) -> str:
    if corner not in CORNERS:
        raise ReportError(f"corner {corner!r}; the run knows {', '.join(CORNERS)}")
    cn = CORNERS[corner]
    probes = [{"name": f"r{k}", **_r(r)} for k, r in enumerate(sz["r"])]
    return _env.get_template(TEMPLATE).render(
        title=f"bank_sizing {corner}", corner=corner, mos=cn["mos"], cap=cn["cap"], res=cn["res"],
        temp=f"{cn['temp']:g}", vdd=f"{VDD:g}", side=f"{sz['side_um']:g}", sw_l=f"{sz['sw_l_um']:g}",
        slices=slices(sz), res_probes=probes, op_vars=OP_VARS, f_hz=f"{F_HZ:g}")


# --- running ngspice -----------------------------------------------------------------------------

def parse_prints(out: str) -> dict:
    vals = {}
    for ln in out.splitlines():
        if " = " in ln:
            k, _, v = ln.partition(" = ")
            try:
                vals[k.strip().lower()] = float(v.split()[0].rstrip(","))
            except (ValueError, IndexError):
                pass
    return vals


def read_corner(out: str, sz: dict, where: str = "deck") -> dict:
    """The figures of one corner's output: y {slice: [Re, Im] S}, op {slice: {var}}, r_dc {rk: ohm}. A
    figure ngspice did not print fails, naming it."""
    p = parse_prints(out)
    y, op, r_dc, miss = {}, {}, {}, []
    for s in slices(sz):
        n = s["name"].lower()
        re_, im_ = p.get(f"real(y_{n})"), p.get(f"imag(y_{n})")
        if re_ is None or im_ is None:
            miss.append(f"y_{n}")
        else:
            y[s["name"]] = [re_, im_]
        if not s["fixed"]:
            op[s["name"]] = {}
            for v in OP_VARS:
                key = f"@n.xs_{n}.nsg13_lv_nmos[{v}]"
                if key not in p:
                    miss.append(key)
                else:
                    op[s["name"]][v] = p[key]
    for k in range(BITS):
        i = p.get(f"i(vr_r{k})")
        if i is None or not i < 0:
            miss.append(f"i(vr_r{k})")
        else:
            r_dc[f"r{k}"] = -1.0 / i
    if miss:
        raise ReportError(f"{where}: ngspice printed no {', '.join(miss[:6])}" + (" ..." if len(miss) > 6 else ""))
    return {"y": y, "op": op, "r_dc": r_dc}


def run_corner(corner: str, sz: dict, work: Path) -> dict:
    d = Path(work) / corner
    out = run_kit_deck(d, {"deck.sp": deck(corner, sz)}, "kimcoil.docs.bank_sizing", ReportError, timeout=600)
    return read_corner(out, sz, f"{d}/deck.sp")


# --- the tank's other parts ----------------------------------------------------------------------

def tank_inputs(pairs_record=PAIRS_RECORD, core_record=CORE_RECORD, spiral: bool = True) -> dict:
    """{corner: {c_pairs_ff, ends: [[f_hz, l_eff_nh, c_spiral_ff] x2], g_l_s, q_l}} from the committed
    records (and the spiral's loss at F_HZ from kimcoil.model unless spiral is False)."""
    out = {}
    try:
        pr = json.loads(Path(pairs_record).read_text())
        cr = json.loads(Path(core_record).read_text())
    except FileNotFoundError as e:
        raise ReportError(f"{e.filename}: a record the bank's tank needs is missing") from None
    except json.JSONDecodeError as e:
        raise ReportError(f"a record the bank's tank needs is not JSON: {e}") from None
    for c in CORNERS:
        try:
            cp = pr["figures"]["ccpair_n"][c]["c_diff_ff"] + pr["figures"]["ccpair_p"][c]["c_diff_ff"]
        except (KeyError, TypeError):
            raise ReportError(f"{pairs_record}: no figures ccpair_n/ccpair_p {c} c_diff_ff") from None
        ends = sorted([r["f_ghz"] * 1e9, r["l_eff_nh"], r["c_spiral_ff"]] for r in cr.get("runs", [])
                      if r.get("corner") == c and r.get("vdd") == VDD and "error" not in r)
        if len(ends) != 2:
            raise ReportError(f"{core_record}: wants the two {c} {VDD:g} V runs (c_min, c_max), has {len(ends)}")
        out[c] = {"c_pairs_ff": cp, "ends": ends}
    if spiral:
        from . import core_sizing as cs
        pis = cs.pi_texts()
        for c, cn in CORNERS.items():
            yd = cs.spiral_y_diff(pis[c][1], F_HZ, cn["temp"])
            out[c]["g_l_s"] = yd.real
            out[c]["q_l"] = -yd.imag / yd.real
    return out


def _lin(ends, f, i):
    (f0, *a), (f1, *b) = ends
    return a[i - 1] + (b[i - 1] - a[i - 1]) * (f - f0) / (f1 - f0)


# --- the figures, from the record ----------------------------------------------------------------

W = 2 * math.pi * F_HZ


def c_ff(y) -> float:
    return y[1] / W * 1e15


def q(y) -> float:
    return y[1] / y[0]


def unit_figures(rec: dict, corner: str) -> dict:
    """Bit 0 (one unit pair): C_on, C_off, Q_on, Q_off with the resistors; Ron by .op and Re Z by .ac."""
    cr = rec["corners"][corner]
    y_on, y_off, y_onn = cr["y"]["b0onR"], cr["y"]["b0offR"], cr["y"]["b0onN"]
    z = 1 / complex(*y_onn)
    return {"c_on_ff": c_ff(y_on), "c_off_ff": c_ff(y_off), "q_on": q(y_on), "q_off": q(y_off),
            "ron_op": 1 / cr["op"]["b0onN"]["gds"], "re_z": z.real}


def bank_y(rec: dict, corner: str, code: int, withr: bool = True) -> complex:
    cr = rec["corners"][corner]["y"]
    y = sum(complex(*cr[f"b{k}{'on' if code >> k & 1 else 'off'}{'R' if withr else 'N'}"]) for k in range(BITS))
    if "fix" in cr:
        y += complex(*cr["fix"])
    return y


def c_other_ff(rec: dict, corner: str, f_hz: float) -> float:
    """Pairs + spiral's own C at f + loads + the wiring allowance, fF differential."""
    t = rec["tank"][corner]
    return t["c_pairs_ff"] + _lin(t["ends"], f_hz, 2) + C_LOAD_FF + rec["design"]["wiring_ff"]


def freq(rec: dict, corner: str, c_bank_ff: float) -> float:
    """The tank's resonance: 1/(2 pi sqrt(L_eff(f) C(f))), L_eff and the spiral's C taken linearly in f
    between the core sizing run's two points; a fixed point in f."""
    f = F_HZ
    for _ in range(30):
        c = (c_bank_ff + c_other_ff(rec, corner, f)) * 1e-15
        fn = 1 / (2 * math.pi * math.sqrt(_lin(rec["tank"][corner]["ends"], f, 1) * 1e-9 * c))
        if abs(fn - f) < 1.0:
            return fn
        f = fn
    raise ReportError(f"{corner}: the resonance did not settle within 1 Hz")


def band(rec: dict, corner: str) -> dict:
    """Every code's C and f at the corner; f_min, f_max, the smallest step, monotonic, C ratio."""
    codes = []
    for code in range(2 ** BITS):
        cb = bank_y(rec, corner, code).imag / W * 1e15
        f = freq(rec, corner, cb)
        codes.append({"code": code, "c_bank_ff": cb, "c_tank_ff": cb + c_other_ff(rec, corner, f), "f_hz": f})
    steps = [codes[i]["f_hz"] - codes[i + 1]["f_hz"] for i in range(len(codes) - 1)]
    return {"codes": codes, "f_max": codes[0]["f_hz"], "f_min": codes[-1]["f_hz"], "step_min_hz": min(steps),
            "step_max_hz": max(steps), "monotonic": all(s > 0 for s in steps),
            "c_ratio": codes[-1]["c_tank_ff"] / codes[0]["c_tank_ff"]}


def margins(bands: dict) -> dict:
    """Row 1 with the band plan's margin at every corner: f_min read up by the model's L error (L 3 % low)
    and the bench's error must stay <= 2.30 GHz; f_max read down likewise >= 2.55 GHz. Hz; >= 0 holds."""
    out = {}
    for c, b in bands.items():
        lo = F_MIN_ROW - (b["f_min"] / math.sqrt(1 - L_ERR) + BENCH_ERR_HZ)
        hi = (b["f_max"] / math.sqrt(1 + L_ERR) - BENCH_ERR_HZ) - F_MAX_ROW
        out[c] = {"low_hz": lo, "high_hz": hi, "holds": lo >= 0 and hi >= 0}
    return out


def loss(rec: dict, corner: str) -> dict:
    """The bias resistors' loss against the tank's at F_HZ, each code: G_R = Re Y(with) - Re Y(without);
    G_tank = the spiral's Re Y_diff + the bank's Re Y without resistors (the pairs' loss not counted)."""
    t = rec["tank"][corner]
    rows = []
    for code in range(2 ** BITS):
        yr, yn = bank_y(rec, corner, code, True), bank_y(rec, corner, code, False)
        g_r = yr.real - yn.real
        g_t = t["g_l_s"] + yn.real
        c_t = (yr.imag / W * 1e15 + c_other_ff(rec, corner, F_HZ)) * 1e-15
        rows.append({"code": code, "g_r_s": g_r, "g_tank_s": g_t, "share": g_r / g_t, "q_r": W * c_t / g_r,
                     "q_tank": W * c_t / g_t, "q_bank": yn.imag / yn.real})
    worst = max(rows, key=lambda r: r["share"])
    return {"codes": rows, "worst": worst}


def c_side_ff(c_off_diff_ff: float, c_u_ff: float) -> float:
    """The parasitic C a side to VSS from a slice's off C: C_off = (C_u C_p / (C_u + C_p)) / 2."""
    c2 = 2 * c_off_diff_ff
    if not c2 < c_u_ff:
        raise ReportError(f"off C {c_off_diff_ff:.2f} fF is not below half the MIM's {c_u_ff:.2f} fF")
    return c2 * c_u_ff / (c_u_ff - c2)


def taus(rec: dict, corner: str = "tt") -> list:
    """Each bit's bias time constant: R_k (the DC probe) x the node's C a side, the larger of off (C_uk +
    C_p, C_p from the off slice without resistors) and on (the same + half the channel's cgg)."""
    cr, sz = rec["corners"][corner], rec["design"]
    out = []
    for k in range(BITS):
        cu = 2 ** k * mim_c_ff(sz["side_um"], CORNERS[corner]["c_scale"])
        cp = c_side_ff(c_ff(cr["y"][f"b{k}offN"]), cu)
        c_on = cu + cp + cr["op"][f"b{k}onN"]["cgg"] * 1e15 / 2
        c_node = max(cu + cp, c_on)
        tau = cr["r_dc"][f"r{k}"] * c_node * 1e-15
        out.append({"bit": k, "r_ohm": cr["r_dc"][f"r{k}"], "c_off_node_ff": cu + cp, "c_on_node_ff": c_on,
                    "cp_ff": cp, "tau_ns": tau * 1e9, "five_tau_periods": 5 * tau * F_HZ})
    return out


# --- the choices ---------------------------------------------------------------------------------

def choose_switch(cands: list, q_min: float = Q_SW_MIN) -> dict:
    """The narrowest unit switch whose Q at tt (on) is q_min or better: cands [{ng, w_um, q_tt}]."""
    good = [c for c in cands if c["q_tt"] >= q_min]
    if not good:
        raise ReportError(f"no unit switch candidate reaches Q {q_min:g} at tt (best "
                          f"{max((c['q_tt'] for c in cands), default=float('nan')):.1f})")
    return min(good, key=lambda c: (c["w_um"], c["ng"]))


def choose_r0(cands: list, loss_max: float = LOSS_MAX) -> dict:
    """The least R_0 (fastest settling) whose worst loss share over codes and corners is loss_max or less:
    cands [{l_um, r0_ohm, share}]."""
    good = [c for c in cands if c["share"] <= loss_max]
    if not good:
        raise ReportError(f"no R_0 candidate keeps the resistors' loss within {100 * loss_max:g} % of the tank's")
    return min(good, key=lambda c: (c["r0_ohm"], c["l_um"]))


def switch_cands(rec: dict) -> list:
    sz, y = rec["design"], rec["corners"]["tt"]["y"]
    return [{"ng": ng, "w_um": ng * sz["sw_wf_um"], "q_tt": q(y[f"c{ng}"]),
             **{f"q_{c}": q(rec["corners"][c]["y"][f"c{ng}"]) for c in CORNERS}} for ng in SW_CAND_NG]


def r0_cands(rec: dict) -> list:
    """R_0 at each candidate length (the design's w, b), its worst share scaled from the run's by R: G_R
    goes as 1/R at the same node voltages."""
    sz = rec["design"]
    worst = {c: loss(rec, c)["worst"]["share"] for c in CORNERS}
    out = []
    for l in R_CAND_L_UM:
        r = dict(sz["r"][0], l_um=l, m=1)
        share = max(worst[c] * rppd_ohm(sz["r"][0], CORNERS[c]["res"]) / rppd_ohm(r, CORNERS[c]["res"])
                    for c in CORNERS)
        out.append({"l_um": l, "r0_ohm": rppd_ohm(r, "typ"), "share": share})
    return out


def c_plan_ff() -> tuple:
    """The band plan's tank C at tt, differential: (at the low edge, at the high edge), with L 1.449 nH."""
    return tuple(1e15 / ((2 * math.pi * f) ** 2 * L_BAND_NH * 1e-9) for f in BAND_TT)


def scaled(rec: dict, side: float, fpairs: int) -> dict:
    """The record with the unit redrawn at side and F fixed pairs: each slice's MIM part scaled (on: C in
    proportion; off: C_p a side read from the slice and held, the MIMs in series with it changed), the switch,
    resistors and wiring held. Conductances held."""
    sz = rec["design"]
    r = {"design": dict(sz, side_um=side, fixed_pairs=fpairs), "tank": rec["tank"], "corners": {}}
    for c, cn in CORNERS.items():
        cu0, cu1 = mim_c_ff(sz["side_um"], cn["c_scale"]), mim_c_ff(side, cn["c_scale"])
        y = {}
        for k in range(BITS):
            for st in ("on", "off"):
                for v in "RN":
                    g, b = rec["corners"][c]["y"][f"b{k}{st}{v}"]
                    if st == "on":
                        b *= cu1 / cu0
                    else:
                        cp = c_side_ff(b / W * 1e15, 2 ** k * cu0)
                        b = (2 ** k * cu1 * cp / (2 ** k * cu1 + cp)) / 2 * 1e-15 * W
                    y[f"b{k}{st}{v}"] = [g, b]
        if fpairs:
            y["fix"] = [0.0, fpairs * cu1 / 2 * 1e-15 * W]
        r["corners"][c] = {"y": y}
    return r


def tank_c_tt(rec: dict, code: int) -> float:
    """The tank's C at tt (fF) as the band plan counts it: the bank at code + the pairs + the spiral's own C
    at the edge's frequency + loads + wiring."""
    f = BAND_TT[0] if code == 2 ** BITS - 1 else BAND_TT[1]
    return bank_y(rec, "tt", code).imag / W * 1e15 + c_other_ff(rec, "tt", f)


def solve_unit(rec: dict) -> dict:
    """The unit side (0.01 um step) and the even fixed-pair count F from the band plan at tt: the tank's C
    all on at least the plan's low-edge C (3.799 pF), all off at most its high-edge C (2.372 pF); for each F
    the least side that reaches the low edge, kept where the high edge also holds; of those the least side.
    The slices scaled from the run's (scaled()). {side_um, fixed_pairs, c_on_ff, c_off_ff}."""
    c_lo, c_hi = c_plan_ff()
    top = 2 ** BITS - 1
    best = None
    for fp in F_CAND:
        lo, hi = 2.0, 40.0
        if tank_c_tt(scaled(rec, hi, fp), top) < c_lo:
            continue
        for _ in range(50):
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if tank_c_tt(scaled(rec, mid, fp), top) >= c_lo else (mid, hi)
        side = math.ceil(hi * 100 - 1e-6) / 100
        r = scaled(rec, side, fp)
        c_on, c_off = tank_c_tt(r, top), tank_c_tt(r, 0)
        if c_off <= c_hi and (best is None or side < best["side_um"]):
            best = {"side_um": side, "fixed_pairs": fp, "c_on_ff": c_on, "c_off_ff": c_off}
    if best is None:
        raise ReportError(f"no unit side and even F of {F_CAND[0]} to {F_CAND[-1]} reach the band plan's "
                          f"{c_lo / 1e3:.3f} and {c_hi / 1e3:.3f} pF at tt")
    return best


# --- the run and the record ----------------------------------------------------------------------

def simulate(sz: dict, work: Path, corners=tuple(CORNERS)) -> dict:
    return {c: run_corner(c, sz, work) for c in corners}


def read_record(path) -> dict:
    rec = _read_record(path, "the record of the runs", COMMAND, ReportError)
    for k in ("generator", "date", "ngspice", "design", "tank", "corners"):
        if k not in rec:
            raise ReportError(f"{path}: the record has no {k}")
    return rec


def build_report(out_rst, mode: str = "run", design=DESIGN, log=None) -> str:
    """mode "run": simulate the three corners, write runs.json beside the report, render; "record": render
    the committed runs.json. The record's sizes must be design/capbank4.toml's (kimcoil.docs.recorded_report)."""
    sz = load_design(design)

    def make():
        with tempfile.TemporaryDirectory(prefix="kimcoil-bank-sizing-") as tmp:
            corners = simulate(sz, Path(tmp))
        now = datetime.datetime.now(datetime.timezone.utc)
        return {"generator": COMMAND, "date": now.strftime("%Y-%m-%d %H:%M UTC"), "ngspice": ngspice_version(),
                "design": sz, "tank": tank_inputs(), "corners": corners}

    def same_sizes(rec, path):
        if rec["design"] != sz:
            raise ReportError(f"{path}: the record's sizes are not {Path(design).name}'s: run {COMMAND}")

    return recorded_report(out_rst, mode, make, read_record, render, ReportError, COMMAND, same_sizes)


# --- rendering -----------------------------------------------------------------------------------

def _g(x, fmt=".1f"):
    return format(x, fmt)


def render(rec: dict) -> str:
    for k in ("design", "tank", "corners", "date", "ngspice", "generator"):
        if k not in rec:
            raise ReportError(f"the record has no {k}")
    sz = rec["design"]
    cn = {c: CORNERS[c] for c in CORNERS}
    units = {c: unit_figures(rec, c) for c in CORNERS}
    bands = {c: band(rec, c) for c in CORNERS}
    marg = margins(bands)
    losses = {c: loss(rec, c) for c in CORNERS}
    sw = switch_cands(rec)
    sw_pick = choose_switch(sw)
    rc = r0_cands(rec)
    r_pick = choose_r0(rc)
    solved = solve_unit(rec)
    tau = taus(rec, "tt")
    cu = {c: mim_c_ff(sz["side_um"], cn[c]["c_scale"]) for c in CORNERS}
    L = []
    title = "capbank4: the bank's switches, bias resistors, unit and fixed capacitance sized on figures"
    L += [title, "=" * len(title), ""]
    L += [f"Generated by ``{rec['generator']}``; do not edit by hand. ``python -m kimcoil.docs.bank_sizing --record "
          "doc/reports/bank_sizing.rst`` renders it again from the record without simulating.", ""]
    L += [f"Run: this generator, {rec['date']}, {rec['ngspice']}, one ngspice run a corner (tt, ss, ff), one thread, "
          f"nothing random; every figure in bank_sizing/{RUNS}. Sizes from design/capbank4.toml [sizing]. "
          "Schematic level with the kit's models (sg13_lv_nmos PSP, cap_cmim, rppd); not a sign-off: row 1 of "
          "vco.limits.toml binds on the extracted core.", ""]

    # 1 the bench
    L += ["1. The bench", "------------", ""]
    rows = [
        ["1", "corners", "tt 27 C (mos_tt, cap_typ, res_typ); ss 85 C (mos_ss, cap_wcs, res_wcs); ff -40 C "
         "(mos_ff, cap_bcs, res_bcs); VDD 1.2 V (the on gate)"],
        ["2", "slice of bit k", f"TP -[2^k cap_cmim {sz['side_um']:g} x {sz['side_um']:g} um]- BPk -[2^k unit "
         f"switches, each sg13_lv_nmos {sz['sw_ng']} x {sz['sw_wf_um']:g} um, L {sz['sw_l_um']:g} um, m = 2^k]- BNk "
         "-[2^k cap_cmim]- TN; gate at VDD (on) or VSS (off); rppd R_k from BPk and from BNk to VSS, bulk "
         "terminal at VSS"],
        ["3", "bottom-plate bias", "VSS. The on switch then has Vgs = VDD, its least Ron, with no level shift and no "
         "inverter a bit; the off nodes sit at 0 V with the gate at 0 V. The cost: the junctions sit at 0 V "
         "(their largest C, counted here), and the off node swings about 0 V, so the off switch's Vgs and the "
         "junction's forward bias follow the swing (not run here, sec. 8)"],
        ["4", "array wiring", "capbank4_array's extracted bottom-plate C to VSS on BPk and BNk: "
         + ", ".join(f"{x:g}" for x in C_WIRE_FF) + " fF, bits 0 to 3 (*capbank4_array: the MIM array alone, "
         "characterised*, sec. 2, its first run, under no-fill boxes that Magic's extraction read about 125 fF "
         "low; the switched bank's own extraction reads 18.7, 26.0, 38.8, 77.6 fF: this study is to run again "
         "on those), at every corner"],
        ["5", "fixed capacitance", f"{sz['fixed_pairs']} unit pairs, TP -[unit]- X -[unit]- TN, X joined across the "
         "halves and held at VSS by one rppd R_0 (a virtual ground: no switch, no loss from the resistor)"],
        ["6", "analysis", f".op, then .ac at one point, {F_HZ / 1e9:g} GHz; each slice's own TP, TN at +-0.5 V ac, "
         "Y_diff = -i(VP). C = Im Y / omega, Q = Im Y / Re Y (parallel form). A code's Y is the sum of its bits' "
         "(on or off) and the fixed pairs' (linear, in parallel)"],
        ["7", "without resistors", "each bit again with ideal 1 H inductors to VSS in place of rppd (DC held, no loss): the resistors' "
         "loss is Re Y(with) - Re Y(without)"],
        ["8", "resistor values", "each R_k alone at 1 V DC in the same deck: R_k = 1 / I"],
        ["9", "candidates", "the unit switch on, at " + ", ".join(str(n) for n in SW_CAND_NG) + f" fingers of "
         f"{sz['sw_wf_um']:g} um, with bit 0's unit pair and resistors"],
    ]
    L += list_table(["#", "item", "condition"], rows)

    # 2 chosen sizes
    L += ["2. Chosen sizes", "---------------", ""]
    r0 = rppd_ohm(sz["r"][0], "typ")
    rows = [["1", "unit MIM (cap_cmim), a half", f"{sz['side_um']:.2f} x {sz['side_um']:.2f} um",
             f"{cu['tt']:.2f} fF at typ (kit model); {cu['ss']:.2f} wcs, {cu['ff']:.2f} bcs"],
            ["2", "fixed capacitance", f"F = {sz['fixed_pairs']} unit pairs",
             f"{sz['fixed_pairs'] * cu['tt'] / 2:.1f} fF differential at typ"],
            ["3", "unit switch (bit 0), sg13_lv_nmos", f"W_u {sw_w_um(sz):g} um: {sz['sw_ng']} fingers x "
             f"{sz['sw_wf_um']:g} um, L {sz['sw_l_um']:g} um", "bit k: m = 2^k units; odd fingers: drain and "
             "source alike (BP, BN see the same junction)"],
            ["4", "R_0 (bit 0), rppd", f"w {sz['r'][0]['w_um']:g} um, l {sz['r'][0]['l_um']:g} um, b {sz['r'][0]['b']}",
             f"{r0 / 1e3:.2f} kohm at typ (model formula), {rec['corners']['tt']['r_dc']['r0'] / 1e3:.2f} kohm by "
             "the run"]]
    for k in range(1, BITS):
        r = sz["r"][k]
        rows.append([str(4 + k), f"R_{k} = R_0 / {2 ** k}, rppd", f"w {r['w_um']:g} um, l {r['l_um']:g} um, b {r['b']}, "
                     f"m {r['m']}", f"{rppd_ohm(r, 'typ') / 1e3:.3f} kohm at typ; "
                     f"{rec['corners']['tt']['r_dc'][f'r{k}'] / 1e3:.3f} kohm by the run"])
    rows.append([str(4 + BITS), "wiring allowance (tank leads, not drawn)", f"{sz['wiring_ff']:g} fF differential",
                 "the array's own wiring is in row 4 of sec. 1; TP, TN to VSS 1.4 fF a side within this"])
    L += list_table(["#", "item", "size", "figure"], rows)

    # 3 the switch
    L += ["3. The unit switch", "------------------", ""]
    L += [f"Q_sw = 1 / (omega C_series Ron) for the unit pair at {F_HZ / 1e9:g} GHz, C_series = C_u / 2. "
          f"Candidates, each on with bit 0's unit pair and resistors (Q = Im Y / Re Y); the narrowest with Q "
          f">= {Q_SW_MIN:g} at tt is kept (kimcoil.docs.bank_sizing.choose_switch).", ""]
    rows = [[f"{c['ng']} x {sz['sw_wf_um']:g}", f"{c['w_um']:g}", f"{c['q_tt']:.1f}", f"{c['q_ss']:.1f}",
             f"{c['q_ff']:.1f}", "kept" if c is sw_pick else ""] for c in sw]
    L += list_table(["fingers x W (um)", "W_u (um)", "Q tt", "Q ss", "Q ff", ""], rows)
    L += [f"Unit pair (bit 0 slice with its resistors) at {F_HZ / 1e9:g} GHz:", ""]
    rows = [[c, f"{units[c]['c_on_ff']:.2f}", f"{units[c]['c_off_ff']:.2f}", f"{units[c]['q_on']:.1f}",
             f"{units[c]['q_off']:.1f}", f"{units[c]['ron_op']:.2f}", f"{units[c]['re_z']:.2f}",
             f"{c_side_ff(c_ff(rec['corners'][c]['y']['b0offN']), cu[c]):.2f}"] for c in CORNERS]
    L += list_table(["corner", "C_on (fF)", "C_off (fF)", "Q_on", "Q_off", "Ron, .op 1/gds (ohm)",
                     "Re Z, .ac (ohm)", "C_p a side (fF)"], rows)
    L += ["Q_off is the off slice's own: its loss is nearly all the bias resistors' (sec. 4), which sec. 4 holds "
          "against the tank. C_p a side: the off slice without resistors read as (C_u C_p / (C_u + C_p)) / 2; it "
          "holds the switch's overlap and junction C, and the array wiring.", ""]
    op0 = rec["corners"]["tt"]["op"]["b0offN"]
    cp_hand_d = (op0["cgdol"] + op0["cjd"]) * 1e15 + C_WIRE_FF[0]
    cp_hand_s = (op0["cgsol"] + op0["cjs"]) * 1e15 + C_WIRE_FF[0]
    c_hand = 1 / (1 / cu["tt"] + 1 / cp_hand_d + 1 / cp_hand_s + 1 / cu["tt"])
    c_sim = c_ff(rec["corners"]["tt"]["y"]["b0offN"])
    L += [f"Hand checks at tt (tests/test_bank_sizing.py). Ron: .op 1/gds of the on unit at Vds = 0, "
          f"{units['tt']['ron_op']:.2f} ohm, against Re Z of the .ac without resistors, {units['tt']['re_z']:.2f} ohm "
          f"(the MIMs' 2 x 55 mohm and the gate's path in it). C_off: the off unit's PSP figures at 0 V, drain side "
          f"cgdol + cjd = {(op0['cgdol'] + op0['cjd']) * 1e15:.2f} fF, source side cgsol + cjs = "
          f"{(op0['cgsol'] + op0['cjs']) * 1e15:.2f} fF ({(op0['cgdol'] + op0['cjd']) * 1e15 / sw_w_um(sz):.2f} fF/um), "
          f"each plus the wiring {C_WIRE_FF[0]:g} fF, in series with the two MIMs ({cu['tt']:.2f} fF each): "
          f"{c_hand:.2f} fF against the .ac's {c_sim:.2f} fF ({100 * (c_sim / c_hand - 1):+.1f} %).", ""]
    b15 = {c: bands[c]["codes"][-1]["c_bank_ff"] for c in CORNERS}
    b0 = {c: bands[c]["codes"][0]["c_bank_ff"] for c in CORNERS}
    ideal = {c: (2 ** BITS - 1) * cu[c] / 2 for c in CORNERS}
    L += ["The off C's share of the bank's swing: the swing the switched units would give with an ideal open "
          "switch, 15 C_u / 2 less the fixed, against the swing had (all on less all off).", ""]
    rows = [[c, f"{ideal[c]:.1f}", f"{b15[c] - b0[c]:.1f}", f"{100 * (1 - (b15[c] - b0[c]) / ideal[c]):.1f}"]
            for c in CORNERS]
    L += list_table(["corner", "15 C_u / 2 (fF)", "all on - all off (fF)", "taken by the off C (%)"], rows)

    # 4 resistors
    L += ["4. The bias resistors", "---------------------", ""]
    L += [f"rppd (resistors_mod.lib; cornerRES.lib sheet R {RSH_RPPD['typ']:g} ohm/sq typ, {RSH_RPPD['wcs']:g} wcs, "
          f"{RSH_RPPD['bcs']:g} bcs; Rppd.a {RPPD_W_MIN_UM:g} um). R_k = R_0 / 2^k as 2^k copies of R_0 in "
          "parallel, so each bit's resistor, its parasitic C and its node C scale alike and every bit's tau is "
          "alike. The loss: G_R = Re Y(with) - Re Y(without) summed over the code's bits, against the tank's "
          "loss without them, G_tank = the spiral's Re Y_diff (spiral_tank's pi at the corner, kimcoil.model) + "
          f"the bank's Re Y without resistors (the pairs' loss not counted, which overstates the share), at "
          f"{F_HZ / 1e9:g} GHz. Q_R = omega C_tank / G_R; Q_tank = omega C_tank / G_tank.", ""]
    rows = []
    for c in CORNERS:
        w_ = losses[c]["worst"]
        best = min(losses[c]["codes"], key=lambda r: r["share"])
        rows.append([c, f"{rec['tank'][c]['q_l']:.1f}", str(w_["code"]), f"{w_['q_r']:.0f}", f"{w_['q_tank']:.1f}",
                     f"{100 * w_['share']:.2f}", f"{100 * best['share']:.2f} (code {best['code']})"])
    L += list_table(["corner", "spiral Q_diff", "worst code", "Q_R", "Q_tank", "loss share (%)", "least share (%)"],
                    rows)
    L += [f"R_0 candidates (w {sz['r'][0]['w_um']:g} um, b {sz['r'][0]['b']}, l on a 1 um step; the worst share at "
          "each corner scaled from the run's by R, G_R going as 1/R); the least R_0 within "
          f"{100 * LOSS_MAX:g} % at every corner is kept (kimcoil.docs.bank_sizing.choose_r0):", ""]
    near = [x for x in rc if abs(x["l_um"] - r_pick["l_um"]) <= 2]
    L += list_table(["l (um)", "R_0 typ (kohm)", "worst share (%)", ""],
                    [[f"{x['l_um']:g}", f"{x['r0_ohm'] / 1e3:.2f}", f"{100 * x['share']:.2f}",
                      "kept" if x is r_pick else ""] for x in near])
    L += ["Settling (tt): tau_k = R_k x the node's C a side, the larger of off (2^k C_u + C_p) and on (the same + "
          "half the on channel's cgg); five tau in periods of 2.4 GHz. The tune bench settles five of the slowest "
          "(architecture sec. 9).", ""]
    L += list_table(["bit", "R_k (kohm)", "C off node (fF)", "C on node (fF)", "tau (ns)", "5 tau (periods)"],
                    [[str(t["bit"]), f"{t['r_ohm'] / 1e3:.3f}", f"{t['c_off_node_ff']:.1f}", f"{t['c_on_node_ff']:.1f}",
                      f"{t['tau_ns']:.2f}", f"{t['five_tau_periods']:.0f}"] for t in tau])
    wr = losses["tt"]["worst"]
    k0 = rec["corners"]["tt"]
    a0 = cu["tt"] / (cu["tt"] + c_side_ff(c_ff(k0["y"]["b0offN"]), cu["tt"]))
    g_hand = sum(2 ** k * a0 ** 2 / k0["r_dc"]["r0"] / 2 for k in range(BITS))
    L += [f"Hand check (tt, all off): each off side puts R_k behind the divider a = C_u / (C_u + C_p) = {a0:.3f}; "
          f"G_R = sum over bits of a^2 / R_k / 2 (two sides in series) = 15 a^2 / (2 R_0) = {g_hand * 1e6:.1f} uS "
          f"against the run's {losses['tt']['codes'][0]['g_r_s'] * 1e6:.1f} uS.", ""]

    # 5 the band
    L += ["5. Unit and fixed capacitance: the band", "---------------------------------------", ""]
    t = rec["tank"]
    L += [f"C_tank = C_bank(code) + C_pairs + C_spiral(f) + C_load + wiring; f = 1 / (2 pi sqrt(L_eff(f) "
          "C_tank)); L_eff and the spiral's own C from the core sizing run's two points at 1.2 V, linear in f; the "
          "pairs' C from the pairs' extracted record (c_diff_ff of ccpair_n + ccpair_p); the bank's C at "
          f"{F_HZ / 1e9:g} GHz. The band plan at tt with L {L_BAND_NH:g} nH: 3.799 pF at 2.145 GHz, 2.372 pF at "
          "2.715 GHz.", ""]
    rows = [[c, f"{t[c]['c_pairs_ff']:.1f}", f"{_lin(t[c]['ends'], bands[c]['f_min'], 2):.1f} / "
             f"{_lin(t[c]['ends'], bands[c]['f_max'], 2):.1f}", f"{C_LOAD_FF:g}", f"{sz['wiring_ff']:g}",
             f"{_lin(t[c]['ends'], bands[c]['f_min'], 1):.4f} / {_lin(t[c]['ends'], bands[c]['f_max'], 1):.4f}"]
            for c in CORNERS]
    L += list_table(["corner", "C_pairs (fF)", "C_spiral at f_min / f_max (fF)", "C_load (fF)", "wiring (fF)",
                     "L_eff at f_min / f_max (nH)"], rows)
    L += ["Every code (MHz steps: each code's f less the next's):", ""]
    rows = []
    for code in range(2 ** BITS):
        row = [str(code)]
        for c in CORNERS:
            x = bands[c]["codes"][code]
            row += [f"{x['c_tank_ff'] / 1e3:.4f}", f"{x['f_hz'] / 1e9:.4f}"]
        rows.append(row)
    L += list_table(["code"] + [f"{c} {h}" for c in CORNERS for h in ("C_tank (pF)", "f (GHz)")], rows)
    L += [f"Row 1 with the band plan's margin: f_min read up by L {100 * L_ERR:g} % low and the bench's "
          f"{BENCH_ERR_HZ / 1e6:g} MHz must stay <= 2.30 GHz; f_max read down by L {100 * L_ERR:g} % high and "
          f"{BENCH_ERR_HZ / 1e6:g} MHz must stay >= 2.55 GHz.", ""]
    rows = [[c, f"{bands[c]['f_min'] / 1e9:.4f}", f"{marg[c]['low_hz'] / 1e6:+.1f}", f"{bands[c]['f_max'] / 1e9:.4f}",
             f"{marg[c]['high_hz'] / 1e6:+.1f}", f"{bands[c]['step_min_hz'] / 1e6:.1f}",
             f"{bands[c]['step_max_hz'] / 1e6:.1f}", "yes" if bands[c]["monotonic"] else "no",
             f"{bands[c]['c_ratio']:.3f}", "yes" if marg[c]["holds"] else "no"] for c in CORNERS]
    L += list_table(["corner", "f_min (GHz)", "margin (MHz)", "f_max (GHz)", "margin (MHz)", "least step (MHz)",
                     "greatest step (MHz)", "monotonic", "C ratio", "row 1 holds"], rows)
    c_lo, c_hi = c_plan_ff()
    L += [f"The solve (kimcoil.docs.bank_sizing.solve_unit): the band plan at tt asks the tank's C all on >= "
          f"{c_lo / 1e3:.3f} pF (2.145 GHz) and all off <= {c_hi / 1e3:.3f} pF (2.715 GHz), with {L_BAND_NH:g} nH; "
          f"for each even F from {F_CAND[0]} to {F_CAND[-1]} the least side on the 0.01 um step that reaches the "
          "low edge, kept where the high edge holds too, the least such side taken (the MIM part of each slice "
          "scaled to the side, the switch, resistors and wiring held). It gives side "
          f"{solved['side_um']:.2f} um, F = {solved['fixed_pairs']} ({solved['c_on_ff'] / 1e3:.4f} pF all on, "
          f"{solved['c_off_ff'] / 1e3:.4f} pF all off); the design holds side {sz['side_um']:.2f} um, F = "
          f"{sz['fixed_pairs']}: by the run, {tank_c_tt(rec, 2 ** BITS - 1) / 1e3:.4f} pF all on and "
          f"{tank_c_tt(rec, 0) / 1e3:.4f} pF all off.", ""]
    ref = bands["tt"]["codes"][-1]
    fh = 1 / (2 * math.pi * math.sqrt(L_BAND_NH * 1e-9 * ref["c_tank_ff"] * 1e-15))
    L += [f"Hand check (tt, code 15): 1 / (2 pi sqrt({L_BAND_NH:g} nH x {ref['c_tank_ff'] / 1e3:.4f} pF)) = "
          f"{fh / 1e9:.4f} GHz against the band's {ref['f_hz'] / 1e9:.4f} GHz (L_eff there "
          f"{_lin(t['tt']['ends'], ref['f_hz'], 1):.4f} nH).", ""]

    # 6 summary
    L += ["6. Summary", "----------", ""]
    rows = [["1", "unit switch Q, tt", f">= {Q_SW_MIN:g}", f"{units['tt']['q_on']:.1f}",
             "yes" if units["tt"]["q_on"] >= Q_SW_MIN else "no"],
            ["2", "bias resistors' loss, worst code and corner", f"<= {100 * LOSS_MAX:g} %",
             f"{100 * max(losses[c]['worst']['share'] for c in CORNERS):.2f} %",
             "yes" if max(losses[c]["worst"]["share"] for c in CORNERS) <= LOSS_MAX else "no"],
            ["3", "f_min at ff, margin held", "<= 2.30 GHz", f"{bands['ff']['f_min'] / 1e9:.4f} GHz "
             f"({marg['ff']['low_hz'] / 1e6:+.1f} MHz)", "yes" if marg["ff"]["low_hz"] >= 0 else "no"],
            ["4", "f_max at ss, margin held", ">= 2.55 GHz", f"{bands['ss']['f_max'] / 1e9:.4f} GHz "
             f"({marg['ss']['high_hz'] / 1e6:+.1f} MHz)", "yes" if marg["ss"]["high_hz"] >= 0 else "no"],
            ["5", "least code step, all corners", "-", f"{min(bands[c]['step_min_hz'] for c in CORNERS) / 1e6:.1f} MHz", "-"],
            ["6", "C ratio, tt", "about 1.6", f"{bands['tt']['c_ratio']:.3f}", "-"],
            ["7", "slowest 5 tau, tt", "-", f"{max(x['five_tau_periods'] for x in tau):.0f} periods "
             f"({5 * max(x['tau_ns'] for x in tau):.1f} ns)", "-"]]
    L += list_table(["#", "figure", "bound", "value", "holds"], rows)

    # 7 left
    L += ["7. What was not run", "-------------------", ""]
    L += ["- The switches are not drawn: their layout's wiring and the extracted off C are not in these figures; "
          "the unit and F are sized again from the extracted switched bank (architecture sec. 7 order).",
          "- Large signal: the off node swings about 0 V with the gate at 0 V, so the off switch's Vgs and the "
          "junctions' forward bias follow the swing; the switched bank in the tune bench shows it, not this .ac.",
          "- The tank wiring is an allowance; the pairs' C is the extracted small-signal figure at the bias point "
          "(the core sizing run's large-signal C differs by up to about 10 %).",
          "- Mismatch (DNL over 20 samples), charge injection at a toggle, and the crossing corners: not run.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    return report_main(sys.argv[1:] if argv is None else argv, "kimcoil.docs.bank_sizing", build_report)


if __name__ == "__main__":
    sys.exit(main())
