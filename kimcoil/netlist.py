"""Pi netlists of spirals for ngspice, from kimcoil/templates/*.spice.j2 (architecture sec. 6, 8).

- pi_subckt(pi): the whole pi as one subcircuit, for model use. Pins as the kit symbols order
  them (design review R2): two-port `p m sub`; centre-tapped `LA LC LB B`, the series branch
  split in two equal halves at LC.
- series_library(pis): `.subckt inductor` and `.subckt inductor3` holding only the series branch
  (Ls, Rs) of every cell of one configuration, chosen by the cell's (w, s, d, nr_r) as the kit
  deck reads them (design review R1); an unknown tuple is an ngspice error.
- shunt_lines(pi, nodes, prefix): Cs, Cox, Csub, Rsub as plain C and R lines for the extracted
  netlist beside the kit device line.

Rs(f, T) in kimcoil's form (kimcoil.model's default) is a chain of plain R and L elements: per
conductor layer a DC resistor and the R || L branches of its ladder (kimcoil.xsection), and a
resistor of the path's via cuts; tc1 on every R (ngspice's tnom 27 C). It holds in .op, .tran, .ac,
.sp and .noise alike. The series inductor is Ls less the ladders' DC inductance. In the series
library the res corner comes from the kit's cornerRES section as the deck loads it (KIT_RES_*).

Rs(f, T) in the thesis's form (eq. 2-12, rs_form "eq2-12") is a behavioural resistor (`r={expr}`,
`noisy=1`, design review R5) whose expression is kimcoil.model's RsPart.rs: eq. 2-12 summed over
parts, rho(T) through `temper` (design review R4), f = hertz where hertz > 0 (.ac, .sp), else f_tran
(.op, .tran). Numbers are printed with 17 significant digits.
"""

from __future__ import annotations

import math
import pathlib
import re

import jinja2

from . import KimcoilError, write_text
from .model import MU0, Pi, RsPart
from .xsection import Ladder

TEMPLATES = pathlib.Path(__file__).parent / "templates"
DECK_TOL_UM = 1e-3  # (w, s, d) match window of series_library, um (nr_r exact)

_NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_NODE_RE = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.:#\[\]<>-]*$")


class NetlistError(KimcoilError):
    """A Pi, name or node that kimcoil.netlist refuses; the message names the cell and field."""


def g17(x: float) -> str:
    """A number as ngspice reads it back to the last bit: 17 significant digits."""
    return "%.17g" % x


_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=False,
    lstrip_blocks=False,
    autoescape=False,
)


def _render(template: str, **kw) -> str:
    return _env.get_template(template).render(**kw)


# ---------------------------------------------------------------- checks


