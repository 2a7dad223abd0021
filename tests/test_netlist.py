"""kimcoil.netlist: pi subcircuits, the series library by deck tuple, shunt lines (architecture
sec. 6, 8; design review R1, R2, R4, R5). Simulated with ngspice through kimcoil.extract.

Cases: tests/cases/extract/pi_cases.py (hand-built Pis).
"""

import dataclasses
import os
import importlib.util
import math
import pathlib

import numpy as np
import pytest

from kimcoil import KimcoilError
from kimcoil import extract as x
from kimcoil import netlist as n
from kimcoil.model import Pi, RsPart

CASES = pathlib.Path(__file__).parent / "cases" / "extract"
_spec = importlib.util.spec_from_file_location("pi_cases", CASES / "pi_cases.py")
pi_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pi_cases)

PIS = {p.cell: p for p in pi_cases.cases()}
TWO, CT = PIS["hand_two_bare"], PIS["hand_ct_bare"]


def pins(p):
    return x.CENTRE_TAP if p.centre_tap else x.TWO_PORT


def rs_from_y(f, y, cs):
    """Series R of the pi from -Y21 with Cs known: Re(1/(-Y21 - j w Cs))."""
    return (1 / (-y[:, 1, 0] - 2j * np.pi * f * cs)).real


# ---------------------------------------------------------------- pi_subckt


def test_pins_in_kit_symbol_order():
    # design review R2: inductor p m sub; inductor3 LA LC LB B
    assert ".subckt hand_two_bare_pi p m sub f_tran=2400000000\n" in n.pi_subckt(TWO)
    assert ".subckt hand_ct_bare_pi LA LC LB B f_tran=2400000000\n" in n.pi_subckt(CT)
    assert ".subckt mine LA LC LB B " in n.pi_subckt(CT, "mine")


def test_numbers_at_17_digits_and_noisy():
    text = n.pi_subckt(TWO)
    assert f"L1 p n1 {1.6e-9:.17g}\n" in text
    assert f"CS p m {25e-15:.17g}\n" in text
    assert f"rho_0={3.3e-8:.17g}" in text and f"k_pi={math.pi:.17g}" in text
    assert text.count("} noisy=1\n") == 1  # design review R5
    assert n.pi_subckt(CT).count("} noisy=1\n") == 2  # the two halves


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
@pytest.mark.parametrize("cell", ["hand_two_bare", "hand_ct_pgs"])
def test_rs_expression_equals_model(cell, temp_c):
    # three frequencies (0.5, 3, 5.5 GHz) in one .ac, two temperatures
    p = PIS[cell]
    f, y = x.y_by_ac(n.pi_subckt(p), f"{cell}_pi", pins(p), ("lin", 3, 0.5e9, 5.5e9), temp_c=temp_c)
    want = np.array([p.rs(fi, temp_c) for fi in f])
    assert np.allclose(rs_from_y(f, y, p.cs_f), want, rtol=1e-9, atol=0)


def _dc_deck(p, params=""):
    sub = n.pi_subckt(p)
    return f"""* Rs of {p.cell} in .op and .tran (hertz = 0 there: Rs at f_tran), then .op after an .ac
{sub}
V1 a 0 dc 1
X1 a 0 0 {p.cell}_pi {params}
.control
set filetype=binary
op
write op.raw i(v1)
tran 1p 5p
write tran.raw i(v1)
ac lin 1 7e9 7e9
op
write op2.raw i(v1)
.endc
.end
"""


@pytest.mark.parametrize("params, f_tran", [("", 2.4e9), ("f_tran=1e9", 1e9)])
def test_f_tran_floor_in_op_and_tran(params, f_tran):
    out = x.run_ngspice(_dc_deck(TWO, params), ["op.raw", "tran.raw", "op2.raw"], "dc deck")
    r_op = -1 / out["op.raw"]["i(v1)"][0]
    r_tran = -1 / out["tran.raw"]["i(v1)"]
    assert r_op == pytest.approx(TWO.rs(f_tran), rel=1e-12)
    assert np.allclose(r_tran, TWO.rs(f_tran), rtol=1e-12, atol=0)
    # ngspice keeps hertz from the last .ac: an .op after an .ac in one session reads Rs at 7 GHz
    assert -1 / out["op2.raw"]["i(v1)"][0] == pytest.approx(TWO.rs(7e9), rel=1e-12)


# ---------------------------------------------------------------- refusals


@pytest.mark.parametrize("field", ["ls_h", "cs_f", "cox_f", "csub_f", "rsub_ohm", "f_tran_hz"])
def test_negative_element_refused(field):
    bad = dataclasses.replace(TWO, **{field: -getattr(TWO, field)})
    with pytest.raises(n.NetlistError, match=field):
        n.pi_subckt(bad)


