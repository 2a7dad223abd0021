"""Model report of one spiral: pi elements, Q and self-resonance against frequency, at the three
corners, kimcoil's Rs and shunt beside the thesis's eq. 2-12 and eq. 2-14 to 2-16, the tank's
shunt old and new, and the bias of the thesis single-frequency equations against the sweep fit.

    python -m kimcoil.docs.model design/spiral_tank.toml doc/reports/model.rst

Writes the .rst whole or not at all, and its plots beside it (doc/reports/model/*.png).
"""

from __future__ import annotations

import json
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .. import KimcoilError, extract, model, netlist, shunt as _shunt, stack as _stack
from . import list_table, ngspice_version, write_report
from ..layout import spiral

F_SWEEP = ("dec", 100, 1e8, 4e10)  # .ac sweep: 100 points a decade, 0.1 to 40 GHz
F_FIT_MAX = 10e9  # sweep fit over 0.1 to 10 GHz: below Ls-Cs series resonance (about 35 GHz here)
F_TABLE = (0.5e9, 1e9, 2e9, 2.4e9, 3e9, 5e9, 10e9)
F_BIAS = (1e9, 2.4e9, 5e9)
F_RS = (0.0, 1e9, 2.4e9, 5e9)
F_TANK = 2.4e9  # the VCO's tank frequency
TEMPS = (27.0, 85.0)
CORNER_TEMP = {"tt": 27.0, "ss": 85.0, "ff": -40.0}  # signoff/spirals.limits.toml
COMMAND = "python -m kimcoil.docs.model"
SPEC = "SG13G2 Process Specification (Rev. 1.2)"
OLD = "eq. 2-14 to 2-16"  # the thesis's shunt, the label of the old figures


def _pins(pi):
    return extract.CENTRE_TAP if pi.centre_tap else extract.TWO_PORT


def characterise(pi, temp_c=27.0):
    """.ac of the pi subcircuit; Q, SRF, sweep fit (series form by pi.rs_form) and thesis
    single-frequency figures."""
    text = netlist.pi_subckt(pi)
    name = f"{pi.cell}_pi"
    f, y = extract.y_by_ac(text, name, _pins(pi), F_SWEEP, temp_c=temp_c)
    band = f <= F_FIT_MAX
    fit = extract.sweep_fit(f[band], y[band], series="ladder" if pi.rs_form == "kimcoil" else "constant")
    return {"f": f, "y": y, "q": extract.q(y), "srf": extract.srf(f, y), "fit": fit,
            "thesis": extract.thesis_single_frequency(f, y)}


def _at(f, values, f0):
    """values at the sweep point nearest f0 (the sweep holds each table frequency to 1e-9)."""
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) > 1e-6 * f0:
        return float(np.interp(np.log(f0), np.log(f), values))
    return float(values[k])


def _leff_nh(r):
    """Im(1/Y11)/omega of a run, nH."""
    return (1 / r["y"][:, 0, 0]).imag / (2 * np.pi * r["f"]) * 1e9


_table = list_table  # kimcoil.docs


def _pct(a, b):
    return f"{100.0 * (a / b - 1.0):+.2f} %"


def _dev(a, b):
    """A fit's deviation, printed to a floor of 1e-6 % so that rounding noise can't change the text."""
    d = 100.0 * (a / b - 1.0)
    return "below 1e-6 %" if abs(d) < 1e-6 else f"{d:+.1e} %"


def _ff(c_f):
    return f"{c_f * 1e15:.3f}"


def _plots(out_dir: Path, runs: dict) -> list[str]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    names = []
    specs = [
        ("q.png", "Q = -Im(Y11)/Re(Y11)", lambda r: r["q"], "linear"),
        ("leff.png", "Im(1/Y11)/omega  (nH)", _leff_nh, "linear"),
        ("rs.png", "Rs from the sweep fit  (ohm)", lambda r: r["fit"]["rs_ohm"], "log"),
    ]
    for fname, ylabel, fn, yscale in specs:
        fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
        for label, r in runs.items():
            f = r["f"] if fname != "rs.png" else r["f"][r["f"] <= F_FIT_MAX]
            v = fn(r)
            keep = f < 0.95 * r["srf"] if fname != "rs.png" else f > 0
            ax.plot(f[keep] / 1e9, v[keep], label=label)
        ax.axvline(2.4, ls=":", color="k", lw=0.8)
        ax.set_xscale("log")
        ax.set_yscale(yscale)
        ax.set_xlabel("f (GHz)")
        ax.set_ylabel(ylabel)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        tmp = out_dir / (fname + ".tmp.png")
        fig.savefig(tmp, metadata={"Software": None})
        plt.close(fig)
        os.replace(tmp, out_dir / fname)
        names.append(fname)
    return names


