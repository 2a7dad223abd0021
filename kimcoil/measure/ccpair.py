"""Post script of the cross-coupled pair benches (benches/ccpair_n.sp, benches/ccpair_p.sp), and the
bias point that both decks read.

    python -m kimcoil.measure.ccpair n|p           (post = "..." of the ccpair_n / ccpair_p [[bench]])
    python -m kimcoil.measure.ccpair bias [OUT]    writes OUT (default build/benches/ccpair_bias.spice)

The cells (kimcoil.layout.ccpair; signoff/primitives.toml [[cell]]):
  ccpair_n OUTP OUTN S VSS   MA: drain OUTP, gate OUTN; MB: drain OUTN, gate OUTP; sources S; body VSS
  ccpair_p OUTP OUTN VDD     the same with sources and body on VDD
The bench holds every port at a dc voltage by a source (VSS is node 0) and reads, in $SIGNOFF_DIR:
  <cell>_op.raw        the .op: vdc_<p> (V) and idc_<p> (A, the current into the cell at port p), for
                       p in PORTS[kind]; vdc_outp is the plot's scale
  <cell>_lf_<d>.raw    one .ac point at F_LF with 1 V ac at port d, the other ports at ac ground:
  <cell>_rf_<d>.raw    the same at F_RF (2.4 GHz); y_<s>_<d> = Y(s, d), S, the current into the cell at s,
                       and v(<s>), for s, d in PORTS[kind]
Figures (MA is the device with its drain on OUTP; `src` is S for ccpair_n, VDD for ccpair_p):
  id_ma, id_b_ma     drain current of MA, of MB, mA (into the drain for NMOS, out of it for PMOS)
  gm_ms              MA's gm = Re Y(OUTP, OUTN) at F_LF: the drain current per volt on the gate, the
                     drain (OUTP) and source held (for PMOS the same sign: Y = dI_into/dV)
  gds_ms             Re Y(OUTP, OUTP) at F_LF, OUTN and the source held at the ports: MA's gds, as MB's
                     gate on OUTP draws no dc current; with wiring resistance in the extracted cell the
                     held port is not MA's inner gate, and the pair's feedback through that resistance
                     adds (it may read negative)
  gm_over_id         gm_ms / id_ma, 1/V
  cgs_ff             -Im Y(OUTN, src) / w at F_RF: the charge on MA's gate net per volt on its source
                     net (MA's Cgs, MB's drain-source charge, the wiring between the two nets; for
                     ccpair_p the source net is the body too)
  cgd_ff             -Im Y(OUTN, OUTP) / w at F_RF: the charge on MA's gate net per volt on MA's drain;
                     OUTP and OUTN hold both devices, so this is the whole capacitance that bridges the
                     outputs: MA's Cgd, MB's Cdg and the wiring (per device about half)
  cdd_ff             Im Y(OUTP, OUTP) / w at F_RF: MA's drain net to everything else at ac ground
                     (MA's Cdb, Cgd, Cds; MB's Cgs, Cgd, Cgb; the wiring)
  g_diff_ms, c_diff_ff  the pair as the tank sees it at F_RF, the source at ac ground: i_d / v_d with
                     v_d = v(OUTP) - v(OUTN), i_d = (i_OUTP - i_OUTN) / 2: Y_d = (Y_pp - Y_pn - Y_np + Y_nn) / 4;
                     g = Re Y_d (negative: about -(gm - gds) / 2), c = Im Y_d / w
  vos_mv             (Id_A - Id_B) / gm, gm the mean of MA's and MB's: the input offset with both outputs
                     at one voltage (zero but for round-off without mismatch)
with w = 2 pi F_RF. No number where there is none (exit 1 with the reason, nothing printed): a missing,
garbled or cut raw file; a missing, foreign or real (ac) vector; a file not of one point at its
frequency (F_RF must be 2.4 GHz); a run whose port voltages are not 1 V ac at its port and 0
elsewhere; dc port voltages not the bias of bias() (a stale bias file: rerun `... ccpair bias`); a gm
or Id of either device at zero or below.

The bias point (one place, bias()): design/core_sizing.toml [pair_bias] where the lead writes it (vs_n_v,
the NMOS pair's common source, the tail's drain; vgs_n_v, NMOS Vgs = Vds; vsg_p_v, PMOS Vsg = Vsd); with
design/core_sizing.toml but no such table, the core sizing run's .op of the core at tt 1.2 V from its
record doc/reports/core_sizing/runs.json; without design/core_sizing.toml, PLACEHOLDER_BIAS. Both outputs sit at vs_n + vgs_n (ccpair_n) or VDD - vsg_p (ccpair_p), so Vgs = Vds
for each device. The same voltages at every corner.
"""

