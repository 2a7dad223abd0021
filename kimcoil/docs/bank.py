"""Characterisation report of the switched bank capbank4 (doc/reports/bank.rst), and the row bank_dnl's runs:

    python -m kimcoil.docs.bank doc/reports/bank.rst            runs signoff sim, writes the record and the report
    python -m kimcoil.docs.bank doc/reports/bank.rst --record   renders the report from the record alone

The runs: `signoff sim signoff/primitives.toml bank --corner C --samples 0` at tt, ss and ff (the bench
benches/bank.sp on signoff's Magic extraction of capbank4, post script kimcoil.measure.bank) and
`--corner tt --samples 20` (the kit's mismatch sections, signoff's fixed seeds); every figure is read
from each run's post.log in the folder that signoff names ("runs in ..."), as the post script printed it,
and checked against signoff's own print of that run (its summary line; for the samples, its
spec/values.csv of the row bank_dnl). Then two checks of the bench itself, in the tt run's folder:
  - its own error: signoff's run.sp of tt run again by ngspice with .option reltol=1e-6 (default 1e-3)
    in a folder of its own, each code's C from both runs at full precision (kimcoil.measure.bank.measure,
    not the 6-digit print), the largest difference in fF and the DNL's in LSB;
  - the hand check: code 15 (every switch on) from the elements of the netlist that signoff simulated
    (the tt folder's cells.spice, signoff's extraction), hand_code15.
All of it goes into doc/reports/bank/runs.json, and the report is rendered from that record alone
(render), so `--record` and the test need no simulation. Written whole or not at all: a failed run, an
unread line, a missing figure or a record lacking a key is a ReportError naming it, and nothing is written.
"""

from __future__ import annotations

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from .. import KimcoilError
from ..measure import bank as post
from . import list_table, post_figures as _post, read_record, recorded_report, report_main, sim_line

COMMAND = "python -m kimcoil.docs.bank doc/reports/bank.rst"
CONFIG = "signoff/primitives.toml"
LIMITS = "signoff/primitives.limits.toml"
BENCH = "bank"
CELL = "capbank4"
CORNERS = ("tt", "ss", "ff")
SAMPLES = 20
ROW = "bank_dnl"
ROOT = Path(__file__).resolve().parents[2]
FIGURES = post.FIGURES
CODES = post.CODES
RELTOL_FINE = 1e-6  # the second run of the bench's own error; ngspice's default is 1e-3
HAND_REL = 0.02  # code 15's C by hand against the bench (tests/test_measure_bank.py holds the same)
HAND_Q_REL = 0.05  # and its Q


class ReportError(KimcoilError):
    pass


# --- inputs ---------------------------------------------------------------------------------------

def corners(root=ROOT) -> dict:
    """{corner: {vdd, temp, process, res, cap}} of signoff/primitives.limits.toml."""
    conf = tomllib.loads((Path(root) / LIMITS).read_text())
    return {c["name"]: {"vdd": float(c["vdd"]), "temp": float(c["temp"]), "process": c["process"],
                        "res": c["res"], "cap": c["cap"]} for c in conf["corner"]}


def row_limit(root=ROOT) -> dict:
    """The row bank_dnl of signoff/primitives.limits.toml: {figure, max, samples, unit}."""
    conf = tomllib.loads((Path(root) / LIMITS).read_text())
    rows = [s for s in conf.get("spec", []) if s.get("name") == ROW]
    if len(rows) != 1:
        raise ReportError(f"{LIMITS}: {len(rows)} rows named {ROW}; one wanted")
    r = rows[0]
    return {"figure": r["figure"], "max": float(r["max"]), "samples": int(r["samples"]), "unit": r.get("unit", "")}


def schematic_devices(root=ROOT) -> list[str]:
    """The device lines of the schematic netlist build/cells/capbank4.spice (the sizes simulated)."""
    path = Path(root) / "build" / "cells" / f"{CELL}.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise ReportError(f"{path}: the bank's schematic netlist: {e}") from None
    lines = [" ".join(l.split()) for l in text.splitlines() if l[:1] in "XxCcRr"]
    if not lines:
        raise ReportError(f"{path}: no device line")
    return lines


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set: the hand check reads the kit's capacitor model")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_cmim() -> dict:
    """{carea (F/um^2, cornerCAP.lib cap_typ), cjsw (F/um, capacitors_mod.lib cmim_core)}."""
    lib, mod = kit_models() / "cornerCAP.lib", kit_models() / "capacitors_mod.lib"
    try:
        a, b = lib.read_text(), mod.read_text()
    except OSError as e:
        raise ReportError(f"the kit's capacitor model: {e}") from None
    m = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL\s+cap_typ\b", a, re.M | re.S | re.I)
    p = m and re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)\s*$", m.group(1), re.M | re.I)
    if not p:
        raise ReportError(f"{lib}: section cap_typ sets no cap_carea as a number")
    m = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", b, re.M | re.I)
    q = m and re.search(r"\bCJSW\s*=\s*([0-9.eE+-]+)", m.group(1), re.I)
    if not q:
        raise ReportError(f"{mod}: no .model cmim_core with CJSW")
    return {"carea": float(p.group(1)), "cjsw": float(q.group(1))}


