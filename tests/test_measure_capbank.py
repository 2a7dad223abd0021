"""kimcoil.measure.capbank, the post script of benches/capbank4_array.sp (the MIM array's nodal Y at 2.4 GHz).

ngspice runs the bench deck as signoff runs it (a title, .temp 27, the includes and the cell, then the
deck's lines after its title) in a run folder of pytest's tmp_path, on stand-ins of capbank4_array in
tests/cases/capbank/; no layout is built:
  B0  the deck: the Xdut line of the cell's port order with VSS at node 0, one thread, no model or cell of its own
  B1  standin_c.spice, ideal capacitors of known values: every printed figure against its elements to 0.1 %;
      a C to VSS at the solver's round-off reads 0, one just above that floor is kept
  B2  a bit at its own port: the ten raw files' contents follow the port, not the file's place; BP1 and
      BP2 exchanged on the stand-in's .subckt line read each other's value; a file of another drive is refused
  B3  refusals, exit 1, a message, nothing printed: a missing, garbled or cut raw file; a missing, foreign
      or real vector; a file off 2.4 GHz or of two points; a run not driven 1 V at its port alone; Y not
      reciprocal just past 1e-3 (just inside passes; either entry of a pair; the worse of two pairs named;
      a non-reciprocal element simulated); a bit capacitance at zero or below (1 aF passes); no
      SIGNOFF_DIR; an argument (exit 2)
  B4  hand check: one kit cap_cmim unit (standin_kit.spice, the kit's cornerCAP.lib section cap_typ) against
      C = cap_carea w l + CJSW 2 (w + l), cap_carea from cornerCAP.lib cap_typ, CJSW from the model
      cmim_core in capacitors_mod.lib (the kit has no parameter named cap_cperi: the perimeter term is the
      model's CJSW, F per um of perimeter with w, l in um), w and l the unit of design/capbank4_array.toml
      [unit] (UNIT_UM_UNTIL_DESIGN while that file does not exist): within 1 %

check_unit_on_extracted (the same hand check on the extracted array, build/extracted/capbank4_array.spice)
is a function, not a test: pytest does not collect it; a test of the array's flow calls it.
"""

import math
import os
import pathlib
import re
import tomllib

import numpy as np
import pytest

import benchtools

from kimcoil import KimcoilError
from kimcoil import extract as x
from kimcoil.measure import capbank

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "capbank4_array.sp"
CASES = ROOT / "tests" / "cases" / "capbank"
STANDIN_C = CASES / "standin_c.spice"
STANDIN_KIT = CASES / "standin_kit.spice"
DESIGN = ROOT / "design" / "capbank4_array.toml"
# the unit's w and l, um, until design/capbank4_array.toml ([unit] w_um, l_um) exists
UNIT_UM_UNTIL_DESIGN = 12.0
F = 2.4e9
W = 2 * math.pi * F
PORTS = capbank.PORTS
NAMES = ([f"c_bit{k}_{h}_ff" for k in range(4) for h in "pn"] + [f"c_vss_{p}_ff" for p in PORTS] + ["c_unit_ff"])


def kit_models() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the hand check reads the kit's cornerCAP.lib and capacitors_mod.lib under it"
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def cap_typ_line() -> str:
    return f".lib {kit_models() / 'cornerCAP.lib'} cap_typ"


# ---------------------------------------------------------------- running the bench


def run_bench(run: pathlib.Path, cell: str, deck: str | None = None) -> pathlib.Path:
    """ngspice -b, one thread, in run: a title, .temp 27 and `cell` (includes, .params), then the bench
    deck's lines after its title line, as signoff puts them together."""
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    body = (BENCH.read_text() if deck is None else deck).split("\n", 1)[1]
    (run / "run.sp").write_text(f"* capbank4_array bench at 27 C (tests/test_measure_capbank.py)\n.temp 27\n{cell}\n{body}")
    return benchtools.ngspice(run)


