"""kimcoil's Rs form (kimcoil.model.rs_ladders, via_ladders), the corners (process specification
extremes), the netlists of the ladder in every analysis, the series library keyed on the kit's
res corner, and the Touchstone writer (architecture sec. 6, 6a, 8).

Second computations: ngspice .op, .tran, .ac, .noise and .sp of the netlists against the closed
form (kimcoil.model.y_matrix) and against hand figures."""

import copy
import json
import math

import numpy as np
import pytest

from kimcoil import extract as x
from kimcoil import model, netlist as n, stack as _stack
from kimcoil.model import ModelError, pi_elements

K_B = 1.380649e-23


@pytest.fixture(scope="module")
def st():
    return _stack.load()


@pytest.fixture(scope="module")
def rec(built):
    return json.loads(json.dumps(built[2]))


@pytest.fixture(scope="module")
def pis(rec, st):
    g = rec["geometry"]
    deck = model.record_deck(rec)
    return {c: pi_elements(g, st, cell="spiral_sym", shield=True, deck=deck, corner=c) for c in ("tt", "ss", "ff")}


# ---------------------------------------------------------------- vias, corners, TC1


def test_via_resistance_by_hand(rec, st, pis):
    """spiral_sym: the six TopVia2 landings of the path (the tap's two are not on it), 1.1 ohm a cut
    (ITF): sum of 1.1 / cuts."""
    path = [v for v in rec["geometry"]["vias"] if v["path"]]
    assert len(path) == 6 and all(v["layer"] == "TopVia2" for v in path)
    hand = sum(1.1 / v["cuts"] for v in path)
    (via,) = [lad for lad in pis["tt"].ladders if lad.layer == "TopVia2"]
    assert via.r0 == pytest.approx(hand, rel=1e-12)
    assert 0.09 < hand < 0.12  # 6 x 1.1 / 64 = 0.103 ohm
    assert via.k_wcs == pytest.approx(2.2 / 1.1) and via.k_bcs == pytest.approx(0.5 / 1.1)


def test_dc_resistance_is_squares_times_sheet_plus_vias(pis):
    pi = pis["tt"]
    squares = {p.layer: p.squares for p in pi.rs_parts}
    hand = squares["TopMetal2"] * 0.011 + squares["TopMetal1"] * 0.018
    vias = sum(lad.r0 for lad in pi.ladders if lad.layer == "TopVia2")
    assert pi.rs(0.0) == pytest.approx(hand + vias, rel=1e-9)


@pytest.mark.parametrize("corner, t, k2, k1", [("ss", 85.0, 14.5 / 11, 21 / 18), ("ff", -40.0, 7.5 / 11, 15 / 18)])
def test_corner_sheet_resistance_and_tc1_at_dc(pis, corner, t, k2, k1):
    """Process specification sec. 2.13: RSTM2 7.5 / 11 / 14.5, RSTM1 15 / 18 / 21 mohm/sq,
    TC1RSTM2 3800 ppm/K, TC1RSTM1 3700 ppm/K; vias (sec. 2.14) at their extreme, no TC1."""
    pi = pis[corner]
    sq = {p.layer: p.squares for p in pi.rs_parts}
    kv = {"ss": 2.2 / 1.1, "ff": 0.5 / 1.1}[corner]
    vias = sum(lad.r0 for lad in pi.ladders if lad.layer == "TopVia2")
    hand = (sq["TopMetal2"] * 0.011 * k2 * (1 + 3.8e-3 * (t - 27)) + sq["TopMetal1"] * 0.018 * k1 * (1 + 3.7e-3 * (t - 27))
            + vias * kv)
    assert pi.rs(0.0, t) == pytest.approx(hand, rel=1e-9)


def test_corners_order_r_and_c(pis):
    f = 2.4e9
    assert pis["ff"].rs(f) < pis["tt"].rs(f) < pis["ss"].rs(f)
    for attr in ("cs_f", "cox_f", "csub_f"):
        assert getattr(pis["ff"], attr) < getattr(pis["tt"], attr) < getattr(pis["ss"], attr)
    assert pis["ss"].ls_h == pis["tt"].ls_h == pis["ff"].ls_h


def test_cap_corner_of_the_topmetal_gap_is_the_specs_ratio(st):
    """The TopMetal1-TopMetal2 gap is one gap of sec. 2.17 (CATOPMET2 10 / 13 / 16 aF/um^2): its
    factor is the ratio itself."""
    z0, z1 = st.conductor("TopMetal1").z_top_um, st.conductor("TopMetal2").z_bottom_um
    assert model.cap_factor(st, z0, z1, "wcs") == pytest.approx(16 / 13, rel=1e-12)
    assert model.cap_factor(st, z0, z1, "bcs") == pytest.approx(10 / 13, rel=1e-12)
    assert model.cap_factor(st, z0, z1, "typ") == 1.0