# --- the hand check -------------------------------------------------------------------------------

def _um(text: str) -> float:
    if not text.endswith("u"):
        raise ValueError(text)
    return float(text[:-1])


def hand_code15(text: str, carea: float, cjsw: float, gds_finger: float | None = None, r_mim: float = 0.0,
                cell: str = CELL, f_hz: float = post.F_HZ) -> dict:
    """Code 15 (every switch on) by hand from a netlist's elements, fF and Q.

    Lossless (c_ideal_ff): with the switches closed and the halves alike, each bottom plate sits at the
    differential ground, so every capacitance from TP (or TN) to another net is a shunt at TP (TN), and
    C_d = C(TP, TN) + (C_TP + C_TN) / 4. C_TP: the cap_cmim units with a plate on TP by the kit's model
    (carea w l + cjsw 2 (w + l), w and l in um) plus the netlist's C lines on TP.
    With loss (c_ff, q; when gds_finger is given): bit k's branch across TP-TN is its units on TP (u_P in
    parallel: C_P = u_P C_unit, R = r_mim / u_P), the switch's on resistance 1 / (n_k gds_finger) of its n_k
    fingers (the sg13_lv_nmos lines with gate Bk), and its units on TN; Y_d = sum_k 1 / Z_k + j w (C(TP, TN)
    + (wiring on TP + wiring on TN) / 4), C = Im(Y_d) / w, Q = Im(Y_d) / Re(Y_d). Left out: nets that Magic
    leaves floating, the rppd (at the differential ground with the switch on), the gate (at ac ground).
    A netlist without the subcircuit, a cap_cmim or switch line without w and l in um, fingers of unlike
    size, or no unit on TP or TN is a ReportError."""
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", text)
    if not m:
        raise ReportError(f"no .subckt {cell} in the netlist")
    units = {"TP": 0, "TN": 0}
    per_bit = {}  # (port, k): units between the port and the bit's bottom plate
    fingers, sizes = {}, set()
    wiring = {"TP": 0.0, "TN": 0.0}
    direct, unit = 0.0, None
    for line in m.group(1).splitlines():
        f = line.split()
        if not f:
            continue
        par = dict(t.split("=", 1) for t in f if "=" in t)
        if f[0][0] in "Xx" and ("cap_cmim" in f or "sg13_lv_nmos" in f):
            try:
                w, l = _um(par["w"]), _um(par["l"])
            except (KeyError, ValueError):
                raise ReportError(f"{line!r}: a device without w and l in um") from None
        if f[0][0] in "Xx" and "cap_cmim" in f:
            c = carea * w * l + cjsw * 2 * (w + l)
            unit = c
            for p in units:
                if p in f[1:3]:
                    units[p] += 1
                    other = (set(f[1:3]) - {p}).pop().lower() if f[1] != f[2] else ""
                    b = re.fullmatch(r"b[pn](\d)", other)
                    if b:
                        per_bit[(p, int(b.group(1)))] = per_bit.get((p, int(b.group(1))), 0) + 1
        elif f[0][0] in "Xx" and "sg13_lv_nmos" in f:
            g = re.fullmatch(r"B(\d)", f[2])
            if g:
                fingers[int(g.group(1))] = fingers.get(int(g.group(1)), 0) + 1
                sizes.add((w, l, par.get("ng", "1")))
        elif f[0][0] in "Cc":
            a, b, v = f[1], f[2], float(f[3])
            if {a, b} == {"TP", "TN"}:
                direct += v
            else:
                for p in wiring:
                    if p in (a, b):
                        wiring[p] += v
    if not (units["TP"] and units["TN"]):
        raise ReportError(f"no cap_cmim on TP or TN in {cell} ({units})")
    shunt = {p: units[p] * unit + wiring[p] for p in units}
    out = {"c_ideal_ff": (direct + (shunt["TP"] + shunt["TN"]) / 4) * 1e15, "units_tp": units["TP"],
           "units_tn": units["TN"], "unit_ff": unit * 1e15, "wiring_tp_ff": wiring["TP"] * 1e15,
           "wiring_tn_ff": wiring["TN"] * 1e15, "c_tptn_ff": direct * 1e15}
    if gds_finger is None:
        return out
    if not sizes:
        raise ReportError(f"no switch finger (sg13_lv_nmos with its gate on B0 .. B3) in {cell}")
    if len(sizes) != 1:
        raise ReportError(f"switch fingers of unlike size in {cell}: {sorted(sizes)}")
    w_ = 2 * math.pi * f_hz
    bits = sorted(k for (_, k) in per_bit)
    y, ron = 0j, {}
    for k in sorted(set(bits)):
        up, un, n = per_bit.get(("TP", k), 0), per_bit.get(("TN", k), 0), fingers.get(k, 0)
        if not (up and un and n):
            raise ReportError(f"bit {k} of {cell}: {up} units on TP, {un} on TN, {n} switch fingers")
        ron[k] = 1 / (n * gds_finger)
        z = r_mim / up + 1 / (1j * w_ * up * unit) + ron[k] + r_mim / un + 1 / (1j * w_ * un * unit)
        y += 1 / z
    y += 1j * w_ * (direct + (wiring["TP"] + wiring["TN"]) / 4)
    out.update({"c_ff": y.imag / w_ * 1e15, "q": y.imag / y.real, "ron_ohm": {str(k): v for k, v in ron.items()},
                "fingers": {str(k): fingers[k] for k in sorted(fingers)}, "finger": list(sizes.pop()),
                "gds_finger_s": gds_finger, "r_mim_ohm": r_mim})
    return out