@pytest.mark.parametrize("field", ["ls_h", "cox_f", "csub_f", "rsub_ohm"])
def test_zero_element_refused(field):
    with pytest.raises(n.NetlistError, match=f"{field} = 0.0 must be above zero"):
        n.pi_subckt(dataclasses.replace(TWO, **{field: 0.0}))


def test_zero_cs_netlisted():
    assert "CS p m 0\n" in n.pi_subckt(dataclasses.replace(TWO, cs_f=0.0))


@pytest.mark.parametrize("field", ["squares", "t_m", "rho27_ohm_m"])
def test_bad_rs_part_refused(field):
    part = dataclasses.replace(pi_cases.TM1, **{field: -1.0})
    with pytest.raises(n.NetlistError, match=rf"rs_parts\[1\] \(TopMetal1\): {field}"):
        n.pi_subckt(dataclasses.replace(TWO, rs_parts=(pi_cases.TM2, part)))


def test_nan_and_empty_parts_refused():
    with pytest.raises(n.NetlistError, match="cs_f = nan is not finite"):
        n.pi_subckt(dataclasses.replace(TWO, cs_f=float("nan")))
    with pytest.raises(n.NetlistError, match="rs_parts is empty"):
        n.pi_subckt(dataclasses.replace(TWO, rs_parts=()))
    with pytest.raises(n.NetlistError, match="no SPICE name"):
        n.pi_subckt(dataclasses.replace(TWO, cell="bad cell"))
    with pytest.raises(n.NetlistError, match="no SPICE name"):
        n.pi_subckt(TWO, name="x y")
    with pytest.raises(KimcoilError):
        n.pi_subckt("not a pi")


# ---------------------------------------------------------------- series_library

LIB_SWEEP = ("lin", 40, 0.1e9, 10e9)


def _cell(cell, ls, deck, ct=True, base=CT):
    return dataclasses.replace(base, cell=cell, ls_h=ls, deck=deck, centre_tap=ct)


def _extracted(lib, p, inst):
    """A cell as its extracted netlist holds it: kit device line plus shunt lines."""
    if p.centre_tap:
        head, nodes = "LA LC LB B", {"LA": "LA", "LB": "LB", "B": "B"}
    else:
        head, nodes = "p m sub", {"p": "p", "m": "m", "sub": "sub"}
    return f"{lib}\n.subckt ext {head}\n{inst}\n{n.shunt_lines(p, nodes, 'L1')}.ends ext\n"


A = _cell("sym_a", 1.6e-9, (7.99, 2.0, 164.04, 2))
B = _cell("sym_b", 2.3e-9, (7.99, 2.0, 124.08, 4), base=dataclasses.replace(CT, rs_parts=(pi_cases.TM2,)))
C = _cell("sq_c", 1.1e-9, (7.99, 2.0, 164.04, 2), ct=False, base=TWO)
INST = {
    "sym_a": "XL1 LA LC LB B inductor3 w=7.99u s=2u d=164.04u nr_r=2",
    "sym_b": "XL1 LA LC LB B inductor3 w=7.99u s=2u d=124.08u nr_r=4",
    "sq_c": "XL1 p m sub inductor w=7.99u s=2u d=164.04u nr_r=2",
}


@pytest.fixture(scope="module")
def lib():
    return n.series_library([A, B, C])


@pytest.mark.parametrize("p", [A, B, C], ids=lambda p: p.cell)
def test_each_cell_gets_its_own_elements(lib, p):
    f, y = x.y_by_ac(_extracted(lib, p, INST[p.cell]), "ext", pins(p), LIB_SWEEP)
    fit = x.sweep_fit(f, y)
    assert fit["ls_h"] == pytest.approx(p.ls_h, rel=0.01)
    # and the whole extracted form equals the pi subcircuit
    f0, y0 = x.y_by_ac(n.pi_subckt(p), f"{p.cell}_pi", pins(p), LIB_SWEEP)
    assert np.max(np.abs(y - y0) / np.abs(y0)) < 1e-12


def test_wrong_pin_order_halves_ls(lib):
    # design review R2: the instance written LA LB LC puts port 2 on the centre tap: Ls/2
    inst = "XL1 LA LB LC B inductor3 w=7.99u s=2u d=164.04u nr_r=2"
    text = f"{lib}\n.subckt ext LA LC LB B\n{inst}\n{n.shunt_lines(A, {'LA': 'LA', 'LB': 'LB', 'B': 'B'}, 'L1')}.ends ext\n"
    f, y = x.y_by_ac(text, "ext", x.CENTRE_TAP, LIB_SWEEP)
    assert x.sweep_fit(f, y, max_residual=1.0)["ls_h"] < 0.6 * A.ls_h


