"""Silicon report: kimcoil's pi model against the kit vendor's measured L3 2n0 (architecture sec. 6a).

    python -m kimcoil.docs.silicon doc/reports/silicon.rst

Measured: kimcoil.measure.silicon on tests/fixtures/ihp-inductor-l3-2n0 (two dies, two-port .s2p
and differential one-port .s1p). Model: kimcoil.model.pi_elements (no shield, tt), one row per
MODELS entry (rs_form and shunt_form passed explicitly): on the test case
tests/cases/silicon/l3_2n0.toml drawn by kimcoil.layout.spiral, and on the vendor's centre lines
tests/cases/silicon/l3_2n0_vendor.json (its TopVia2 landings as the record's vias). Each pi's
two-port S is written by kimcoil.model.write_s2p into a temporary folder and read back by the
measured files' reader (kimcoil.measure.silicon.two_port_y); the model's differential one-port is
Zdiff = 4 / (Y11 - Y12 - Y21 + Y22) of that two-port. The substrate's return: kimcoil.shunt.coil_parts
on the case's turns under RETURNS.

Bars (architecture sec. 6a): kimcoil's form on the generator's drawing within BARS of the mean of
the two dies, each figure at its own frequencies (bar_cases), on the two-port reading (L, R from
-1/Y12, Q from Y11, shunt C and G per port the mean of Y11 + Y12 and Y22 + Y12, the self-resonance
of Im(Y11)). No parameter of the model is fitted to the measured data.

Writes the .rst whole or not at all, and its plots beside it (doc/reports/silicon/*.png); a
missing or garbled input fails naming the file, before anything is written.
"""

from __future__ import annotations

import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import KimcoilError, model, shunt as _shunt, stack as _stack
from . import list_table, write_report
from ..layout import spiral
from ..measure import silicon as si

COMMAND = "python -m kimcoil.docs.silicon"
FIXTURE = Path("tests/fixtures/ihp-inductor-l3-2n0")
CASE = Path("tests/cases/silicon/l3_2n0.toml")
VENDOR = Path("tests/cases/silicon/l3_2n0_vendor.json")
TEMP_C = 27.0  # the model's temperature; the measured files state none
MODEL_HZ = np.arange(1, 501) * 1e8  # the model's Touchstone sweep: 0.1 to 50 GHz, 0.1 GHz step (holds TABLE_HZ)
PLOT_HZ = (1e8, 2e10)
R_YLIM = (0.0, 6.0)  # ohm: the R plot's axis, so that the bars' band reads (the curves run on past it near 20 GHz)
C_YLIM = (0.0, 100.0)  # fF: the shunt C plot's axis (the measured shunt C swings past it below 0.3 GHz)
BAR_HZ = (1e9, 2.4e9, 5e9)
# figure: (|model / mean of the dies - 1| at most, its frequencies; None: one bar over the sweep), architecture sec. 6a
BARS = {"l": (0.03, BAR_HZ), "r": (0.10, BAR_HZ), "q": (0.10, BAR_HZ),
        "c": (0.20, BAR_HZ[:2]), "g": (0.30, BAR_HZ[:2]), "srf": (0.05, (None,))}
FIG_KEY = {"l": ("l_h",), "r": ("r_ohm",), "q": ("q",), "c": ("c1_f", "c2_f"), "g": ("g1_s", "g2_s"),
           "srf": ("srf_hz",)}  # a figure: the mean of its keys (the shunt per port: the two ports' mean)
BAR_TEXT = {"l": ("L", "nH", 1e9, ".4f"), "r": ("R", "ohm", 1.0, ".4f"), "q": ("Q", "", 1.0, ".2f"),
            "c": ("shunt C per port", "fF", 1e15, ".2f"), "g": ("shunt G per port", "uS", 1e6, ".2f"),
            "srf": ("self-resonance, two-port", "GHz", 1e-9, ".2f")}
SERIES = ("constant", "ladder")
# (key, rs_form, shunt_form, drawing, label)
MODELS = (("kimcoil_case", "kimcoil", "kimcoil", "case", "kimcoil's form, generator drawing"),
          ("kimcoil_vendor", "kimcoil", "kimcoil", "vendor", "kimcoil's form, vendor centre lines"),
          ("kimcoil_eq214_case", "kimcoil", "eq2-14", "case",
           "kimcoil's Rs, eq. 2-14 to 2-16 shunt (the model before the shunt solve), generator drawing"),
          ("eq212_case", "eq2-12", "eq2-14", "case",
           "eq. 2-12, eq. 2-14 to 2-16 shunt (the thesis's), generator drawing"))
PLOT_MODELS = ("kimcoil_case", "kimcoil_eq214_case", "eq212_case")
# the substrate's return (kimcoil.shunt.coil_parts on the case's turns): (label, tie ring, back side)
RETURNS = (("tie ring, back side open: the model's", True, "open"),
           ("tie ring, back side grounded", True, "ground"),
           ("no tie ring, back side grounded", False, "ground"))
RETURN_HZ = (1e9, 2.4e9, 5e9)  # the rings' C and G read at these (kimcoil.shunt.LUMP_HZ)
BAR_MODEL = "kimcoil_case"
DIFF_KEYS = ("ldiff_h", "rdiff_ohm", "qdiff")
TWO_KEYS = ("l_h", "r_ohm", "q", "c1_f", "g1_s", "c2_f", "g2_s")


class SiliconReportError(KimcoilError):
    """An input of the silicon report that can't be read; the message names the file."""


# ---------------------------------------------------------------- inputs


def error(model_value, measured_value):
    """Relative error of a model figure against the measured one: model / measured - 1 (positive
    when the model reads above the measurement)."""
    return np.asarray(model_value, dtype=float) / np.asarray(measured_value, dtype=float) - 1.0


def zdiff(y):
    """Differential one-port impedance of a two-port Y (nf, 2, 2): Vd = V1 - V2 over
    Id = (I1 - I2) / 2 under V1 = -V2, Zdiff = 4 / (Y11 - Y12 - Y21 + Y22)."""
    y = np.asarray(y)
    return 4.0 / (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1])