def post(run, capsys, argv=()):
    """(exit code, {figure: value} in printed order, stderr, stdout) of the post script on run."""
    return benchtools.post(capbank.main, argv, {"SIGNOFF_DIR": str(run)}, capsys)


def fails(run, capsys, msg):
    code, figs, err, out = post(run, capsys)
    assert code == 1 and out == "", (code, out, err)
    assert msg in err, err
    return err


# ---------------------------------------------------------------- raw files written by the test


def write_raw(path, vectors: dict, kinds: dict | None = None, complex_=True):
    """An ngspice binary raw file of one .ac plot: vectors {name: array}, the first the scale."""
    kinds = kinds or {}
    benchtools.write_raw(path, vectors, complex_, by="tests/test_measure_capbank.py",
                         kind=lambda k, n: kinds.get(n, "frequency" if k == 0 else ("voltage" if n.startswith("v(")
                                                                                     else "admittance")))


def runs(src):
    """{drive: {vector: array}} of the ten raw files in src."""
    return {d: dict(x.read_raw(src / capbank.raw_name(d))) for d in PORTS}


def rewrite(src, dst, change=None):
    """The ten raw files of src, each through change(drive, vectors) (in place), written to dst."""
    dst.mkdir(parents=True, exist_ok=True)
    for d, v in runs(src).items():
        if change is not None:
            change(d, v)
        write_raw(dst / capbank.raw_name(d), v)
    return dst


# ---------------------------------------------------------------- the stand-in's elements


def elements(path) -> list[tuple[str, str, float]]:
    """(node, node, F) of every C line of a stand-in, node names in upper case."""
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    out = []
    for line in path.read_text().splitlines():
        f = line.split()
        if f and f[0][0] in "Cc":
            m = re.fullmatch(r"([0-9.]+)([fpa])", f[3].lower())
            assert len(f) == 4 and m, f"{path}: C line {line!r} is not 'Cname n1 n2 <number>f|p|a'"
            out.append((f[1].upper(), f[2].upper(), float(m.group(1)) * scale[m.group(2)]))
    assert out, f"{path}: no C line"
    return out


def expected(path) -> dict[str, float]:
    """Each figure, fF, from the stand-in's elements: C between two ports is the sum of the capacitors
    joining them; C of a port to VSS the sum of its capacitors to VSS."""
    el = elements(path)

    def between(a, b):
        return sum(c for n1, n2, c in el if {n1, n2} == {a, b}) * 1e15

    figs = {}
    for k in range(4):
        for h in "pn":
            figs[f"c_bit{k}_{h}_ff"] = between(f"T{h.upper()}", f"B{h.upper()}{k}")
    for p in PORTS:
        figs[f"c_vss_{p}_ff"] = between(p.upper(), "VSS")
    figs["c_unit_ff"] = figs["c_bit0_p_ff"]
    return figs


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("standin_c"), f".include {STANDIN_C}")


# ---------------------------------------------------------------- B0 the deck


def test_deck_drives_the_cell_in_its_port_order():
    text = BENCH.read_text()
    assert text.startswith("* ")  # a title line
    xdut = [ln for ln in text.splitlines() if ln.lower().startswith("xdut")]
    assert xdut == ["Xdut tp tn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 0 capbank4_array"]
    assert re.search(r"^set num_threads=1$", text, re.M) and re.search(r"^set filetype=binary$", text, re.M)
    # no model or cell of its own: signoff supplies them
    assert not re.search(r"^\s*\.(include|inc|lib|subckt|model|temp)\b", text, re.M | re.I)
    for p in PORTS:
        assert re.search(rf"^V{p} {p} 0 dc 0 ac 0$", text, re.M), p
    # no "name = number" of its own (signoff judges every printed figure)
    assert not re.search(r"^\s*(print|echo|meas)", text, re.M | re.I)


# ---------------------------------------------------------------- B1 figures against the elements