from __future__ import annotations

import json
import math
import os
import pathlib
import sys
import tomllib

import numpy as np

from .. import KimcoilError, write_text
from .. import extract as _x
from . import V_TOL, MeasureError, ac_column, print_figures, run_dir

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = {"n": "ccpair_n", "p": "ccpair_p"}
PORTS = {"n": ("outp", "outn", "s"), "p": ("outp", "outn", "vdd")}
F_LF = 1.0e6  # Hz: gm and gds (Re Y, quasi-static)
F_RF = 2.4e9  # Hz: the capacitances
F_RTOL = 1e-12

SIZING = "design/core_sizing.toml"
BIAS_TABLE = "pair_bias"
BIAS_KEYS = ("vs_n_v", "vgs_n_v", "vsg_p_v")
# placeholder until design/core_sizing.toml exists: NMOS Vgs = Vds = 0.6 V with S at 0 V; PMOS Vsg = Vsd = 0.6 V
PLACEHOLDER_BIAS = {"vs_n_v": 0.0, "vgs_n_v": 0.6, "vsg_p_v": 0.6}
BIAS_FILE = "build/benches/ccpair_bias.spice"
SIZING_RECORD = "doc/reports/core_sizing/runs.json"
VDD_NOMINAL = 1.2  # V: the supply of the core's bias point taken from SIZING_RECORD (its tt corner)


# --- the bias ---------------------------------------------------------------------------------------

def bias(root=ROOT) -> dict:
    """{vs_n_v, vgs_n_v, vsg_p_v, source}, the first of:
      design/core_sizing.toml [pair_bias] (vs_n_v, vgs_n_v, vsg_p_v), where that table exists;
      with design/core_sizing.toml but no such table: the core sizing run's .op of the core at tt and
        VDD_NOMINAL, the entry of "ac" in doc/reports/core_sizing/runs.json (vds, the tail's Vds, is
        the NMOS pair's source; vgsn; vgsp), a record of the same sizes as design/core_sizing.toml;
      without design/core_sizing.toml: PLACEHOLDER_BIAS, source "placeholder".
    Anything unreadable, missing, not a number or not of the same sizes is a MeasureError naming it."""
    path = pathlib.Path(root) / SIZING
    if not path.exists():
        return {**PLACEHOLDER_BIAS, "source": "placeholder"}
    data = _toml(path, SIZING)
    table = data.get(BIAS_TABLE)
    if table is None:
        return _bias_of_record(root, data)
    if not isinstance(table, dict):
        raise MeasureError(f"{SIZING}: {BIAS_TABLE} is no table")
    out = {k: _volts(table.get(k), f"{SIZING}: [{BIAS_TABLE}] {k}") for k in BIAS_KEYS}
    unknown = sorted(set(table) - set(BIAS_KEYS))
    if unknown:
        raise MeasureError(f"{SIZING}: [{BIAS_TABLE}] has unknown key(s) {', '.join(unknown)}")
    _on(out, f"{SIZING}: [{BIAS_TABLE}]")
    out["source"] = SIZING
    return out


