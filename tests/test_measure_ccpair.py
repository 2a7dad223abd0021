"""kimcoil.measure.ccpair, the post script of benches/ccpair_n.sp and ccpair_p.sp, and the bias both read.

ngspice runs each bench deck as signoff puts it together (a title, .temp 27, .param vdd=1.2, the cell,
then the deck's lines after its title, $ROOT the folder that holds build/benches/ccpair_bias.spice written
by kimcoil.measure.ccpair.write_bias) in a run folder of pytest's tmp_path, on stand-ins of the cells in
tests/cases/ccpair/ (VCCS, resistors, capacitors of known value; no kit model, no layout):
  P1  standin_n, standin_p: every printed figure against its elements within 0.1 % (Id from the bias of
      kimcoil.measure.ccpair.bias, as the deck applies it), device A unlike device B
  P2  A and B: standin_n_swapped (OUTP and OUTN exchanged on the .subckt line) reads B's figures and the
      offset's sign turns; the raw files of the OUTP and OUTN drives exchanged are refused
  P3  refusals, exit 1, a message, nothing printed: a missing, garbled or cut file; a foreign or missing
      vector; a frequency off 2.4 GHz (just past the tolerance; exact passes) or off 1 MHz; a gm below
      zero (standin_n_reversed) or at zero; an Id at zero; dc port voltages off the bias just past 1 nV
      (a stale bias file); ccpair_p without SIGNOFF_VDD; no SIGNOFF_DIR; an argument unknown (exit 2)
  P4  the bias: design/core_sizing.toml absent gives the placeholder; present without [pair_bias], with a
      key missing, a non-number, a zero Vgs or garbled TOML, a clear error naming it; the bias file's text
  P5  hand check (the project's rule for figures that signoff does not re-simulate): the bench's gm/Id at
      tt in the record doc/reports/pairs/runs.json (signoff's run on the extracted cell) against one kit
      device's own .op at the same bias (kimcoil.docs.pairs.kit_op: sg13_lv_nmos / sg13_lv_pmos of the
      design file's w, l, fingers; the kit's inner device @n.xm1.nsg13_lv_nmos[gm], [ids]) within 5 %;
      gm and Id apart within 25 % (the extracted wiring resistance degenerates both); the kit device at
      twice the fingers is caught
  P6  second computation of the capacitances (cgs_ff, cgd_ff, cdd_ff, c_diff_ff): the record's extracted
      run at tt against the same bench and post script on the schematic netlists (signoff sim --schematic,
      the record's "schematic"), extracted within +0 % .. +60 % of the schematic (the extraction only adds
      C; a factor of 2 either way fails); just past each edge; a factor of 2 and Cgs/Cgd swapped on
      ccpair_n fail; the swap on ccpair_p, whose Cgs and Cgd lie within 5 %, is a listed miss (xfail);
      the schematic run's gm and Id are the kit device's .op within 0.1 %; a figure missing, not a
      number or at zero or below fails naming it
"""

import math
import pathlib
import re
import shutil

import numpy as np
import pytest

import benchtools

from kimcoil.measure import ccpair

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ccpair"
RECORD = ROOT / "doc" / "reports" / "pairs" / "runs.json"
VDD = 1.2
W = 2 * math.pi * ccpair.F_RF

# the stand-ins' elements (tests/cases/ccpair/*.spice), S and F
N_A = {"gm": 5e-3, "gds": 0.25e-3, "cgs": 20e-15, "cgd": 3e-15, "cdb": 7e-15}
N_B = {"gm": 4e-3, "gds": 0.2e-3, "cgs": 16e-15, "cgd": 2e-15, "cdb": 5e-15}
P_A = {"gm": 6e-3, "gds": 0.3e-3, "cgs": 30e-15, "cgd": 4e-15, "cdb": 9e-15}
P_B = {"gm": 5e-3, "gds": 0.25e-3, "cgs": 25e-15, "cgd": 3e-15, "cdb": 8e-15}
P_C0 = 1e-15  # ccpair_p stand-in: each output to node 0