def test_every_figure_against_the_elements(standin, capsys):
    code, figs, err, _ = post(standin, capsys)
    assert code == 0, err
    assert list(figs) == NAMES
    want = expected(STANDIN_C)
    # the parse of the stand-in read what its comment says
    assert [want[f"c_bit{k}_p_ff"] for k in range(4)] == pytest.approx([218, 436, 872, 1744], rel=1e-12)
    assert [want[f"c_bit{k}_n_ff"] for k in range(4)] == pytest.approx([221, 441, 880, 1760], rel=1e-12)
    assert want["c_vss_tp_ff"] == pytest.approx(41.0) and want["c_vss_bn3_ff"] == pytest.approx(12.6)
    for name in NAMES:
        assert figs[name] == pytest.approx(want[name], rel=1e-3), name


def test_full_precision_and_round_trip(standin, tmp_path, capsys):
    """The test's own raw writer gives the same Y as ngspice's files (B2, B3 rest on it), and the Y is
    the stand-in's to 1e-9, far inside the printed 6 digits."""
    y = capbank.y_matrix(standin)
    assert np.array_equal(capbank.y_matrix(rewrite(standin, tmp_path / "copy")), y)
    c, c0 = capbank.capacitances(y)
    ix = {p: k for k, p in enumerate(PORTS)}
    assert c[ix["tp"], ix["tn"]] == pytest.approx(1.3e-15, rel=1e-9)  # a coupling that is no bit
    assert c[ix["bp0"], ix["bp1"]] == pytest.approx(0.45e-15, rel=1e-9)
    assert c0[ix["tp"]] == pytest.approx(41.0e-15, rel=1e-9)
    assert c[ix["tp"], ix["bp3"]] == pytest.approx(1744e-15, rel=1e-9)


@pytest.mark.parametrize("ratio, reads", [(1e-10, "itself"), (1e-13, "zero")])
def test_vss_at_the_roundoff_floor(ratio, reads):
    # two ports, C1 between them, c0 from the first to VSS: the row's scale is 2 C1 + c0, the floor
    # ROUNDOFF (1e-12) of it; 1e-10 C1 is kept, 1e-13 C1 is round-off and reads 0
    c1 = 218e-15
    c0 = ratio * c1
    y = 1j * W * np.array([[c1 + c0, -c1], [-c1, c1]])
    c, cv = capbank.capacitances(y)
    assert c[0, 1] == pytest.approx(c1, rel=1e-12) and cv[1] == 0.0
    assert cv[0] == (pytest.approx(c0, rel=1e-3) if reads == "itself" else 0.0)


def test_nothing_to_vss_reads_zero(tmp_path, capsys):
    # standin_kit has no capacitor from BP1 .. BP3 or BN1 .. BN3 to VSS: 0, not the row's round-off
    cell = f"{cap_typ_line()}\n.param capbank_unit_w=12u capbank_unit_l=12u\n.include {STANDIN_KIT}"
    code, figs, err, _ = post(run_bench(tmp_path, cell), capsys)
    assert code == 0, err
    for p in ("bp1", "bp2", "bp3", "bn1", "bn2", "bn3"):
        assert figs[f"c_vss_{p}_ff"] == 0.0, p
    assert figs["c_vss_tp_ff"] == pytest.approx(40, rel=1e-3) and figs["c_vss_bn0_ff"] == pytest.approx(2, rel=1e-3)


# ---------------------------------------------------------------- B2 each bit at its own port