# --- the run ------------------------------------------------------------------------------------

def _models(design_path: Path) -> SimpleNamespace:
    """The record and every pi the report prints: kimcoil's (Rs and shunt), eq. 2-12 (with the
    thesis's shunt), kimcoil's Rs with the thesis's shunt (old), and the corners over the shield."""
    _layout, rec = spiral.build(design_path)
    rec = json.loads(json.dumps(rec))  # the record as build/geom/CELL.json holds it
    g, st, deck, cell = rec["geometry"], _stack.load(), model.record_deck(rec), rec["cell"]

    def pi(shield, **kw):
        return model.pi_elements(g, st, cell=cell, shield=shield, deck=deck, **kw)

    both = (False, True)
    return SimpleNamespace(
        g=g, deck=deck, cell=cell,
        pis={s: pi(s) for s in both}, eq={s: pi(s, rs_form="eq2-12") for s in both},
        old={s: pi(s, shunt_form="eq2-14") for s in both},
        corners={c: pi(True, corner=c) for c in CORNER_TEMP},
        corners_old={c: pi(True, corner=c, shunt_form="eq2-14") for c in CORNER_TEMP})


LABEL = {False: "no shield", True: "shield"}


def _runs(m: SimpleNamespace) -> SimpleNamespace:
    """The ngspice .ac runs of every pi (characterise)."""
    return SimpleNamespace(
        tt={LABEL[s]: characterise(m.pis[s]) for s in LABEL},
        t85={LABEL[s]: characterise(m.pis[s], 85.0) for s in LABEL},
        eq={LABEL[s]: characterise(m.eq[s]) for s in LABEL},
        corners={c: characterise(m.corners[c], t) for c, t in CORNER_TEMP.items()},
        corners_old={c: characterise(m.corners_old[c], t) for c, t in CORNER_TEMP.items()},
        ver=ngspice_version())


# --- sections -----------------------------------------------------------------------------------

def _intro(cell: str, design_path: Path, out_rst: Path, ver: str) -> list[str]:
    title = f"Model report: {cell}"
    return [title, "=" * len(title), "",
            f"Generated by ``{COMMAND} {design_path.as_posix()} doc/reports/{out_rst.name}`` (``make docs``); "
            "do not edit by hand. There is no field solver of the whole coil here: the pi model is a lumped "
            "model, kimcoil's own (kimcoil.model, architecture sec. 6), on the thesis's circuit (*Study and "
            "design of monolithic inductors for radio-frequency integrated circuits on silicon*, sec. 2-1 to "
            "2-3), whose elements are computed from the kit ITF's stack and the "
            f"{SPEC} by 2-D solves of cross-sections: Rs from current solves of each segment's cross-section "
            "(kimcoil.xsection) as R-L ladders, plus the path's via cuts; Cox, Csub, Rsub and the "
            "turn-to-turn part of Cs from the coil as rings and from two strips (kimcoil.shunt, kimcoil.fd2d). "
            "The thesis's eq. 2-12 with its shunt (eq. 2-14 to 2-16) is printed beside it. The report "
            "*The model against silicon: IHP SG13G2 L3 2n0* holds the model against the kit vendor's "
            "measured inductor.", "",
            f"Run: this generator; the layout and geometry record built from {design_path.as_posix()} "
            f"(kimcoil.layout.spiral, in memory), the pi elements (kimcoil.model), the pi subcircuit "
            f"(kimcoil.netlist.pi_subckt), and {ver} .ac by port drive (kimcoil.extract.y_by_ac: LA port 1, "
            f"LB port 2, LC open, B grounded), {F_SWEEP[1]} points a decade from {F_SWEEP[2] / 1e9:g} to "
            f"{F_SWEEP[3] / 1e9:g} GHz, at 27 C and 85 C and at the corners tt, ss, ff, read from the binary "
            "raw file.", ""]