@pytest.mark.parametrize(
    "inst, known",
    [
        ("XL1 LA LC LB B inductor3 w=7.9909u s=2u d=164.04u nr_r=2", True),  # 0.9e-3 um off: inside
        ("XL1 LA LC LB B inductor3 w=7.9911u s=2u d=164.04u nr_r=2", False),  # 1.1e-3 um off: outside
        ("XL1 LA LC LB B inductor3 w=7.99u s=2u d=164.0389u nr_r=2", False),
        ("XL1 LA LC LB B inductor3 w=7.99u s=2.0011u d=164.04u nr_r=2", False),
        ("XL1 LA LC LB B inductor3 w=7.99u s=2u d=164.04u nr_r=3", False),
        ("XL1 LA LC LB B inductor3 w=7.99u s=2u d=164.04u", False),  # nr_r missing: 0
    ],
)
def test_unknown_tuple_is_an_ngspice_error(lib, inst, known):
    text = _extracted(lib, A, inst)
    if known:
        f, y = x.y_by_ac(text, "ext", x.CENTRE_TAP, LIB_SWEEP)
        assert x.sweep_fit(f, y)["ls_h"] == pytest.approx(A.ls_h, rel=1e-9)
    else:
        with pytest.raises(x.ExtractError, match=r"exit code 1\): Error on line \d+ .*unknown parameter \(inf\)"):
            x.y_by_ac(text, "ext", x.CENTRE_TAP, LIB_SWEEP)


def test_two_port_tuple_unknown_to_inductor3(lib):
    # sq_c's tuple equals sym_a's, but sym_b's is not in the two-port library
    inst = "XL1 p m sub inductor w=7.99u s=2u d=124.08u nr_r=4"
    with pytest.raises(x.ExtractError, match="Error on line"):
        x.y_by_ac(_extracted(lib, C, inst), "ext", x.TWO_PORT, LIB_SWEEP)


def test_empty_library_refuses_every_instance():
    text = _extracted(n.series_library([C]), A, INST["sym_a"])
    with pytest.raises(x.ExtractError, match="Error on line"):
        x.y_by_ac(text, "ext", x.CENTRE_TAP, LIB_SWEEP)


@pytest.mark.parametrize("dw_um, refused", [(1.9e-3, True), (2.1e-3, False), (0.0, True)])
def test_duplicate_tuple_fails_the_build(dw_um, refused):
    other = _cell("sym_d", 2.0e-9, (7.99 + dw_um, 2.0, 164.04, 2))
    for order in ([A, other], [other, A]):
        if refused:
            with pytest.raises(n.NetlistError, match=r"cells sym_\w and sym_\w .*same deck tuple") as e:
                n.series_library(order)
            assert "sym_a" in str(e.value) and "sym_d" in str(e.value)
        else:
            assert ".subckt inductor3 " in n.series_library(order)


def _blocks(lib):
    """{subckt name: its text} of a series library."""
    out, name = {}, None
    for line in lib.splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            out[name] = []
        elif line.lower().startswith(".ends"):
            name = None
        elif name:
            out[name].append(line)
    return {k: "\n".join(v) for k, v in out.items()}


def test_same_tuple_other_kind_or_nr_r_allowed():
    """inductor3 and inductor may share a tuple; so may two inductor3 of another nr_r. Each cell gets its
    own selection in its kind's .subckt, both .subckt lines written."""
    lib = n.series_library([A, C])
    assert ".subckt inductor3 LA LC LB B w=0 s=0 d=0 nr_r=0" in lib and ".subckt inductor p m sub w=0 s=0 d=0 nr_r=0" in lib
    assert "sel 1: sym_a: w 7.99 um, s 2 um, d 164.04 um, nr_r 2" in lib
    assert "sel 1: sq_c: w 7.99 um, s 2 um, d 164.04 um, nr_r 2" in lib
    b = _blocks(lib)
    for kind in ("inductor3", "inductor"):  # one selection each, the shared tuple
        assert b[kind].count("nr_r==2) ? 1 : 0") == 1 and "nr_r==3" not in b[kind], kind
    lib = n.series_library([A, _cell("sym_e", 2e-9, (7.99, 2.0, 164.04, 3))])
    assert "sel 2: sym_e: w 7.99 um, s 2 um, d 164.04 um, nr_r 3" in lib
    b = _blocks(lib)
    assert "nr_r==2) ? 1 :" in b["inductor3"] and "nr_r==3) ? 2 : 0" in b["inductor3"]