def test_cap_corner_of_a_layered_range_by_hand(st):
    """TopMetal2 to Metal1's top: slices in series; the gaps scale by target / extreme, the slices
    beside TopMetal1 and Metal2..Metal5 (no gap figure) do not. Hand sum of t / er."""
    z_lo, z_hi = st.conductor("Metal1").z_top_um, st.conductor("TopMetal2").z_bottom_um
    gaps = {("TopMetal1", "TopMetal2"): 13 / 16, ("Metal5", "TopMetal1"): 42.5 / 49,
            ("Metal4", "Metal5"): 68 / 82, ("Metal3", "Metal4"): 68 / 82, ("Metal2", "Metal3"): 68 / 82,
            ("Metal1", "Metal2"): 68 / 82}
    typ = corner = 0.0
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for lo, hi in zip(metals, metals[1:]):
        t = st.conductor(hi).z_bottom_um - st.conductor(lo).z_top_um
        typ += t / 4.1
        corner += t / 4.1 * gaps[(lo, hi)]
        if hi != "TopMetal2":
            tm = st.conductor(hi).thickness_um
            typ += tm / 4.1
            corner += tm / 4.1
    assert model.cap_factor(st, z_lo, z_hi, "wcs") == pytest.approx(typ / corner, rel=1e-9)


def test_unknown_corner_and_form_fail(rec, st):
    g = rec["geometry"]
    with pytest.raises(ModelError, match="corner 'nokit'"):
        pi_elements(g, st, cell="c", shield=False, corner="nokit")
    with pytest.raises(ModelError, match="rs_form 'eq2-13'"):
        pi_elements(g, st, cell="c", shield=False, rs_form="eq2-13")


@pytest.mark.parametrize("edit, match", [
    (lambda g: g.pop("vias"), "geometry.vias is missing"),
    (lambda g: g["vias"][0].update(cuts=0), r"cuts = 0 is not a whole number"),
    (lambda g: g["vias"][0].update(cuts="64"), r"cuts = '64'"),
    (lambda g: g["vias"][0].update(path="yes"), "path = 'yes'"),
    (lambda g: g["vias"][0].update(layer="Via9"), "'Via9' is no VIA"),
    (lambda g: g["vias"][0].pop("layer"), r"vias\[0\].layer is missing"),
])
def test_garbled_vias_fail(rec, st, edit, match):
    g = copy.deepcopy(rec["geometry"])
    edit(g)
    with pytest.raises(ModelError, match=match):
        pi_elements(g, st, cell="c", shield=False)


def test_eq212_needs_no_vias_and_keeps_its_form(rec, st):
    g = copy.deepcopy(rec["geometry"])
    g.pop("vias")
    pi = pi_elements(g, st, cell="c", shield=False, rs_form="eq2-12")
    assert pi.rs_form == "eq2-12" and not pi.ladders
    assert pi.rs(2.4e9) == pytest.approx(sum(p.rs(2.4e9) for p in pi.rs_parts), rel=1e-15)


def test_kimcoil_form_is_below_eq212_at_the_tank_frequency(pis, rec, st):
    """Eq. 2-12 carries the current in one skin layer (1.5 um of the 3 um TopMetal2 at 2.4 GHz);
    the solve lets it crowd to both faces and the edges: less R at 2.4 GHz, more at DC (vias)."""
    eq = pi_elements(rec["geometry"], st, cell="c", shield=True, rs_form="eq2-12")
    assert pis["tt"].rs(2.4e9) < 0.85 * eq.rs(2.4e9)
    assert pis["tt"].rs(0.0) > eq.rs(0.0)
    # L falls with f as R rises (internal inductance and proximity)
    assert pis["tt"].l_series(5e9) < pis["tt"].l_series(1e9) < pis["tt"].ls_h


# ---------------------------------------------------------------- netlists of the ladder


F_AC = ("dec", 10, 1e8, 2e10)


@pytest.mark.parametrize("corner, temp", [("tt", 27.0), ("ss", 85.0), ("ff", -40.0)])
def test_pi_subckt_ac_is_the_closed_form(pis, corner, temp):
    pi = pis[corner]
    f, y = x.y_by_ac(n.pi_subckt(pi), "spiral_sym_pi", x.CENTRE_TAP, F_AC, temp_c=temp)
    assert np.max(np.abs(y - model.y_matrix(pi, f, temp)) / np.abs(y)) < 1e-8