def _geometry(m) -> list[str]:
    g, deck = m.g, m.deck
    return ["1. Geometry", "-----------", ""] + _table(
        ["shape", "N", "d_out (um)", "d_in (um)", "w (um)", "s (um)", "path length (um)",
         "deck w, s, d (um), nr_r"],
        [[g["shape"], g["N"], f"{g['d_out_um']:g}", f"{g['d_in_um']:g}", f"{g['w_um']:g}",
          f"{g['s_um']:g}", f"{g['length_um']:.1f}", f"{deck[0]:g}, {deck[1]:g}, {deck[2]:g}, {deck[3]}"]])


def _rs_text(m) -> str:
    n0 = m.pis[False].notes
    tc1 = ", ".join(f"{k} {v * 1e3:.3g}e-3/K" for k, v in n0["tc1_per_k"].items())
    vias = "; ".join(f"{k[5:]}: {v['landings']} path landings, cuts {v['cuts']}, {v['r_ohm']:.4f} ohm"
                     for k, v in n0.items() if k.startswith("vias_"))
    fits = ", ".join(f"{lad.layer} {lad.fit_error:.2%}" for lad in m.pis[False].ladders if lad.rk)
    return ("Per port for Cox, Csub, Rsub: the whole coil's Cox / 2, Csub / 2 and 2 Rsub (the thesis's "
            "split, eq. 2-14 to 2-16). Rs, kimcoil's form: DC resistance "
            "from the ITF sheet resistance over the drawn squares, the skin, edge and proximity rise "
            "from kimcoil.xsection's solves of each segment's cross-section with the parallel segments of "
            f"its layer within {n0['rs_reach_um']:g} um, fitted as an R-L ladder per layer (largest R error "
            f"over 0.1 to 20 GHz: {fits}), and the via cuts of the path ({vias}; ITF resistance a cut). "
            f"TC1 per layer from the {SPEC}, sec. 2.13: {tc1}. Eq. 2-12 (one skin "
            "layer, no vias) is the thesis's form, beside it.")