def _toml(path, name) -> dict:
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{name}: not a readable TOML file: {e}") from None


def _volts(v, where) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise MeasureError(f"{where} = {v!r} is no number of volts")
    return float(v)


def _on(b: dict, where) -> None:
    for k in ("vgs_n_v", "vsg_p_v"):
        if not b[k] > 0:
            raise MeasureError(f"{where}: {k} = {b[k]:g} V: a pair at zero or reverse Vgs is off")


def _bias_of_record(root, sizing: dict) -> dict:
    rec_path = pathlib.Path(root) / SIZING_RECORD
    where = f"{SIZING_RECORD} (design/core_sizing.toml has no [{BIAS_TABLE}])"
    try:
        rec = json.loads(rec_path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{where}: missing; the pair benches take their bias from [{BIAS_TABLE}] "
                           f"({', '.join(BIAS_KEYS)}) or from the core sizing run's record") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise MeasureError(f"{where}: not JSON: {e}") from None
    try:
        design, entries = rec["design"], rec["ac"]
    except (KeyError, TypeError):
        raise MeasureError(f"{where}: no 'design' or 'ac' (the core's bias points)") from None
    for part in ("nmos_pair", "pmos_pair", "tail", "mirror"):
        if not isinstance(design, dict) or design.get(part) != sizing.get(part):
            raise MeasureError(f"{where}: its {part} {design.get(part) if isinstance(design, dict) else None} is not "
                               f"design/core_sizing.toml's {sizing.get(part)}: a stale record (rerun "
                               "python -m kimcoil.docs.core_sizing)")
    hits = [e for e in entries if isinstance(e, dict) and e.get("corner") == "tt" and e.get("vdd") == VDD_NOMINAL]
    if len(hits) != 1:
        raise MeasureError(f"{where}: {len(hits)} 'ac' entries at tt, {VDD_NOMINAL:g} V; one wanted")
    e = hits[0]
    out = {"vs_n_v": _volts(e.get("vds"), f"{where}: ac tt {VDD_NOMINAL:g} V vds"),
           "vgs_n_v": _volts(e.get("vgsn"), f"{where}: ac tt {VDD_NOMINAL:g} V vgsn"),
           "vsg_p_v": _volts(e.get("vgsp"), f"{where}: ac tt {VDD_NOMINAL:g} V vgsp")}
    vout = _volts(e.get("vout"), f"{where}: ac tt {VDD_NOMINAL:g} V vout")
    if not (abs(out["vs_n_v"] + out["vgs_n_v"] - vout) <= 1e-6 and abs(VDD_NOMINAL - out["vsg_p_v"] - vout) <= 1e-6):
        raise MeasureError(f"{where}: vds + vgsn = {out['vs_n_v'] + out['vgs_n_v']:.7g} V, vdd - vgsp = "
                           f"{VDD_NOMINAL - out['vsg_p_v']:.7g} V, vout = {vout:.7g} V: not one bias point")
    _on(out, where)
    out["source"] = SIZING_RECORD
    return out


def bias_text(b: dict) -> str:
    """The .param lines that benches/ccpair_n.sp and ccpair_p.sp include."""
    src = {"placeholder": "PLACEHOLDER bias (design/core_sizing.toml does not exist yet): "
                          "kimcoil.measure.ccpair.PLACEHOLDER_BIAS",
           SIZING: f"{SIZING} [{BIAS_TABLE}]",
           SIZING_RECORD: f"{SIZING_RECORD}, the core's .op at tt {VDD_NOMINAL:g} V (vds of the tail, vgsn, vgsp)"}[b["source"]]
    return (f"* generated by python -m kimcoil.measure.ccpair bias; do not edit\n"
            f"* the cross-coupled pairs' bias point, from {src}\n"
            f"* ccpair_n: S at ccpair_vs_n, both outputs at ccpair_vs_n + ccpair_vgs_n; "
            f"ccpair_p: both outputs at vdd - ccpair_vsg_p\n"
            f".param ccpair_vs_n={b['vs_n_v']:.12g} ccpair_vgs_n={b['vgs_n_v']:.12g} ccpair_vsg_p={b['vsg_p_v']:.12g}\n")