def _deck(pi, body):
    return f"* ladder test\n{n.pi_subckt(pi)}\nX1 a lc b 0 {pi.cell}_pi\n{body}"


def test_ladder_holds_in_op_and_tran(pis, tmp_path):
    """.op: the DC resistance; .tran: a 2.4 GHz sine's current amplitude gives |Z| at 2.4 GHz
    (LC open, B grounded, LB grounded: Z = 1/Y11), within 0.5 % of the closed form."""
    import subprocess

    pi = pis["tt"]
    f0 = 2.4e9
    body = ("Va a 0 dc 1m sin(0 1m 2.4g)\nVb b 0 dc 0\n.options reltol=1e-6\n.control\nset num_threads=1\n"
            "op\nprint -1m/i(va)\ntran 2p 20n 15n\nmeas tran imax max i(va)\nmeas tran imin min i(va)\n"
            "print imax imin\n.endc\n.end\n")
    (tmp_path / "t.sp").write_text(_deck(pi, body))
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    vals = dict(line.replace(" ", "").split("=", 1) for line in out.stdout.splitlines()
                if "=" in line and line.split("=")[0].strip() in ("-1m/i(va)", "imax", "imin"))
    # .op: DC through the series branch only (the shunt is open at DC)
    assert float(vals["-1m/i(va)"]) == pytest.approx(pi.rs(0.0), rel=1e-6)
    amp = (float(vals["imax"]) - float(vals["imin"])) / 2
    y11 = model.y_matrix(pi, [f0])[0, 0, 0]
    assert amp == pytest.approx(1e-3 * abs(y11), rel=0.005)


def test_ladder_noise_is_4ktr(pis):
    """Thermal noise of the plain-R ladder: the port's output noise is 4kT Re(Z) with Z the port's
    impedance (port 2 grounded), at 2.4 GHz and 27 C."""
    pi = pis["tt"]
    f0 = 2.4e9
    v = x.onoise_by_port(n.pi_subckt(pi), "spiral_sym_pi", x.CENTRE_TAP, f0)
    y = model.y_matrix(pi, [f0])[0]
    z = 1 / y[0, 0]
    assert v**2 == pytest.approx(4 * K_B * 300.15 * z.real, rel=1e-3)


def test_touchstone_equals_ngspice_sp(pis, tmp_path):
    """Second simulation: the Touchstone file written through scikit-rf against ngspice's .sp of
    the pi subcircuit, 50 ohm, at 1, 2.4 and 5 GHz."""
    import skrf

    pi = pis["tt"]
    path = model.write_s2p(pi, tmp_path / "sym.s2p")
    net = skrf.Network(str(path))
    f, s = x.s_by_sp(n.pi_subckt(pi), "spiral_sym_pi", x.CENTRE_TAP, ("lin", 200, 1e8, 2e10))
    assert np.allclose(f, net.f, rtol=1e-9)
    assert np.max(np.abs(net.s - s)) < 1e-6
    # on the file's own grid: the same S from the closed form, and R at 2.4 GHz back from S
    sw = model.network(pi, [2.4e9])
    y = x.s_to_y(sw.s, 50.0)
    w = 2 * math.pi * 2.4e9
    assert (1 / (-y[0, 0, 1] - 1j * w * pi.cs_f)).real == pytest.approx(pi.rs(2.4e9), rel=1e-9)
    assert path.read_text().startswith("! spiral_sym: two-port S of kimcoil's pi model")


def test_touchstone_writer_refuses_a_wrong_suffix(pis, tmp_path):
    with pytest.raises(ModelError, match=r"ends in \.s2p"):
        model.write_s2p(pis["tt"], tmp_path / "sym.s1p")
    assert not list(tmp_path.iterdir())


def test_cli_writes_s2p(built, tmp_path, capsys):
    path = tmp_path / "spiral_sym.json"
    path.write_text(json.dumps(built[2]))
    out = tmp_path / "sym.s2p"
    assert model.main([str(path), "--s2p", str(out)]) == 0
    assert out.exists() and "wrote" in capsys.readouterr().out
    assert model.main([str(path), "--s2p", str(tmp_path / "bad.txt")]) == 1
    assert "ends in .s2p" in capsys.readouterr().err


# ---------------------------------------------------------------- series library and the kit's res corner


def _ext(lib, pi, rsh):
    w, s, d, nr = pi.deck
    head = "" if rsh is None else f".param rsh_rsil={rsh}\n"
    return (f"{head}{lib}\n.subckt ext LA LC LB B\nXL1 LA LC LB B inductor3 w={w}u s={s}u d={d}u nr_r={nr}\n"
            f"{n.shunt_lines(pi, {'LA': 'LA', 'LB': 'LB', 'B': 'B'}, 'L1')}.ends ext\n")