def expected(kind, a, b, c0=0.0):
    """The post script's figures of a stand-in, from its elements and the bias."""
    bias = ccpair.bias(ROOT)
    v = bias["vgs_n_v"] if kind == "n" else bias["vsg_p_v"]  # Vgs = Vds
    id_a, id_b = (a["gm"] + a["gds"]) * v, (b["gm"] + b["gds"]) * v
    cpp = a["cdb"] + a["cgd"] + b["cgd"] + b["cgs"] + c0
    cnn = b["cdb"] + a["cgd"] + b["cgd"] + a["cgs"] + c0
    cpn = a["cgd"] + b["cgd"]
    # C(OUTN, src): A's Cgs; ccpair_p's source net is VDD, where B's Cdb sits too
    cgs = a["cgs"] + (b["cdb"] if kind == "p" else 0.0)
    return {"gm_ms": a["gm"] * 1e3, "gds_ms": a["gds"] * 1e3, "gm_over_id": a["gm"] / id_a,
            "cgs_ff": cgs * 1e15, "cgd_ff": cpn * 1e15, "cdd_ff": cpp * 1e15,
            "id_ma": id_a * 1e3, "id_b_ma": id_b * 1e3, "vos_mv": (id_a - id_b) / ((a["gm"] + b["gm"]) / 2) * 1e3,
            "g_diff_ms": (a["gds"] + b["gds"] - a["gm"] - b["gm"]) / 4 * 1e3,
            "c_diff_ff": (cpp + cnn + 2 * cpn) / 4 * 1e15}


# ---------------------------------------------------------------- running the bench


def run_bench(run: pathlib.Path, kind: str, standin: str, cell: str | None = None) -> pathlib.Path:
    """ngspice -b, one thread, in run, as signoff assembles the deck; the cell is tests/cases/ccpair/standin
    (or the text cell)."""
    run.mkdir(parents=True, exist_ok=True)
    ccpair.write_bias(run / "build" / "benches" / "ccpair_bias.spice", root=ROOT)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    deck = (ROOT / "benches" / f"{ccpair.CELLS[kind]}.sp").read_text()
    body = re.sub(r"\$ROOT\b", str(run), deck.split("\n", 1)[1])
    cell = (CASES / standin).read_text() if cell is None else cell
    (run / "run.sp").write_text(f"* {ccpair.CELLS[kind]} bench at 27 C (tests/test_measure_ccpair.py)\n.temp 27\n"
                                f".param vdd={VDD}\n{cell}\n{body}")
    return benchtools.ngspice(run)


def post(run, kind, capsys, env_extra=None):
    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": str(VDD), **(env_extra or {})}
    env = {k: v for k, v in env.items() if v is not None}
    return benchtools.post(ccpair.main, [kind], env, capsys)