def _finite(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise NetlistError(f"{what} = {x!r} is not a number") from None
    if not math.isfinite(v):
        raise NetlistError(f"{what} = {x!r} is not finite")
    return v


def _positive(x, what: str) -> float:
    v = _finite(x, what)
    if v <= 0.0:
        raise NetlistError(f"{what} = {x!r} must be above zero")
    return v


def check_pi(pi: Pi) -> None:
    """Refuse a Pi that can't be netlisted: a negative, zero (Cs may be 0) or non-finite element,
    no Rs part, a bad part, a cell name that is no SPICE name."""
    if not isinstance(pi, Pi):
        raise NetlistError(f"not a kimcoil.model.Pi: {pi!r}")
    cell = pi.cell
    if not isinstance(cell, str) or not _NAME_RE.match(cell):
        raise NetlistError(f"Pi cell name {cell!r} is no SPICE name (letters, digits, _)")
    _positive(pi.ls_h, f"{cell}: ls_h")
    if _finite(pi.cs_f, f"{cell}: cs_f") < 0.0:
        raise NetlistError(f"{cell}: cs_f = {pi.cs_f!r} is negative")
    _positive(pi.cox_f, f"{cell}: cox_f")
    _positive(pi.csub_f, f"{cell}: csub_f")
    _positive(pi.rsub_ohm, f"{cell}: rsub_ohm")
    _positive(pi.f_tran_hz, f"{cell}: f_tran_hz")
    if not pi.rs_parts:
        raise NetlistError(f"{cell}: rs_parts is empty (no conductor in the series path)")
    for k, lad in enumerate(pi.ladders):
        where = f"{cell}: ladders[{k}]"
        if not isinstance(lad, Ladder):
            raise NetlistError(f"{where} is not a kimcoil.xsection.Ladder: {lad!r}")
        _positive(lad.r0, f"{where} ({lad.layer}): r0")
        if len(lad.rk) != len(lad.fk):
            raise NetlistError(f"{where} ({lad.layer}): {len(lad.rk)} branch resistances for {len(lad.fk)} corners")
        for j, (r, fk) in enumerate(zip(lad.rk, lad.fk)):
            if _finite(r, f"{where} ({lad.layer}): rk[{j}]") < 0.0:
                raise NetlistError(f"{where} ({lad.layer}): rk[{j}] = {r!r} is negative")
            _positive(fk, f"{where} ({lad.layer}): fk[{j}]")
        _finite(lad.tc1, f"{where} ({lad.layer}): tc1")
        _positive(lad.k_res(pi.res), f"{where} ({lad.layer}): res factor ({pi.res})")
    if pi.ladders and _l0(pi) <= 0.0:
        raise NetlistError(f"{cell}: Ls {pi.ls_h!r} H is not above the ladders' DC inductance {pi.ls_h - _l0(pi)!r} H")
    for k, p in enumerate(pi.rs_parts):
        if not isinstance(p, RsPart):
            raise NetlistError(f"{cell}: rs_parts[{k}] is not a kimcoil.model.RsPart: {p!r}")
        where = f"{cell}: rs_parts[{k}] ({p.layer})"
        _positive(p.squares, f"{where}: squares")
        _positive(p.t_m, f"{where}: t_m")
        _positive(p.rho27_ohm_m, f"{where}: rho27_ohm_m")
        _finite(p.tc1, f"{where}: tc1")


def _check_deck(pi: Pi) -> tuple[float, float, float, int]:
    if pi.deck is None:
        raise NetlistError(f"{pi.cell}: Pi has no deck (w_um, s_um, d_um, nr_r): series_library picks cells by it")
    try:
        w, s, d, nr = pi.deck
    except (TypeError, ValueError):
        raise NetlistError(f"{pi.cell}: deck = {pi.deck!r} is not (w_um, s_um, d_um, nr_r)") from None
    w = _positive(w, f"{pi.cell}: deck w_um")
    s = _positive(s, f"{pi.cell}: deck s_um")
    d = _positive(d, f"{pi.cell}: deck d_um")
    if isinstance(nr, bool) or not isinstance(nr, int) or nr < 1:
        raise NetlistError(f"{pi.cell}: deck nr_r = {nr!r} must be a whole number of at least 1")
    return w, s, d, nr


def _check_node(n, what: str) -> str:
    if not isinstance(n, str) or not _NODE_RE.match(n):
        raise NetlistError(f"{what}: node {n!r} is no SPICE node name")
    return n


# ---------------------------------------------------------------- Rs expression


def rs_term(squares: str, t: str, rho27: str, tc1: str, f: str) -> str:
    """One part of eq. 2-12 as an ngspice expression of temper and the frequency expression f.
    Arguments are parameter names; k_pi and k_mu0 are parameters too (const_params())."""
    rho = f"({rho27}*(1+{tc1}*(temper-27)))"
    delta = f"sqrt({rho}/(k_pi*{f}*k_mu0))"
    return f"{squares}*{rho}/({delta}*(1-exp(-{t}/{delta})))"


def _freq(f_tran: str) -> str:
    # hertz is 0 in .op and .tran; max(hertz, f_tran) would also floor .ac, so it is not used
    return f"(hertz > 0 ? hertz : {f_tran})"


# Every number of the Rs expression goes in through a .param: ngspice rounds a number written
# inside a behavioural expression to 11 significant digits (probe here: r={1.2345678901234567 +
# 0*hertz} read back 1.9e-11 low), while a parameter keeps all 17.


def const_params() -> str:
    """pi and mu0 as subcircuit parameters, 17 digits."""
    return f"k_pi={g17(math.pi)} k_mu0={g17(MU0)}"


def part_params(k: int, p: RsPart) -> str:
    """Parameters sq_k th_k rho_k tk_k of one RsPart, 17 digits."""
    return f"sq_{k}={g17(p.squares)} th_{k}={g17(p.t_m)} rho_{k}={g17(p.rho27_ohm_m)} tk_{k}={g17(p.tc1)}"


def rs_expr(nparts: int, f_tran: str = "f_tran") -> str:
    """Sum of rs_term over parts 0 .. nparts-1 (parameters sq_k, th_k, rho_k, tk_k)."""
    f = _freq(f_tran)
    return " + ".join(rs_term(f"sq_{k}", f"th_{k}", f"rho_{k}", f"tk_{k}", f) for k in range(nparts))


def _behavioural_r(expr: str, scale: str = "") -> str:
    return f"r={{{scale}({expr})}} noisy=1"


# ---------------------------------------------------------------- R-L ladders (kimcoil's Rs)


def _l0(pi: Pi) -> float:
    """The series inductor beside the ladders: Ls less their DC inductance (sum of L_k)."""
    return pi.ls_h - sum(sum(lad.lk) for lad in pi.ladders)


def _ladder_chain(elements, a: str, b: str, tag: str) -> list[str]:
    """Series chain from node a to node b. elements: ("R", value, tc1) for a lone resistor, or
    ("RL", r, tc1, l) for R || L; values are SPICE numbers or {expressions} as strings."""
    lines, node = [], a
    for k, el in enumerate(elements):
        nxt = b if k == len(elements) - 1 else f"{tag}{k + 1}"
        if el[0] == "R":
            lines.append(f"R{tag}{k} {node} {nxt} {el[1]} tc1={el[2]}")
        else:
            lines.append(f"R{tag}{k} {node} {nxt} {el[1]} tc1={el[2]}")
            lines.append(f"L{tag}{k} {node} {nxt} {el[3]}")
        node = nxt
    return lines


def _ladder_elements(pi: Pi, half: bool) -> list[tuple]:
    """The ladders of pi at its res corner as chain elements (numbers, 17 digits); half: every
    R and L halved (one half of a centre-tapped spiral)."""
    h = 0.5 if half else 1.0
    out = []
    for lad in pi.ladders:
        k = lad.k_res(pi.res)
        out.append(("R", g17(h * k * lad.r0), g17(lad.tc1)))
        for r, lk in lad.branches():
            out.append(("RL", g17(h * k * r), g17(lad.tc1), g17(h * lk)))
    return out


def _ladders_note(pi: Pi) -> str:
    return "; ".join(
        f"{lad.layer} DC {lad.r0:.6g} ohm, {len(lad.branches())} branches, tc1 {lad.tc1:.6g}/K, "
        f"res bcs x{lad.k_bcs:.6g} wcs x{lad.k_wcs:.6g}" for lad in pi.ladders)


def _pi_fields(pi: Pi, name: str) -> dict:
    """Template fields both pi subcircuits share: name, flags, the shunt and Cs (17 digits) and
    their header figures."""
    return dict(name=name, cell=pi.cell, centre_tap=bool(pi.centre_tap), shield=bool(pi.shield),
                ls_nh="%.6g" % (pi.ls_h * 1e9), cs_ff="%.6g" % (pi.cs_f * 1e15),
                cox_ff="%.6g" % (pi.cox_f * 1e15), csub_ff="%.6g" % (pi.csub_f * 1e15),
                rsub_ohm="%.6g" % pi.rsub_ohm, cs=g17(pi.cs_f), cox=g17(pi.cox_f), csub=g17(pi.csub_f),
                rsub=g17(pi.rsub_ohm))


def pi_ladder_subckt(pi: Pi, name: str) -> str:
    """pi_subckt of a Pi in kimcoil's form (R-L ladders)."""
    if pi.centre_tap:
        series = ([f"L1 LA n1 {g17(_l0(pi) / 2)}"] + _ladder_chain(_ladder_elements(pi, True), "n1", "LC", "a")
                  + _ladder_chain(_ladder_elements(pi, True), "LC", "n2", "b") + [f"L2 n2 LB {g17(_l0(pi) / 2)}"])
    else:
        series = [f"L1 p n1 {g17(_l0(pi))}"] + _ladder_chain(_ladder_elements(pi, False), "n1", "m", "a")
    return _render(
        "pi_ladder_subckt.spice.j2",
        res=pi.res,
        cap=pi.cap,
        ladders=_ladders_note(pi),
        series=series,
        **_pi_fields(pi, name),
    )


# ---------------------------------------------------------------- pi_subckt


def _parts_note(parts) -> str:
    return "; ".join(
        f"{p.layer} {p.squares:.6g} sq, t {p.t_m * 1e6:.6g} um, rho27 {p.rho27_ohm_m:.6g} ohm m, tc1 {p.tc1:.6g}/K" for p in parts
    )


def pi_subckt(pi: Pi, name: str | None = None) -> str:
    """The whole pi of one spiral as an ngspice subcircuit (default name CELL_pi)."""
    check_pi(pi)
    name = f"{pi.cell}_pi" if name is None else name
    if not isinstance(name, str) or not _NAME_RE.match(name):
        raise NetlistError(f"{pi.cell}: subcircuit name {name!r} is no SPICE name")
    if pi.ladders:
        return pi_ladder_subckt(pi, name)
    expr = rs_expr(len(pi.rs_parts))
    return _render(
        "pi_subckt.spice.j2",
        parts=_parts_note(pi.rs_parts),
        params=[const_params()] + [part_params(k, p) for k, p in enumerate(pi.rs_parts)],
        f_tran=g17(pi.f_tran_hz),
        ls=g17(pi.ls_h),
        ls_half=g17(pi.ls_h / 2),
        r_full=_behavioural_r(expr),
        r_half=_behavioural_r(expr, "0.5*"),
        **_pi_fields(pi, name),
    )


# ---------------------------------------------------------------- series_library


def _same_tuple(a, b) -> bool:
    """Two deck tuples whose match windows (+-DECK_TOL_UM each) overlap, with the same nr_r."""
    return a[3] == b[3] and all(abs(x - y) < 2 * DECK_TOL_UM for x, y in zip(a[:3], b[:3]))


def _chain(values: list[str]) -> str:
    """{sel==1 ? v1 : (sel==2 ? v2 : (... : 1/0))}"""
    out = "1/0"
    for k in range(len(values), 0, -1):
        out = f"(sel=={k} ? {values[k - 1]} : {out})"
    return "{" + out + "}"


def _library(device: str, centre_tap: bool, pis: list[Pi]) -> dict:
    tol_m = g17(DECK_TOL_UM * 1e-6)
    decks = [_check_deck(p) for p in pis]
    conds = []
    for w, s, d, nr in decks:
        conds.append(
            f"(abs(w-{g17(w * 1e-6)})<{tol_m} && abs(s-{g17(s * 1e-6)})<{tol_m}"
            f" && abs(d-{g17(d * 1e-6)})<{tol_m} && nr_r=={nr})"
        )
    sel = "0"
    for k in range(len(conds), 0, -1):
        sel = f"({conds[k - 1]} ? {k} : {sel})"
    sel = "{" + sel + "}"
    forms = {p.rs_form for p in pis}
    if len(forms) > 1:
        raise NetlistError(f"{device}: cells {', '.join(p.cell for p in pis)} mix Rs forms {sorted(forms)}: "
                           "one library holds one form")
    cells = [
        dict(cell=p.cell, w_um="%.6g" % w, s_um="%.6g" % s, d_um="%.6g" % d, nr_r=nr,
             ls_nh="%.6g" % (p.ls_h * 1e9),
             parts=_ladders_note(p) if p.ladders else _parts_note(p.rs_parts))
        for p, (w, s, d, nr) in zip(pis, decks)
    ]
    if forms == {"kimcoil"}:
        lad = _library_ladder(device, centre_tap, pis, sel)
        return dict(device=device, centre_tap=centre_tap, pins="LA LC LB B" if centre_tap else "p m sub",
                    sel=sel, cells=cells, **lad)
    nparts = max([len(p.rs_parts) for p in pis] + [1])
    params = [
        f"ls={_chain([g17(p.ls_h) for p in pis])}",
        "ls_half={ls/2}",
        f"ftran={_chain([g17(p.f_tran_hz) for p in pis])}",
        const_params(),
    ]
    for k in range(nparts):
        # a cell with fewer parts gets squares 0 in the missing ones (t 1 m, rho27 1, tc1 0: a finite zero term)
        def field(p, attr, pad):
            return g17(getattr(p.rs_parts[k], attr)) if k < len(p.rs_parts) else pad

        params.append(f"sq_{k}={_chain([field(p, 'squares', '0') for p in pis])}")
        params.append(f"th_{k}={_chain([field(p, 't_m', '1') for p in pis])}")
        params.append(f"rho_{k}={_chain([field(p, 'rho27_ohm_m', '1') for p in pis])}")
        params.append(f"tk_{k}={_chain([field(p, 'tc1', '0') for p in pis])}")
    expr = rs_expr(nparts, "ftran")
    return dict(
        device=device,
        centre_tap=centre_tap,
        pins="LA LC LB B" if centre_tap else "p m sub",
        sel=sel,
        params=params,
        cells=cells,
        r_full=_behavioural_r(expr),
        r_half=_behavioural_r(expr, "0.5*"),
        kind="eq2-12",
    )


# the res corner reaches a deck only as the kit's cornerRES section: its rsh_rsil is 6.02 (res_bcs),
# 7.0 (res_typ) or 7.98 (res_wcs) ohm/sq; any other value (or none) stops ngspice
KIT_RES_PARAM = "rsh_rsil"
KIT_RES_VALUES = {"bcs": 6.02, "typ": 7.0, "wcs": 7.98}


def kit_res_line(res: str = "typ") -> str:
    """The .param line of the kit's cornerRES section `res` that the series library reads, for a
    deck that does not load the kit's models (kimcoil's own benches)."""
    if res not in KIT_RES_VALUES:
        raise NetlistError(f"res corner {res!r} is not one of {', '.join(KIT_RES_VALUES)}")
    return f".param {KIT_RES_PARAM}={KIT_RES_VALUES[res]:g}  $ the kit's cornerRES res_{res} value (kimcoil.netlist)"


def _kit_corner_factor(wcs: str, bcs: str) -> str:
    """An expression of the kit's rsh_rsil: wcs at res_wcs, 1 at res_typ, bcs at res_bcs, else 1/0."""
    v = KIT_RES_VALUES
    return (f"{{abs({KIT_RES_PARAM}-{v['wcs']:g})<1e-6 ? {wcs} : (abs({KIT_RES_PARAM}-{v['typ']:g})<1e-6 ? 1 : "
            f"(abs({KIT_RES_PARAM}-{v['bcs']:g})<1e-6 ? {bcs} : 1/0))}}")


def _library_ladder(device: str, centre_tap: bool, pis: list[Pi], sel: str) -> dict:
    """The kimcoil-form library of one device: one topology for every cell (each layer's DC
    resistor and every branch some cell uses), each value a chain over the cells by `sel`."""
    from .xsection import R_FLOOR

    slots: list[str] = []
    for p in pis:
        for lad in p.ladders:
            if lad.layer not in slots:
                slots.append(lad.layer)
    by = [{lad.layer: lad for lad in p.ladders} for p in pis]
    params = [f"l0={_chain([g17(_l0(p)) for p in pis])}", "l0_half={l0/2}"]
    full, half_a, half_b = [], [], []
    for j, layer in enumerate(slots):
        lads = [b.get(layer) for b in by]
        fks = {lad.fk for lad in lads if lad is not None and lad.rk}
        if len(fks) > 1:
            raise NetlistError(f"{device}: the {layer} ladders of {', '.join(p.cell for p in pis)} use different poles")
        fk = next(iter(fks)) if fks else ()
        params.append(f"tc_{j}={_chain([g17(lad.tc1) if lad else '0' for lad in lads])}")
        params.append(f"kr_{j}=" + _kit_corner_factor(_chain([g17(lad.k_wcs) if lad else '1' for lad in lads])[1:-1],
                                                      _chain([g17(lad.k_bcs) if lad else '1' for lad in lads])[1:-1]))
        params.append(f"r_{j}={_chain([g17(lad.r0) if lad else g17(R_FLOOR) for lad in lads])}")
        els = [("R", f"{{r_{j}*kr_{j}}}", f"{{tc_{j}}}", f"{{0.5*r_{j}*kr_{j}}}")]
        for k, f_k in enumerate(fk):
            rs = [lad.rk[k] if lad and lad.rk else 0.0 for lad in lads]
            if not any(r > 0.0 for r in rs):
                continue
            rs = [r if r > 0.0 else R_FLOOR for r in rs]
            params.append(f"r_{j}_{k}={_chain([g17(r) for r in rs])}")
            params.append(f"l_{j}_{k}={_chain([g17(r / (2 * math.pi * f_k)) for r in rs])}")
            els.append(("RL", f"{{r_{j}_{k}*kr_{j}}}", f"{{tc_{j}}}", f"{{l_{j}_{k}}}",
                        f"{{0.5*r_{j}_{k}*kr_{j}}}", f"{{0.5*l_{j}_{k}}}"))
        for el in els:
            if el[0] == "R":
                full.append(("R", el[1], el[2]))
                half_a.append(("R", el[3], el[2]))
            else:
                full.append(("RL", el[1], el[2], el[3]))
                half_a.append(("RL", el[4], el[2], el[5]))
    half_b = list(half_a)
    if centre_tap:
        series = (["L1 LA n1 {l0_half}"] + _ladder_chain(half_a, "n1", "LC", "a")
                  + _ladder_chain(half_b, "LC", "n2", "b") + ["L2 n2 LB {l0_half}"])
    else:
        series = ["L1 p n1 {l0}"] + _ladder_chain(full, "n1", "m", "a")
    return dict(params=params, series=series, kind="ladder")


def series_library(pis) -> str:
    """`.subckt inductor p m sub` and `.subckt inductor3 LA LC LB B` (parameters w, s, d, nr_r in
    metres as the kit instance line passes them) holding the series branch of every Pi, chosen
    by its deck tuple. Refuses a Pi without deck and two Pis of one device whose tuples match
    the same instance."""
    pis = list(pis)
    for p in pis:
        check_pi(p)
    groups = {False: [], True: []}
    for p in pis:
        groups[bool(p.centre_tap)].append(p)
    for ct, group in groups.items():
        decks = [_check_deck(p) for p in group]
        for i in range(len(group)):
            for j in range(i + 1, len(group)):
                if _same_tuple(decks[i], decks[j]):
                    raise NetlistError(
                        f"cells {group[i].cell} and {group[j].cell} ({'inductor3' if ct else 'inductor'}) have the same deck tuple "
                        f"(w, s, d, nr_r) = {decks[i]} and {decks[j]} within {DECK_TOL_UM} um: one library cannot tell them apart"
                    )
    names = [p.cell for p in pis]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise NetlistError(f"cell(s) {', '.join(dup)} given twice to series_library")
    libs = [_library("inductor", False, groups[False]), _library("inductor3", True, groups[True])]
    return _render(
        "series_library.spice.j2",
        libs=libs,
        tol_m="%.6g" % (DECK_TOL_UM * 1e-6),
        tol_um="%.6g" % DECK_TOL_UM,
    )


# ---------------------------------------------------------------- shunt_lines

_SHUNT_KEYS = {False: ("p", "m", "sub"), True: ("LA", "LB", "B")}


def shunt_lines(pi: Pi, nodes: dict, prefix: str) -> str:
    """Cs, Cox, Csub, Rsub of pi as plain C and R lines. nodes maps the outer pins to nets:
    {p, m, sub} for a two-port, {LA, LB, B} for a centre-tapped spiral (LC carries no shunt
    element and may be given). Inner nodes are PREFIX_i1 and PREFIX_i2; element names start
    with C/R + PREFIX."""
    check_pi(pi)
    if not isinstance(prefix, str) or not _NAME_RE.match(prefix):
        raise NetlistError(f"{pi.cell}: prefix {prefix!r} is no SPICE name")
    keys = _SHUNT_KEYS[bool(pi.centre_tap)]
    allowed = set(keys) | ({"LC"} if pi.centre_tap else set())
    if not isinstance(nodes, dict):
        raise NetlistError(f"{pi.cell}: nodes must be a dict of pin -> net, not {nodes!r}")
    missing = [k for k in keys if k not in nodes]
    extra = sorted(set(nodes) - allowed)
    if missing or extra:
        raise NetlistError(f"{pi.cell}: nodes want keys {', '.join(keys)}; missing {missing}, unknown {extra}")
    a, b, sub = (_check_node(nodes[k], f"{pi.cell}: nodes[{k!r}]") for k in keys)
    return _render(
        "shunt_lines.spice.j2",
        prefix=prefix,
        cell=pi.cell,
        device="inductor3" if pi.centre_tap else "inductor",
        a=a,
        b=b,
        sub=sub,
        i1=f"{prefix}_i1",
        i2=f"{prefix}_i2",
        cs=g17(pi.cs_f),
        cox=g17(pi.cox_f),
        csub=g17(pi.csub_f),
        rsub=g17(pi.rsub_ohm),
    )


# ---------------------------------------------------------------- writing


def write_pi_subckt(pi: Pi, path, name: str | None = None) -> pathlib.Path:
    """pi_subckt(pi, name) written to path atomically (e.g. build/models/CELL_pi.spice)."""
    return write_text(path, pi_subckt(pi, name))


def write_series_library(pis, path) -> pathlib.Path:
    """series_library(pis) written to path atomically."""
    return write_text(path, series_library(pis))


# ---------------------------------------------------------------- command line


def main(argv=None) -> int:
    """python -m kimcoil.netlist build/geom/CELL.json ... OUT_DIR

    For each geometry record: OUT_DIR/CELL_pi.spice (the pi over the record's shield when it has
    one); and OUT_DIR/series_library.spice, the `.subckt inductor` / `inductor3` of all of them.
    """
    import sys

    from . import model, stack as _stack

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m kimcoil.netlist build/geom/CELL.json ... OUT_DIR", file=sys.stderr)
        return 2
    *records, out = argv
    try:
        st = _stack.load()
        pis = []
        for path in records:
            rec = model.load_record(path)
            pis.append(model.pi_elements(rec["geometry"], st, cell=rec["cell"], shield="shield" in rec["geometry"],
                                         deck=model.record_deck(rec)))
        library = series_library(pis)  # refuses duplicate tuples before anything is written
        for pi in pis:
            write_pi_subckt(pi, pathlib.Path(out) / f"{pi.cell}_pi.spice")
        write_text(pathlib.Path(out) / "series_library.spice", library)
    except KimcoilError as e:
        print(f"kimcoil.netlist: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