def test_pi_without_deck_or_bad_deck_refused():
    with pytest.raises(n.NetlistError, match="sym_a: Pi has no deck"):
        n.series_library([dataclasses.replace(A, deck=None)])
    with pytest.raises(n.NetlistError, match="deck nr_r = 2.0"):
        n.series_library([dataclasses.replace(A, deck=(7.99, 2.0, 164.04, 2.0))])
    with pytest.raises(n.NetlistError, match="deck w_um"):
        n.series_library([dataclasses.replace(A, deck=(-7.99, 2.0, 164.04, 2))])
    with pytest.raises(n.NetlistError, match="is not \\(w_um, s_um, d_um, nr_r\\)"):
        n.series_library([dataclasses.replace(A, deck=(7.99, 2.0, 164.04))])
    with pytest.raises(n.NetlistError, match="given twice"):
        n.series_library([A, dataclasses.replace(A, deck=(8.5, 2.0, 164.04, 2))])


def test_library_comment_above_the_lazy_error():
    lines = n.series_library([A]).splitlines()
    for device in ("inductor", "inductor3"):
        top = lines.index(next(ln for ln in lines if ln.startswith(f".subckt {device} ")))
        k = next(i for i in range(top, len(lines)) if lines[i].startswith(".param ls="))
        above = "\n".join(lines[top + 2 : k])
        assert lines[top + 1].startswith(".param sel=")
        assert all(ln.startswith("*") for ln in lines[top + 2 : k])
        assert "lazily" in above and "Error on line" in above and "exit code 1" in above
        assert lines[k].endswith(": 1/0)}") or lines[k] == ".param ls={1/0}"


# ---------------------------------------------------------------- shunt_lines


def test_shunt_lines_elements():
    text = n.shunt_lines(A, {"LA": "OUTP", "LC": "TAP", "LB": "OUTN", "B": "VSS"}, "L1")
    lines = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert lines == [
        f"CL1_S OUTP OUTN {25e-15:.17g}",
        f"CL1_OX1 OUTP L1_i1 {180e-15:.17g}",
        f"CL1_SUB1 L1_i1 VSS {60e-15:.17g}",
        "RL1_SUB1 L1_i1 VSS 600",
        f"CL1_OX2 OUTN L1_i2 {180e-15:.17g}",
        f"CL1_SUB2 L1_i2 VSS {60e-15:.17g}",
        "RL1_SUB2 L1_i2 VSS 600",
    ]


def test_shunt_lines_refusals():
    with pytest.raises(n.NetlistError, match=r"missing \['B'\]"):
        n.shunt_lines(A, {"LA": "a", "LB": "b"}, "L1")
    with pytest.raises(n.NetlistError, match=r"unknown \['p'\]"):
        n.shunt_lines(A, {"LA": "a", "LB": "b", "B": "0", "p": "x"}, "L1")
    with pytest.raises(n.NetlistError, match="no SPICE node name"):
        n.shunt_lines(C, {"p": "a b", "m": "m", "sub": "0"}, "L1")
    with pytest.raises(n.NetlistError, match="prefix"):
        n.shunt_lines(C, {"p": "p", "m": "m", "sub": "0"}, "L 1")


# ---------------------------------------------------------------- writing


def test_write_atomic(tmp_path):
    path = tmp_path / "models" / "hand_two_bare_pi.spice"
    n.write_pi_subckt(TWO, path)
    assert path.read_text() == n.pi_subckt(TWO)
    before = path.read_text()
    with pytest.raises(n.NetlistError):
        n.write_pi_subckt(dataclasses.replace(TWO, ls_h=-1.0), path)
    assert path.read_text() == before
    lib = tmp_path / "lib.spice"
    n.write_series_library([A, B, C], lib)
    assert lib.read_text() == n.series_library([A, B, C])
    with pytest.raises(n.NetlistError):
        n.write_series_library([A, A], lib)
    assert sorted(p.name for p in tmp_path.rglob("*")) == ["hand_two_bare_pi.spice", "lib.spice", "models"]


def test_write_text_late_failure_leaves_old_file(tmp_path, monkeypatch):
    path = tmp_path / "x.spice"
    n.write_text(path, "old\n")

    def boom(src, dst):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", boom)  # kimcoil.write_text imports os inside
    with pytest.raises(OSError):
        n.write_text(path, "new\n")
    assert path.read_text() == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["x.spice"]


def test_rs_part_fields_in_model_interface():
    # the netlister reads these fields of kimcoil.model (the agreed interface)
    assert {f.name for f in dataclasses.fields(RsPart)} >= {"layer", "squares", "t_m", "rho27_ohm_m", "tc1"}
    assert {f.name for f in dataclasses.fields(Pi)} >= {"cell", "ls_h", "rs_parts", "cs_f", "cox_f", "csub_f", "rsub_ohm", "centre_tap", "deck", "f_tran_hz"}