def write_bias(out=None, root=ROOT) -> pathlib.Path:
    out = pathlib.Path(root) / BIAS_FILE if out is None else pathlib.Path(out)
    text = bias_text(bias(root))
    try:
        return write_text(out, text)
    except OSError as e:
        raise MeasureError(f"{out}: cannot write the bias file: {e}") from None


def port_volts(kind: str, b: dict, vdd: float | None) -> dict[str, float]:
    """The dc voltage of each port of PORTS[kind] at bias b (vdd, the corner's supply, for ccpair_p)."""
    if kind == "n":
        vo = b["vs_n_v"] + b["vgs_n_v"]
        return {"outp": vo, "outn": vo, "s": b["vs_n_v"]}
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set: ccpair_p's outputs sit at VDD - Vsg, so the post script needs the "
                           "corner's supply")
    return {"outp": vdd - b["vsg_p_v"], "outn": vdd - b["vsg_p_v"], "vdd": vdd}


# --- reading the raw files --------------------------------------------------------------------------

def _plot(path) -> dict:
    plots = _x.read_raw_plots(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: holds {len(plots)} plots; the bench writes one a file")
    return plots[0]["vectors"]


def _exact(path, v: dict, want: list[str], what: str) -> None:
    missing = [n for n in want if n not in v]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(v)})")
    extra = [n for n in v if n not in want]
    if extra:
        raise MeasureError(f"{path}: vector(s) {', '.join(extra)} of no port of {what}: another deck's or cell's file")


def read_op(path, kind: str) -> tuple[dict, dict]:
    """({port: V}, {port: A into the cell}) of the .op file."""
    ports = PORTS[kind]
    v = _plot(path)
    want = [f"vdc_{p}" for p in ports] + [f"idc_{p}" for p in ports]
    _exact(path, v, want, CELLS[kind])
    for n in want:
        if np.iscomplexobj(v[n]) or len(v[n]) != 1:
            raise MeasureError(f"{path}: {n} is not one real value (an .op file holds one real point)")
    return ({p: float(v[f"vdc_{p}"][0]) for p in ports}, {p: float(v[f"idc_{p}"][0]) for p in ports})


def read_ac(path, kind: str, drive: str, f_hz: float) -> np.ndarray:
    """Y(s, drive) for s in PORTS[kind] at f_hz, from the file of the run that drives `drive`."""
    ports = PORTS[kind]
    v = _plot(path)
    ys = [f"y_{s}_{drive}" for s in ports]
    vs = [f"v({s})" for s in ports]
    _exact(path, v, ["frequency", *ys, *vs], f"{CELLS[kind]} driven at {drive.upper()}")
    return np.array(ac_column(path, v, ports, drive, f_hz, F_RTOL), dtype=complex)


def y_matrix(folder, kind: str, band: str) -> np.ndarray:
    """Y[i, j] = Y(PORTS[i], PORTS[j]) at F_LF (band "lf") or F_RF ("rf")."""
    ports, f = PORTS[kind], {"lf": F_LF, "rf": F_RF}[band]
    y = np.zeros((len(ports), len(ports)), dtype=complex)
    for j, d in enumerate(ports):
        y[:, j] = read_ac(pathlib.Path(folder) / f"{CELLS[kind]}_{band}_{d}.raw", kind, d, f)
    return y


# --- the figures --------------------------------------------------------------------------------------

