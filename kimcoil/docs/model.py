"""Model report of one spiral: pi elements, Q and self-resonance against frequency, at the three
corners, kimcoil's Rs form beside the thesis's eq. 2-12, and the bias of the thesis
single-frequency equations against the sweep fit.

    python -m kimcoil.docs.model design/spiral_sym.toml doc/reports/model.rst

Writes the .rst whole or not at all, and its plots beside it (doc/reports/model/*.png).
"""

from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import KimcoilError, extract, model, netlist, stack as _stack
from . import list_table, write_report
from ..layout import spiral

F_SWEEP = ("dec", 100, 1e8, 4e10)  # .ac sweep: 100 points a decade, 0.1 to 40 GHz
F_FIT_MAX = 10e9  # sweep fit over 0.1 to 10 GHz: below Ls-Cs series resonance (about 35 GHz here)
F_TABLE = (0.5e9, 1e9, 2e9, 2.4e9, 3e9, 5e9, 10e9)
F_BIAS = (1e9, 2.4e9, 5e9)
F_RS = (0.0, 1e9, 2.4e9, 5e9)
TEMPS = (27.0, 85.0)
CORNER_TEMP = {"tt": 27.0, "ss": 85.0, "ff": -40.0}  # signoff/spirals.limits.toml
COMMAND = "python -m kimcoil.docs.model"


def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as e:
        raise KimcoilError(f"ngspice -v: {e}") from None
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").split(":")[0].strip()
    raise KimcoilError(f"ngspice -v printed no version line: {out[:200]!r}")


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
        k = None
    if k is None:
        return float(np.interp(np.log(f0), np.log(f), values))
    return float(values[k])


_table = list_table  # kimcoil.docs


def _pct(a, b):
    return f"{100.0 * (a / b - 1.0):+.2f} %"


def _dev(a, b):
    """A fit's deviation, printed to a floor of 1e-6 % so that rounding noise can't change the text."""
    d = 100.0 * (a / b - 1.0)
    return "below 1e-6 %" if abs(d) < 1e-6 else f"{d:+.1e} %"