def case_record(case: Path) -> dict:
    """The test case's geometry record, as kimcoil.layout.spiral builds it (in memory)."""
    case = Path(case)
    if not case.is_file():
        raise SiliconReportError(f"{case}: test case missing")
    _layout, rec = spiral.build(case)
    return json.loads(json.dumps(rec))  # the record as build/geom/CELL.json holds it


def vendor_geometry(path: Path) -> tuple[dict, dict]:
    """(record, geometry) of the vendor's centre lines: the record's geometry with `vias` added from
    its TopVia2 `landings` (every landing on the path: the crossing's two and the two leads')."""
    path = Path(path)
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        raise SiliconReportError(f"{path}: vendor centre-line record missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise SiliconReportError(f"{path}: not a readable JSON record: {e}") from None
    try:
        g = dict(rec["geometry"])
        vias = [{"layer": "TopVia2", "cuts": int(x["cuts"]), "box_um": [float(v) for v in x["box_um"]], "path": True}
                for x in rec["landings"]]
        g["segments"]
    except (KeyError, TypeError, ValueError) as e:
        raise SiliconReportError(f"{path}: not a vendor centre-line record (geometry, segments, landings with "
                                 f"cuts and box_um): {type(e).__name__} {e}") from None
    if not vias:
        raise SiliconReportError(f"{path}: no TopVia2 landings")
    g["vias"] = vias
    return rec, g


def _layer_lengths(g: dict, part: str | None = None) -> dict:
    out = {}
    for s in g["segments"]:
        if part is None or s.get("part") == part:
            out[s["layer"]] = out.get(s["layer"], 0.0) + float(np.hypot(s["x1"] - s["x0"], s["y1"] - s["y0"]))
    return out


def _leads(g: dict) -> dict:
    """Lead pair of a record: length by layer of one lead, centre-line spacing."""
    segs = [s for s in g["segments"] if s.get("part") == "lead"]
    left = [s for s in segs if s["x0"] < 0]
    by = {}
    for s in left:
        by[s["layer"]] = by.get(s["layer"], 0.0) + float(np.hypot(s["x1"] - s["x0"], s["y1"] - s["y0"]))
    xs = sorted({round(s["x0"], 6) for s in segs})
    return {"by_layer": by, "each_um": sum(by.values()), "spacing_um": xs[-1] - xs[0] if xs else 0.0}


# ---------------------------------------------------------------- the run


def _model_reading(pi, folder: Path, key: str) -> dict:
    path = model.write_s2p(pi, folder / f"{pi.cell}_{key}.s2p", f_hz=MODEL_HZ, temp_c=TEMP_C)
    f, _s, y, z0 = si.two_port_y(path)
    zd = zdiff(y)
    fig = si.figures(f, y, si.TABLE_HZ, f, zd)
    w = 2 * np.pi * np.asarray(si.TABLE_HZ)
    ya, _ = si.at_points(f, y, si.TABLE_HZ, f"{path.name}")
    zs = 1 / (-ya[:, 0, 1] - 1j * w * pi.cs_f)  # the series branch back from the file
    back = {"rs": error(zs.real, [pi.rs(x, TEMP_C) for x in si.TABLE_HZ]),
            "l": error(zs.imag / w, pi.l_series(np.asarray(si.TABLE_HZ), TEMP_C))}
    ext = {s: si.extraction(f, y, series=s) for s in SERIES}
    return {"f": f, "y": y, "z0": z0, "file": path.name, "fig": fig, "ext": ext, "back": back}


def compute(fixture=FIXTURE, case=CASE, vendor=VENDOR) -> dict:
    """Every figure of the report (module docstring); raises KimcoilError naming a bad input."""
    fixture, case, vendor = Path(fixture), Path(case), Path(vendor)
    dies = si.measured(fixture)
    meas = {}
    for name, d in dies.items():
        meas[name] = {"f": d.f, "y": d.y, "f1": d.f1, "z": d.z, "files": d.files,
                      "fig": si.figures(d.f, d.y, si.TABLE_HZ, d.f1, d.z),
                      "fig2": si.figures(d.f, d.y, si.TABLE_HZ, d.f, zdiff(d.y)),
                      "ext": {s: si.extraction(d.f, d.y, series=s) for s in SERIES}}
    keys = TWO_KEYS + DIFF_KEYS + ("srf_hz", "srf_diff_hz")
    mean = {k: np.mean([meas[n]["fig"][k] for n in meas], axis=0) for k in keys}
    rec = case_record(case)
    vrec, vg = vendor_geometry(vendor)
    st = _stack.load()
    geoms = {"case": (rec["geometry"], rec["cell"], model.record_deck(rec), None),
             "vendor": (vg, f"{rec['cell']}_vendor", None, False)}
    models = {}
    with tempfile.TemporaryDirectory(prefix="kimcoil-silicon-") as td:
        for key, form, shunt_form, drawing, label in MODELS:
            g, cell, deck, tap = geoms[drawing]
            pi = model.pi_elements(g, st, cell=cell, shield=False, deck=deck, centre_tap=tap, rs_form=form,
                                   corner="tt", shunt_form=shunt_form)
            models[key] = {"pi": pi, "form": form, "shunt_form": shunt_form, "drawing": drawing, "label": label,
                           **_model_reading(pi, Path(td), key)}
    return {"fixture": fixture, "case": case, "vendor": vendor, "record": rec, "vendor_record": vrec,
            "vendor_geometry": vg, "dies": meas, "mean": mean, "models": models,
            "returns": returns(rec["geometry"], st, models[BAR_MODEL]["pi"].cap)}


def returns(g: dict, st, cap: str) -> list[dict]:
    """The case's turns under each of RETURNS (kimcoil.shunt.coil_parts, the model's parts, from the
    shunt table where it holds them, as the pi reads them; whole coil)."""
    from .. import shunt_table

    try:
        tab = shunt_table.load(st)
        return [{"label": label, "tie": tie, **_shunt.coil_parts(g, st, cap, back=back, tie=tie, lump_hz=RETURN_HZ,
                                                                table=tab)}
                for label, tie, back in RETURNS]
    except _shunt.ShuntError as e:
        raise SiliconReportError(f"the substrate's return: {e}") from None


def bar_cases() -> list[tuple]:
    """(figure, f_hz) of every bar, in the report's order; f_hz None for a bar over the sweep."""
    return [(name, f0) for name, (_limit, fs) in BARS.items() for f0 in fs]


def bar_value(fig: dict, name: str, f_hz) -> float:
    """Figure `name` of a kimcoil.measure.silicon.figures dict at f_hz (a TABLE_HZ point; None for
    srf): the mean of its FIG_KEY keys (the shunt per port: the two ports' mean)."""
    i = None if f_hz is None else list(si.TABLE_HZ).index(f_hz)
    return float(np.mean([fig[k] if i is None else fig[k][i] for k in FIG_KEY[name]]))


def bars(data) -> list[dict]:
    """The bars' rows: kimcoil's form on the generator drawing against the mean of the dies."""
    out = []
    fig = data["models"][BAR_MODEL]["fig"]
    for name, f0 in bar_cases():
        m, r = bar_value(fig, name, f0), bar_value(data["mean"], name, f0)
        e, limit = float(error(m, r)), BARS[name][0]
        out.append({"key": bar_key(name, f0), "figure": name, "f_hz": f0, "model": m, "mean": r, "error": e,
                    "limit": limit, "met": abs(e) <= limit})
    return out


def bar_key(name: str, f_hz) -> str:
    """brief:r1:extraction:silicon-<figure>-<f>ghz (silicon-<figure> for a bar without frequency), the
    pending key of a missed bar (a narrowing of the locked row brief:r1:extraction: the thesis's
    extraction quantities of the measured two-port)."""
    return f"brief:r1:extraction:silicon-{name}" + ("" if f_hz is None else f"-{f_hz / 1e9:g}ghz")


# ---------------------------------------------------------------- text


_table = list_table  # kimcoil.docs


def _pct(e, digits=1):
    return f"{100.0 * float(e):+.{digits}f} %"


def _floor(e, floor=1e-9):
    e = float(np.max(np.abs(e)))
    return f"below {floor:g}" if e < floor else f"{e:.1e}"


def _ghz(f):
    return f"{f / 1e9:g}"


UNITS = {"l_h": (1e9, ".4f"), "r_ohm": (1.0, ".4f"), "q": (1.0, ".2f"), "c1_f": (1e15, ".2f"), "g1_s": (1e6, ".2f"),
         "c2_f": (1e15, ".2f"), "g2_s": (1e6, ".2f"), "ldiff_h": (1e9, ".4f"), "rdiff_ohm": (1.0, ".4f"),
         "qdiff": (1.0, ".2f"), "srf_hz": (1e-9, ".2f"), "srf_diff_hz": (1e-9, ".2f")}


def _v(key, x):
    s, fmt = UNITS[key]
    return format(float(x) * s, fmt)


def _figure_rows(data, keys):
    rows = []
    for i, f0 in enumerate(si.TABLE_HZ):
        for name, d in data["dies"].items():
            rows.append([_ghz(f0), f"die {name}"] + [_v(k, d["fig"][k][i]) for k in keys])
        rows.append([_ghz(f0), "mean of dies"] + [_v(k, data["mean"][k][i]) for k in keys])
        for key, m in data["models"].items():
            rows.append([_ghz(f0), m["label"]]
                        + [f"{_v(k, m['fig'][k][i])} ({_pct(error(m['fig'][k][i], data['mean'][k][i]))})" for k in keys])
    return rows


def render(data) -> str:
    d0 = next(iter(data["dies"].values()))
    dies = list(data["dies"])
    rec, vrec, vg = data["record"], data["vendor_record"], data["vendor_geometry"]
    g = rec["geometry"]
    mods = data["models"]
    kc = mods[BAR_MODEL]
    kn = kc["pi"].notes
    fixture, case, vendor = (p.as_posix() for p in (data["fixture"], data["case"], data["vendor"]))
    L = []
    title = "The model against silicon: IHP SG13G2 L3 2n0"
    L += [title, "=" * len(title), ""]
    L += [f"Generated by ``{COMMAND} doc/reports/silicon.rst`` (``make docs``); do not edit by hand. The pi "
          "model is kimcoil's own (kimcoil.model, architecture sec. 6), from the kit ITF and the SG13G2 Process "
          "Specification (Rev. 1.2), on the thesis's circuit (*Study and design of monolithic inductors for "
          "radio-frequency integrated circuits on silicon*, magister thesis, 2006, in French; sec. 2-1 to 2-3). "
          "Its shunt in kimcoil's form (Cox, Csub, Rsub and the turn-to-turn coupling of Cs) is a lumped model's "
          "shunt computed from the kit stack by 2-D solves of the cross-section (kimcoil.shunt, kimcoil.fd2d), "
          "not a field solver of the whole coil; the thesis's shunt is its eq. 2-14 to 2-16 (plate over h_eff). "
          "No parameter of the model is fitted to the measured data in this report; the measurement only "
          "checks it (architecture sec. 6a).", ""]
    L += [f"Run: this generator. Measured: kimcoil.measure.silicon.measured on {fixture} (dies "
          f"{', '.join(dies)}). Model: the geometry record of {case} built by kimcoil.layout.spiral (in memory), "
          f"and the vendor's centre lines {vendor}; kimcoil.model.pi_elements, no shield, corner tt, "
          f"{TEMP_C:g} C (the measured files state no temperature); kimcoil's form from the tables where they "
          f"hold the point (the bar model: Rs {kn['rs_source']}, {kn['rs_stretches_direct']} cross-sections "
          f"solved directly; shunt {kn['shunt_source']}, {kn['shunt_solved_directly']} solved directly; "
          "kimcoil.tables, kimcoil.shunt_table). "
          "Not run: no corner but tt, no other "
          "temperature, no ngspice deck (the two-port is the pi's closed form, kimcoil.model.y_matrix).", ""]

    # 1 device
    L += ["1. The device", "-------------", ""]
    L += [f"The kit vendor's measured 2-turn symmetric octagon L3 2n0 (254 um across flats, w 12 um, s 3 um, no "
          f"shield; IHP-Open-PDK, Apache License 2.0): source, commit, licence and file hashes in "
          f"{fixture}/README.md.", ""]
    L += [f"The test case {case} draws it with kimcoil's symmetric generator; the vendor's layout is read into "
          f"{vendor} (centre lines LA to LB, TopVia2 landings; `{vrec.get('made_by', '?')}`). Figures of both "
          "records below; the full comparison, with the lead pair worked by hand, is the header of the test "
          "case (rows 1 to 14). The generator fixes the leads on the outer ring; the vendor's leave the inner "
          "ring on TopMetal1 under the outer ring. The generator draws a centre-tap lead (LC, open in the "
          "two-port); the vendor's layout has none (its pi is built without a centre tap).", ""]
    lk, lv = _leads(g), _leads(vg)
    lyk, lyv = _layer_lengths(g), _layer_lengths(vg)
    pk, pv = kc["pi"], mods["kimcoil_vendor"]["pi"]

    def lead_text(ld):
        parts = ", ".join(f"{k} {v:.1f}" for k, v in sorted(ld["by_layer"].items()))
        return f"2 x {ld['each_um']:.1f} ({parts}), {ld['spacing_um']:.1f} apart"

    def vias_text(vias):
        c = [v["cuts"] for v in vias if v.get("path", True)]
        return f"{len(c)} x {c[0]}" if len(set(c)) == 1 else " + ".join(str(x) for x in c)

    rows = [
        ["d_out (across flats) / w / s / N / d_in (um)",
         f"{vg['d_out_um']:g} / {vg['w_um']:g} / {vg['s_um']:g} / {vg['N']} / {vg['d_in_um']:g}",
         f"{g['d_out_um']:g} / {g['w_um']:g} / {g['s_um']:g} / {g['N']} / {g['d_in_um']:g}"],
        ["path LA to LB (um)", f"{sum(lyv.values()):.2f}", f"{sum(lyk.values()):.2f}"],
        ["  on TopMetal1 / TopMetal2 (um)", f"{lyv.get('TopMetal1', 0):.2f} / {lyv.get('TopMetal2', 0):.2f}",
         f"{lyk.get('TopMetal1', 0):.2f} / {lyk.get('TopMetal2', 0):.2f}"],
        ["leads, centre lines (um)", lead_text(lv), lead_text(lk)],
        ["TopVia2 landings x cuts", vias_text(vg["vias"]), vias_text(g["vias"])],
        ["TopMetal1-TopMetal2 overlaps (Cs overlap, fF)", f"{pv.notes['n_crossings']} ({pv.notes['cs_overlap_f'] * 1e15:.2f})",
         f"{pk.notes['n_crossings']} ({pk.notes['cs_overlap_f'] * 1e15:.2f})"],
        ["Ls, Greenhouse (nH)", f"{pv.ls_h * 1e9:.4f}", f"{pk.ls_h * 1e9:.4f}"],
        ["Rs at DC, 27 C, vias included (ohm)", f"{pv.rs(0.0, TEMP_C):.4f}", f"{pk.rs(0.0, TEMP_C):.4f}"],
    ]
    L += _table(["item", f"vendor ({Path(vendor).name})", f"kimcoil generator ({Path(case).name})"], rows)

    # 2 readings
    L += ["2. Readings", "-----------", ""]
    L += ["Model rows, each a kimcoil.model.pi_elements of the drawing named:", ""]
    for key, m in mods.items():
        L += [f"- {m['label']}: rs_form ``{m['form']}``, shunt_form ``{m['shunt_form']}`` on "
              f"{case if m['drawing'] == 'case' else vendor}"]
    L += [""]
    L += [f"Each pi's two-port S (LA port 1, LB port 2, LC open, substrate grounded; {kc['z0']:g} ohm) is written "
          f"as Touchstone by kimcoil.model.write_s2p, {MODEL_HZ[0] / 1e9:g} to {MODEL_HZ[-1] / 1e9:g} GHz in "
          f"{(MODEL_HZ[1] - MODEL_HZ[0]) / 1e9:g} GHz steps ({len(MODEL_HZ)} points; the table's frequencies "
          f"are grid points), into a temporary folder, and read back by kimcoil.measure.silicon.two_port_y, the "
          "reader of the measured files (line scan, scikit-rf, Y by scikit-rf and by kimcoil.extract.s_to_y, "
          "agreeing to 1e-9): a user's simulator reading the same file sees the same figures. The series "
          "branch back from the file, 1/(-Y12 - j w Cs), against each pi's Rs(f) and L(f) at the table's "
          "frequencies: largest relative difference " + _floor(np.concatenate(
              [np.concatenate([m["back"]["rs"], m["back"]["l"]]) for m in mods.values()])) + ".", ""]
    L += [f"Two-port figures (kimcoil.measure.silicon.figures; architecture sec. 6a): L = Im(-1/Y12)/w, "
          "R = Re(-1/Y12) (the series branch with Cs across it), Q = -Im(Y11)/Re(Y11) (thesis eq. 3-24, port 2 "
          "grounded), each shunt Y11 + Y12 and Y22 + Y12 as C = Im/w, G = Re; self-resonance the first "
          f"Im(Y11) crossing. Measured two-port: Y {d0['fig']['pick']} (linear in f between the grid's "
          "neighbours; the 201-point grid holds none of the table's frequencies); model: "
          f"{kc['fig']['pick']} grid points.", ""]
    dl = max(float(np.max(np.abs(error(d["fig2"]["ldiff_h"], d["fig"]["ldiff_h"])))) for d in data["dies"].values())
    dr = max(float(np.max(np.abs(error(d["fig2"]["rdiff_ohm"], d["fig"]["rdiff_ohm"])))) for d in data["dies"].values())
    L += ["Differential one-port: Ldiff = Im(Zdiff)/w, Rdiff = Re(Zdiff), Qdiff = Im/Re, self-resonance the "
          "first Im(1/Zdiff) crossing. Measured: the vendor's .s1p, Zdiff = z0 (1 + S11)/(1 - S11) on its "
          f"{d0['fig']['pick_diff']} grid points. Model: Zdiff = 4 / (Y11 - Y12 - Y21 + Y22) of its two-port "
          "(differential voltage V1 - V2 over the differential current (I1 - I2)/2, V1 = -V2). On the measured "
          f"two-port the same formula gives the .s1p's Ldiff within {100 * dl:.1g} % and Rdiff within "
          f"{100 * dr:.1g} % at the table's frequencies, both dies.", ""]

    # 3 table
    h = "3. Figures at " + ", ".join(_ghz(x) for x in si.TABLE_HZ[:-1]) + f" and {_ghz(si.TABLE_HZ[-1])} GHz"
    L += [h, "-" * len(h), ""]
    L += ["Mean of dies: the arithmetic mean of the two dies' figures. Model cells: figure (error against the "
          "mean of the dies, model / mean - 1: positive when the model reads above the measurement).", ""]
    L += ["Two-port, series branch and Q:", ""]
    L += _table(["f (GHz)", "source", "L (nH)", "R (ohm)", "Q"], _figure_rows(data, ("l_h", "r_ohm", "q")))
    L += ["Two-port, shunts (port 1: Y11 + Y12, port 2: Y22 + Y12):", ""]
    L += _table(["f (GHz)", "source", "C1 (fF)", "G1 (uS)", "C2 (fF)", "G2 (uS)"],
                _figure_rows(data, ("c1_f", "g1_s", "c2_f", "g2_s")))
    L += ["Differential one-port:", ""]
    L += _table(["f (GHz)", "source", "Ldiff (nH)", "Rdiff (ohm)", "Qdiff"], _figure_rows(data, DIFF_KEYS))
    rows = [[f"die {n}", _v("srf_hz", d["fig"]["srf_hz"]), _v("srf_diff_hz", d["fig"]["srf_diff_hz"])]
            for n, d in data["dies"].items()]
    rows.append(["mean of dies", _v("srf_hz", data["mean"]["srf_hz"]), _v("srf_diff_hz", data["mean"]["srf_diff_hz"])])
    for m in mods.values():
        rows.append([m["label"]] + [f"{_v(k, m['fig'][k])} ({_pct(error(m['fig'][k], data['mean'][k]))})"
                                    for k in ("srf_hz", "srf_diff_hz")])
    L += ["Self-resonance (GHz), over each file's whole sweep:", ""]
    L += _table(["source", "two-port, Im(Y11)", "one-port, Im(1/Zdiff)"], rows)

    # 4 extraction
    e0 = d0["ext"]["constant"]
    h = "4. The thesis's Y extraction on the measured two-port"
    L += [h, "-" * len(h), ""]
    L += ["Single frequency, the thesis's eq. 3-15 to 3-24 (kimcoil.extract.thesis_single_frequency, as corrected in "
          "doc/thesis-errata.rst; via kimcoil.measure.silicon.extraction) on each die's Y at the table's "
          "frequencies (interpolated as in sec. 2), beside the same equations on the model's read-back two-port "
          f"and the model's elements ({kc['label']}). Eq. 3-15 and Re(-1/Y21) ignore Cs; eq. 3-19/3-18 read "
          "each shunt as one series C (sign corrected), eq. 3-20/3-21 as one series R, which is Rsub only where "
          "w Rsub Csub << 1. Element row: Ls = L(f) of the series branch, Rs = Rs(f), Cox under eq. 3-19/3-18, "
          "Rsub under eq. 3-20/3-21.", ""]
    scols = [("ls_315", 1e9, ".4f"), ("rs", 1, ".4f"), ("c_319", 1e15, ".2f"), ("c_318", 1e15, ".2f"),
             ("r_320", 1, ".1f"), ("r_321", 1, ".1f"), ("q_324", 1, ".2f")]
    rows = []
    pk = kc["pi"]
    for i, f0 in enumerate(si.TABLE_HZ):
        for n, d in data["dies"].items():
            rows.append([_ghz(f0), f"die {n}"] + [format(d["ext"]["constant"]["single"][c][i] * s, fmt)
                                                  for c, s, fmt in scols])
        rows.append([_ghz(f0), "model, equations on its two-port"]
                    + [format(kc["ext"]["constant"]["single"][c][i] * s, fmt) for c, s, fmt in scols])
        rows.append([_ghz(f0), "model, its elements",
                     f"{float(pk.l_series(f0, TEMP_C)) * 1e9:.4f}", f"{pk.rs(f0, TEMP_C):.4f}",
                     f"{pk.cox_f * 1e15:.2f}", f"{pk.cox_f * 1e15:.2f}", f"{pk.rsub_ohm:.1f}", f"{pk.rsub_ohm:.1f}", "-"])
    L += _table(["f (GHz)", "source", "Ls eq. 3-15 (nH)", "Rs Re(-1/Y21) (ohm)", "C eq. 3-19 (fF)",
                 "C eq. 3-18 (fF)", "R eq. 3-20 (ohm)", "R eq. 3-21 (ohm)", "Q eq. 3-24"], rows)
    b0, b1 = e0["band_hz"]
    npts = {n: d["ext"]["constant"]["fit"].get(1, {}).get("points", 0) for n, d in data["dies"].items()}
    L += [f"Sweep fit (kimcoil.extract.sweep_fit via kimcoil.measure.silicon.extraction) over the measured "
          f"points in {b0 / 1e9:g} to {b1 / 1e9:g} GHz ({', '.join(f'{v} on die {k}' for k, v in npts.items())}), "
          f"max_residual {e0['max_residual']:g} (rms relative), each port's shunt, both series forms: "
          "``constant`` (Ls, Cs constant, Rs per frequency) and ``ladder`` (R0 + j w Ldc + an R-L ladder on "
          "kimcoil.xsection's fixed poles: L falls with f; Ls is then the DC inductance). L(f) and Rs(f) at "
          "the table's frequencies: 1/(-Y12 - j w Cs) with the fit's Cs; the series fit is one for both "
          "ports, the shunt's (Cox, Csub, Rsub) is given as port 1 / port 2. Model rows: the elements "
          "themselves (Ls DC, L(f) and Rs(f) of the series branch; the pi's two shunts are equal).", ""]
    fl = ", ".join(_ghz(x) for x in si.TABLE_HZ)
    rows = []
    for s in SERIES:
        for n, d in data["dies"].items():
            e = d["ext"][s]
            bad = [f"port {p}: {e['fit_error'][p]}" for p in (1, 2) if p not in e["fit"]]
            if bad:
                rows.append([s, f"die {n}", "fit failed: " + "; ".join(bad)] + ["-"] * 8)
                continue
            r1, r2 = e["fit"][1], e["fit"][2]

            def two(k, sc, fmt, r1=r1, r2=r2):
                return f"{format(r1[k] * sc, fmt)} / {format(r2[k] * sc, fmt)}"

            rows.append([s, f"die {n}", f"{r1['ls_h'] * 1e9:.4f}", ", ".join(f"{v * 1e9:.4f}" for v in r1["l_at_h"]),
                         ", ".join(f"{v:.4f}" for v in r1["rs_at_ohm"]), f"{r1['cs_f'] * 1e15:.2f}",
                         two("cox_f", 1e15, ".2f"), two("csub_f", 1e15, ".2f"), two("rsub_ohm", 1, ".0f"),
                         f"{r1['residual_series']:.4f}", two("residual_shunt", 1, ".4f")])
    for m in mods.values():
        pi = m["pi"]
        rows.append(["element", m["label"], f"{pi.ls_h * 1e9:.4f}",
                     ", ".join(f"{float(pi.l_series(x, TEMP_C)) * 1e9:.4f}" for x in si.TABLE_HZ),
                     ", ".join(f"{pi.rs(x, TEMP_C):.4f}" for x in si.TABLE_HZ), f"{pi.cs_f * 1e15:.2f}",
                     f"{pi.cox_f * 1e15:.2f}", f"{pi.csub_f * 1e15:.2f}", f"{pi.rsub_ohm:.0f}", "-", "-"])
    L += _table(["series form", "source", "Ls (nH)", f"L at {fl} GHz (nH)", f"Rs at {fl} GHz (ohm)",
                 "Cs (fF)", "Cox (fF)", "Csub (fF)", "Rsub (ohm)", "residual series", "residual shunt"], rows)
    # round trip on the model's own file: the fit returns the elements of the form it matches
    trip = []
    for key, s in (("kimcoil_case", "ladder"), ("kimcoil_vendor", "ladder"), ("kimcoil_eq214_case", "ladder"),
                   ("eq212_case", "constant")):
        m = mods[key]
        r = m["ext"][s]["fit"].get(1)
        if r is None:
            trip.append(f"{m['label']} (``{s}``): fit failed: {m['ext'][s]['fit_error'][1]}")
            continue
        pi = m["pi"]
        dev = np.concatenate([np.atleast_1d(error(r[a], b)) for a, b in
                              (("ls_h", pi.ls_h), ("cs_f", pi.cs_f), ("cox_f", pi.cox_f), ("csub_f", pi.csub_f),
                               ("rsub_ohm", pi.rsub_ohm))]
                             + [error(r["rs_at_ohm"], [pi.rs(x, TEMP_C) for x in si.TABLE_HZ])])
        trip.append(f"{m['label']} (``{s}``): largest deviation {_floor(dev, 1e-6)}")
    L += ["Check of the fit on the model's own read-back two-port (port 1; Ls, Cs, Cox, Csub, Rsub and Rs at the "
          "table's frequencies against the elements, relative): " + "; ".join(trip) + ".", ""]

    L += _plots_text(data)
    L += _bars_text(data)
    L += _branches_text(data)
    L += _return_text(data)
    return "\n".join(L).rstrip("\n") + "\n"


def _bar_name(name: str) -> str:
    label, unit = BAR_TEXT[name][:2]
    return f"{label} ({unit})" if unit else label


def _bar_where(name: str, f_hz) -> str:
    return BAR_TEXT[name][0] + ("" if f_hz is None else f" at {_ghz(f_hz)} GHz")


def _bar_rule(name: str) -> str:
    limit, fs = BARS[name]
    at = "" if fs == (None,) else " at " + ", ".join(_ghz(f) for f in fs) + " GHz"
    return f"{BAR_TEXT[name][0]} within {100 * limit:g} %{at}"


def _bar_rows(rows_b) -> list[list[str]]:
    rows = []
    for k, b in enumerate(rows_b, start=1):
        _label, _unit, sc, fmt = BAR_TEXT[b["figure"]]
        rows.append([str(k), _bar_name(b["figure"]), "-" if b["f_hz"] is None else _ghz(b["f_hz"]),
                     format(b["model"] * sc, fmt), format(b["mean"] * sc, fmt), _pct(b["error"], 2),
                     f"+-{100 * b['limit']:g} %", "met" if b["met"] else "missed", "-" if b["met"] else b["key"]])
    return rows


def _bars_text(data) -> list[str]:
    rows_b = bars(data)
    L = ["6. The bars", "-----------", ""]
    L += [f"Architecture sec. 6a: {data['models'][BAR_MODEL]['label']} against the mean of the two dies, on the "
          "two-port reading (sec. 2): " + "; ".join(_bar_rule(n) for n in BARS) + ". L and R from -1/Y12, Q "
          "from Y11, the shunt per port the mean of the two ports' (Y11 + Y12, Y22 + Y12), the self-resonance "
          "the first Im(Y11) crossing over each sweep. No parameter of the model is fitted to this data, and "
          "the model is not changed to pass: a missed bar stays as a listed miss (tests/test_silicon.py, "
          "strict xfail; its signoff/pending key in the last column).", ""]
    L += _table(["row", "figure", "f (GHz)", "model", "mean of dies", "error", "bar", "result", "listed miss"],
                _bar_rows(rows_b))
    miss = [b for b in rows_b if not b["met"]]
    L += [f"{len(rows_b) - len(miss)} of {len(rows_b)} bars met" + (": missed " + ", ".join(
        f"{_bar_where(b['figure'], b['f_hz'])} ({_pct(b['error'], 2)})" for b in miss) if miss else "") + ".", ""]
    return L


def _errs(data, key, name, at=si.TABLE_HZ) -> str:
    fig = data["models"][key]["fig"]
    return ", ".join(f"{_pct(error(bar_value(fig, name, f), bar_value(data['mean'], name, f)))} at {_ghz(f)} GHz"
                     for f in at)


def _branches_text(data) -> list[str]:
    """The branches apart: the model's elements against the dies' sweep fit (ladder form), sec. 4."""
    kc, pk = data["models"][BAR_MODEL], data["models"][BAR_MODEL]["pi"]
    fits = [d["ext"]["ladder"]["fit"].get(p) for d in data["dies"].values() for p in (1, 2)]
    if not all(fits):
        return ["The dies' ``ladder`` fit failed (sec. 4): the branches are not compared apart.", ""]
    rs_fit = np.mean([r["rs_at_ohm"] for r in fits[::2]], axis=0)
    rs_err = error([pk.rs(x, TEMP_C) for x in si.TABLE_HZ], rs_fit)
    fit = {k: float(np.mean([r[k] for r in fits])) for k in ("cs_f", "cox_f", "csub_f", "rsub_ohm")}
    el = {"cs_f": pk.cs_f, "cox_f": pk.cox_f, "csub_f": pk.csub_f, "rsub_ohm": pk.rsub_ohm}

    def vs(k, name, sc, fmt, unit):
        return (f"{name} {format(el[k] * sc, fmt)} {unit} against {format(fit[k] * sc, fmt)} {unit} "
                f"({_pct(error(el[k], fit[k]))})")

    eq = data["models"]["kimcoil_eq214_case"]["label"]
    return [f"The branches apart (sec. 4, {kc['label']} against the mean of the dies' ``ladder`` fit; Rs(f) port "
            "1, the rest both ports): series Rs(f) " + ", ".join(f"{_pct(e)} at {_ghz(x)} GHz" for e, x in
                                                                 zip(rs_err, si.TABLE_HZ))
            + "; " + vs("cs_f", "Cs", 1e15, ".2f", "fF") + ", which the two-port R = Re(-1/Y12) carries as about "
            "2 w^2 L Cs; shunt per port " + ", ".join(vs(k, n, sc, fmt, u) for k, n, sc, fmt, u in
                                                      (("cox_f", "Cox", 1e15, ".2f", "fF"),
                                                       ("csub_f", "Csub", 1e15, ".2f", "fF"),
                                                       ("rsub_ohm", "Rsub", 1, ".0f", "ohm")))
            + ". On the two-port reading (sec. 3, the ports' mean) the shunt C reads " + _errs(data, BAR_MODEL, "c")
            + " and G " + _errs(data, BAR_MODEL, "g") + f"; {eq}: C " + _errs(data, "kimcoil_eq214_case", "c")
            + ", G " + _errs(data, "kimcoil_eq214_case", "g") + ". Q = -Im(Y11)/Re(Y11) carries the shunt beside "
            "R; the self-resonance of Im(Y11) (port 2 grounded) falls where w (Cs + C1) meets the series "
            "branch's 1/(w L), so it carries the Cs and the shunt C together.", ""]


def _return_rows(data) -> list[list[str]]:
    mean, rows = data["mean"], []

    def cg(c, gs):
        return [" / ".join(f"{x * 1e15:.2f} ({_pct(error(x, bar_value(mean, 'c', f)))})" for x, f in zip(c, RETURN_HZ)),
                " / ".join(f"{x * 1e6:.1f} ({_pct(error(x, bar_value(mean, 'g', f)))})" for x, f in zip(gs, RETURN_HZ))]

    for r in data["returns"]:
        ys = [r["lumps"][f]["y_s"] / 2 for f in RETURN_HZ]
        rows.append([r["label"], f"{r['cox_f'] / 2 * 1e15:.2f}", f"{r['csub_f'] / 2 * 1e15:.2f}",
                     f"{2 * r['rsub_ohm']:.0f}"]
                    + cg([y.imag / (2 * np.pi * f) for y, f in zip(ys, RETURN_HZ)], [y.real for y in ys]))
    m = data["models"][BAR_MODEL]
    pi = m["pi"]
    rows.append([f"pi, {m['label']}", f"{pi.cox_f * 1e15:.2f}", f"{pi.csub_f * 1e15:.2f}", f"{pi.rsub_ohm:.0f}"]
                + cg(*([bar_value(m["fig"], n, f) for f in RETURN_HZ] for n in ("c", "g"))))
    rows.append(["mean of dies", "-", "-", "-",
                 " / ".join(f"{bar_value(mean, 'c', f) * 1e15:.2f}" for f in RETURN_HZ),
                 " / ".join(f"{bar_value(mean, 'g', f) * 1e6:.1f}" for f in RETURN_HZ)])
    return rows


def _return_text(data) -> list[str]:
    g, r0 = data["record"]["geometry"], data["returns"][0]
    pi = data["models"][BAR_MODEL]["pi"]
    n = pi.notes
    a = max(r + w / 2 for r, w in r0["rings"])
    box = ", ".join(f"{v:g}" for v in g["marker_um"])
    fl = " / ".join(_ghz(f) for f in RETURN_HZ)
    other = ", ".join(sorted({x["layer"] for x in g["segments"]} - {r0["layer"]}))
    h = "7. The substrate's return"
    L = [h, "-" * len(h), ""]
    L += ["Where the substrate's current returns is kimcoil's modelling choice (kimcoil.shunt): a tie ring on the "
          f"silicon's surface at the cell's outline, the marker [{box}] um (geometry.marker_um of the case's record) "
          f"taken as the circle of its area (r {_shunt.outline_radius(g['marker_um']):.2f} um) plus "
          f"{_shunt.TIE_GAP_UM:g} um: r {r0['r_tie_um']:.2f} um, {_shunt.TIE_W_UM:g} um wide, Activ deep; the back "
          "side open. Reason: a product cell's substrate ties are its guard ring or tap at the outline, with "
          "nothing of the cell between; the kit gives no back-side contact. Silicon: the SG13G2 Process "
          f"Specification's (Rev. 1.2, sec. 1.1 and 2.13) {_shunt.EPI_UM:g} um epi of "
          f"{_shunt.RHO_EPI_OHM_M * 100:g} ohm cm on {_shunt.BULK_UM:g} um of {_shunt.RHO_BULK_OHM_M * 100:g} ohm cm, "
          "one complex solve per frequency.", ""]
    L += [f"Run: kimcoil.shunt.coil_parts (the model's parts; the shunt table where it holds the point, "
          "else solved directly) on the case's turns alone "
          f"({len(r0['rings'])} turns on {r0['layer']} as rings of r "
          + ", ".join(f"{r:.2f}" for r, _ in r0["rings"]) + " um, all at one potential), one row per return. Per "
          "port as the pi splits the coil (thesis eq. 2-14 to 2-16): Cox and Csub the whole coil's / 2, Rsub 2 x "
          f"the whole coil's, Csub and Rsub at {_ghz(r0['f_hz'])} GHz; C and G per port at {fl} GHz from the whole "
          "coil's admittance of each solve, y_s / 2. The pi adds to the rings: the turns' path over the rings' "
          f"length (x {n['shunt_k_ring']:.4f}, notes shunt_k_ring) and the other layers' pieces as strips "
          f"({other}, {n['shunt_cox_other_f'] * 1e15:.2f} fF both ports, notes shunt_cox_other_f), and holds "
          f"Csub and Rsub at their {_ghz(n['shunt_f_hz'])} GHz figures; its row is its two-port reading (sec. 3). "
          "Cells: figure (error against the mean of the dies, the ports' mean).", ""]
    L += _table(["return", "Cox (fF)", f"Csub at {_ghz(r0['f_hz'])} GHz (fF)", f"Rsub at {_ghz(r0['f_hz'])} GHz (ohm)",
                 f"C at {fl} GHz (fF)", f"G at {fl} GHz (uS)"], _return_rows(data))
    L += [f"Hand figure: a disk of radius a = {a:.2f} um (the outer ring's outer edge) on a half-space of "
          f"{_shunt.RHO_BULK_OHM_M * 100:g} ohm cm, its return at infinity: rho / (4 a) = "
          f"{r0['rsub_disk_ohm']:.0f} ohm "
          f"the coil, {2 * r0['rsub_disk_ohm']:.0f} ohm per port (notes shunt_rsub_disk_ohm "
          f"{n['shunt_rsub_disk_ohm']:.0f} ohm), against the solve's {2 * r0['rsub_ohm']:.0f} ohm per port "
          f"({RETURNS[0][0]}). Not run: a tie elsewhere than the outline, a back-side contact of finite "
          "resistance.", ""]
    return L


# ---------------------------------------------------------------- plots


def _shunt_port(y):
    """The shunt per port, the mean of the two ports': (Y11 + Y12 + Y22 + Y12) / 2."""
    return (y[:, 0, 0] + 2 * y[:, 0, 1] + y[:, 1, 1]) / 2


# name: (y label, figure of (f, Y), y limits, caption)
PLOTS = {"l": ("L = Im(-1/Y12)/w  (nH)", lambda f, y: (-1 / y[:, 0, 1]).imag / (2 * np.pi * f) * 1e9, None,
               "L = Im(-1/Y12)/w"),
         "r": ("R = Re(-1/Y12)  (ohm)", lambda f, y: (-1 / y[:, 0, 1]).real, R_YLIM,
               f"R = Re(-1/Y12), axis {R_YLIM[0]:g} to {R_YLIM[1]:g} ohm"),
         "q": ("Q = -Im(Y11)/Re(Y11)", lambda f, y: -y[:, 0, 0].imag / y[:, 0, 0].real, None, "Q = -Im(Y11)/Re(Y11)"),
         "c": ("shunt C per port  (fF)", lambda f, y: _shunt_port(y).imag / (2 * np.pi * f) * 1e15, C_YLIM,
               f"shunt C per port = Im(Y11 + Y12 + Y22 + Y12) / (2 w), axis {C_YLIM[0]:g} to {C_YLIM[1]:g} fF"),
         "g": ("shunt G per port  (uS)", lambda f, y: _shunt_port(y).real * 1e6, None,
               "shunt G per port = Re(Y11 + Y12 + Y22 + Y12) / 2")}


def _plots_text(data) -> list[str]:
    labels = "; ".join(data["models"][k]["label"] for k in PLOT_MODELS)
    L = ["5. Plots", "--------", ""]
    L += [f"{PLOT_HZ[0] / 1e9:g} to {PLOT_HZ[1] / 1e9:g} GHz, two-port reading (sec. 2): both dies on their "
          "measured grid, dotted lines at the bars' frequencies; the models on the model's read-back grid: "
          f"{labels}. Made by this generator.", ""]
    for name, (*_spec, caption) in PLOTS.items():
        L += [f".. figure:: silicon/{name}.png", "", f"   {caption}; ``{COMMAND} doc/reports/silicon.rst``.", ""]
    return L


def _plots(out_dir: Path, data) -> list[str]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    series = []
    for n, d in data["dies"].items():
        series.append((f"die {n} (measured)", d["f"], d["y"], "-"))
    for key, ls in zip(PLOT_MODELS, ("--", "-.", (0, (1, 1)))):
        m = data["models"][key]
        series.append((m["label"], m["f"], m["y"], ls))
    names = []
    for name, (ylabel, fn, ylim, _caption) in PLOTS.items():
        fname = f"{name}.png"
        fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
        for label, f, y, ls in series:
            k = (f >= PLOT_HZ[0] * (1 - 1e-9)) & (f <= PLOT_HZ[1] * (1 + 1e-9))
            ax.plot(f[k] / 1e9, fn(f[k], y[k]), ls=ls, label=label, lw=1.0)
        for f0 in BAR_HZ:
            ax.axvline(f0 / 1e9, ls=":", color="k", lw=0.8)
        ax.set_xscale("log")
        if ylim:
            ax.set_ylim(*ylim)
        ax.set_xlabel("f (GHz)")
        ax.set_ylabel(ylabel)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
        fig.suptitle(f"IHP SG13G2 L3 2n0, two-port reading; model {TEMP_C:g} C, tt; {COMMAND}", fontsize=8)
        fig.tight_layout()
        tmp = out_dir / (fname + ".tmp.png")
        fig.savefig(tmp, metadata={"Software": None})
        plt.close(fig)
        os.replace(tmp, out_dir / fname)
        names.append(fname)
    return names


# ---------------------------------------------------------------- entry


def build_report(out_rst, fixture=None, case=None, vendor=None, plots=True) -> str:
    """Compute, plot and write the report; nothing is written when an input is bad. Inputs default
    to FIXTURE, CASE and VENDOR, paths from the repository's root."""
    out_rst = Path(out_rst)
    data = compute(FIXTURE if fixture is None else fixture, CASE if case is None else case,
                   VENDOR if vendor is None else vendor)
    text = render(data)
    if plots:
        _plots(out_rst.parent / out_rst.stem, data)
    return write_report(out_rst, text, SiliconReportError)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print(f"usage: {COMMAND} doc/reports/silicon.rst", file=sys.stderr)
        return 2
    try:
        build_report(argv[0])
    except KimcoilError as e:
        print(f"kimcoil.docs.silicon: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