def kit_r_mim() -> float:
    """The series resistance of cap_cmim (capacitors_mod.lib, subcircuit cap_cmim, R1 PLUS 1 r=...), ohm."""
    mod = kit_models() / "capacitors_mod.lib"
    try:
        text = mod.read_text()
    except OSError as e:
        raise ReportError(f"{mod}: {e}") from None
    m = re.search(r"(?ims)^\.subckt\s+cap_cmim\b.*?^R1\s+PLUS\s+1\s+r=([0-9.]+)(m?)\s*$", text)
    if not m:
        raise ReportError(f"{mod}: no 'R1 PLUS 1 r=...' in the subcircuit cap_cmim")
    return float(m.group(1)) * (1e-3 if m.group(2) else 1.0)


def switch_gds(w_um: float, l_um: float, ng: int = 1, vdd: float = 1.2, temp: float = 27.0, corner: str = "tt") -> float:
    """gds of one kit sg13_lv_nmos (w, l, ng) on, Vgs = vdd, Vds = Vbs = 0, by a plain ngspice .op with the
    kit's cornerMOSlv.lib mos_<corner>, read from its inner PSP device (@n.xm1.nsg13_lv_nmos[gds]), S."""
    models = kit_models()
    init = models.parent / ".spiceinit"
    lib = models / "cornerMOSlv.lib"
    for f in (init, lib):
        if not f.is_file():
            raise ReportError(f"{f}: missing (the hand check runs the kit's MOS model)")
    deck = "\n".join([
        "* one switch finger on, at Vds = 0 (kimcoil.docs.bank hand check)", f".lib {lib} mos_{corner}",
        f".temp {temp:g}", f"XM1 d g 0 0 sg13_lv_nmos w={w_um:g}u l={l_um:g}u ng={ng} m=1",
        "Vd d 0 dc 0", f"Vg g 0 dc {vdd:.12g}", ".control", "set num_threads=1", "set numdgt=10", "op",
        "let hc_gds = @n.xm1.nsg13_lv_nmos[gds]", "print hc_gds", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="kimcoil-bank-") as tmp:
        shutil.copy(init, Path(tmp) / ".spiceinit")
        (Path(tmp) / "op.sp").write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp, capture_output=True, text=True, timeout=300,
                                 env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", HOME=tmp))
        except (OSError, subprocess.TimeoutExpired) as e:
            raise ReportError(f"hand check, switch .op: ngspice: {e}") from None
    text = run.stdout + run.stderr
    m = re.search(r"(?m)^hc_gds\s*=\s*([-+0-9.eE]+)\s*$", text)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", text) or not m:
        raise ReportError(f"hand check, switch .op: ngspice failed or printed no gds (exit {run.returncode}): {text[-800:]}")
    g = float(m.group(1))
    if not g > 0:
        raise ReportError(f"hand check, switch .op: gds {g:g} S: the switch is off")
    return g


def hand_of_netlist(path: Path, vdd: float = 1.2, temp: float = 27.0) -> dict:
    """hand_code15 of the netlist at path with the kit's tt values: cap_carea, CJSW, the MIM's series R and
    one switch finger's gds (switch_gds of the finger size the netlist holds)."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ReportError(f"{path}: the netlist for the hand check: {e}") from None
    k = kit_cmim()
    first = hand_code15(text, k["carea"], k["cjsw"], gds_finger=1.0)
    w, l, ng = first["finger"]
    g = switch_gds(w, l, int(ng), vdd, temp)
    return {**hand_code15(text, k["carea"], k["cjsw"], gds_finger=g, r_mim=kit_r_mim()), **k, "netlist": str(path)}


# --- the runs -------------------------------------------------------------------------------------

def post_figures(path: Path) -> dict:
    """{figure: value} of a post.log, every figure of kimcoil.measure.bank, finite."""
    return _post(path, FIGURES, ReportError)


def summary(stdout: str, label: str) -> dict:
    """{figure: text} of signoff's line 'bank LABEL: a=1, b=2, ... and N more' (kimcoil.docs.sim_line)."""
    return sim_line(stdout, BENCH, label, ReportError)


def _seed(folder: Path) -> int:
    try:
        m = re.search(r"(?m)^\.option seed=(\d+)", (folder / "run.sp").read_text())
    except OSError as e:
        raise ReportError(f"{folder}/run.sp: {e}") from None
    if not m:
        raise ReportError(f"{folder}/run.sp: no '.option seed=N' line")
    return int(m.group(1))


def check_summary(rows: list, summ: dict, where: str) -> None:
    """The post.log figures against signoff's summary of the same run: each figure the summary shows
    (it shows the first ones, 'and N more') equals the post.log's to its 5 digits (one run) or
    the least and greatest of the samples' ('lo..hi(sigma s)'); ten at least."""
    shown = [n for n in FIGURES if n in summ]
    if len(shown) < 10:
        raise ReportError(f"{where}: signoff's summary shows {len(shown)} figures of the bench")
    for n in shown:
        vals = [r["figures"][n] for r in rows]
        lo, hi = f"{min(vals):.5g}", f"{max(vals):.5g}"
        got = summ[n]
        if not (got == lo == hi or got.startswith(f"{lo}..{hi}")):
            raise ReportError(f"{where}: {n} in the post.log files ({lo} .. {hi}) is not signoff's summary {n}={got}")


def _signoff(cmd, root):
    try:
        run = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=3600)
    except FileNotFoundError:
        raise ReportError("signoff is not on PATH: the report's figures are its runs") from None
    except subprocess.TimeoutExpired:
        raise ReportError(f"{' '.join(cmd)}: no end within 3600 s") from None
    # exit 1 with the row's own verdict 'row bank_dnl, missed: ...' is a measured miss, which the report
    # states; any other non-zero exit is a failed run
    missed = run.returncode == 1 and re.search(rf"(?m)^row {ROW}, missed: ", run.stdout)
    if run.returncode != 0 and not missed:
        raise ReportError(f"{' '.join(cmd)}: exit {run.returncode}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    m = re.search(r"runs in (\S+)\s*$", run.stdout)
    if not m:
        raise ReportError(f"{' '.join(cmd)}: no 'runs in FOLDER' in its print")
    return run.stdout, Path(root) / m.group(1)


def run_corner(corner: str, root=ROOT, after=None) -> dict:
    """{"figures", "folder"} of `signoff sim CONFIG bank --corner C --samples 0`; after(folder), when given,
    runs on the run's folder before the next signoff run empties it, and its result is "after"."""
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0"]
    out, spec = _signoff(cmd, root)
    folder = spec / BENCH / corner
    rows = [{"figures": post_figures(folder / "post.log")}]
    check_summary(rows, summary(out, corner), f"{spec / BENCH / corner}")
    res = {"figures": rows[0]["figures"], "folder": str(folder.relative_to(root))}
    if after is not None:
        res["after"] = after(folder)
    return res


def run_samples(root=ROOT, samples=SAMPLES) -> list:
    """[{"seed", "figures"}] of `signoff sim CONFIG bank --corner tt --samples N`, checked against signoff's
    summary and its spec/values.csv of the row (each sample's dnl_lsb as signoff judged it)."""
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(samples)]
    out, spec = _signoff(cmd, root)
    rows = []
    for k in range(1, samples + 1):
        f = spec / BENCH / f"tt_sample_{k}"
        rows.append({"sample": k, "seed": _seed(f), "figures": post_figures(f / "post.log")})
    check_summary(rows, summary(out, "tt mismatch"), f"{spec / BENCH}")
    if len({r["seed"] for r in rows}) != samples:
        raise ReportError(f"{spec / BENCH}: {samples} samples without {samples} distinct seeds")
    m = re.search(rf"(?m)^row {ROW}, (met|missed)\b[^\n]*?([-+0-9.eE]+) LSB", out)
    worst = max(r["figures"]["dnl_lsb"] for r in rows)
    if m and m.group(2) != f"{worst:.6g}":
        raise ReportError(f"{spec}: signoff's row line gives {m.group(2)} LSB, the post.log files' worst {worst:.6g}")
    judged = values_csv(spec / "values.csv")
    for r in rows:
        got = judged.get(f"tt sample {r['sample']}")
        if got is None or f"{r['figures']['dnl_lsb']:.6g}" != got:
            raise ReportError(f"{spec}/values.csv: row {ROW} at tt sample {r['sample']} reads {got}, the post.log "
                              f"dnl_lsb {r['figures']['dnl_lsb']:.6g}")
    return rows