def test_swapped_pins_read_the_other_bit(tmp_path, capsys):
    text = STANDIN_C.read_text()
    old = ".subckt capbank4_array TP TN BP0 BP1 BP2 BP3 "
    assert old in text
    cell = tmp_path / "swapped.spice"
    cell.write_text(text.replace(old, ".subckt capbank4_array TP TN BP0 BP2 BP1 BP3 "))
    code, figs, err, _ = post(run_bench(tmp_path / "run", f".include {cell}"), capsys)
    assert code == 0, err
    assert figs["c_bit1_p_ff"] == pytest.approx(872, rel=1e-3) and figs["c_bit2_p_ff"] == pytest.approx(436, rel=1e-3)
    want = expected(STANDIN_C)
    assert abs(figs["c_bit1_p_ff"] / want["c_bit1_p_ff"] - 1) > 1e-3  # B1's bound catches the swap


def test_file_of_another_drive_fails(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path)
    (run / capbank.raw_name("bn2")).write_bytes((standin / capbank.raw_name("bn1")).read_bytes())
    fails(run, capsys, f"{run / capbank.raw_name('bn2')}: no vector y_tp_bn2")


def test_files_exchanged_fail(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path)
    a, b = run / capbank.raw_name("tp"), run / capbank.raw_name("tn")
    da, db = a.read_bytes(), b.read_bytes()
    a.write_bytes(db)
    b.write_bytes(da)
    fails(run, capsys, f"{a}: no vector y_tp_tp")


# ---------------------------------------------------------------- B3 refusals


def test_missing_raw_fails(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path)
    (run / capbank.raw_name("bn3")).unlink()
    fails(run, capsys, f"{run / capbank.raw_name('bn3')}: raw file missing")


def test_empty_folder_fails(tmp_path, capsys):
    fails(tmp_path, capsys, f"{tmp_path / capbank.raw_name('tp')}: raw file missing")


def test_garbled_raw_fails(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path)
    p = run / capbank.raw_name("bp2")
    p.write_bytes(p.read_bytes().replace(b"Flags: complex", b"Flags: cmplex!", 1))
    fails(run, capsys, f"{p}: garbled raw header: Flags")


def test_cut_raw_fails(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path)
    p = run / capbank.raw_name("bp1")
    p.write_bytes(p.read_bytes()[:-8])
    fails(run, capsys, f"{p}: raw file cut short")


def test_missing_vector_fails(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path, lambda d, v: v.pop("y_bn2_tp") if d == "tp" else None)
    fails(run, capsys, f"{run / capbank.raw_name('tp')}: no vector y_bn2_tp")


def test_missing_port_voltage_fails(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path, lambda d, v: v.pop("v(bp3)") if d == "bn0" else None)
    fails(run, capsys, f"{run / capbank.raw_name('bn0')}: no vector v(bp3)")


def test_foreign_vector_fails(standin, tmp_path, capsys):
    def add(d, v):
        if d == "tn":
            v["y_vss_tn"] = v["y_tn_tn"]

    run = rewrite(standin, tmp_path, add)
    fails(run, capsys, f"{run / capbank.raw_name('tn')}: vector(s) y_vss_tn of no port")


def test_real_vectors_fail(standin, tmp_path, capsys):
    run = rewrite(standin, tmp_path)
    v = runs(standin)["bp0"]
    write_raw(run / capbank.raw_name("bp0"), {k: np.abs(a) for k, a in v.items()}, complex_=False)
    fails(run, capsys, "is real; an .ac result is complex")


def test_wrong_frequency_fails(tmp_path, capsys):
    deck = BENCH.read_text()
    assert deck.count("ac lin 1 2.4g 2.4g") == 1
    run = run_bench(tmp_path, f".include {STANDIN_C}", deck.replace("ac lin 1 2.4g 2.4g", "ac lin 1 2.5g 2.5g"))
    fails(run, capsys, "holds 1 point(s) at 2500000000 Hz; one at 2400000000 Hz wanted")


def test_frequency_just_off_fails(standin, tmp_path, capsys):
    def off(d, v):
        if d == "bn1":
            v["frequency"] = v["frequency"] * (1 + 1e-9)

    run = rewrite(standin, tmp_path, off)
    fails(run, capsys, f"{run / capbank.raw_name('bn1')}: holds 1 point(s) at 2400000002.4 Hz")