def _shunt_text(m) -> str:
    n0, n1 = m.pis[False].notes, m.pis[True].notes
    rings = ", ".join(f"{r:.2f}" for r, _ in n0["shunt_rings"])
    lumps = "; ".join(f"{f / 1e9:g} GHz {_ff(v['csub_f'])} fF, {v['rsub_ohm']:.4g} ohm"
                      for f, v in sorted(n0["shunt_lumps"].items()))
    return ("Shunt, kimcoil's form (kimcoil.shunt.coil_parts): a lumped model's shunt computed from the kit "
            "stack, not a field solver of the whole coil. Each turn of the turns' layer "
            f"({n0['shunt_layer']}) stands for a ring of the turn's width whose circumference is the turn's "
            f"centre-line perimeter (r {rings} um), all turns at one potential. Cox: each turn's C to ground per "
            "length in a finite-volume solve (kimcoil.fd2d) of its side's cross-section (the side's turns, w "
            "wide, s apart, in the ITF's dielectrics) over the silicon's surface at 0 V (no shield) or over the "
            "Metal1 shield as a plane, times its ring's length, then times "
            f"{n0['shunt_k_ring']:.4f} (the layer's path length over the rings' circumference), plus each "
            "segment of another layer as a strip over its length (plate and fringe, kimcoil.shunt.strip_c: "
            f"{_ff(n0['shunt_cox_other_f'])} fF no shield, {_ff(n1['shunt_cox_other_f'])} fF shield, both "
            f"ports). Substrate (no shield): {_shunt.EPI_UM:g} um of epi at {_shunt.RHO_EPI_OHM_M * 100:g} "
            f"ohm cm on {_shunt.BULK_UM:g} um of bulk at {_shunt.RHO_BULK_OHM_M * 100:g} ohm cm, er "
            f"{_shunt.EPS_SI:g} ({SPEC}, sec. 1.1 and sec. 2.13), one complex axisymmetric solve at "
            f"{n0['shunt_f_hz'] / 1e9:g} GHz of the band the turns cover as one solid ring (r "
            f"{n0['shunt_band_um'][0]:.2f} to {n0['shunt_band_um'][1]:.2f} um); the current returns to a tie ring "
            f"at r {n0['shunt_r_tie_um']:.2f} um (the marker's outline as a circle of its area, plus the tap's "
            f"gap: kimcoil's choice, the cell's ties at its outline), back side {n0['shunt_back']} (a die's "
            "back-side contact is not in the kit). The band's substrate impedance, its Cox taken off, is read as "
            f"Csub beside Rsub; read again per port at {lumps} (how lumped the substrate is). Hand figure: "
            f"a disk of the coil's outer radius on a half-space of the bulk, Rsub = rho / (4 a), "
            f"{n0['shunt_rsub_disk_ohm']:.4g} ohm per port. Turn-to-turn Cs: the coupling per length of two "
            "strips of the layer, w wide, the gap apart, over the same ground (silicon's surface or shield) "
            "in the same stack (kimcoil.shunt.pair_coupling), weighted by (dV/V)^2 as before. Over the "
            "shield, Csub is the shield's capacitance to the substrate and Rsub its resistance to its ground "
            "tie (kimcoil.model.shield_elements), unchanged. No parameter is fitted to measured data. Where "
            f"the figures came from: Rs {n0['rs_source']} ({n0['rs_stretches_direct']} cross-sections solved "
            f"directly), shunt {n0['shunt_source']} ({n0['shunt_solved_directly']} solved directly), no "
            "shield; over the shield Rs "
            f"{n1['rs_source']} ({n1['rs_stretches_direct']}), shunt {n1['shunt_source']} "
            f"({n1['shunt_solved_directly']}): kimcoil.tables and kimcoil.shunt_table, `make tables`.")


def _eq_text(m) -> str:
    e = m.eq[False].notes
    return (f"The eq. 2-12 rows and the rows marked {OLD} keep the thesis's shunt: Cox the plate of "
            "eq. 2-14 (the ITF stack's dielectrics in series, no fringe), Csub and Rsub by eq. 2-16 and 2-15 "
            f"over an effective depth of {e['h_eff_m'] * 1e6:g} um (d_out / 2, kimcoil's own assumption) of rho "
            f"{e['rho_si_ohm_m'] * 100:g} ohm cm, er {e['eps_si']:g} ({SPEC}, sec. 2.13 and sec. 1.1), and the "
            "turn-to-turn Cs by kimcoil's sidewall-and-fringe closed form (kimcoil.model.c_per_length).")


def _element_rows(m) -> list[list[str]]:
    p, e, q = m.pis, m.eq, m.old
    rows = [["Ls (nH), DC", f"{p[False].ls_h * 1e9:.4f}", f"{p[True].ls_h * 1e9:.4f}",
             "Greenhouse over the drawn segments, leads included (kimcoil.formulas)"]]
    for f0 in F_RS[1:]:
        rows.append([f"L (nH), {f0 / 1e9:g} GHz, 27 C", f"{float(p[False].l_series(f0)) * 1e9:.4f}",
                     f"{float(p[True].l_series(f0)) * 1e9:.4f}", "kimcoil's form: Ls and the ladders' fall"])
    for t in TEMPS:
        for f0 in F_RS:
            where = f"{'DC' if f0 == 0 else f'{f0 / 1e9:g} GHz'}, {t:g} C"
            rows.append([f"Rs (ohm), {where}", f"{p[False].rs(f0, t):.4f}", f"{p[True].rs(f0, t):.4f}",
                         "kimcoil's form"])
            rows.append([f"Rs (ohm), {where}, eq. 2-12", f"{e[False].rs(f0, t):.4f}", f"{e[True].rs(f0, t):.4f}",
                         "thesis eq. 2-12, rho(T), no vias"])
    return rows + _shunt_rows(p, q)