def fails(run, kind, capsys, msg, env_extra=None):
    code, figs, err, out = post(run, kind, capsys, env_extra)
    assert code == 1 and out == "", (code, out, err)
    assert msg in err, err
    return err


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One bench run a stand-in, shared; tests that damage a file work on a copy."""
    base = tmp_path_factory.mktemp("ccpair")
    return {name: run_bench(base / name, kind, f"{name}.spice") for name, kind in
            (("standin_n", "n"), ("standin_p", "p"), ("standin_n_swapped", "n"), ("standin_n_reversed", "n"))}


def copy_run(runs, name, tmp_path) -> pathlib.Path:
    dst = tmp_path / name
    shutil.copytree(runs[name], dst)
    return dst


def close(got: dict, want: dict, rel=1e-3):
    assert set(got) == set(want), (sorted(got), sorted(want))
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=rel), (k, got[k], want[k])


# ---------------------------------------------------------------- P1 figures against the elements


def test_n_figures_against_elements(runs, capsys):
    code, figs, err, _ = post(runs["standin_n"], "n", capsys)
    assert code == 0, err
    close(figs, expected("n", N_A, N_B))
    assert list(figs) == list(ccpair.FIGURES)


def test_p_figures_against_elements(runs, capsys):
    code, figs, err, _ = post(runs["standin_p"], "p", capsys)
    assert code == 0, err
    close(figs, expected("p", P_A, P_B, P_C0))


def test_vos_is_zero_for_equal_devices(tmp_path, capsys):
    """standin_n with B made equal to A reads no offset (both outputs at one voltage)."""
    text = (CASES / "standin_n.spice").read_text()
    text = text.replace("GB OUTN S OUTP S 4m", "GB OUTN S OUTP S 5m").replace("RB OUTN S 5k", "RB OUTN S 4k")
    run = run_bench(tmp_path / "run", "n", "", cell=text)
    code, figs, err, _ = post(run, "n", capsys)
    assert code == 0, err
    assert abs(figs["vos_mv"]) < 1e-9 and figs["id_ma"] == pytest.approx(figs["id_b_ma"], rel=1e-12)


# ---------------------------------------------------------------- P2 A and B


def test_swapped_ports_read_b(runs, capsys):
    """With OUTP and OUTN exchanged on the stand-in's .subckt line, the bench's MA is device B: the
    script follows the port, not the element's name, and the offset's sign turns."""
    code, figs, err, _ = post(runs["standin_n_swapped"], "n", capsys)
    assert code == 0, err
    close(figs, expected("n", N_B, N_A))
    plain = expected("n", N_A, N_B)
    assert figs["vos_mv"] == pytest.approx(-plain["vos_mv"], rel=1e-3)
    assert figs["gm_ms"] != pytest.approx(plain["gm_ms"], rel=0.05)


@pytest.mark.parametrize("band", ["lf", "rf"])
def test_drive_files_exchanged_refused(runs, tmp_path, capsys, band):
    run = copy_run(runs, "standin_n", tmp_path)
    a, b = run / f"ccpair_n_{band}_outp.raw", run / f"ccpair_n_{band}_outn.raw"
    tmp = run / "x.raw"
    a.rename(tmp)
    b.rename(a)
    tmp.rename(b)
    fails(run, "n", capsys, f"ccpair_n_{band}_outp.raw: no vector y_outp_outp")


# ---------------------------------------------------------------- raw files written by the test


def write_raw(path, vectors: dict, complex_=True, plotname="AC Analysis"):
    benchtools.write_raw(path, vectors, complex_, plotname, by="tests/test_measure_ccpair.py")


def read_vectors(path):
    from kimcoil import extract as x
    return dict(x.read_raw(path))


# ---------------------------------------------------------------- P3 refusals


def test_missing_file_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    (run / "ccpair_n_rf_s.raw").unlink()
    fails(run, "n", capsys, "ccpair_n_rf_s.raw: raw file missing")


def test_missing_op_file_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_p", tmp_path)
    (run / "ccpair_p_op.raw").unlink()
    fails(run, "p", capsys, "ccpair_p_op.raw: raw file missing")


def test_garbled_file_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    (run / "ccpair_n_lf_outn.raw").write_bytes(b"Title: x\nthis is no raw file\n")
    fails(run, "n", capsys, "ccpair_n_lf_outn.raw: garbled raw")


def test_cut_file_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_op.raw"
    f.write_bytes(f.read_bytes()[:-5])
    fails(run, "n", capsys, "ccpair_n_op.raw: raw file cut short")


def test_foreign_vector_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_rf_outp.raw"
    v = read_vectors(f)
    v["y_vdd_outp"] = v["y_s_outp"]
    write_raw(f, v)
    fails(run, "n", capsys, "vector(s) y_vdd_outp of no port")


def test_missing_vector_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_op.raw"
    v = read_vectors(f)
    del v["idc_outn"]
    write_raw(f, v, complex_=False, plotname="Operating Point")
    fails(run, "n", capsys, "no vector idc_outn")


@pytest.mark.parametrize("f_hz,ok", [(2.4e9, True), (2.4e9 * (1 + 1e-9), False), (2.5e9, False), (1e6, False)])
def test_rf_frequency(runs, tmp_path, capsys, f_hz, ok):
    """The 2.4 GHz files: exactly 2.4 GHz passes; a part in 1e9 off (past F_RTOL, 1e-12), or another
    frequency, is refused."""
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_rf_outn.raw"
    v = read_vectors(f)
    v["frequency"] = np.array([f_hz])
    write_raw(f, v)
    if ok:
        code, figs, err, _ = post(run, "n", capsys)
        assert code == 0, err
    else:
        fails(run, "n", capsys, "one at 2400000000 Hz wanted")


def test_lf_frequency_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_p", tmp_path)
    f = run / "ccpair_p_lf_vdd.raw"
    v = read_vectors(f)
    v["frequency"] = np.array([2.4e9])
    write_raw(f, v)
    fails(run, "p", capsys, "one at 1000000 Hz wanted")


def test_two_points_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_rf_outp.raw"
    v = read_vectors(f)
    v = {k: np.concatenate([a, a]) for k, a in v.items()}
    v["frequency"] = np.array([2.4e9, 2.5e9])
    write_raw(f, v)
    fails(run, "n", capsys, "holds 2 point(s)")


def test_negative_gm_refused(runs, capsys):
    fails(runs["standin_n_reversed"], "n", capsys, "gm of MA (Re Y(OUTP,OUTN)) = -0.005 S, not above zero")


@pytest.mark.parametrize("gm,ok", [(0.0, False), (1e-12, True)])
def test_gm_at_zero(runs, tmp_path, capsys, gm, ok):
    """gm of MB at exactly zero is refused; just above zero passes."""
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_lf_outp.raw"
    v = read_vectors(f)
    v["y_outn_outp"] = np.array([complex(gm, v["y_outn_outp"][0].imag)])
    write_raw(f, v)
    if ok:
        assert post(run, "n", capsys)[0] == 0
    else:
        fails(run, "n", capsys, "gm of MB (Re Y(OUTN,OUTP)) = 0 S, not above zero")


@pytest.mark.parametrize("which,value,msg", [("idc_outp", 0.0, "Id of MA (at OUTP) = 0 A"),
                                             ("idc_outn", -1e-3, "Id of MB (at OUTN) = -0.001 A")])
def test_id_at_or_below_zero_refused(runs, tmp_path, capsys, which, value, msg):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_op.raw"
    v = read_vectors(f)
    v[which] = np.array([value])
    write_raw(f, v, complex_=False, plotname="Operating Point")
    fails(run, "n", capsys, msg)


def test_p_id_sign(runs, tmp_path, capsys):
    """ccpair_p: a current into the drain (an NMOS's sense) is refused."""
    run = copy_run(runs, "standin_p", tmp_path)
    f = run / "ccpair_p_op.raw"
    v = read_vectors(f)
    v["idc_outp"] = -v["idc_outp"]
    write_raw(f, v, complex_=False, plotname="Operating Point")
    fails(run, "p", capsys, "Id of MA (at OUTP)")


@pytest.mark.parametrize("dv,ok", [(0.5e-9, True), (2e-9, False)])
def test_stale_bias(runs, tmp_path, capsys, dv, ok):
    """Port voltages within 1 nV of the bias pass; 2 nV off is a stale bias file."""
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_op.raw"
    v = read_vectors(f)
    v["vdc_outn"] = v["vdc_outn"] + dv
    write_raw(f, v, complex_=False, plotname="Operating Point")
    if ok:
        assert post(run, "n", capsys)[0] == 0
    else:
        fails(run, "n", capsys, "a stale build/benches/ccpair_bias.spice")


def test_ac_drive_not_one_volt_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_rf_s.raw"
    v = read_vectors(f)
    v["v(outp)"] = np.array([1e-3 + 0j])
    write_raw(f, v)
    fails(run, "n", capsys, "the run driving S wants 0 V at OUTP")


def test_real_ac_vector_refused(runs, tmp_path, capsys):
    run = copy_run(runs, "standin_n", tmp_path)
    f = run / "ccpair_n_rf_s.raw"
    v = read_vectors(f)
    write_raw(f, {k: np.real(a) for k, a in v.items()}, complex_=False)
    fails(run, "n", capsys, "is real; an .ac result is complex")


def test_p_without_vdd_refused(runs, capsys):
    fails(runs["standin_p"], "p", capsys, "SIGNOFF_VDD is not set", env_extra={"SIGNOFF_VDD": None})


def test_p_vdd_other_corner_refused(runs, capsys):
    """The run was at 1.2 V; told 1.3 V, the outputs sit off VDD - Vsg."""
    fails(runs["standin_p"], "p", capsys, "OUTP at 0.6", env_extra={"SIGNOFF_VDD": "1.3"})


def test_no_signoff_dir(capsys):
    assert ccpair.main(["n"], env={}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["x"], ["n", "p"]])
