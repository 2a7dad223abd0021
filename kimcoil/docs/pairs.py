"""Characterisation report of the cross-coupled pairs ccpair_n and ccpair_p (doc/reports/pairs.rst):

    python -m kimcoil.docs.pairs doc/reports/pairs.rst            runs signoff sim, writes the record and the report
    python -m kimcoil.docs.pairs doc/reports/pairs.rst --record   renders the report from the record alone

The run: `python -m kimcoil.measure.ccpair bias` writes the benches' bias file; then `signoff sim
signoff/primitives.toml ccpair_n ccpair_p --corner C` at tt, ss and ff and `--corner tt --samples 20`
(the benches benches/ccpair_*.sp on signoff's Magic extraction, post script kimcoil.measure.ccpair),
and `--corner tt --schematic` (the same benches and post script on the schematic netlists
build/cells/ccpair_*.spice: the kit devices with no wiring, the second computation of the capacitances);
every figure is read from each run's post.log in the folder that signoff names ("runs in ..."), full
precision as the post script printed it, and checked against signoff's own summary line of that run.
Then the hand check: one kit device (sg13_lv_nmos / sg13_lv_pmos of the design file's w, l, fingers)
by a plain ngspice .op at the same bias (kit_op). All of it goes into doc/reports/pairs/runs.json,
and the report is rendered from that record alone (render), so `--record` and the test need no
simulation. Written whole or not at all: a failed run, an unread line, a missing figure or a record
lacking a key is a ReportError naming it, and nothing is written.
"""

from __future__ import annotations

import datetime
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from .. import KimcoilError, design
from ..measure import ccpair
from . import list_table, post_figures as _post, read_record, recorded_report, report_main, sim_line

COMMAND = "python -m kimcoil.docs.pairs doc/reports/pairs.rst"
CONFIG = "signoff/primitives.toml"
LIMITS = "signoff/primitives.limits.toml"
BENCHES = ("ccpair_n", "ccpair_p")
KIND = {"ccpair_n": "n", "ccpair_p": "p"}
DEVICE = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff")
SAMPLES = 20
ROOT = Path(__file__).resolve().parents[2]
FIGURES = ccpair.FIGURES
# the figures' units and words for the tables
UNITS = {"gm_ms": "mS", "gds_ms": "mS", "gm_over_id": "1/V", "cgs_ff": "fF", "cgd_ff": "fF", "cdd_ff": "fF",
         "id_ma": "mA", "id_b_ma": "mA", "vos_mv": "mV", "g_diff_ms": "mS", "c_diff_ff": "fF"}
WORDS = {"gm_ms": "gm of MA, Re Y(OUTP,OUTN) at 1 MHz",
         "gds_ms": "Re Y(OUTP,OUTP) at 1 MHz, OUTN held at the port: MA's gds and the pair's feedback "
                   "through the cell's wiring resistance (may read negative)",
         "gm_over_id": "gm/Id of MA",
         "cgs_ff": "C gate-source of MA, -Im Y(OUTN,src)/w",
         "cgd_ff": "C bridging the outputs, -Im Y(OUTN,OUTP)/w (MA's Cgd + MB's Cdg + wiring)",
         "cdd_ff": "C of MA's drain net to all else, Im Y(OUTP,OUTP)/w",
         "id_ma": "Id of MA", "id_b_ma": "Id of MB",
         "vos_mv": "offset (Id_A - Id_B)/gm, gm the mean of MA's and MB's (no mismatch: the layout's own)",
         "g_diff_ms": "differential G, Re Y_d (negative: the pair's gain)",
         "c_diff_ff": "differential C, Im Y_d/w"}
MISMATCH_LIB = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
HAND_GM_TOL = 0.05  # the bench's gm/Id against the kit device's own: 5 %
HAND_APART_TOL = 0.25  # gm and Id apart: the extracted wiring resistance degenerates both
# the capacitances against the schematic run: the extracted C within +0 % .. +60 % of the schematic's.
# The extraction only adds C (wiring capacitors; Magic's per-finger drain and source areas, no less than
# the kit's shared-diffusion defaults); +60 % stays short of a factor of 2.
CAPS = ("cgs_ff", "cgd_ff", "cdd_ff", "c_diff_ff")
CAP_EXCESS = (0.0, 0.60)
SCH_TOL = 1e-3  # the schematic run's gm and Id against the kit device's .op: one device, the same models