def _plots(out_dir: Path, runs: dict) -> list[str]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    names = []
    specs = [
        ("q.png", "Q = -Im(Y11)/Re(Y11)", lambda r: r["q"], "linear"),
        ("leff.png", "Im(1/Y11)/omega  (nH)", lambda r: (1 / r["y"][:, 0, 0]).imag / (2 * np.pi * r["f"]) * 1e9, "linear"),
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


def build_report(design_path, out_rst, plots=True) -> str:
    design_path = Path(design_path)
    out_rst = Path(out_rst)
    _layout, rec = spiral.build(design_path)
    rec = json.loads(json.dumps(rec))  # the record as build/geom/CELL.json holds it
    g = rec["geometry"]
    st = _stack.load()
    deck = model.record_deck(rec)
    cell = rec["cell"]
    pis = {False: model.pi_elements(g, st, cell=cell, shield=False, deck=deck),
           True: model.pi_elements(g, st, cell=cell, shield=True, deck=deck)}
    eq = {sh: model.pi_elements(g, st, cell=cell, shield=sh, deck=deck, rs_form="eq2-12") for sh in (False, True)}
    corners = {c: model.pi_elements(g, st, cell=cell, shield=True, deck=deck, corner=c) for c in CORNER_TEMP}
    label = {False: "no shield", True: "shield"}
    runs = {label[s]: characterise(pis[s]) for s in (False, True)}
    runs85 = {label[s]: characterise(pis[s], 85.0) for s in (False, True)}
    runs_eq = {label[s]: characterise(eq[s]) for s in (False, True)}
    runs_c = {c: characterise(corners[c], t) for c, t in CORNER_TEMP.items()}
    ver = ngspice_version()
    n0 = pis[False].notes
    L = []
    title = f"Model report: {cell}"
    L += [title, "=" * len(title), ""]
    L += [f"Generated by ``{COMMAND} {design_path.as_posix()} doc/reports/{out_rst.name}`` (``make docs``); "
          "do not edit by hand. There is no field solver here: the pi model is kimcoil's own "
          "(kimcoil.model, architecture sec. 6), from the kit ITF and the "
          "SG13G2 Process Specification (Rev. 1.2), on the thesis's circuit (thesis, sec. 2-1 to 2-3). "
          "Rs is kimcoil's form (2-D current solves of each segment's cross-section, kimcoil.xsection, "
          "as R-L ladders, and the path's via cuts); the thesis's eq. 2-12 is printed beside it. "
          "doc/reports/silicon.rst holds both against the kit vendor's measured inductor.", ""]
    L += [f"Run: this generator; the layout and geometry record built from {design_path.as_posix()} "
          f"(kimcoil.layout.spiral, in memory), the pi elements (kimcoil.model), the pi subcircuit "
          f"(kimcoil.netlist.pi_subckt), and {ver} .ac by port drive (kimcoil.extract.y_by_ac: LA port 1, "
          f"LB port 2, LC open, B grounded), {F_SWEEP[1]} points a decade from {F_SWEEP[2] / 1e9:g} to "
          f"{F_SWEEP[3] / 1e9:g} GHz, at 27 C and 85 C and at the corners tt, ss, ff, read from the binary "
          "raw file.", ""]
    # 1 geometry
    L += ["1. Geometry", "-----------", ""]
    L += _table(["shape", "N", "d_out (um)", "d_in (um)", "w (um)", "s (um)", "path length (um)",
                 "deck w, s, d (um), nr_r"],
                [[g["shape"], g["N"], f"{g['d_out_um']:g}", f"{g['d_in_um']:g}", f"{g['w_um']:g}",
                  f"{g['s_um']:g}", f"{g['length_um']:.1f}",
                  f"{deck[0]:g}, {deck[1]:g}, {deck[2]:g}, {deck[3]}"]])
    # 2 elements
    tc1 = ", ".join(f"{k} {v * 1e3:.3g}e-3/K" for k, v in n0["tc1_per_k"].items())
    vias = "; ".join(f"{k[5:]}: {v['landings']} path landings, cuts {v['cuts']}, {v['r_ohm']:.4f} ohm"
                     for k, v in n0.items() if k.startswith("vias_"))
    fits = ", ".join(f"{lad.layer} {lad.fit_error:.2%}" for lad in pis[False].ladders if lad.rk)
    L += ["2. Pi elements", "--------------", ""]
    L += ["Per port for Cox, Csub, Rsub (thesis eq. 2-14 to 2-16). Rs, kimcoil's form: DC resistance "
          "from the ITF sheet resistance over the drawn squares, the skin, edge and proximity rise "
          "from kimcoil.xsection's solves of each segment's cross-section with the parallel segments of "
          f"its layer within {n0['rs_reach_um']:g} um, fitted as an R-L ladder per layer (largest R error "
          f"over 0.1 to 20 GHz: {fits}), and the via cuts of the path ({vias}; ITF resistance a cut). "
          f"TC1 per layer from the SG13G2 Process Specification, sec. 2.13: {tc1}. Eq. 2-12 (one skin "
          "layer, no vias) is the thesis's form, beside it. Substrate: rho "
          f"{n0['rho_si_ohm_m'] * 100:g} ohm cm, er {n0['eps_si']:g} (SG13G2 Process Specification, "
          f"sec. 2.13 and sec. 1.1), effective depth {n0['h_eff_m'] * 1e6:g} um (d_out / 2, kimcoil's "
          "own assumption). With the shield, Cox is to the Metal1 shield, Csub the shield's capacitance "
          "to the substrate and Rsub its resistance to its ground tie.", ""]
    rows = [["Ls (nH), DC", f"{pis[False].ls_h * 1e9:.4f}", f"{pis[True].ls_h * 1e9:.4f}",
             "Greenhouse over the drawn segments, leads included (kimcoil.formulas)"]]
    for f0 in F_RS[1:]:
        rows.append([f"L (nH), {f0 / 1e9:g} GHz, 27 C", f"{float(pis[False].l_series(f0)) * 1e9:.4f}",
                     f"{float(pis[True].l_series(f0)) * 1e9:.4f}", "kimcoil's form: Ls and the ladders' fall"])
    for t in TEMPS:
        for f0 in F_RS:
            where = f"{'DC' if f0 == 0 else f'{f0 / 1e9:g} GHz'}, {t:g} C"
            rows.append([f"Rs (ohm), {where}", f"{pis[False].rs(f0, t):.4f}", f"{pis[True].rs(f0, t):.4f}",
                         "kimcoil's form"])
            rows.append([f"Rs (ohm), {where}, eq. 2-12", f"{eq[False].rs(f0, t):.4f}", f"{eq[True].rs(f0, t):.4f}",
                         "thesis eq. 2-12, rho(T), no vias"])
    rows += [
        ["Cs (fF)", f"{pis[False].cs_f * 1e15:.3f}", f"{pis[True].cs_f * 1e15:.3f}",
         f"crossing overlap {n0['cs_overlap_f'] * 1e15:.3f} fF (eq. 2-13) + turn to turn "
         f"{n0['cs_turn_f'] * 1e15:.3f} fF, weighted by (dV/V)^2 under differential drive"],
        ["Cox (fF)", f"{pis[False].cox_f * 1e15:.3f}", f"{pis[True].cox_f * 1e15:.3f}", "eq. 2-14"],
        ["Csub (fF)", f"{pis[False].csub_f * 1e15:.3f}", f"{pis[True].csub_f * 1e15:.3f}",
         "eq. 2-16 / shield to substrate"],
        ["Rsub (ohm)", f"{pis[False].rsub_ohm:.4g}", f"{pis[True].rsub_ohm:.4g}",
         "eq. 2-15 / shield to its tie"],
    ]
    L += _table(["element", "no shield", "shield", "source"], rows)
    L += ["Corners (signoff/spirals.limits.toml; over the shield): res wcs and bcs take each layer's sheet "
          "resistance and each via's resistance at the process specification's extremes (sec. 2.13, "
          "2.14); cap wcs and bcs scale the thickness of each dielectric gap by its capacitance per "
          "area's extreme (sec. 2.17; sec. 2.16 gives thicknesses as targets only). Turn-to-turn Cs "
          "(lateral; no figure in the specification) and the substrate are held at typical.", ""]
    rows = []
    for c, t in CORNER_TEMP.items():
        pc = corners[c]
        rows.append([c, f"{t:g}", pc.res, pc.cap, f"{pc.rs(0.0, t):.4f}", f"{pc.rs(2.4e9, t):.4f}",
                     f"{pc.cs_f * 1e15:.3f}", f"{pc.cox_f * 1e15:.3f}", f"{pc.csub_f * 1e15:.3f}",
                     f"{_at(runs_c[c]['f'], runs_c[c]['q'], 2.4e9):.3f}", f"{runs_c[c]['srf'] / 1e9:.3f}"])
    L += _table(["corner", "T (C)", "res", "cap", "Rs DC (ohm)", "Rs 2.4 GHz (ohm)", "Cs (fF)", "Cox (fF)",
                 "Csub (fF)", "Q at 2.4 GHz", "self-resonance (GHz)"], rows)
    # 3 against frequency
    L += ["3. Q and self-resonance", "-----------------------", ""]
    L += ["Q = -Im(Y11)/Re(Y11) (thesis eq. 2-28, 3-24), LB grounded; self-resonance the first "
          "frequency where Im(Y11) turns positive (kimcoil.extract.srf). Plots: model/q.png, "
          "model/leff.png (Im(1/Y11)/omega), model/rs.png, kimcoil's form and eq. 2-12.", ""]
    rows = []
    for lab in runs:
        r, r85 = runs[lab], runs85[lab]
        k = int(np.argmax(np.where(r["f"] < r["srf"], r["q"], -np.inf)))
        rows.append([lab, f"{_at(r['f'], r['q'], 2.4e9):.3f}", f"{_at(r85['f'], r85['q'], 2.4e9):.3f}",
                     f"{r['q'][k]:.3f} at {r['f'][k] / 1e9:.3g} GHz", f"{r['srf'] / 1e9:.3f}",
                     f"{r85['srf'] / 1e9:.3f}"])
    for lab in runs_eq:
        r = runs_eq[lab]
        k = int(np.argmax(np.where(r["f"] < r["srf"], r["q"], -np.inf)))
        rows.append([f"{lab}, eq. 2-12", f"{_at(r['f'], r['q'], 2.4e9):.3f}", "-",
                     f"{r['q'][k]:.3f} at {r['f'][k] / 1e9:.3g} GHz", f"{r['srf'] / 1e9:.3f}", "-"])
    L += _table(["case", "Q at 2.4 GHz, 27 C", "Q at 2.4 GHz, 85 C", "Q peak, 27 C (sweep point)",
                 "self-resonance 27 C (GHz)", "self-resonance 85 C (GHz)"], rows)
    rows = []
    for f0 in F_TABLE:
        row = [f"{f0 / 1e9:g}"]
        for lab in runs:
            r = runs[lab]
            leff = (1 / r["y"][:, 0, 0]).imag / (2 * np.pi * r["f"]) * 1e9
            row += [f"{_at(r['f'], r['q'], f0):.3f}", f"{_at(r['f'], leff, f0):.4f}"]
        rows.append(row)
    L += _table(["f (GHz)", "Q, no shield", "Im(1/Y11)/omega (nH), no shield", "Q, shield",
                 "Im(1/Y11)/omega (nH), shield"], rows)
    # 4 fit and thesis equations
    L += ["4. Extraction: sweep fit and the thesis single-frequency equations", "-" * 67, ""]
    L += ["Sweep fit (architecture sec. 6, kimcoil.extract.sweep_fit, series form \"ladder\": L falls "
          "with f as R rises) of the same .ac, 27 C, "
          f"{F_SWEEP[2] / 1e9:g} to {F_FIT_MAX / 1e9:g} GHz, against the netlisted elements: the largest "
          "deviation of each (Ls the DC inductance).", ""]
    rows = []
    for s in (False, True):
        pi, fit, f = pis[s], runs[label[s]]["fit"], runs[label[s]]["f"]
        f = f[f <= F_FIT_MAX]
        rs_dev = np.max(np.abs(fit["rs_ohm"] / np.array([pi.rs(x, 27.0) for x in f]) - 1))
        l_dev = np.max(np.abs(fit["l_h"] / pi.l_series(f, 27.0) - 1))
        rows.append([label[s], _dev(fit["ls_h"], pi.ls_h), _dev(1.0 + l_dev, 1.0), _dev(1.0 + rs_dev, 1.0),
                     _dev(fit["cs_f"], pi.cs_f),
                     _dev(fit["cox_f"], pi.cox_f), _dev(fit["csub_f"], pi.csub_f),
                     _dev(fit["rsub_ohm"], pi.rsub_ohm)])
    L += _table(["case", "Ls (DC)", "L(f), largest over f", "Rs, largest over f", "Cs", "Cox", "Csub", "Rsub"],
                rows)
    L += ["Thesis single-frequency equations (as corrected in doc/thesis-errata.rst) against the "
          "netlisted elements: eq. 3-15 Ls (against the DC Ls, so it carries the fall of L with f), "
          "Re(-1/Y21) for Rs (eq. 3-17's root), eq. 3-19 (sign "
          "corrected) against Cox, eq. 3-20 against Rsub. Eq. 3-15 and 3-17 ignore Cs; eq. 3-19 and "
          "3-20 read the whole shunt as one series C and R.", ""]
    rows = []
    for s in (False, True):
        pi, th, f = pis[s], runs[label[s]]["thesis"], runs[label[s]]["f"]
        for f0 in F_BIAS:
            rows.append([label[s], f"{f0 / 1e9:g}", _pct(_at(f, th["ls_315"], f0), pi.ls_h),
                         _pct(_at(f, th["rs"], f0), pi.rs(f0, 27.0)), _pct(_at(f, th["c_319"], f0), pi.cox_f),
                         _pct(_at(f, th["r_320"], f0), pi.rsub_ohm)])
    L += _table(["case", "f (GHz)", "eq. 3-15 Ls", "Re(-1/Y21) Rs", "eq. 3-19 C vs Cox", "eq. 3-20 R vs Rsub"],
                rows)
    text = "\n".join(L).rstrip("\n") + "\n"
    if plots:
        _plots(out_rst.parent / out_rst.stem, {**runs, **{f"{k}, eq. 2-12": v for k, v in runs_eq.items()}})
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