def test_usage(argv, capsys):
    assert ccpair.main(argv, env={}) == 2
    assert "usage" in capsys.readouterr().err


# ---------------------------------------------------------------- P4 the bias


def test_bias_placeholder_without_sizing(tmp_path):
    b = ccpair.bias(tmp_path)
    assert b == {**ccpair.PLACEHOLDER_BIAS, "source": "placeholder"}
    text = ccpair.bias_text(b)
    assert "PLACEHOLDER" in text and ".param ccpair_vs_n=0 ccpair_vgs_n=0.6 ccpair_vsg_p=0.6" in text
    assert text.startswith("* generated by python -m kimcoil.measure.ccpair bias")


def _sizing(root, text):
    (root / "design").mkdir(exist_ok=True)
    (root / "design" / "core_sizing.toml").write_text(text)


def test_bias_from_sizing(tmp_path):
    _sizing(tmp_path, "[core]\ntopology = 'x'\n[pair_bias]\nvs_n_v = 0.25\nvgs_n_v = 0.55\nvsg_p_v = 0.4\n")
    b = ccpair.bias(tmp_path)
    assert b == {"vs_n_v": 0.25, "vgs_n_v": 0.55, "vsg_p_v": 0.4, "source": "design/core_sizing.toml"}
    assert ".param ccpair_vs_n=0.25 ccpair_vgs_n=0.55 ccpair_vsg_p=0.4" in ccpair.bias_text(b)
    out = ccpair.write_bias(tmp_path / "b.spice", root=tmp_path)
    assert "core_sizing.toml [pair_bias]" in out.read_text()
    assert ccpair.port_volts("n", b, None) == {"outp": 0.8, "outn": 0.8, "s": 0.25}
    assert ccpair.port_volts("p", b, 1.2) == pytest.approx({"outp": 0.8, "outn": 0.8, "vdd": 1.2})