class ReportError(KimcoilError):
    pass


# --- inputs ---------------------------------------------------------------------------------------

def sizes(root=ROOT) -> dict:
    """{kind: {w_um (a finger), l_um, fingers}} of design/ccpair_n.toml and ccpair_p.toml."""
    out = {}
    for bench, kind in KIND.items():
        d = design.read(Path(root) / "design" / f"{bench}.toml", design.PAIR_SCHEMA)
        want = "nmos" if kind == "n" else "pmos"
        if d["mos"]["type"] != want:
            raise ReportError(f"design/{bench}.toml: mos.type = {d['mos']['type']!r}; {bench} is the {want} pair")
        out[kind] = {k: d["mos"][k] for k in ("w_um", "l_um", "fingers")}
    return out


def corners(root=ROOT) -> dict:
    """{corner: {vdd, temp, process}} of signoff/primitives.limits.toml."""
    conf = tomllib.loads((Path(root) / LIMITS).read_text())
    return {c["name"]: {"vdd": float(c["vdd"]), "temp": float(c["temp"]), "process": c["process"],
                        "res": c["res"], "cap": c["cap"]} for c in conf["corner"]}


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set: the hand check runs the kit's MOS models")
    return Path(root)


def mismatch_params() -> dict:
    """{kind: {delvto_mm (V um), factuo_mm (um), dw_mm (m), dl_mm (m)}} from the kit's mismatch library."""
    path = kit_models() / MISMATCH_LIB
    try:
        text = path.read_text()
    except OSError as e:
        raise ReportError(f"{path}: the kit's MOS mismatch parameters: {e}") from None
    out = {}
    for kind, dev in (("n", "nmos"), ("p", "pmos")):
        out[kind] = {}
        for k in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
            m = re.search(rf"(?m)^\.param\s+sg13g2_lv_{dev}_{k}\s*=\s*([-+0-9.eE]+)\s*$", text)
            if not m:
                raise ReportError(f"{path}: no .param sg13g2_lv_{dev}_{k}")
            out[kind][k] = float(m.group(1))
    return out


# --- the hand checks ------------------------------------------------------------------------------