def _shunt_rows(p, q) -> list[list[str]]:
    n, o = (p[False].notes, p[True].notes), (q[False].notes, q[True].notes)
    return [
        ["Cs (fF)", _ff(p[False].cs_f), _ff(p[True].cs_f),
         f"crossing overlap {_ff(n[0]['cs_overlap_f'])} fF (eq. 2-13) + turn to turn "
         f"{_ff(n[0]['cs_turn_f'])} / {_ff(n[1]['cs_turn_f'])} fF (two-strip cross-section solve, "
         "kimcoil.shunt), weighted by (dV/V)^2 under differential drive"],
        [f"Cs (fF), {OLD}", _ff(q[False].cs_f), _ff(q[True].cs_f),
         f"overlap as above + turn to turn {_ff(o[0]['cs_turn_f'])} / {_ff(o[1]['cs_turn_f'])} fF "
         "(closed form, kimcoil.model.c_per_length)"],
        ["Cox (fF)", _ff(p[False].cox_f), _ff(p[True].cox_f),
         "cross-section solve (kimcoil.shunt): rings to the silicon's surface / to the shield"],
        [f"Cox (fF), {OLD}", _ff(q[False].cox_f), _ff(q[True].cox_f), "eq. 2-14 / to the shield"],
        ["Csub (fF)", _ff(p[False].csub_f), _ff(p[True].csub_f),
         f"complex solve at {n[0]['shunt_f_hz'] / 1e9:g} GHz (kimcoil.shunt) / shield to substrate"],
        [f"Csub (fF), {OLD}", _ff(q[False].csub_f), _ff(q[True].csub_f), "eq. 2-16 / shield to substrate"],
        ["Rsub (ohm)", f"{p[False].rsub_ohm:.4g}", f"{p[True].rsub_ohm:.4g}",
         f"complex solve at {n[0]['shunt_f_hz'] / 1e9:g} GHz (kimcoil.shunt) / shield to its tie"],
        [f"Rsub (ohm), {OLD}", f"{q[False].rsub_ohm:.4g}", f"{q[True].rsub_ohm:.4g}", "eq. 2-15 / shield to its tie"],
    ]


def _elements(m) -> list[str]:
    L = ["2. Pi elements", "--------------", "", _rs_text(m), "", _shunt_text(m), "", _eq_text(m), ""]
    return L + _table(["element", "no shield", "shield", "source"], _element_rows(m))


def _corners(m, runs) -> list[str]:
    L = ["Corners (signoff/spirals.limits.toml; over the shield): res wcs and bcs take each layer's sheet "
         "resistance and each via's resistance at the process specification's extremes (sec. 2.13, "
         "2.14); cap wcs and bcs scale the thickness of each dielectric gap by its capacitance per "
         "area's extreme (sec. 2.17; sec. 2.16 gives thicknesses as targets only). The cross-section "
         "solves take the same corner as each gap's er over its thickness scale (kimcoil.shunt.stack_key), "
         "so Cox and the turn-to-turn coupling in Cs take the cap corner, the coupling through the gaps "
         "its field crosses (the dielectric beside the turns' own layer is no gap of sec. 2.17 and keeps "
         "its er), as do the crossing overlap and the shield's Csub. The substrate's resistivity stays at "
         "its target (sec. 2.13) and the shield's Rsub at typical.", ""]
    rows = []
    for c, t in CORNER_TEMP.items():
        pc, r = m.corners[c], runs.corners[c]
        rows.append([c, f"{t:g}", pc.res, pc.cap, f"{pc.rs(0.0, t):.4f}", f"{pc.rs(F_TANK, t):.4f}",
                     _ff(pc.cs_f), _ff(pc.cox_f), _ff(pc.csub_f),
                     f"{_at(r['f'], r['q'], F_TANK):.3f}", f"{r['srf'] / 1e9:.3f}"])
    return L + _table(["corner", "T (C)", "res", "cap", "Rs DC (ohm)", "Rs 2.4 GHz (ohm)", "Cs (fF)", "Cox (fF)",
                       "Csub (fF)", "Q at 2.4 GHz", "self-resonance (GHz)"], rows)