@pytest.mark.parametrize("text,msg", [
    ("[core]\ntopology = 'x'\n", "doc/reports/core_sizing/runs.json (design/core_sizing.toml has no [pair_bias]): missing"),
    ("[pair_bias]\nvs_n_v = 0.2\nvgs_n_v = 0.6\n", "vsg_p_v = None is no number"),
    ("[pair_bias]\nvs_n_v = 0.2\nvgs_n_v = '0.6'\nvsg_p_v = 0.6\n", "vgs_n_v = '0.6' is no number"),
    ("[pair_bias]\nvs_n_v = 0.2\nvgs_n_v = 0.0\nvsg_p_v = 0.6\n", "vgs_n_v = 0 V: a pair at zero"),
    ("[pair_bias]\nvs_n_v = 0.2\nvgs_n_v = 0.6\nvsg_p_v = 0.6\nid_ma = 1\n", "unknown key(s) id_ma"),
    ("[pair_bias\nvs_n_v = ", "not a readable TOML file"),
])
def test_bias_refusals(tmp_path, text, msg):
    _sizing(tmp_path, text)
    with pytest.raises(ccpair.MeasureError, match=re.escape(msg)):
        ccpair.bias(tmp_path)
    with pytest.raises(ccpair.MeasureError):
        ccpair.write_bias(tmp_path / "b.spice", root=tmp_path)
    assert not (tmp_path / "b.spice").exists()


SIZES = {"nmos_pair": {"w_um": 80.0, "l_um": 0.13, "ng": 16}, "pmos_pair": {"w_um": 160.0, "l_um": 0.13, "ng": 32},
         "tail": {"w_um": 320.0, "l_um": 0.25, "ng": 32}, "mirror": {"w_um": 32.0, "l_um": 0.25, "ng": 4}}
OP_TT = {"corner": "tt", "vdd": 1.2, "vds": 0.11, "vgsn": 0.55, "vgsp": 0.54, "vout": 0.66}


def _sizing_with_record(root, entry=None, design=None):
    import json
    toml = "".join(f"[{k}]\n" + "".join(f"{kk} = {vv}\n" for kk, vv in v.items()) for k, v in SIZES.items())
    _sizing(root, "[core]\ntopology = 'nmos_tail'\n" + toml)
    rec = {"design": {"topology": "nmos_tail", **(design or SIZES)},
           "ac": [{**OP_TT, "vdd": 1.1, "vds": 0.05, "vout": 0.5844, "vgsn": 0.5344, "vgsp": 0.5156}, entry or OP_TT]}
    (root / "doc" / "reports" / "core_sizing").mkdir(parents=True, exist_ok=True)
    (root / "doc" / "reports" / "core_sizing" / "runs.json").write_text(json.dumps(rec))


def test_bias_from_sizing_record(tmp_path):
    """design/core_sizing.toml without [pair_bias]: the core's .op at tt 1.2 V from the sizing run's record."""
    _sizing_with_record(tmp_path)
    b = ccpair.bias(tmp_path)
    assert b == {"vs_n_v": 0.11, "vgs_n_v": 0.55, "vsg_p_v": 0.54, "source": "doc/reports/core_sizing/runs.json"}
    assert "the core's .op at tt 1.2 V" in ccpair.bias_text(b)