def measure(folder, kind: str, vdd: float | None = None, root=ROOT) -> dict[str, float]:
    if kind not in CELLS:
        raise MeasureError(f"no pair {kind!r}: n (ccpair_n) or p (ccpair_p)")
    folder = pathlib.Path(folder)
    cell, ports = CELLS[kind], PORTS[kind]
    op_path = folder / f"{cell}_op.raw"
    volts, amps = read_op(op_path, kind)
    want = port_volts(kind, bias(root), vdd)
    for p in ports:
        if not abs(volts[p] - want[p]) <= V_TOL:
            raise MeasureError(f"{op_path}: {p.upper()} at {volts[p]:.9g} V; the bias of "
                               f"{bias(root)['source']} puts it at {want[p]:.9g} V (a stale {BIAS_FILE}? rerun "
                               "`python -m kimcoil.measure.ccpair bias`)")
    sign = 1.0 if kind == "n" else -1.0  # NMOS drain current flows into the drain, PMOS out of it
    id_a, id_b = sign * amps["outp"], sign * amps["outn"]
    lf, rf = y_matrix(folder, kind, "lf"), y_matrix(folder, kind, "rf")
    P, N, S = 0, 1, 2
    gm_a, gm_b = lf[P, N].real, lf[N, P].real
    gds_a = lf[P, P].real
    for name, val in (("gm of MA (Re Y(OUTP,OUTN))", gm_a), ("gm of MB (Re Y(OUTN,OUTP))", gm_b),
                      ("Id of MA (at OUTP)", id_a), ("Id of MB (at OUTN)", id_b)):
        if not val > 0:
            raise MeasureError(f"{folder}: {name} = {val:.6g} {'S' if 'gm' in name else 'A'}, not above zero: "
                               f"no {'NMOS' if kind == 'n' else 'PMOS'} in saturation at the bias (a cell off, "
                               "reversed or of the other type)")
    w = 2 * math.pi * F_RF
    gm = (gm_a + gm_b) / 2
    yd = (rf[P, P] - rf[P, N] - rf[N, P] + rf[N, N]) / 4
    return {
        "gm_ms": gm_a * 1e3,
        "gds_ms": gds_a * 1e3,
        "gm_over_id": gm_a / id_a,
        "cgs_ff": -rf[N, S].imag / w * 1e15,
        "cgd_ff": -rf[N, P].imag / w * 1e15,
        "cdd_ff": rf[P, P].imag / w * 1e15,
        "id_ma": id_a * 1e3,
        "id_b_ma": id_b * 1e3,
        "vos_mv": (id_a - id_b) / gm * 1e3,
        "g_diff_ms": yd.real * 1e3,
        "c_diff_ff": yd.imag / w * 1e15,
    }


FIGURES = ("gm_ms", "gds_ms", "gm_over_id", "cgs_ff", "cgd_ff", "cdd_ff", "id_ma", "id_b_ma", "vos_mv",
           "g_diff_ms", "c_diff_ff")


def main(argv=None, env=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    env = os.environ if env is None else env
    usage = ("usage: python -m kimcoil.measure.ccpair n|p     (reads $SIGNOFF_DIR/ccpair_<n|p>_*.raw)\n"
             f"       python -m kimcoil.measure.ccpair bias [OUT]   (writes OUT, default {BIAS_FILE})")
    if argv and argv[0] == "bias" and len(argv) <= 2:
        try:
            out = write_bias(argv[1] if len(argv) == 2 else None)
        except KimcoilError as e:
            print(f"kimcoil.measure.ccpair: {e}", file=sys.stderr)
            return 1
        print(f"wrote {out}")
        return 0
    if len(argv) != 1 or argv[0] not in CELLS:
        print(usage, file=sys.stderr)
        return 2
    kind = argv[0]

    def run():
        vdd = env.get("SIGNOFF_VDD")
        try:
            vdd_v = float(vdd) if vdd not in (None, "") else None
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD = {vdd!r} is no number of volts") from None
        return measure(run_dir(env), kind, vdd_v)

    return print_figures(f"kimcoil.measure.ccpair {kind}", run)


if __name__ == "__main__":
    raise SystemExit(main())