def test_two_points_fail(standin, tmp_path, capsys):
    def two(d, v):
        if d == "tn":
            for k in v:
                v[k] = np.concatenate([v[k], v[k]])
            v["frequency"] = np.array([2.4e9, 2.5e9])

    run = rewrite(standin, tmp_path, two)
    fails(run, capsys, f"{run / capbank.raw_name('tn')}: holds 2 point(s)")


def test_two_ports_driven_fails(standin, tmp_path, capsys):
    def second(d, v):
        if d == "bp2":
            v["v(bn2)"] = v["v(bn2)"] + 1.0

    run = rewrite(standin, tmp_path, second)
    fails(run, capsys, "v(bn2) = 1+0j V; the run driving BP2 wants 0 V at BN2")


def test_drive_not_1v_fails(standin, tmp_path, capsys):
    def half(d, v):
        if d == "tn":
            v["v(tn)"] = v["v(tn)"] * 0.5

    run = rewrite(standin, tmp_path, half)
    fails(run, capsys, "v(tn) = 0.5+0j V; the run driving TN wants 1 V at TN")


def scaled(entry, factor):
    """change(): Y(s, d) of one entry (s, d) times factor."""
    s, d = entry

    def change(drive, v):
        if drive == d:
            v[f"y_{s}_{d}"] = v[f"y_{s}_{d}"] * factor

    return change


@pytest.mark.parametrize("entry", [("bp0", "tp"), ("tp", "bp0")], ids=["Y(BP0,TP)", "Y(TP,BP0)"])
def test_asymmetry_just_past_the_bound_fails(standin, tmp_path, capsys, entry):
    run = rewrite(standin, tmp_path, scaled(entry, 1 + 1.02e-3))
    err = fails(run, capsys, "not reciprocal: Y(TP,BP0)")
    assert "bound 0.001 relative" in err


@pytest.mark.parametrize("entry", [("bp0", "tp"), ("tp", "bp0")], ids=["Y(BP0,TP)", "Y(TP,BP0)"])
def test_asymmetry_just_inside_the_bound_passes(standin, tmp_path, capsys, entry):
    run = rewrite(standin, tmp_path, scaled(entry, 1 + 0.98e-3))
    code, figs, err, _ = post(run, capsys)
    assert code == 0 and list(figs) == NAMES, err


@pytest.mark.parametrize("worse", ["first", "second"])
def test_the_worse_of_two_asymmetric_pairs_is_named(standin, tmp_path, capsys, worse):
    a, b = (5e-3, 2e-3) if worse == "first" else (2e-3, 5e-3)
    ca, cb = scaled(("bn1", "tn"), 1 + a), scaled(("bp3", "tp"), 1 + b)

    def both(d, v):
        ca(d, v)
        cb(d, v)

    err = fails(rewrite(standin, tmp_path, both), capsys, "not reciprocal")
    assert ("Y(TN,BN1)" in err) == (worse == "first") and ("Y(TP,BP3)" in err) == (worse == "second"), err


def test_nonreciprocal_element_fails(tmp_path, capsys):
    # a VCCS of 10 uS from V(TP) into BP0: Y(BP0,TP) moves by 10 uS, Y(TP,BP0) does not; w C(TP,BP0) is
    # 3.29 mS, so the pair is 3e-3 apart
    text = STANDIN_C.read_text()
    cell = tmp_path / "gm.spice"
    cell.write_text(text.replace(".ends capbank4_array", "G1 BP0 VSS TP VSS 10u\n.ends capbank4_array"))
    fails(run_bench(tmp_path / "run", f".include {cell}"), capsys, "not reciprocal: Y(TP,BP0)")


def bit_set(s, d, c_farad):
    """change(): C(s, d) set to c_farad in both entries of Y (Y stays reciprocal; Re kept)."""

    def change(drive, v):
        for a, b in ((s, d), (d, s)):
            if drive == b:
                v[f"y_{a}_{b}"] = v[f"y_{a}_{b}"].real - 1j * W * c_farad

    return change