def values_csv(path: Path) -> dict:
    """{where: value text} of the row bank_dnl in signoff's spec/values.csv."""
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise ReportError(f"{path}: {e}") from None
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise ReportError(f"{path}: not signoff's values.csv (head {lines[:1]})")
    out = {}
    for l in lines[1:]:
        f = l.split(",")
        if len(f) == 5 and f[0] == ROW:
            out[f[1]] = f[2]
    return out


def own_error(folder: Path) -> dict:
    """The bench's own error: signoff's run.sp of `folder` run again by ngspice with .option reltol=1e-6,
    and once as it is, each in a folder of its own with signoff's .spiceinit; each code's C at full
    precision (kimcoil.measure.bank.measure on the raw files) from both; the largest |dC| (fF), the
    |d dnl| (LSB) and the |d Q| (relative)."""
    init = folder.parents[2] / "spice" / ".spiceinit"
    got = {}
    for label, option in (("default", ""), ("fine", f".option reltol={RELTOL_FINE:g}\n")):
        with tempfile.TemporaryDirectory(prefix="kimcoil-bank-") as tmp:
            t = Path(tmp)
            try:
                shutil.copy(folder / "cells.spice", t / "cells.spice")
                shutil.copy(init, t / ".spiceinit")
                title, body = (folder / "run.sp").read_text().split("\n", 1)
            except (OSError, ValueError) as e:
                raise ReportError(f"{folder}: signoff's run to repeat: {e}") from None
            (t / "run.sp").write_text(f"{title}\n{option}{body}")
            try:
                run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=t, capture_output=True, text=True, timeout=600,
                                     env=dict(os.environ, HOME=tmp, OMP_NUM_THREADS="1"))
            except (OSError, subprocess.TimeoutExpired) as e:
                raise ReportError(f"{folder}/run.sp again: ngspice: {e}") from None
            text = run.stdout + run.stderr
            if run.returncode != 0 or re.search(r"(?im)^\s*error", text):
                raise ReportError(f"{folder}/run.sp again ({label}): ngspice failed (exit {run.returncode}): {text[-800:]}")
            try:
                got[label] = post.measure(t)
                if label == "fine":
                    recip = max(abs(post.read_run(t / post.raw_name(n, "tn"), n, "tn")[0]
                                    - post.read_run(t / post.raw_name(n, "tp"), n, "tp")[1]) / post.W
                                for n in range(CODES)) * 1e15
            except KimcoilError as e:
                raise ReportError(f"{folder}/run.sp again ({label}): {e}") from None
    a, b = got["default"], got["fine"]
    return {"reltol_fine": RELTOL_FINE,
            "max_dc_ff": max(abs(a[f"c_code{n}_ff"] - b[f"c_code{n}_ff"]) for n in range(CODES)),
            "d_dnl_lsb": abs(a["dnl_lsb"] - b["dnl_lsb"]),
            "max_dq_rel": max(abs(a[f"q_code{n}"] / b[f"q_code{n}"] - 1) for n in range(CODES)),
            "dnl_default": a["dnl_lsb"], "dnl_fine": b["dnl_lsb"], "lsb_ff": b["lsb_ff"], "recip_ff": recip}