@pytest.mark.parametrize("corner, rsh, temp", [("tt", 7.0, 27.0), ("ss", 7.98, 85.0), ("ff", 6.02, -40.0)])
def test_series_library_follows_the_kits_res_corner(pis, corner, rsh, temp):
    """The library written from the typical pi reads the res corner from the kit's cornerRES
    rsh_rsil: its series branch equals the corner's pi (the shunt lines stay typical)."""
    lib = n.series_library([pis["tt"]])
    f, y = x.y_by_ac(_ext(lib, pis["tt"], rsh), "ext", x.CENTRE_TAP, 2.4e9, temp_c=temp)
    zs = -1 / y[0, 0, 1] - 0  # Cs is typical in both; compare the series R through Y12 with Cs removed
    w = 2 * math.pi * 2.4e9
    r = (1 / (-y[0, 0, 1] - 1j * w * pis["tt"].cs_f)).real
    assert r == pytest.approx(pis[corner].rs(2.4e9, temp), rel=1e-6)
    assert zs is not None


@pytest.mark.parametrize("rsh", [7.5, 7.980002, 7.0 - 2e-6, None])
def test_series_library_stops_without_a_known_res_corner(pis, rsh):
    """Just past the 1e-6 window around the kit's values, another value, or no cornerRES at all:
    ngspice stops (1/0), never a default."""
    lib = n.series_library([pis["tt"]])
    with pytest.raises(x.ExtractError):
        x.y_by_ac(_ext(lib, pis["tt"], rsh), "ext", x.CENTRE_TAP, 2.4e9)


def test_series_library_refuses_mixed_forms(pis, rec, st):
    eq = pi_elements(rec["geometry"], st, cell="other", shield=True, rs_form="eq2-12",
                     deck=(15.0, 2.0, 60.0, 4))
    with pytest.raises(n.NetlistError, match="mix Rs forms"):
        n.series_library([pis["tt"], eq])


def test_kit_res_line_refuses_an_unknown_corner():
    assert n.kit_res_line("wcs").startswith(".param rsh_rsil=7.98")
    with pytest.raises(n.NetlistError, match="nokit"):
        n.kit_res_line("nokit")


# ---------------------------------------------------------------- limits of the stretch solve


def _two_strips(gap_um, w=10.0, length=100.0):
    """Two parallel TopMetal2 segments, w wide, gap_um apart edge to edge, same sense."""
    pitch = w + gap_um
    return [model._Seg(0, "TopMetal2", (0.0, 0.0), (length, 0.0), w, 0.0, 1.0),
            model._Seg(1, "TopMetal2", (0.0, pitch), (length, pitch), w, length, 1.0)]


@pytest.mark.parametrize("reach, counted", [(12.0 + 1e-6, True), (12.0 - 1e-3, False)])
def test_neighbour_just_inside_and_just_past_the_reach(reach, counted):
    """Centre lines 12 um apart: a reach of 12 um counts the neighbour, 11.999 um does not."""
    (parts_a, parts_b) = model._stretch_sections(_two_strips(2.0), reach)
    assert all(len(strips) == (2 if counted else 1) for _, strips, _ in parts_a)
    assert sum(length for length, _, _ in parts_a) == pytest.approx(100.0)


def test_a_touching_segment_is_the_same_conductor():
    """Edge gap 0 (a joint): not a neighbour; opposite senses are read from the direction."""
    (parts_a, _) = model._stretch_sections(_two_strips(0.0), 50.0)
    assert all(len(strips) == 1 for _, strips, _ in parts_a)
    segs = _two_strips(3.0)
    segs[1] = model._Seg(1, "TopMetal2", (100.0, 13.0), (0.0, 13.0), 10.0, 100.0, 1.0)
    (parts_a, _) = model._stretch_sections(segs, 50.0)
    assert [senses for _, _, senses in parts_a] == [[1.0, -1.0]]


def test_stretches_cut_where_a_neighbour_ends():
    segs = _two_strips(3.0)
    segs[1] = model._Seg(1, "TopMetal2", (30.0, 13.0), (70.0, 13.0), 10.0, 100.0, 1.0)
    (parts_a, parts_b) = model._stretch_sections(segs, 50.0)
    assert [(round(length, 9), len(strips)) for length, strips, _ in parts_a] == [(30.0, 1), (40.0, 2), (30.0, 1)]
    assert [(round(length, 9), len(strips)) for length, strips, _ in parts_b] == [(40.0, 2)]