@pytest.mark.parametrize("top, bot, name", [("tp", "bp2", "c_bit2_p_ff"), ("tn", "bn0", "c_bit0_n_ff")])
def test_bit_just_above_zero_passes(standin, tmp_path, capsys, top, bot, name):
    code, figs, err, _ = post(rewrite(standin, tmp_path, bit_set(top, bot, 1e-18)), capsys)
    assert code == 0, err
    assert figs[name] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("c", [0.0, -1e-18], ids=["zero", "-1aF"])
@pytest.mark.parametrize("top, bot, bit", [("tp", "bp2", "bit 2 of the P half"), ("tn", "bn0", "bit 0 of the N half")])
def test_bit_not_above_zero_fails(standin, tmp_path, capsys, top, bot, bit, c):
    err = fails(rewrite(standin, tmp_path, bit_set(top, bot, c)), capsys, f"C({top.upper()},{bot.upper()}) = ")
    assert f"{bit}, is not above zero" in err


def test_no_signoff_dir_fails(capsys):
    assert capbank.main([], env={}) == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_DIR is not set" in out.err


def test_an_argument_is_refused(standin, capsys):
    code, figs, err, out = post(standin, capsys, ["capbank4_array"])
    assert code == 2 and out == "" and "takes no argument" in err


# ---------------------------------------------------------------- B4 hand check on one kit unit


def unit_um() -> tuple[float, float, str]:
    """(w, l, where from) of the array's MIM unit, um: design/capbank4_array.toml [unit] w_um, l_um, or
    UNIT_UM_UNTIL_DESIGN while the file does not exist."""
    if not DESIGN.exists():
        return UNIT_UM_UNTIL_DESIGN, UNIT_UM_UNTIL_DESIGN, "UNIT_UM_UNTIL_DESIGN (no design/capbank4_array.toml yet)"
    try:
        unit = tomllib.loads(DESIGN.read_text())["unit"]
        w, l = unit["w_um"], unit["l_um"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        pytest.fail(f"{DESIGN}: no [unit] w_um, l_um to read ({type(e).__name__}: {e})")
    for k, val in (("w_um", w), ("l_um", l)):
        if isinstance(val, bool) or not isinstance(val, (int, float)) or not val > 0:
            pytest.fail(f"{DESIGN}: [unit] {k} = {val!r} is no positive number")
    return float(w), float(l), f"{DESIGN} [unit]"


def kit_cap_carea() -> float:
    """cap_carea of the kit's cornerCAP.lib section cap_typ, F/um^2."""
    path = kit_models() / "cornerCAP.lib"
    m = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL\s+cap_typ\b", path.read_text(), re.M | re.S | re.I)
    assert m, f"{path}: no section cap_typ"
    p = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)\s*$", m.group(1), re.M | re.I)
    assert p, f"{path}: section cap_typ sets no cap_carea as a number"
    return float(p.group(1))


def kit_cjsw() -> float:
    """CJSW of the kit's model cmim_core (capacitors_mod.lib), F per um of perimeter. The kit has no
    parameter named cap_cperi: this is its perimeter term."""
    path = kit_models() / "capacitors_mod.lib"
    m = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", path.read_text(), re.M | re.I)
    assert m, f"{path}: no .model cmim_core C (...)"
    p = re.search(r"\bCJSW\s*=\s*([0-9.eE+-]+)", m.group(1), re.I)
    assert p, f"{path}: cmim_core has no CJSW"
    return float(p.group(1))


def hand_unit_c(carea, cjsw, w_um, l_um) -> float:
    """C of one cap_cmim, F: area term carea w l plus perimeter term CJSW 2 (w + l) (the model cmim_core's
    CJSW; the kit has no parameter named cap_cperi), w and l in um as the kit's subcircuit passes them
    (l = l / sf, scale = 1)."""
    return carea * w_um * l_um + cjsw * 2 * (w_um + l_um)


