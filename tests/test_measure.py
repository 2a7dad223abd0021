"""kimcoil.measure.spiral, the post script of the spiral benches (benches/sym.sp, sq.sp, oct.sp).

The raw files are written by ngspice in the test, in a run folder of pytest's tmp_path, by the
benches' own .control lines (y11 = -i(Vla), settype admittance, binary), on one-ports of known
values:
  M1  R-L with C across (R 3 ohm, L 1.5 nH, C 100 fF): Q at 2.4 GHz and the resonance by hand
  M2  a resonance just inside the sweep is read; just outside, no number and exit 1
  M3  two resonances in the sweep: the first is read, not the second
  M4  a missing, garbled or cut raw file, a sweep starting capacitive, a point file off 2.4 GHz,
      Re(Y11) below zero, a raw file without y11, no SIGNOFF_DIR: exit 1, a message, no number
  M5  each bench deck with its extracted cell (kimcoil.pex in a root of its own) against a
      second simulation, kimcoil.extract.y_by_ac of the same netlist at 27 C
"""

import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

import benchtools

from kimcoil import extract as x
from kimcoil import netlist as n
from kimcoil import pex
from kimcoil.measure import MeasureError, figure, spiral

ROOT = pathlib.Path(__file__).resolve().parents[1]
R, L, C = 3.0, 1.5e-9, 100e-15
F_Q = 2.4e9
# by hand: w0 = sqrt(1/(L C) - R^2/L^2) from Im(1/(R + jwL) + jwC) = 0
F0 = math.sqrt(1 / (L * C) - R ** 2 / L ** 2) / (2 * math.pi)  # 12.9898 GHz


def q_by_hand(f):
    w = 2 * math.pi * f
    den = R ** 2 + (w * L) ** 2
    re_y, im_y = R / den, -w * L / den + w * C
    return -im_y / re_y


RLC = f"R1 la n1 {R!r}\nL1 n1 0 {L!r}\nC1 la 0 {C!r}\n"


def write_raws(run, circuit, sweep, f_point=F_Q, bench="t"):
    """ngspice -b, one thread, in run: the benches' .control lines on circuit (node la driven)."""
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    deck = (f"* kimcoil test one-port\n{circuit}Vla la 0 dc 0 ac 1\n.control\nset num_threads=1\nset filetype=binary\n"
            f"ac {sweep}\nlet y11 = -i(vla)\nsettype admittance y11\nwrite {bench}_sweep.raw y11\n"
            f"ac lin 1 {f_point!r} {f_point!r}\nlet y11 = -i(vla)\nsettype admittance y11\nwrite {bench}_2g4.raw y11\n"
            ".endc\n.end\n")
    (run / "deck.sp").write_text(deck)
    return benchtools.ngspice(run, "deck.sp")


def post(run, capsys, bench="t"):
    """(exit code, {figure: value}, stderr) of the post script on run."""
    code, figs, err, _ = benchtools.post(spiral.main, [bench], {"SIGNOFF_DIR": str(run)}, capsys)
    return code, figs, err


def fails(run, capsys, msg, bench="t"):
    code, figs, err = post(run, capsys, bench)
    assert code == 1 and figs == {}, (code, figs, err)
    assert msg in err, err
    return err


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    return write_raws(tmp_path_factory.mktemp("rlc"), RLC, "dec 100 0.1g 100g")


# ---------------------------------------------------------------- M1 by hand


def test_q_at_2g4_by_hand(rlc, capsys):
    code, figs, _ = post(rlc, capsys)
    assert code == 0
    assert q_by_hand(F_Q) == pytest.approx(7.278, abs=1e-3)  # wL 22.62 ohm, wC 1.508 mS
    assert figs["q_2g4"] == pytest.approx(q_by_hand(F_Q), rel=1e-5)  # printed to 6 digits