def _q_row(lab, r, r85):
    k = int(np.argmax(np.where(r["f"] < r["srf"], r["q"], -np.inf)))
    return [lab, f"{_at(r['f'], r['q'], F_TANK):.3f}", f"{_at(r85['f'], r85['q'], F_TANK):.3f}" if r85 else "-",
            f"{r['q'][k]:.3f} at {r['f'][k] / 1e9:.3g} GHz", f"{r['srf'] / 1e9:.3f}",
            f"{r85['srf'] / 1e9:.3f}" if r85 else "-"]


def _q_srf(runs) -> list[str]:
    L = ["3. Q and self-resonance", "-----------------------", "",
         "Q = -Im(Y11)/Re(Y11) (thesis eq. 2-28, 3-24), LB grounded; self-resonance the first "
         "frequency where Im(Y11) turns positive (kimcoil.extract.srf). Plots: model/q.png, "
         "model/leff.png (Im(1/Y11)/omega), model/rs.png, kimcoil's form and eq. 2-12 (with the "
         f"thesis's shunt, {OLD}).", ""]
    rows = [_q_row(lab, runs.tt[lab], runs.t85[lab]) for lab in runs.tt]
    rows += [_q_row(f"{lab}, eq. 2-12 and {OLD}", runs.eq[lab], None) for lab in runs.eq]
    L += _table(["case", "Q at 2.4 GHz, 27 C", "Q at 2.4 GHz, 85 C", "Q peak, 27 C (sweep point)",
                 "self-resonance 27 C (GHz)", "self-resonance 85 C (GHz)"], rows)
    rows = []
    for f0 in F_TABLE:
        row = [f"{f0 / 1e9:g}"]
        for r in runs.tt.values():
            row += [f"{_at(r['f'], r['q'], f0):.3f}", f"{_at(r['f'], _leff_nh(r), f0):.4f}"]
        rows.append(row)
    return L + _table(["f (GHz)", "Q, no shield", "Im(1/Y11)/omega (nH), no shield", "Q, shield",
                       "Im(1/Y11)/omega (nH), shield"], rows)


def _tank_figures(pi, r) -> list[tuple[str, float, str]]:
    """(quantity, value, format) of one pi and its run, in the old-and-new table's order."""
    return [("Cs (fF)", pi.cs_f * 1e15, ".3f"), ("Cox (fF), per port", pi.cox_f * 1e15, ".3f"),
            ("Csub (fF), per port", pi.csub_f * 1e15, ".3f"), ("Rsub (ohm), per port", pi.rsub_ohm, ".3f"),
            ("Cox/2 (fF), differential", pi.cox_f / 2 * 1e15, ".3f"),
            ("Q at 2.4 GHz", _at(r["f"], r["q"], F_TANK), ".3f"),
            ("Im(1/Y11)/omega at 2.4 GHz (nH)", _at(r["f"], _leff_nh(r), F_TANK), ".4f"),
            ("self-resonance (GHz)", r["srf"] / 1e9, ".3f")]


def _tank(m, runs) -> list[str]:
    L = ["4. The tank's shunt, old and new", "--------------------------------", "",
         f"The tank ({m.cell} over its shield) at each corner and its temperature, kimcoil's Rs in both: "
         f"the shunt of the thesis ({OLD}, shunt_form \"eq2-14\": plate Cox, closed-form turn coupling) "
         "against kimcoil's (shunt_form \"kimcoil\": the cross-section solves of sec. 2). Over the shield "
         "Csub and Rsub are the shield's in both. Cox/2 is the differential C the two ports' Cox put "
         "across the tank through the grounded shield. Elements from kimcoil.model.pi_elements; Q, "
         f"Im(1/Y11)/omega and self-resonance from this generator's characterise(): {runs.ver} .ac of "
         "kimcoil.netlist.pi_subckt as in sec. 3 (Y11 with LB grounded, LC open, B grounded), "
         f"{F_SWEEP[1]} points a decade, {F_SWEEP[2] / 1e9:g} to {F_SWEEP[3] / 1e9:g} GHz.", ""]
    rows = []
    for c, t in CORNER_TEMP.items():
        old = _tank_figures(m.corners_old[c], runs.corners_old[c])
        new = _tank_figures(m.corners[c], runs.corners[c])
        for (name, a, fmt), (_, b, _) in zip(old, new):
            rows.append([f"{c}, {t:g} C", name, format(a, fmt), format(b, fmt), format(b - a, "+" + fmt),
                         _pct(b, a)])
    return L + _table(["corner, T", "quantity", OLD, "kimcoil.shunt", "new - old", "new / old - 1"], rows)