def hand_of_run(folder: Path) -> dict:
    return hand_of_netlist(folder / "cells.spice")


def _version(cmd) -> str:
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    m = re.search(r"(ngspice-\S+|signoff \S+)", p.stdout + p.stderr)
    return m.group(1) if m else "unknown"


def make_record(root=ROOT, log=print) -> dict:
    """Run everything and return the record (runs.json)."""
    cond = corners(root)
    rec = {"made_by": COMMAND, "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
           "ngspice": _version(["ngspice", "-v"]), "signoff": _version(["signoff", "--version"]),
           "schematic": schematic_devices(root), "corners": {c: cond[c] for c in CORNERS}, "row": row_limit(root),
           "figures": {}}
    for c in CORNERS:
        log(f"signoff sim {CONFIG} {BENCH} --corner {c} --samples 0")
        got = run_corner(c, root, after=(lambda f: {"own_error": own_error(f), "hand": hand_of_run(f)})
                         if c == "tt" else None)
        rec["figures"][c] = got["figures"]
        if c == "tt":
            rec["own_error"] = got["after"]["own_error"]
            hand = got["after"]["hand"]
            hand["netlist"] = str(Path(hand["netlist"]).relative_to(root))
            rec["hand"] = hand
    log(f"signoff sim {CONFIG} {BENCH} --corner tt --samples {SAMPLES}")
    rec["samples"] = [{"sample": r["sample"], "seed": r["seed"], "figures": r["figures"]} for r in run_samples(root)]
    return rec