def test_srf_by_hand(rlc, capsys):
    code, figs, _ = post(rlc, capsys)
    assert code == 0 and F0 == pytest.approx(12.99e9, rel=1e-3)
    assert figs["srf_ghz"] == pytest.approx(F0 / 1e9, rel=1e-3)  # linear interpolation, 100 points a decade


def test_q_full_precision_not_printed_digits(rlc):
    f, y = spiral.read_y11(rlc / "t_2g4.raw")
    assert spiral.q_at(f, y) == pytest.approx(q_by_hand(F_Q), rel=1e-9)


# ---------------------------------------------------------------- M2 just inside, just outside


def test_resonance_just_inside_the_sweep(tmp_path, capsys):
    run = write_raws(tmp_path, RLC, f"lin 2000 1g {F0 * 1.0005!r}")
    code, figs, _ = post(run, capsys)
    assert code == 0 and figs["srf_ghz"] == pytest.approx(F0 / 1e9, rel=1e-4)


def test_resonance_just_outside_the_sweep(tmp_path, capsys):
    run = write_raws(tmp_path, RLC, f"lin 2000 1g {F0 * 0.9995!r}")
    fails(run, capsys, "no self-resonance in the sweep")


# ---------------------------------------------------------------- M3 the first of two


def test_first_of_two_resonances(tmp_path, capsys):
    # a series L2-C2 branch across the port: Im(Y11) crosses from - to + twice in the sweep
    two = RLC + "L2 la n2 5e-09\nC2 n2 0 2e-14\n"
    run = write_raws(tmp_path, two, "dec 100 0.1g 100g")
    code, figs, _ = post(run, capsys)
    f, y = spiral.read_y11(run / "t_sweep.raw")
    up = [k for k in range(len(f) - 1) if y[k].imag < 0 <= y[k + 1].imag]
    assert len(up) == 2 and f[up[1]] > 1.5 * f[up[0]]  # about 11 and 18.6 GHz
    assert code == 0 and figs["srf_ghz"] * 1e9 == pytest.approx(f[up[0]], rel=0.03)
    assert figs["srf_ghz"] * 1e9 < f[up[1]]


# ---------------------------------------------------------------- M4 refusals


def test_missing_raw_fails(tmp_path, capsys):
    err = fails(tmp_path, capsys, "raw file missing")
    assert str(tmp_path / "t_sweep.raw") in err


def test_missing_point_file_fails(rlc, tmp_path, capsys):
    (tmp_path / "t_sweep.raw").write_bytes((rlc / "t_sweep.raw").read_bytes())
    fails(tmp_path, capsys, f"{tmp_path / 't_2g4.raw'}: raw file missing")


def test_garbled_raw_fails(rlc, tmp_path, capsys):
    data = (rlc / "t_sweep.raw").read_bytes().replace(b"Flags: complex", b"Flags: cmplex!", 1)
    (tmp_path / "t_sweep.raw").write_bytes(data)
    (tmp_path / "t_2g4.raw").write_bytes((rlc / "t_2g4.raw").read_bytes())
    fails(tmp_path, capsys, "garbled raw header")


def test_cut_raw_fails(rlc, tmp_path, capsys):
    data = (rlc / "t_sweep.raw").read_bytes()
    (tmp_path / "t_sweep.raw").write_bytes(data[: len(data) - 16])  # the last point's y11 gone
    (tmp_path / "t_2g4.raw").write_bytes((rlc / "t_2g4.raw").read_bytes())
    fails(tmp_path, capsys, "raw file cut short")


def test_empty_raw_fails(rlc, tmp_path, capsys):
    (tmp_path / "t_sweep.raw").write_bytes(b"")
    (tmp_path / "t_2g4.raw").write_bytes((rlc / "t_2g4.raw").read_bytes())
    fails(tmp_path, capsys, "raw file empty")


def test_sweep_starting_capacitive_fails(tmp_path, capsys):
    run = write_raws(tmp_path, RLC, "dec 100 20g 100g")
    fails(run, capsys, "is not inductive")