def test_hand_formula():
    # 12 x 12 um at 1.5 fF/um^2 and 40 aF/um: 216 fF of area, 1.92 fF of perimeter
    assert hand_unit_c(1.5e-15, 40e-18, 12.0, 12.0) == pytest.approx(217.92e-15, rel=1e-12)


def test_unit_by_hand_against_the_bench(tmp_path, capsys):
    w, l, src = unit_um()
    carea, cjsw = kit_cap_carea(), kit_cjsw()
    hand_ff = hand_unit_c(carea, cjsw, w, l) * 1e15
    cell = f"{cap_typ_line()}\n.param capbank_unit_w={w!r}u capbank_unit_l={l!r}u\n.include {STANDIN_KIT}"
    code, figs, err, _ = post(run_bench(tmp_path, cell), capsys)
    assert code == 0, err
    what = f"unit {w} x {l} um from {src}: hand {hand_ff:.6g} fF, bench c_unit_ff {figs['c_unit_ff']} fF"
    # the project's bar for a figure checked by hand: 1 %; the perimeter term (the model's CJSW; the kit
    # has no parameter named cap_cperi) is 0.9 % of a 12 um unit,
    # so its sense flipped is 1.8 % off, and a factor of 2 is 50 % off
    assert figs["c_unit_ff"] == pytest.approx(hand_ff, rel=1e-2), what
    assert abs(hand_unit_c(carea, -cjsw, w, l) * 1e15 / figs["c_unit_ff"] - 1) > 1e-2, what
    # what remains apart: the 55 mohm in series, (w R C)^2 about 3e-8, and the 6 printed digits
    assert figs["c_unit_ff"] == pytest.approx(hand_ff, rel=1e-5), what
    assert figs["c_bit0_n_ff"] == pytest.approx(hand_ff, rel=1e-5), what


# ---------------------------------------------------------------- the same on the extracted array (not collected)


def check_unit_on_extracted(extracted, run: pathlib.Path, includes=(), rel=1e-2, wiring_ff=0.0) -> tuple[float, float]:
    """The hand check on signoff's extracted array: benches/capbank4_array.sp on `extracted`
    (build/extracted/capbank4_array.spice) with the kit's cap_typ section and `includes`, at 27 C, in
    the folder run; c_unit_ff less wiring_ff (the extraction's own C between TP and BP0, when the
    caller reads it) against one unit by hand, within rel. Returns (hand, bench) in fF. A
    missing netlist, a failed run or post script, or a figure off by more than rel is an AssertionError
    naming it; it never skips. Not a test (pytest does not collect it): a test of the array's flow calls
    it, e.g. check_unit_on_extracted(ROOT / "build/extracted/capbank4_array.spice", tmp_path)."""
    extracted = pathlib.Path(extracted)
    assert extracted.is_file(), f"{extracted}: no extracted netlist of capbank4_array (make extract, signoff extract)"
    w, l, src = unit_um()
    hand_ff = hand_unit_c(kit_cap_carea(), kit_cjsw(), w, l) * 1e15
    cell = "\n".join([cap_typ_line(), *(f".include {p}" for p in includes), f".include {extracted}"])
    run_bench(run, cell)
    try:
        v = capbank.measure(run)["c_unit_ff"]
    except KimcoilError as e:
        raise AssertionError(f"kimcoil.measure.capbank on the run of {extracted}: {e}") from None
    d = (v - wiring_ff) / hand_ff - 1
    assert abs(d) <= rel, (f"{extracted}: c_unit_ff {v:.6g} fF less {wiring_ff:.6g} fF of wiring, by hand {hand_ff:.6g} fF "
                           f"(unit {w} x {l} um from {src}), {d:+.3%} apart, bound {rel:.1%}")
    return hand_ff, float(v)