def kit_op(kind: str, size: dict, b: dict, vdd: float, temp: float = 27.0, corner: str = "tt") -> dict:
    """One kit device, w = w_um x fingers, ng = fingers, at the pair's bias, by a plain ngspice .op with
    the kit's cornerMOSlv.lib section mos_<corner>: {gm_ms, gds_ms, id_ma, gm_over_id} read from the
    kit's inner PSP device (@n.xm1.nsg13_lv_nmos[gm], [gds], [ids])."""
    root = kit_models()
    init = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    lib = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    for f in (init, lib):
        if not f.is_file():
            raise ReportError(f"{f}: missing (the hand check runs the kit's MOS models)")
    dev = DEVICE[kind]
    w, l, ng = size["w_um"] * size["fingers"], size["l_um"], size["fingers"]
    if kind == "n":
        vs, vb, vo = b["vs_n_v"], 0.0, b["vs_n_v"] + b["vgs_n_v"]
    else:
        vs, vb, vo = vdd, vdd, vdd - b["vsg_p_v"]
    inner = f"@n.xm1.n{dev}"
    deck = "\n".join([
        f"* one {dev} at the pair's bias (kimcoil.docs.pairs hand check)",
        f".lib {lib} mos_{corner}",
        f".temp {temp:g}",
        f"XM1 d g s b {dev} w={w:.6g}u l={l:.6g}u ng={ng} m=1",
        f"Vd d 0 dc {vo:.12g}", f"Vg g 0 dc {vo:.12g}", f"Vs s 0 dc {vs:.12g}", f"Vb b 0 dc {vb:.12g}",
        ".control", "set num_threads=1", "set numdgt=10", "op",
        f"let hc_gm = {inner}[gm]", f"let hc_gds = {inner}[gds]", f"let hc_ids = {inner}[ids]",
        "print hc_gm hc_gds hc_ids", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="kimcoil-pairs-") as tmp:
        shutil.copy(init, Path(tmp) / ".spiceinit")
        (Path(tmp) / "kit_op.sp").write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", "kit_op.sp"], cwd=tmp, capture_output=True, text=True,
                                 timeout=300, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        except (OSError, subprocess.TimeoutExpired) as e:
            raise ReportError(f"hand check of {dev}: ngspice: {e}") from None
    text = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise ReportError(f"hand check of {dev}: ngspice failed (exit {run.returncode}): {text[-800:]}")
    vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(hc_\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    missing = [k for k in ("hc_gm", "hc_gds", "hc_ids") if k not in vals]
    if missing:
        raise ReportError(f"hand check of {dev}: ngspice printed no {', '.join(missing)}:\n{text[-800:]}")
    ids = abs(vals["hc_ids"])
    if not (vals["hc_gm"] > 0 and ids > 0):
        raise ReportError(f"hand check of {dev}: gm {vals['hc_gm']:.6g} S, Id {ids:.6g} A: the device is off")
    return {"gm_ms": vals["hc_gm"] * 1e3, "gds_ms": vals["hc_gds"] * 1e3, "id_ma": ids * 1e3,
            "gm_over_id": vals["hc_gm"] / ids, "w_um": w, "l_um": l, "ng": ng, "vs_v": vs, "vb_v": vb, "vd_v": vo,
            "vg_v": vo}


def pelgrom_sigma_mv(size: dict, mm: dict, id_over_gm_v: float) -> dict:
    """sigma of Vos = (Id_A - Id_B)/gm from the kit's mismatch parameters, first order: each finger (as
    the extracted cell holds them, w = w_um, l = l_um, m = 1) draws delvto with sigma
    delvto_mm/sqrt(l w) (um), factuo with factuo_mm/sqrt(l w), l with dl_mm and w with dw_mm; Id
    taken as proportional to factuo w / l; a device of n fingers averages n draws and the pair
    differences two devices:
      sigma = sqrt(2/n) sqrt(s_vt^2 + (Id/gm)^2 (s_u^2 + (s_l/l)^2 + (s_w/w)^2))
    The threshold's own dependence on l (short channel) is left out. Returns its terms, mV."""
    w, l, n = size["w_um"], size["l_um"], size["fingers"]
    area = math.sqrt(w * l)
    s_vt = mm["delvto_mm"] / area
    s_rel = {"u": mm["factuo_mm"] / area, "l": mm["dl_mm"] / (l * 1e-6), "w": mm["dw_mm"] / (w * 1e-6)}
    k = math.sqrt(2.0 / n) * 1e3
    terms = {"vt": k * s_vt, **{f"{t}": k * id_over_gm_v * s for t, s in s_rel.items()}}
    terms["total"] = math.sqrt(sum(v * v for v in terms.values()))
    return terms


def cap_excess(ext: dict, sch: dict, bench: str = "") -> dict:
    """{figure: extracted / schematic - 1} for the figures of CAPS. A figure missing or not a number on
    either side, or a schematic C at zero or below (no C to compare with: a run of the wrong sense),
    is a ReportError naming it."""
    out = {}
    for f in CAPS:
        for side, figs in (("extracted", ext), ("schematic", sch)):
            v = figs.get(f) if isinstance(figs, dict) else None
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ReportError(f"{bench} {side} run: {f} = {v!r} is no number of fF")
        if not sch[f] > 0:
            raise ReportError(f"{bench} schematic run: {f} = {sch[f]:g} fF, not above zero: no C to compare with")
        out[f] = ext[f] / sch[f] - 1.0
    return out


def cap_misses(ext: dict, sch: dict, bench: str = "") -> list[str]:
    """The figures of CAPS whose extracted C lies outside CAP_EXCESS of the schematic's, each in words;
    [] when all hold."""
    lo, hi = CAP_EXCESS
    return [f"{bench} {f}: extracted {ext[f]:.6g} fF is {d * 100:+.2f} % of the schematic's {sch[f]:.6g} fF, "
            f"outside {lo * 100:+g} % .. {hi * 100:+g} %"
            for f, d in cap_excess(ext, sch, bench).items() if not lo <= d <= hi]


# --- the runs -------------------------------------------------------------------------------------

def _post_figures(path: Path) -> dict:
    return _post(path, FIGURES, ReportError)


def _seed(folder: Path) -> int:
    try:
        m = re.search(r"(?m)^\.option seed=(\d+)", (folder / "run.sp").read_text())
    except OSError as e:
        raise ReportError(f"{folder}/run.sp: {e}") from None
    if not m:
        raise ReportError(f"{folder}/run.sp: no '.option seed=N' line")
    return int(m.group(1))


def _summary(stdout: str, bench: str, label: str) -> dict:
    return sim_line(stdout, bench, label, ReportError)


def run_signoff(corner: str, samples: int = 0, root=ROOT, schematic: bool = False) -> dict:
    """{bench: [{"seed": int or None, "figures": {...}}]} of one `signoff sim` of both benches at corner
    (samples: that many mismatch samples; schematic: on the schematic netlists, --schematic)."""
    if schematic and samples:
        raise ReportError("a schematic run here is one run at one corner, without samples")
    cmd = (["signoff", "sim", CONFIG, *BENCHES, "--corner", corner] + (["--samples", str(samples)] if samples else [])
           + (["--schematic"] if schematic else []))
    try:
        run = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise ReportError("signoff is not on PATH: the report's figures are its runs") from None
    except subprocess.TimeoutExpired:
        raise ReportError(f"{' '.join(cmd)}: no end within 3600 s") from None
    if run.returncode != 0:
        raise ReportError(f"{' '.join(cmd)}: exit {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    m = re.search(r"runs in (\S+)\s*$", run.stdout)
    if not m:
        raise ReportError(f"{' '.join(cmd)}: no 'runs in FOLDER' in its print")
    if schematic and f"Schematic of {', '.join(BENCHES)}" not in run.stdout:
        raise ReportError(f"{' '.join(cmd)}: its print does not say 'Schematic of {', '.join(BENCHES)}': "
                          "not a run on the schematic netlists")
    spec = Path(root) / m.group(1)
    out = {}
    for bench in BENCHES:
        label = corner + (" mismatch" if samples else "")
        summ = _summary(run.stdout, bench, label)
        folders = [spec / bench / f"{corner}_sample_{k}" for k in range(1, samples + 1)] if samples else [spec / bench / corner]
        rows = []
        if not samples:
            w = wiring(folders[0] / "cells.spice", bench, areas=not schematic)
            if schematic and (w["r"] or w["c"]):
                raise ReportError(f"{folders[0] / 'cells.spice'}: {w['r']} resistors, {w['c']} capacitors in "
                                  f"{bench}: not the schematic netlist (which has no wiring)")
            out.setdefault("_wiring", {})[bench] = w
        for f in folders:
            rows.append({"seed": _seed(f) if samples else None, "figures": _post_figures(f / "post.log"),
                         "folder": str(f.relative_to(root))})
        for n in FIGURES:  # the post.log read here is the run signoff summarised
            vals = [r["figures"][n] for r in rows]
            lo, hi = f"{min(vals):.5g}", f"{max(vals):.5g}"
            got = summ.get(n, "")
            if not (got == lo == hi or got.startswith(f"{lo}..{hi}")):
                raise ReportError(f"{spec / bench}: {n} in the post.log files ({lo} .. {hi}) is not signoff's "
                                  f"summary {n}={got}")
        if samples and len({r["seed"] for r in rows}) != samples:
            raise ReportError(f"{spec / bench}: {samples} samples without {samples} distinct seeds")
        out[bench] = rows
    return out


def wiring(path: Path, cell: str, areas: bool = True) -> dict:
    """{r, c, outp_diff_um2}: the resistors and capacitors in the subcircuit `cell` of the netlist signoff
    simulated, and (areas) the drain and source area of the devices on OUTP, from their ad and as (the
    extraction gives them; a schematic leaves them to the kit's model card)."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ReportError(f"{path}: the simulated netlist: {e}") from None
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not m:
        raise ReportError(f"{path}: no .subckt {cell}")
    lines = m.group(1).splitlines()
    out = {"r": sum(1 for l in lines if l[:1].lower() == "r"), "c": sum(1 for l in lines if l[:1].lower() == "c")}
    if not areas:
        return out
    # the drain and source area on OUTP (MA's drains), from the devices' ad and as: um^2
    area = 0.0
    for l in lines:
        t = l.split()
        if l[:1].lower() != "x" or len(t) < 6:
            continue
        par = dict(p.split("=", 1) for p in t[6:] if "=" in p)
        for net, key in ((t[1], "ad"), (t[3], "as")):
            if net.split("__")[0].upper() == "OUTP":
                try:
                    area += _spice_num(par[key]) * 1e12
                except (KeyError, ValueError):
                    raise ReportError(f"{path}: {t[0]} on OUTP without a readable {key}") from None
    out["outp_diff_um2"] = area
    return out


def _spice_num(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(text)
    scale = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}
    unit = m.group(2).lower()
    key = "meg" if unit.startswith("meg") else unit[:1]
    return float(m.group(1)) * scale[key]


def _version(cmd) -> str:
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    m = re.search(r"(ngspice-\S+|signoff \S+)", p.stdout + p.stderr)
    return m.group(1) if m else "unknown"


def make_record(root=ROOT, log=print) -> dict:
    """Run everything and return the record (runs.json)."""
    b = ccpair.bias(root)
    path = ccpair.write_bias(root=root)
    log(f"wrote {path}")
    cond = corners(root)
    rec = {"made_by": COMMAND, "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
           "ngspice": _version(["ngspice", "-v"]), "signoff": _version(["signoff", "--version"]),
           "bias": b, "sizes": sizes(root), "corners": {c: cond[c] for c in CORNERS}, "figures": {}, "samples": {},
           "mismatch_params": mismatch_params(), "kit_op": {}}
    for c in CORNERS:
        log(f"signoff sim {CONFIG} {' '.join(BENCHES)} --corner {c}")
        got = run_signoff(c, 0, root)
        w = got.pop("_wiring")
        if c == "tt":
            rec["wiring"] = w
        for bench in BENCHES:
            rec["figures"].setdefault(bench, {})[c] = got[bench][0]["figures"]
    log(f"signoff sim {CONFIG} {' '.join(BENCHES)} --corner tt --schematic")
    got = run_signoff("tt", 0, root, schematic=True)
    got.pop("_wiring")
    rec["schematic"] = {bench: got[bench][0]["figures"] for bench in BENCHES}
    log(f"signoff sim {CONFIG} {' '.join(BENCHES)} --corner tt --samples {SAMPLES}")
    got = run_signoff("tt", SAMPLES, root)
    for bench in BENCHES:
        rec["samples"][bench] = [{"seed": r["seed"], "figures": r["figures"]} for r in got[bench]]
    for bench, kind in KIND.items():
        rec["kit_op"][kind] = kit_op(kind, rec["sizes"][kind], b, cond["tt"]["vdd"], cond["tt"]["temp"])
    return rec


# --- the report -----------------------------------------------------------------------------------

def vos_stats(rows: list) -> dict:
    """mean, sample standard deviation (n - 1), least and greatest of vos_mv over the samples."""
    v = [r["figures"]["vos_mv"] for r in rows]
    if len(v) < 2:
        raise ReportError(f"{len(v)} sample(s): a standard deviation needs 2 or more")
    return {"n": len(v), "mean": statistics.fmean(v), "sd": statistics.stdev(v), "min": min(v), "max": max(v),
            "seeds": sorted(r["seed"] for r in rows)}


def _g(v, d=5):
    return f"{v:.{d}g}"


def render(rec: dict) -> str:
    b, sz, cond = rec["bias"], rec["sizes"], rec["corners"]
    head = "ccpair_n, ccpair_p: the cross-coupled pairs, characterised"
    placeholder = b["source"] == "placeholder"
    out = [head, "=" * len(head), "",
           f"Generated by ``{COMMAND}`` (run of {rec['date']}; {rec['ngspice']}, {rec['signoff']}) from "
           f"``signoff sim {CONFIG} {' '.join(BENCHES)} --corner C`` at {', '.join(CORNERS)}, "
           f"``--corner tt --samples {SAMPLES}`` and ``--corner tt --schematic`` (sec. 4 only): the benches benches/ccpair_n.sp and benches/ccpair_p.sp on "
           "signoff's extraction of the cells (Magic; " + "; ".join(
               f"{b}: {rec['wiring'][b]['r']} wiring resistors, {rec['wiring'][b]['c']} capacitors" for b in BENCHES)
           + "), post script "
           "``python -m kimcoil.measure.ccpair n|p``; the record is doc/reports/pairs/runs.json, and "
           f"``{COMMAND} --record`` renders this text from it. Not a sign-off: no row of the specification "
           "names the pairs alone.", ""]
    out += ["Sizes (design/ccpair_n.toml, design/ccpair_p.toml): "
            + "; ".join(f"{'NMOS' if k == 'n' else 'PMOS'} {DEVICE[k]} {sz[k]['fingers']} fingers of "
                        f"{sz[k]['w_um']:g} um, L {sz[k]['l_um']:g} um a device" for k in ("n", "p")) + ".", ""]
    bias_words = (f"NMOS pair: S at {b['vs_n_v']:g} V, both outputs at {b['vs_n_v'] + b['vgs_n_v']:g} V "
                  f"(Vgs = Vds = {b['vgs_n_v']:g} V); PMOS pair: both outputs at VDD - {b['vsg_p_v']:g} V "
                  f"(Vsg = Vsd = {b['vsg_p_v']:g} V). The same voltages at every corner.")
    if placeholder:
        out += ["Bias: **placeholder** (design/core_sizing.toml did not exist at the run; "
                "kimcoil.measure.ccpair.PLACEHOLDER_BIAS): " + bias_words + " Every figure below is at this "
                "placeholder and changes with the core's bias.", ""]
    elif b["source"] == ccpair.SIZING_RECORD:
        out += [f"Bias: the core sizing run's bias point, the .op of the core (no oscillation) at tt "
                f"{ccpair.VDD_NOMINAL:g} V in its record {ccpair.SIZING_RECORD} (doc/reports/core_sizing.rst; "
                "design/core_sizing.toml holds no [pair_bias]): " + bias_words, ""]
    else:
        out += [f"Bias: design/core_sizing.toml [pair_bias]: {bias_words}", ""]
    out += ["Corners (signoff/primitives.limits.toml): " + "; ".join(
        f"{c} (mos_{cond[c]['process']}, {cond[c]['vdd']:g} V, {cond[c]['temp']:g} C)" for c in CORNERS) + ".", ""]
    out += ["Ports held by voltage sources; MA is the device with its drain on OUTP and gate on OUTN. Y(s, d) is "
            "the current into the cell at port s per volt ac at port d, every other port at ac ground; src is "
            "S (ccpair_n) or VDD (ccpair_p, source and body); w = 2 pi 2.4 GHz. Y_d = (Y_pp - Y_pn - Y_np + "
            "Y_nn)/4 is the pair across OUTP-OUTN with src at ac ground, as the tank sees it. The port "
            "capacitances hold both devices' parts on each net (kimcoil/measure/ccpair.py).", ""]
    n = 1
    for bench in BENCHES:
        title = f"{n}. {bench}: the figures per corner"
        out += [title, "-" * len(title), ""]
        rows = [[f"``{f}``", UNITS[f], WORDS[f]] + [_g(rec["figures"][bench][c][f]) for c in CORNERS] for f in FIGURES]
        out += list_table(["figure", "unit", "what"] + list(CORNERS), rows)
        n += 1
    title = f"{n}. The offset over {SAMPLES} mismatch samples"
    out += [title, "-" * len(title), ""]
    out += [f"vos_mv of each sample of ``--corner tt --samples {SAMPLES}`` (seeds "
            f"{_seeds(vos_stats(rec['samples'][BENCHES[0]])['seeds'])}, signoff's fixed seeds; the kit's "
            "mos_tt_mismatch section). Standard deviation: the sample standard deviation (n - 1); over "
            f"{SAMPLES} samples it is itself uncertain by about 1/sqrt(2 ({SAMPLES} - 1)) = "
            f"{100 / math.sqrt(2 * (SAMPLES - 1)):.0f} % (one sigma). Hand estimate: "
            "sigma = sqrt(2/n) sqrt(s_vt^2 + (Id/gm)^2 (s_u^2 + (s_l/l)^2 + (s_w/w)^2)) from the kit's "
            "mismatch parameters (sg13g2_lv_*_delvto_mm, factuo_mm, dl_mm, dw_mm) with each of the n fingers "
            "drawn apart, as the extracted cell holds them, Id/gm of the tt row above; it leaves out the "
            "threshold's dependence on l (kimcoil.docs.pairs.pelgrom_sigma_mv).", ""]
    rows = []
    for bench, kind in KIND.items():
        s = vos_stats(rec["samples"][bench])
        t = rec["figures"][bench]["tt"]
        h = pelgrom_sigma_mv(sz[kind], rec["mismatch_params"][kind], t["id_ma"] / t["gm_ms"])
        rows.append([bench, _g(s["mean"], 4), _g(s["sd"], 4), f"{_g(s['min'], 4)} .. {_g(s['max'], 4)}",
                     f"{h['total']:.3g} (Vt {h['vt']:.3g}, u {h['u']:.3g}, l {h['l']:.3g}, w {h['w']:.2g})",
                     f"{s['sd'] / h['total']:.2f}"])
    out += list_table(["pair", "mean, mV", "sigma, mV", "range, mV", "hand estimate of sigma, mV (terms)",
                       "sigma / hand"], rows)
    n += 1
    title = f"{n}. Hand checks: gm/Id against the kit device, the capacitances against the schematic"
    out += [title, "-" * len(title), ""]
    out += ["One kit device of the design file's size (w = fingers x finger width, ng = fingers) at the same "
            "terminal voltages, by a plain ngspice .op with cornerMOSlv.lib mos_tt at 27 C, read from the kit's "
            "inner PSP device (@n.xm1.nsg13_lv_nmos[gm], [ids]; kimcoil.docs.pairs.kit_op), against the bench's "
            f"MA at tt. tests/test_measure_ccpair.py holds gm/Id within {HAND_GM_TOL * 100:g} % and gm and Id "
            f"apart within {HAND_APART_TOL * 100:g} %. The extracted cell's fingers are single devices with "
            "Magic's drain and source areas, and its wiring resistance sits in series with the sources, "
            "drains and gates: it lowers gm and Id together (gm/Id moves less), and the port figure gds_ms "
            "holds the pair's feedback through it.", ""]
    rows = []
    for bench, kind in KIND.items():
        k, t = rec["kit_op"][kind], rec["figures"][bench]["tt"]
        for f in ("gm_ms", "id_ma", "gm_over_id", "gds_ms"):
            rows.append([bench, f"``{f}``", _g(t[f], 6), _g(k[f], 6), f"{(t[f] / k[f] - 1) * 100:+.3f} %"])
    out += list_table(["pair", "figure", "bench (extracted), tt", "kit device .op", "difference"], rows)
    out += _render_caps(rec)
    return "\n".join(out).rstrip("\n") + "\n"


def _render_caps(rec: dict) -> list[str]:
    """Sec. 4, second part: the capacitances of the extracted run against the schematic run at tt."""
    sz, sch, ext = rec["sizes"], rec["schematic"], {b: rec["figures"][b]["tt"] for b in BENCHES}
    lo, hi = CAP_EXCESS
    dev = {b: max(abs(sch[b][f] / rec["kit_op"][k][f] - 1) for f in ("gm_ms", "id_ma")) for b, k in KIND.items()}
    exc = {b: cap_excess(ext[b], sch[b], b) for b in BENCHES}
    top_b, top_f = max(((b, f) for b in BENCHES for f in CAPS), key=lambda bf: exc[bf[0]][bf[1]])
    swap = {b: (ext[b]["cgs_ff"] / sch[b]["cgd_ff"] - 1, ext[b]["cgd_ff"] / sch[b]["cgs_ff"] - 1) for b in BENCHES}
    near = [b for b in BENCHES if all(lo <= d <= hi for d in swap[b])]
    caught = [b for b in BENCHES if b not in near]
    # the kit's sg13_lv_nmos / _pmos for an even ng with as = 0: ad = w/ng z2/2 ng, z2 = 0.38 um
    ad_kit = {b: sz[k]["w_um"] * 0.38 / 2 * sz[k]["fingers"] for b, k in KIND.items()}
    out = ["The capacitances against the schematic: the same benches and post script by ``signoff sim "
           f"{CONFIG} {' '.join(BENCHES)} --corner tt --schematic`` on the schematic netlists "
           "build/cells/ccpair_n.spice and ccpair_p.spice (MA and MB each one kit device of the design file's w, "
           "l and ng, the dummy device on the source net, no wiring; signoff's print names the schematic and "
           "the simulated netlist holds no resistor or capacitor, both read by kimcoil.docs.pairs.run_signoff). "
           "The schematic run is the kit device at the same bias: its gm_ms and id_ma lie within "
           + ", ".join(f"{dev[b] * 100:.2g} % ({b})" for b in BENCHES)
           + " of the kit device .op above (the round-off of the post script's 6 digits). The extraction's excess "
           "over it is the layout: the wiring "
           "capacitors (Magic, counted in the head of this report) and Magic's device geometry, each finger a "
           "device of its own with its own drain and source areas, where the kit's model card, given as = 0 in "
           "the schematic, takes shared diffusion for an even ng (drain area w/ng z2/2 ng, z2 = 0.38 um, "
           "sg13g2_moslv_mod.lib: " + ", ".join(f"{ad_kit[b]:.3g} um^2 ({b})" for b in BENCHES)
           + "; the extraction gives MA's drains "
           + ", ".join(f"{rec['wiring'][b]['outp_diff_um2']:.3g} um^2 ({b})" for b in BENCHES)
           + ", the ad and as on OUTP in the simulated netlist). Both only add C; the wiring resistance "
           "in series lowers the C seen at a port by 1/(1 + (w R C)^2), second order (w R C = 0.015 at 10 ohm and "
           "100 fF).", "",
           f"tests/test_measure_ccpair.py holds each extracted C within {lo * 100:+g} % to {hi * 100:+g} % of the "
           f"schematic's. Below {lo * 100:+g} % the extraction has lost C that the devices hold (a finger missing, "
           f"a figure of the wrong sense); {hi * 100:+g} % sits above the largest excess of this run "
           f"({exc[top_b][top_f] * 100:+.0f} %, {top_f} of {top_b}) and below +100 %, so a figure doubled or "
           "halved fails" + ((", and so do Cgs and Cgd swapped on " + ", ".join(
               f"{b} (swapped: {swap[b][0] * 100:+.0f} % and {swap[b][1] * 100:+.0f} %)" for b in caught))
               if caught else "; Cgs and Cgd swapped stay inside the bound on every pair") + "."]
    if near:
        out[-1] += (" On " + ", ".join(near) + " the schematic's Cgs (MA's Cgs with MB's drain-body C, the source "
                    "net being the body) and Cgd lie within "
                    + ", ".join(f"{abs(sch[b]['cgs_ff'] / sch[b]['cgd_ff'] - 1) * 100:.0f} %" for b in near)
                    + " of each other, so a swap there stays inside the bound (swapped: "
                    + "; ".join(f"{swap[b][0] * 100:+.0f} % and {swap[b][1] * 100:+.0f} %" for b in near)
                    + "): a listed miss (xfail) in the test"
                    + (f"; the post script is one code for both pairs, and its swap is caught on {', '.join(caught)}."
                       if caught else "."))
    out += [""]
    rows = []
    for b in BENCHES:
        for f in CAPS:
            d = exc[b][f]
            rows.append([b, f"``{f}``", _g(ext[b][f], 5), _g(sch[b][f], 5), f"{d * 100:+.1f} %",
                         "yes" if lo <= d <= hi else "**no**"])
    out += list_table(["pair", "figure", "bench (extracted), tt, fF", "bench (schematic), tt, fF",
                       "excess (the layout)", f"within {lo * 100:+g} % .. {hi * 100:+g} %"], rows)
    return out


def _seeds(seeds):
    return f"{seeds[0]} to {seeds[-1]}" if seeds == list(range(seeds[0], seeds[0] + len(seeds))) else ", ".join(map(str, seeds))


def load_record(path) -> dict:
    return read_record(path, "the pairs' record", COMMAND, ReportError)


def build_report(out_rst, mode: str = "run", root=ROOT, log=print) -> str:
    """mode "run": simulate, write the record beside the report (OUT_STEM/runs.json) and the report;
    "record": render the report from that record alone (kimcoil.docs.recorded_report)."""
    return recorded_report(out_rst, mode, lambda: make_record(root, log), load_record, render, ReportError,
                           COMMAND)


def main(argv=None) -> int:
    return report_main(sys.argv[1:] if argv is None else argv, "kimcoil.docs.pairs", build_report)


if __name__ == "__main__":
    sys.exit(main())