def test_point_file_off_2g4_fails(tmp_path, capsys):
    run = write_raws(tmp_path, RLC, "dec 100 0.1g 100g", f_point=2.5e9)
    fails(run, capsys, "holds 1 point(s) at 2.5e+09 Hz; one at 2.4e+09 Hz wanted")


def test_negative_re_y11_fails(tmp_path, capsys):
    run = write_raws(tmp_path, RLC.replace(f"R1 la n1 {R!r}", "R1 la n1 -3.0"), "dec 100 0.1g 100g")
    fails(run, capsys, "is not above zero: no Q")


def test_raw_without_y11_fails(tmp_path, capsys):
    run = write_raws(tmp_path, RLC, "dec 100 0.1g 100g")
    deck = (run / "deck.sp").read_text().replace("write t_sweep.raw y11", "write t_sweep.raw v(la)")
    (run / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, env={**os.environ, "HOME": str(run)})
    fails(run, capsys, "no vector y11")


def test_no_signoff_dir_fails(capsys):
    assert spiral.main(["t"], env={}) == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_DIR is not set" in out.err


def test_bad_usage():
    assert spiral.main([], env={}) == 2
    assert spiral.main(["../x"], env={}) == 2


def test_figure_refuses_nan():
    assert figure("q_2g4", 6.072471) == "q_2g4 = 6.07247"
    with pytest.raises(MeasureError):
        figure("q_2g4", float("nan"))


# ---------------------------------------------------------------- M5 each bench against a second simulation


def benches():
    """The spiral benches: the decks of signoff/spirals.toml's [[bench]] entries, with their cell."""
    import tomllib
    conf = tomllib.loads((ROOT / "signoff" / "spirals.toml").read_text())
    out = []
    for deck in sorted(ROOT / b["deck"] for b in conf["bench"]):
        m = re.search(r"^Xdut\s+(.*)\s+(\w+)\s*$", deck.read_text(), re.M)
        assert m, f"{deck}: no Xdut line"
        out.append((deck.stem, m.group(2)))
    assert out
    return out


@pytest.mark.parametrize("bench, cell", benches())
def test_bench_against_y_by_ac(bench, cell, tmp_path, capsys):
    from test_pex import project  # the cell built from source in a root of its own

    root = project(tmp_path / "root", cell)
    extracted = pex.extract_cell(cell, root)
    p = pex.paths(cell, root)
    sch = pex.read_schematic(p["schematic"].read_text(), cell, p["schematic"])
    pi = pex.pi_of(pex._model.load_record(p["record"]))
    lib = tmp_path / "series_library.spice"
    lib.write_text(n.series_library([pi]))
    # as signoff runs a deck: its title, .temp, the include and the cells, then the deck's lines
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n")
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    (run / "run.sp").write_text(f"* {bench} at 27 C\n.temp 27\n{n.kit_res_line()}\n.include {lib}\n"
                                f".include {extracted}\n{body}")
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                         env={**os.environ, "HOME": str(run), "OMP_NUM_THREADS": "1"})
    assert sim.returncode == 0, sim.stdout + sim.stderr
    code, figs, err = post(run, capsys, bench)
    assert code == 0, err
    # second simulation: y_by_ac's Y11 is the same one-port (port 2 shorted, LC open, VSS grounded)
    roles = tuple({"LA": "1", "LB": "2", "LC": "open", "VSS": "gnd"}[q] for q in sch["ports"])
    text = n.kit_res_line() + "\n" + lib.read_text() + "\n" + extracted.read_text()
    f, y = x.y_by_ac(text, cell, roles, ("dec", 100, 1e8, 1e11))
    assert figs["srf_ghz"] == pytest.approx(x.srf(f, y) / 1e9, rel=1e-5)
    fq, yq = x.y_by_ac(text, cell, roles, F_Q)
    assert figs["q_2g4"] == pytest.approx(float(x.q(yq)[0]), rel=1e-5)
    assert 5.5 < figs["srf_ghz"] < 100 and 1 < figs["q_2g4"] < 20