# --- the report -----------------------------------------------------------------------------------

def worst_sample(samples: list) -> dict:
    """The sample of the greatest dnl_lsb (the first of equals); none is a ReportError."""
    if not samples:
        raise ReportError("no mismatch sample in the record")
    return max(samples, key=lambda r: (r["figures"]["dnl_lsb"], -r["sample"]))



def _weight(f: dict, k: int) -> float:
    """Bit k's weight C(2^k) - C(0), fF."""
    return f[f"c_code{2 ** k}_ff"] - f["c_code0_ff"]


def render(rec: dict) -> str:
    cond, figs, row = rec["corners"], rec["figures"], rec["row"]
    head = "capbank4: the switched bank, each code's C and Q, and the DNL row"
    out = [head, "=" * len(head), "",
           f"Generated by ``{COMMAND}`` (run of {rec['date']}; {rec['ngspice']}, {rec['signoff']}) from "
           f"``signoff sim {CONFIG} {BENCH} --corner C --samples 0`` at {', '.join(CORNERS)} and ``--corner tt "
           f"--samples {SAMPLES}``: the bench benches/bank.sp on signoff's extraction of capbank4 (Magic, "
           "capacitance only: no wiring resistance), post script ``python -m kimcoil.measure.bank``; the record is "
           f"doc/reports/bank/runs.json, and ``{COMMAND} --record`` renders this text from it. Sec. 3 is the "
           f"specification's row {ROW}; the rest characterises.", "",
           "Cell as simulated (schematic netlist build/cells/capbank4.spice, device lines): "
           + "; ".join(f"``{l}``" for l in rec["schematic"]) + ".", "",
           "Corners (signoff/primitives.limits.toml): " + "; ".join(
               f"{c} (mos_{cond[c]['process']}, res {cond[c]['res']}, cap {cond[c]['cap']}, {cond[c]['vdd']:g} V, "
               f"{cond[c]['temp']:g} C)" for c in CORNERS) + ".", "",
           "Bench: gates Bk at the supply (on) or 0 V (off) by dc sources, code n = sum of 2^k over the bits on; "
           "TP and TN held by voltage sources at 0 V dc; per code an .op and two .ac runs of one point at 2.4 GHz, "
           "1 V ac at TP with TN at ac ground, then at TN with TP at ac ground. From the 2 x 2 nodal Y: "
           "Y_d = (Y(TP,TP) - Y(TP,TN) - Y(TN,TP) + Y(TN,TN)) / 4, the bank across TP-TN driven in antiphase, "
           "for a small differential signal; C = Im(Y_d)/w (parallel-equivalent, w = 2 pi 2.4 GHz), Q = Im(Y_d)/Re(Y_d). "
           "LSB = (C(15) - C(0))/15; DNL(n) = (C(n+1) - C(n))/LSB - 1, n = 0 .. 14; dnl_lsb the largest |DNL(n)|.",
           ""]
    out += ["1. Each code's C and Q", "----------------------", "",
            "C in fF, Q at 2.4 GHz; one run at each corner, no mismatch.", ""]
    rows = []
    for n in range(CODES):
        rows.append([str(n), f"{n:04b}"] + [f"{figs[c][f'c_code{n}_ff']:.5g}" for c in CORNERS]
                    + [f"{figs[c][f'q_code{n}']:.4g}" for c in CORNERS])
    out += list_table(["code", "B3..B0"] + [f"C {c}, fF" for c in CORNERS] + [f"Q {c}" for c in CORNERS], rows)
    out += ["2. Ratio, steps and DNL at each corner", "--------------------------------------", ""]
    rows = []
    for label, key, fmt in (("C(15) / C(0)", "c_ratio", "{:.4g}"), ("smallest step, fF", "min_step_ff", "{:.4g}"),
                            ("LSB (mean step), fF", "lsb_ff", "{:.4g}"), ("DNL, LSB", "dnl_lsb", "{:.4g}"),
                            ("at the step from code", "dnl_code", "{:.0f}"), ("monotonic", "monotonic", "{:.0f}")):
        rows.append([label] + [fmt.format(figs[c][key]) for c in CORNERS])
    out += list_table(["figure"] + list(CORNERS), rows)
    t = figs["tt"]
    steps = [t[f"c_code{n + 1}_ff"] - t[f"c_code{n}_ff"] for n in range(CODES - 1)]
    out += ["Each step at tt, fF (DNL in LSB): " + ", ".join(
        f"{n}-{n + 1} {s:.4g} ({s / t['lsb_ff'] - 1:+.3f})" for n, s in enumerate(steps)) + ".", "",
            "Each bit's weight, C(2^k) - C(0) in fF, and its ratio to 2^k times bit 0's (1 for a binary bank). "
            "The steps are near sums of these, the bits loading each other a little: the step from code 7 to 8 "
            f"at tt is {steps[7]:.4g} fF, bit 3 less bits 0 to 2 "
            f"{_weight(t, 3) - _weight(t, 0) - _weight(t, 1) - _weight(t, 2):.4g} fF.", ""]
    rows = []
    for k in range(post.BITS):
        row_ = [f"bit {k}"]
        for c in CORNERS:
            f = figs[c]
            wk, w0 = _weight(f, k), _weight(f, 0)
            row_.append(f"{wk:.4g} ({wk / (2 ** k * w0):.3f})")
        rows.append(row_)
    out += list_table(["bit"] + [f"{c}, fF (ratio)" for c in CORNERS], rows)
    title = f"3. The row {ROW}: DNL over {SAMPLES} mismatch samples"
    out += [title, "-" * len(title), ""]
    smp = rec["samples"]
    worst = worst_sample(smp)
    met = worst["figures"]["dnl_lsb"] <= row["max"]
    out += [f"``--corner tt --samples {SAMPLES}`` (the kit's sections mos_tt_mismatch, res_typ_mismatch and "
            "cap_typ_mismatch, as signoff's run.sp includes them; signoff's fixed seeds). The row holds dnl_lsb at most "
            f"{row['max']:g} {row['unit']} in every sample. Each sample's dnl_lsb below is the post.log's and equals "
            f"signoff's spec/values.csv for the row. Worst: {worst['figures']['dnl_lsb']:.5g} LSB, sample "
            f"{worst['sample']} (seed {worst['seed']}), at the step from code {worst['figures']['dnl_code']:.0f}: "
            + ("**met**." if met else f"**missed** (bound {row['max']:g} LSB)."), ""]
    rows = [[str(r["sample"]), str(r["seed"]), f"{r['figures']['dnl_lsb']:.5g}", f"{r['figures']['dnl_code']:.0f}",
             f"{r['figures']['lsb_ff']:.5g}", f"{r['figures']['min_step_ff']:.5g}", f"{r['figures']['monotonic']:.0f}",
             "yes" if r["figures"]["dnl_lsb"] <= row["max"] else "**no**"] for r in smp]
    out += list_table(["sample", "seed", "DNL, LSB", "at step from code", "LSB, fF", "smallest step, fF", "monotonic",
                       f"within {row['max']:g}"], rows)
    e = rec["own_error"]
    out += ["4. The bench's own error", "------------------------", "",
            "C comes from one .ac point of the nodal admittance at 2.4 GHz at full precision (binary raw files): "
            "no fit, no FFT, no settling. What could be left is the convergence of each code's operating point and "
            "the round-off of the .ac solve. The operating point carries no current through the switches (drain and "
            "source at 0 V through the rppd, gates at their sources), so its tolerance does not bear on C. The tt run (signoff's run.sp) run again by ngspice as it is and with .option "
            f"reltol={e['reltol_fine']:g} (default 1e-3), every C at full precision, and the .ac solve's round-off as "
            "|Y(TP,TN) - Y(TN,TP)|/w, zero in exact arithmetic (kimcoil.docs.bank.own_error). Against the LSB of "
            f"{e['lsb_ff']:.4g} fF and the row's 0.5 LSB these are nil:", ""]
    out += list_table(["figure", "value"], [
        ["largest |dC| over the 16 codes, fF", f"{e['max_dc_ff']:.3g}"],
        ["|d dnl_lsb|, LSB", f"{e['d_dnl_lsb']:.3g}"],
        ["largest |dQ/Q|", f"{e['max_dq_rel']:.3g}"],
        ["largest |Y(TP,TN) - Y(TN,TP)|/w, fF", f"{e['recip_ff']:.3g}"],
        ["dnl_lsb, default / fine", f"{e['dnl_default']:.10g} / {e['dnl_fine']:.10g}"]])
    h = rec["hand"]
    dc, dq = t["c_code15_ff"] / h["c_ff"] - 1, t["q_code15"] / h["q"] - 1
    ron = "; ".join(f"bit {k}: {h['fingers'][k]} fingers, {h['ron_ohm'][k]:.4g} ohm" for k in sorted(h["ron_ohm"]))
    out += ["5. Hand check: code 15 from the netlist's elements", "-------------------------------------------------",
            "",
            f"From the netlist that signoff simulated at tt ({h['netlist']}; kimcoil.docs.bank.hand_code15): "
            f"{h['units_tp']} cap_cmim units on TP (TN: {h['units_tn']}), each {h['unit_ff']:.4g} fF by the kit's "
            f"model (cap_carea {h['carea'] * 1e15:g} fF/um^2 of w l, cornerCAP.lib cap_typ, plus CJSW "
            f"{h['cjsw'] * 1e18:g} aF/um of 2 (w + l), capacitors_mod.lib cmim_core) with the subcircuit's "
            f"{h['r_mim_ohm'] * 1e3:g} mohm in series; Magic's capacitors on TP {h['wiring_tp_ff']:.4g} fF (TN "
            f"{h['wiring_tn_ff']:.4g} fF), between TP and TN {h['c_tptn_ff']:.4g} fF. Every switch on and the halves "
            "alike, each bottom plate sits at the differential ground. Lossless, every capacitance from TP (TN) to "
            "another net is then a shunt there: C_d = C(TP,TN) + (C_TP + C_TN)/4 = "
            f"{h['c_ideal_ff']:.5g} fF. With loss, bit k's branch across TP-TN is its TP units, the switch's on "
            "resistance and its TN units in series, Y_d = sum_k 1/Z_k + j w (C(TP,TN) + (wiring on TP + on TN)/4), "
            f"the on resistance 1/(n gds) of the bit's n fingers, gds = {h['gds_finger_s'] * 1e3:.5g} mS of one "
            f"finger (sg13_lv_nmos w {h['finger'][0]:g} um, l {h['finger'][1]:g} um, Vgs 1.2 V, Vds 0, a plain "
            f"ngspice .op with cornerMOSlv.lib mos_tt at 27 C, kimcoil.docs.bank.switch_gds): {ron}. Left out: the "
            "nets that Magic leaves floating, the rppd and the gate (at ac ground with the switch on).", ""]
    out += list_table(["code 15", "C, fF", "Q"], [
        ["by hand, lossless", f"{h['c_ideal_ff']:.5g}", "-"],
        ["by hand, with the on resistance", f"{h['c_ff']:.5g}", f"{h['q']:.4g}"],
        ["bench, tt", f"{t['c_code15_ff']:.5g}", f"{t['q_code15']:.4g}"],
        ["bench / hand - 1", f"{dc * 100:+.2f} %", f"{dq * 100:+.2f} %"]])
    out += [f"tests/test_measure_bank.py holds the same on build/extracted/capbank4.spice, C within {HAND_REL * 100:g} % "
            f"and Q within {HAND_Q_REL * 100:g} % (a factor of 2 in either fails).", ""]
    return "\n".join(out).rstrip("\n") + "\n"


def load_record(path) -> dict:
    return read_record(path, "the bank's record", COMMAND, ReportError)


def build_report(out_rst, mode: str = "run", root=ROOT, log=print) -> str:
    """mode "run": simulate, write the record beside the report (OUT_STEM/runs.json) and the report;
    "record": render the report from that record alone (kimcoil.docs.recorded_report)."""
    return recorded_report(out_rst, mode, lambda: make_record(root, log), load_record, render, ReportError,
                           COMMAND)


def main(argv=None) -> int:
    return report_main(sys.argv[1:] if argv is None else argv, "kimcoil.docs.bank", build_report)


if __name__ == "__main__":
    sys.exit(main())