def _fit(m, runs) -> list[str]:
    L = ["5. Extraction: sweep fit and the thesis single-frequency equations", "-" * 67, "",
         "Sweep fit (architecture sec. 6, kimcoil.extract.sweep_fit, series form \"ladder\": L falls "
         "with f as R rises) of the same .ac, 27 C, "
         f"{F_SWEEP[2] / 1e9:g} to {F_FIT_MAX / 1e9:g} GHz, against the netlisted elements: the largest "
         "deviation of each (Ls the DC inductance).", ""]
    rows = []
    for s in (False, True):
        pi, fit, f = m.pis[s], runs.tt[LABEL[s]]["fit"], runs.tt[LABEL[s]]["f"]
        f = f[f <= F_FIT_MAX]
        rs_dev = np.max(np.abs(fit["rs_ohm"] / np.array([pi.rs(x, 27.0) for x in f]) - 1))
        l_dev = np.max(np.abs(fit["l_h"] / pi.l_series(f, 27.0) - 1))
        rows.append([LABEL[s], _dev(fit["ls_h"], pi.ls_h), _dev(1.0 + l_dev, 1.0), _dev(1.0 + rs_dev, 1.0),
                     _dev(fit["cs_f"], pi.cs_f), _dev(fit["cox_f"], pi.cox_f), _dev(fit["csub_f"], pi.csub_f),
                     _dev(fit["rsub_ohm"], pi.rsub_ohm)])
    return L + _table(["case", "Ls (DC)", "L(f), largest over f", "Rs, largest over f", "Cs", "Cox", "Csub",
                       "Rsub"], rows)


def _bias(m, runs) -> list[str]:
    L = ["Thesis single-frequency equations (as corrected in *Thesis errata*) against the "
         "netlisted elements: eq. 3-15 Ls (against the DC Ls, so it carries the fall of L with f), "
         "Re(-1/Y21) for Rs (eq. 3-17's root), eq. 3-19 (sign "
         "corrected) against Cox, eq. 3-20 against Rsub. Eq. 3-15 and 3-17 ignore Cs; eq. 3-19 and "
         "3-20 read the whole shunt as one series C and R.", ""]
    rows = []
    for s in (False, True):
        pi, th, f = m.pis[s], runs.tt[LABEL[s]]["thesis"], runs.tt[LABEL[s]]["f"]
        for f0 in F_BIAS:
            rows.append([LABEL[s], f"{f0 / 1e9:g}", _pct(_at(f, th["ls_315"], f0), pi.ls_h),
                         _pct(_at(f, th["rs"], f0), pi.rs(f0, 27.0)), _pct(_at(f, th["c_319"], f0), pi.cox_f),
                         _pct(_at(f, th["r_320"], f0), pi.rsub_ohm)])
    return L + _table(["case", "f (GHz)", "eq. 3-15 Ls", "Re(-1/Y21) Rs", "eq. 3-19 C vs Cox", "eq. 3-20 R vs Rsub"],
                      rows)


def build_report(design_path, out_rst, plots=True) -> str:
    design_path, out_rst = Path(design_path), Path(out_rst)
    m = _models(design_path)
    runs = _runs(m)
    L = _intro(m.cell, design_path, out_rst, runs.ver) + _geometry(m) + _elements(m) + _corners(m, runs)
    L += _q_srf(runs) + _tank(m, runs) + _fit(m, runs) + _bias(m, runs)
    text = "\n".join(L).rstrip("\n") + "\n"
    if plots:
        _plots(out_rst.parent / out_rst.stem,
               {**runs.tt, **{f"{k}, eq. 2-12 and {OLD}": v for k, v in runs.eq.items()}})
    return write_report(out_rst, text)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: {COMMAND} design/CELL.toml doc/reports/model.rst", file=sys.stderr)
        return 2
    try:
        build_report(argv[0], argv[1])
    except KimcoilError as e:
        print(f"kimcoil.docs.model: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