# ---------------------------------------------------------------- M6 no figure where there is none
# C across the R-L for a self-resonance of about 2.39 and 2.41 GHz (w0^2 = 1 / (L C) - R^2 / L^2)


def c_for(f0):
    return 1 / (L * ((2 * math.pi * f0) ** 2 + R ** 2 / L ** 2))


def test_self_resonance_just_above_2g4_gives_q(tmp_path, capsys):
    run = write_raws(tmp_path, RLC.replace(f"C1 la 0 {C!r}", f"C1 la 0 {c_for(2.41e9)!r}"), "dec 100 0.1g 100g")
    code, figs, err = post(run, capsys)
    assert code == 0, err
    assert figs["srf_ghz"] == pytest.approx(2.41, rel=1e-3) and 0 < figs["q_2g4"] < 1


def test_self_resonance_just_below_2g4_gives_no_q(tmp_path, capsys):
    run = write_raws(tmp_path, RLC.replace(f"C1 la 0 {C!r}", f"C1 la 0 {c_for(2.39e9)!r}"), "dec 100 0.1g 100g")
    fails(run, capsys, "at or below 2.4 GHz: above self-resonance at 2.4 GHz, no Q")


def test_capacitive_point_of_another_cell_gives_no_q(rlc, tmp_path, capsys):
    """An inductive sweep paired with the point file of a coil already capacitive at 2.4 GHz
    (self-resonance 1.81 GHz): no Q, never a negative one."""
    other = write_raws(tmp_path / "other", RLC.replace(f"C1 la 0 {C!r}", f"C1 la 0 {c_for(1.81e9)!r}"),
                       "dec 100 0.1g 100g")
    run = tmp_path / "run"
    run.mkdir()
    (run / "t_sweep.raw").write_bytes((rlc / "t_sweep.raw").read_bytes())
    (run / "t_2g4.raw").write_bytes((other / "t_2g4.raw").read_bytes())
    fails(run, capsys, "is not inductive (negative): above self-resonance, no Q")


@pytest.mark.parametrize("l2, ok", [(L * 1.005, True), (L * 1.02, False), (L / 1.02, False)])
def test_point_file_must_be_the_sweeps(rlc, tmp_path, capsys, l2, ok):
    """The point file of a coil 0.5 % higher in L stays within AGREE (1 %) of the sweep; 2 % higher or
    lower is another coil's file and is refused."""
    other = write_raws(tmp_path / "other", RLC.replace(f"L1 n1 0 {L!r}", f"L1 n1 0 {l2!r}"), "dec 100 0.1g 100g")
    run = tmp_path / "run"
    run.mkdir()
    (run / "t_sweep.raw").write_bytes((rlc / "t_sweep.raw").read_bytes())
    (run / "t_2g4.raw").write_bytes((other / "t_2g4.raw").read_bytes())
    if ok:
        code, figs, err = post(run, capsys)
        assert code == 0, err
    else:
        fails(run, capsys, "not the same run's pair of files")


def test_sweep_read_at_2g4_by_hand(rlc):
    """Between the sweep's points around 2.4 GHz, linear in log f; on the RLC the reading is within
    1e-4 of the point file's Y11 (the AGREE bound is 1e-2)."""
    f, y = spiral.read_y11(rlc / "t_sweep.raw")
    k = int(np.searchsorted(f, F_Q))
    t = math.log(F_Q / f[k - 1]) / math.log(f[k] / f[k - 1])
    assert spiral.sweep_at(f, y) == pytest.approx(y[k - 1] + t * (y[k] - y[k - 1]), rel=1e-15)
    fq, yq = spiral.read_y11(rlc / "t_2g4.raw")
    assert abs(spiral.sweep_at(f, y) - yq[0]) / abs(yq[0]) < 1e-4
    with pytest.raises(MeasureError, match="does not hold"):
        spiral.sweep_at(f[:10], y[:10])