@pytest.mark.parametrize("entry,design,msg", [
    (None, {**SIZES, "nmos_pair": {"w_um": 40.0, "l_um": 0.13, "ng": 16}}, "a stale record"),
    ({**OP_TT, "vout": 0.67}, None, "not one bias point"),
    ({**OP_TT, "vgsn": "x"}, None, "vgsn = 'x' is no number"),
    ({**OP_TT, "corner": "ss"}, None, "0 'ac' entries at tt, 1.2 V"),
])
def test_bias_record_refusals(tmp_path, entry, design, msg):
    _sizing_with_record(tmp_path, entry, design)
    with pytest.raises(ccpair.MeasureError, match=re.escape(msg)):
        ccpair.bias(tmp_path)


def test_bias_command(tmp_path, capsys):
    out = tmp_path / "sub" / "bias.spice"
    assert ccpair.main(["bias", str(out)]) == 0
    assert out.read_text() == ccpair.bias_text(ccpair.bias(ROOT))


# ---------------------------------------------------------------- P5 hand check


def test_hand_check_gm_over_id_against_kit_device():
    """gm/Id (and gm, Id apart) of MA at tt in signoff's run of the extracted cell, against one kit
    device's own .op at the same terminal voltages: within 5 % (a factor of 2 in either fails)."""
    from kimcoil.docs import pairs

    rec = pairs.load_record(RECORD)
    cond = pairs.corners(ROOT)
    for bench, kind in pairs.KIND.items():
        kit = pairs.kit_op(kind, rec["sizes"][kind], rec["bias"], cond["tt"]["vdd"], cond["tt"]["temp"])
        got = rec["figures"][bench]["tt"]
        assert got["gm_over_id"] == pytest.approx(kit["gm_over_id"], rel=pairs.HAND_GM_TOL), (bench, got, kit)
        # apart, gm and Id carry the extracted wiring resistance's degeneration: a looser bound, still
        # short of a factor of 2
        for f in ("gm_ms", "id_ma"):
            assert got[f] == pytest.approx(kit[f], rel=pairs.HAND_APART_TOL), (bench, f, got[f], kit[f])
        assert kit["gm_over_id"] * 2 != pytest.approx(got["gm_over_id"], rel=pairs.HAND_GM_TOL)


def test_hand_check_catches_a_factor_of_two(monkeypatch):
    """The same comparison with the kit device at twice the width: gm and Id double, gm/Id moves little,
    so gm and Id are what catch it."""
    from kimcoil.docs import pairs

    rec = pairs.load_record(RECORD)
    size = dict(rec["sizes"]["n"], fingers=2 * rec["sizes"]["n"]["fingers"])
    kit = pairs.kit_op("n", size, rec["bias"], 1.2, 27.0)
    got = rec["figures"]["ccpair_n"]["tt"]
    assert got["gm_ms"] != pytest.approx(kit["gm_ms"], rel=pairs.HAND_APART_TOL)
    assert got["id_ma"] != pytest.approx(kit["id_ma"], rel=pairs.HAND_APART_TOL)


# ---------------------------------------------------------------- P6 the capacitances against the schematic


def _caps(rec, bench):
    from kimcoil.docs import pairs

    return dict(rec["figures"][bench]["tt"]), dict(rec["schematic"][bench]), pairs


def test_caps_extracted_within_bound_of_schematic():
    """Each capacitance of the extracted cell at tt within +0 % .. +60 % of the schematic run's."""
    from kimcoil.docs import pairs

    rec = pairs.load_record(RECORD)
    for bench in pairs.BENCHES:
        ext, sch, _ = _caps(rec, bench)
        assert pairs.cap_misses(ext, sch, bench) == [], (bench, pairs.cap_excess(ext, sch, bench))


@pytest.mark.parametrize("excess,ok", [(-1e-4, False), (0.0, True), (0.5999, True), (0.6001, False)])
def test_caps_bound_edges(excess, ok):
    """Just inside and just past each edge of the bound, one figure at a time."""
    from kimcoil.docs import pairs

    sch = {f: 100.0 for f in pairs.CAPS}
    for f in pairs.CAPS:
        ext = {**{g: 120.0 for g in pairs.CAPS}, f: 100.0 * (1 + excess)}
        miss = pairs.cap_misses(ext, sch, "x")
        assert (miss == []) == ok, (f, miss)
        if not ok:
            assert len(miss) == 1 and f"x {f}: extracted" in miss[0] and "outside +0 % .. +60 %" in miss[0]


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_caps_factor_of_two_fails(scale):
    """The extracted C doubled or halved, or the schematic's: every figure of both pairs falls outside."""
    from kimcoil.docs import pairs

    rec = pairs.load_record(RECORD)
    for bench in pairs.BENCHES:
        ext, sch, _ = _caps(rec, bench)
        for e, s_ in (({f: ext[f] * scale for f in pairs.CAPS}, sch), (ext, {f: sch[f] * scale for f in pairs.CAPS})):
            assert len(pairs.cap_misses(e, s_, bench)) == len(pairs.CAPS), (bench, scale, pairs.cap_excess(e, s_))


def _swapped(d):
    return {**d, "cgs_ff": d["cgd_ff"], "cgd_ff": d["cgs_ff"]}


def test_caps_swapped_cgs_cgd_fails_on_n():
    """ccpair_n: Cgs and Cgd exchanged in the extracted figures (or in the schematic's) both fall outside."""
    from kimcoil.docs import pairs

    ext, sch, _ = _caps(pairs.load_record(RECORD), "ccpair_n")
    for e, s_ in ((_swapped(ext), sch), (ext, _swapped(sch))):
        miss = pairs.cap_misses(e, s_, "ccpair_n")
        assert any("cgs_ff" in m for m in miss) and any("cgd_ff" in m for m in miss), miss


@pytest.mark.xfail(strict=True, reason="ccpair_p: the schematic's Cgs (with MB's drain-body C, the source net being "
                   "the body) and Cgd lie within 5 % of each other, so Cgs and Cgd swapped stay inside +0 % .. +60 %; "
                   "the post script's swap is caught on ccpair_n")
def test_caps_swapped_cgs_cgd_fails_on_p():
    from kimcoil.docs import pairs

    ext, sch, _ = _caps(pairs.load_record(RECORD), "ccpair_p")
    miss = pairs.cap_misses(_swapped(ext), sch, "ccpair_p")
    assert any("cgs_ff" in m for m in miss) and any("cgd_ff" in m for m in miss), miss


@pytest.mark.parametrize("side,value,msg", [
    ("ext", None, "x extracted run: cgd_ff = None is no number of fF"),
    ("ext", float("nan"), "x extracted run: cgd_ff = nan is no number of fF"),
    ("sch", "77", "x schematic run: cgd_ff = '77' is no number of fF"),
    ("sch", 0.0, "x schematic run: cgd_ff = 0 fF, not above zero"),
    ("sch", -77.0, "x schematic run: cgd_ff = -77 fF, not above zero"),
])
def test_caps_refusals(side, value, msg):
    from kimcoil.docs import pairs

    ext, sch = {f: 120.0 for f in pairs.CAPS}, {f: 100.0 for f in pairs.CAPS}
    d = ext if side == "ext" else sch
    if value is None:
        del d["cgd_ff"]
    else:
        d["cgd_ff"] = value
    with pytest.raises(pairs.ReportError, match=re.escape(msg)):
        pairs.cap_misses(ext, sch, "x")


def test_schematic_run_is_the_kit_device():
    """The schematic run's gm and Id of MA against one kit device's .op at the same bias (kit_op, run
    here): the same device and models, so within 0.1 % (the post script prints 6 digits)."""
    from kimcoil.docs import pairs

    rec = pairs.load_record(RECORD)
    cond = pairs.corners(ROOT)
    for bench, kind in pairs.KIND.items():
        kit = pairs.kit_op(kind, rec["sizes"][kind], rec["bias"], cond["tt"]["vdd"], cond["tt"]["temp"])
        for f in ("gm_ms", "id_ma", "gm_over_id"):
            assert rec["schematic"][bench][f] == pytest.approx(kit[f], rel=pairs.SCH_TOL), (bench, f)


def test_report_names_the_largest_excess_in_either_order():
    """The report's text names the figure of the largest excess; made largest on one pair, then the
    other, it follows."""
    import copy

    from kimcoil.docs import pairs

    rec = pairs.load_record(RECORD)
    for bench, f in (("ccpair_p", "cgs_ff"), ("ccpair_n", "cgd_ff")):
        r = copy.deepcopy(rec)
        r["figures"][bench]["tt"][f] = r["schematic"][bench][f] * 1.55
        text = pairs.render(r)
        assert f"above the largest excess of this run (+55 %, {f} of {bench})" in text
