"""kimcoil.model: the pi elements of a spiral (architecture sec. 6), and the derivations behind
doc/thesis-errata.rst (the test_errata_* functions; the pi of thesis fig. 10/20, eq. 3-10).

Hand figures are from the kit ITF ($PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf),
heights per design review R12, and the kit's resistors_mod.lib (.subckt Rparasitic, TC1).
"""

import copy
import json
import math
import pathlib

import numpy as np
import pytest
from scipy import integrate
from scipy.special import ellipk

from kimcoil import KimcoilError, formulas
from kimcoil.model import (EPS0, EPS_SI, MU0, RHO_SI_OHM_M, ModelError, c_per_length, check_geometry,
                           cox_per_port, cs_overlap, crossings, kit_tc1, load_record, main, pair_weight,
                           pi_elements, rs_parts, shield_elements, substrate_per_port, turn_pairs)
from kimcoil.stack import load

CASES = pathlib.Path(__file__).parent / "cases" / "model"
EPS0_AF_PER_UM = 8.8541878128  # aF/um


@pytest.fixture(scope="module")
def stack():
    return load()


def seg(layer, x0, y0, x1, y1, w=8.0):
    return {"layer": layer, "x0": x0, "y0": y0, "x1": x1, "y1": y1, "w_um": w}


def geom(segments, s_um=2.0, w_um=8.0, d_out_um=100.0, shape="square"):
    return {"shape": shape, "N": 1, "d_out_um": d_out_um, "d_in_um": 0.8 * d_out_um, "w_um": w_um,
            "s_um": s_um, "segments": segments}


ONE = geom([seg("TopMetal2", 0.0, 0.0, 100.0, 0.0)])  # 100 um x 8 um of TopMetal2: 12.5 squares


# --- Rs, eq. 2-12 with rho(T) (design review R4) ---------------------------------------------

def test_tc1_read_from_the_kit_rparasitic():
    assert kit_tc1() == pytest.approx(3.53e-3, rel=1e-12)


def test_rs_at_85c_by_hand(stack):
    (part,) = rs_parts(ONE, stack, kit_tc1())
    # rho_27 = RPSQ x t = 0.011 ohm x 3.0e-6 m = 3.3e-8 ohm m
    # rho_85 = 3.3e-8 (1 + 3.53e-3 x 58) = 3.975642e-8 ohm m
    # delta = sqrt(rho_85 / (pi 2.4e9 mu0)) = 2.048416e-6 m; t / delta = 1.464546
    # 1 - exp(-1.464546) = 0.768817
    # Rs = 12.5 x 3.975642e-8 / (2.048416e-6 x 0.768817) = 0.315556 ohm
    assert part.squares == pytest.approx(12.5)
    assert part.rho27_ohm_m == pytest.approx(3.3e-8)
    assert part.rs(2.4e9, 85.0) == pytest.approx(0.315556, rel=1e-5)


def test_rs_larger_when_hotter_both_orders(stack):
    (part,) = rs_parts(ONE, stack, kit_tc1())
    assert part.rs(2.4e9, 85.0) > part.rs(2.4e9, 27.0)
    assert part.rs(2.4e9, 27.0) < part.rs(2.4e9, 85.0)
    assert part.rs(2.4e9, -40.0) < part.rs(2.4e9, 27.0)


def test_rs_tends_to_dc_at_low_frequency(stack):
    (part,) = rs_parts(ONE, stack, kit_tc1())
    dc = 100e-6 * 3.3e-8 / (8e-6 * 3.0e-6)  # l rho / (w t) = 0.1375 ohm
    assert part.rs(0.0) == pytest.approx(dc, rel=1e-12)
    assert part.rs(1.0) == pytest.approx(dc, rel=1e-4)
    assert part.rs(1.0) < part.rs(1e6) < part.rs(2.4e9)


def test_tc1_override(stack):
    (part,) = rs_parts(ONE, stack, 3.8e-3)
    assert part.tc1 == 3.8e-3


# --- Cox, eq. 2-14 ---------------------------------------------------------------------------

def test_cox_tm2_to_substrate_by_hand(stack):
    # layered oxide under TopMetal2, sum t_i / er_i (um): Trench 0.400/8.85, fox 0.4/3.95,
    # nitride 0.04/6.5, dummyOx 0.64/4.1, ox1..ox5 (0.920 + 3 x 1.03 + 1.34)/4.1, oxTopMetal1 4.8/4.1
    # = 2.784325 um; C/A = 8.8541878 / 2.784325 = 3.180013 aF/um^2
    # Cox per port = 100 x 8 um^2 x 3.180013 / 2 = 1272.005 aF
    assert cox_per_port(ONE, stack) == pytest.approx(1272.005e-18, rel=1e-6)


def test_cox_tm2_to_shield_by_hand(stack):
    # Metal1 top: Trench 0.400 + fox 0.4 + nitride 0.04 + dummyOx 0.64 + Metal1 0.42 = 1.90 um;
    # TopMetal2 bottom 11.63 um; 9.73 um of er 4.1: C/A = 8.8541878 x 4.1 / 9.73 = 3.730953 aF/um^2
    assert cox_per_port(ONE, stack, "Metal1") == pytest.approx(800 * 3.730953e-18 / 2, rel=1e-6)


# --- Cs: eq. 2-13's overlap, and the turn-to-turn pairs --------------------------------------

CROSS = geom([
    seg("TopMetal2", -20.0, 0.0, 20.0, 0.0),  # u 0..40
    seg("TopMetal2", 20.0, 0.0, 20.0, 30.0),  # u 40..70
    seg("TopMetal2", 20.0, 30.0, 0.0, 30.0),  # u 70..90
    seg("TopMetal1", 0.0, 30.0, 0.0, -20.0),  # u 90..140: crosses segment 0 at (0, 0)
])


def test_one_crossing_eq_2_13_by_hand(stack):
    # 8 um x 8 um at right angles: 64 um^2; C/A = eps0 x 4.1 / 2.8 um (oxTopMetal1 4.8 um less
    # TopMetal1's 2.0 um, design review R12) = 12.965061 aF/um^2; 64 x 12.965061 = 829.764 aF
    assert crossings(CROSS) == [(0, 3, pytest.approx(64.0))]
    ov = cs_overlap(CROSS, stack)
    assert ov["n"] == 1
    assert ov["cs_f"] == pytest.approx(829.764e-18, rel=1e-6)
    assert ov["eq213_f"] == pytest.approx(ov["cs_f"])  # N = 1, w^2 = the overlap
    # at the crossing u = 20 on segment 0 and 90 + 30 = 120 on segment 3; L = 140
    assert ov["weighted_f"] == pytest.approx(829.764e-18 * (100 / 140) ** 2, rel=1e-6)


def test_crossing_split_by_a_joint_counts_once(stack):
    # the TopMetal1 run turns into its next segment on top of segment 0: two overlapping pairs of
    # 32 um^2, one crossing of 64 um^2
    g = copy.deepcopy(CROSS)
    g["segments"][3]["y1"] = 0.0
    g["segments"].append(seg("TopMetal1", 0.0, 0.0, 0.0, -20.0))
    assert crossings(g) == [(0, 3, pytest.approx(32.0)), (0, 4, pytest.approx(32.0))]
    ov = cs_overlap(g, stack)
    assert (ov["n"], ov["n_pairs"]) == (1, 2)
    assert ov["cs_f"] == pytest.approx(829.764e-18, rel=1e-6)


def test_via_joint_is_no_crossing(stack):
    # segments 2 and 3 overlap at their common end (a via): not a crossing
    assert all(abs(i - j) > 1 for i, j, _ in crossings(CROSS))


def test_pair_weight_ends():
    L = 1262.0
    assert pair_weight(0.0, 0.0, L) == 0.0
    assert pair_weight(L, L, L) == pytest.approx(1.0)
    assert pair_weight(-L, -L, L) == pytest.approx(1.0)
    assert pair_weight(0.0, L, L) == pytest.approx(1 / 3)


U = geom([
    seg("TopMetal2", 0.0, 0.0, 100.0, 0.0),  # u 0..100
    seg("TopMetal2", 100.0, 0.0, 100.0, 10.0),  # u 100..110
    seg("TopMetal2", 100.0, 10.0, 0.0, 10.0),  # u 110..210, facing segment 0 at 2 um
])


def test_c_per_length_tm2_by_hand(stack):
    # eps_side: oxTopMetal2 beside TopMetal2, 4.1. eps_fringe over w + g/2 = 9 um: below 4.1
    # (oxTopMetal1, ox5, ...), above (0.4 x 6.6 + 5.0 x 1.0 + 3.6 x 1.0) / 9 = 1.248889 (nitTop,
    # air, air beyond the ITF); mean 2.674444
    k = 2.0 / 18.0
    hand = EPS0 * (4.1 * 3.0 / 2.0 + 2.674444 * ellipk(1 - k * k) / ellipk(k * k))
    assert c_per_length(stack, "TopMetal2", 8.0, 2.0) == pytest.approx(hand, rel=1e-6)


def test_u_pair_weighted_by_voltage_difference(stack):
    (p,) = turn_pairs(U, stack, centre_tap=False)
    assert (p["i"], p["j"], p["gap_um"], p["facing_um"]) == (0, 2, pytest.approx(2.0), pytest.approx(100.0))
    # du(t) = (110 + 100 - t) - t = 210 - 2 t: from 210 (du = L) to 10 um
    a, b = 1.0, 10.0 / 210.0
    assert p["weight"] == pytest.approx((a * a + a * b + b * b) / 3)
    assert p["c_pair_f"] == pytest.approx(c_per_length(stack, "TopMetal2", 8.0, 2.0) * 100e-6)
    assert p["c_f"] == pytest.approx(p["c_pair_f"] * p["weight"])


def test_adjacent_gap_limit_just_either_side(stack):
    # limit w + s = 10 um: a pair 9.99 um apart counts, 10.01 um apart does not
    for gap, count in ((9.99, 1), (10.01, 0)):
        y = 8.0 + gap
        g = geom([seg("TopMetal2", 0.0, 0.0, 100.0, 0.0), seg("TopMetal2", 100.0, 0.0, 100.0, y),
                  seg("TopMetal2", 100.0, y, 0.0, y)])
        assert len(turn_pairs(g, stack, centre_tap=False)) == count, gap


def test_conductor_between_screens_the_outer_pair(stack):
    # three parallel runs 10 um apart; with s = 10 the limit is 18 um and runs 0 and 4 (12 um
    # apart) would count, but run 2 lies between them over their whole facing length
    g = geom([seg("TopMetal2", 0.0, 0.0, 100.0, 0.0), seg("TopMetal2", 100.0, 0.0, 100.0, 10.0),
              seg("TopMetal2", 100.0, 10.0, 0.0, 10.0), seg("TopMetal2", 0.0, 10.0, 0.0, 20.0),
              seg("TopMetal2", 0.0, 20.0, 100.0, 20.0)], s_um=10.0)
    assert sorted((p["i"], p["j"]) for p in turn_pairs(g, stack, centre_tap=False)) == [(0, 2), (2, 4)]


def test_other_layer_is_no_neighbour(stack):
    g = copy.deepcopy(U)
    g["segments"][2]["layer"] = "TopMetal1"
    assert turn_pairs(g, stack, centre_tap=False) == []


def test_centre_tap_is_a_mid_voltage_neighbour(built_n2, stack):
    g = built_n2[2]["geometry"]  # the two-turn reference: its tap is drawn direct on TopMetal2
    taps = [p for p in turn_pairs(g, stack, centre_tap=True) if p["tap"]]
    # the two TopMetal2 leads, 28 um beside the tap, du about L / 2: weight about 1/4
    assert len(taps) == 2
    for p in taps:
        assert p["facing_um"] == pytest.approx(28.0)
        assert 0.2 < p["weight"] < 0.25
    assert not [p for p in turn_pairs(g, stack, centre_tap=False) if p["tap"]]


# --- substrate and shield, eq. 2-15 / 2-16 ---------------------------------------------------

def test_substrate_per_port_by_hand():
    csub, rsub = substrate_per_port(ONE)
    # A = 800 um^2 = 8e-10 m^2; h_eff = d_out / 2 = 50 um
    # Rsub = 2 rho h / A = 2 x 0.5 x 50e-6 / 8e-10 = 62500 ohm
    # Csub = A eps0 11.9 / h / 2 = 8e-10 x 8.8541878e-12 x 11.9 / 50e-6 / 2 = 8.429587e-16 F
    assert rsub == pytest.approx(62500.0)
    assert csub == pytest.approx(8.429587e-16, rel=1e-6)
    assert csub * rsub == pytest.approx(RHO_SI_OHM_M * EPS0 * EPS_SI)  # h_eff drops out


@pytest.fixture(scope="module")
def sym_pis(built_n2, stack):
    rec = built_n2[2]  # the two-turn reference, tests/cases/reference/sym_n2.toml
    return {sh: pi_elements(rec["geometry"], stack, cell=rec["cell"], shield=sh) for sh in (False, True)}


def test_shield_raises_cox_and_lowers_rsub(sym_pis):
    bare, shielded = sym_pis[False], sym_pis[True]
    assert shielded.cox_f > bare.cox_f
    assert shielded.rsub_ohm < bare.rsub_ohm
    assert bare.rsub_ohm > shielded.rsub_ohm


def test_shield_figures(built, stack):
    sh = shield_elements(built[2]["geometry"], stack)
    assert sh["n_combs"] == 16
    assert sh["rsub_ohm"] == pytest.approx(2 * (sh["r_combs_ohm"] + sh["r_tie_ohm"]))
    assert sh["rsub_diff_ohm"] < sh["rsub_ohm"]
    # Metal1 area below the octagon of apothem 106 um (8 a^2 tan 22.5 deg = 37 234 um^2)
    assert 0.5 * 37234 < sh["area_um2"] < 37234
    assert sh["csub_f"] == pytest.approx(sh["area_um2"] * stack.cap_per_area("Metal1") * 1e-18 / 2)


def _box(x0, y0, x1, y1):
    return [[x0, y0], [x1, y0], [x1, y1], [x0, y1]]


def small_shield(v_p0, v_first=False):
    """Two combs of two fingers (1 um, slot 1, spine 1, apothem 50 um): one along x with inner
    ends at 10 and 20 um, one along y with inner ends at v_p0 and 30 um; Metal1 (0.110 ohm/sq)."""
    h = [{"dir": [1, 0], "poly_um": _box(10, 0, 50, 1)}, {"dir": [1, 0], "poly_um": _box(20, 2, 50, 3)}]
    v = [{"dir": [0, 1], "poly_um": _box(0, v_p0, 1, 50)}, {"dir": [0, 1], "poly_um": _box(2, 30, 3, 50)}]
    g = copy.deepcopy(ONE)  # d_out 100, d_in 80: r_b = 45 um
    g["shield"] = {"layer": "Metal1", "apothem_um": 50.0, "finger_um": 1.0, "slot_um": 1.0, "spine_um": 1.0,
                   "hub_half_um": 2.0, "hub_cut_um": 3.0, "ground_strap_um": [0.0, 50.0, 1.0, 52.0],
                   "fingers_one_octant": v + h if v_first else h + v}
    return g


@pytest.mark.parametrize("v_first", [False, True])
def test_shield_tie_takes_the_longer_staircase_both_orders(stack, v_first):
    # staircase to the outline, squares: along x, (20 - 10) + 2 (spine: finger + slot over spine)
    # + (50 - 20) = 42; along y from 5, (30 - 5) + 2 + 20 = 47; from 15, 15 + 2 + 20 = 37.
    # strap 2 um x 1 um: 2 squares. R_tie = 0.110 x (longer + 2)
    for v_p0, longer in ((5.0, 47), (15.0, 42)):
        sh = shield_elements(small_shield(v_p0, v_first), stack)
        assert sh["r_tie_ohm"] == pytest.approx(0.110 * (longer + 2)), v_p0


def test_shield_combs_and_area_by_hand(stack):
    sh = shield_elements(small_shield(5.0), stack)
    # comb along x: fingers 0.11 (45 - 10 + 45 - 20) / 2^2 = 1.65; step 0.11 x 12 x (1/2)^2 = 0.33
    # comb along y: 0.11 (40 + 15) / 4 = 1.5125; step 0.11 x 27 / 4 = 0.7425
    # 16 combs, 8 of each, equal shares: 8 (1.98 + 2.255) / 16^2 = 0.13234 ohm
    assert sh["r_combs_ohm"] == pytest.approx(8 * (1.98 + 2.255) / 256)
    assert sh["rsub_ohm"] == pytest.approx(2 * (8 * (1.98 + 2.255) / 256 + 0.110 * 49))
    # Metal1: 8 x (40 + 30 + 45 + 20) fingers + 8 x 2 spines x 1 x 1 + hub 4 x 4 - 2 x 1 + strap 2
    assert sh["area_um2"] == pytest.approx(8 * 135 + 16 + 14 + 2)


def test_shield_wanted_but_not_drawn(stack):
    with pytest.raises(ModelError, match=r"geometry\.shield"):
        pi_elements(ONE, stack, cell="case", shield=True)


def test_shield_without_finger_width(built, stack):
    g = copy.deepcopy(built[2]["geometry"])
    del g["shield"]["finger_um"]
    with pytest.raises(ModelError, match=r"geometry\.shield\.finger_um is missing"):
        shield_elements(g, stack)


# --- Ls (kimcoil.formulas) and the whole pi --------------------------------------------------

def test_ls_is_greenhouse_over_every_segment(built_n2, stack, sym_pis):
    segs = built_n2[2]["geometry"]["segments"]
    assert sym_pis[False].ls_h == pytest.approx(formulas.greenhouse(segs, stack), rel=1e-12)
    assert sym_pis[True].ls_h == sym_pis[False].ls_h


def test_pi_fields(sym_pis, built_n2):
    pi = sym_pis[False]
    assert pi.centre_tap and not pi.shield
    assert [p.layer for p in pi.rs_parts] == ["TopMetal1", "TopMetal2"]
    n = pi.notes
    assert pi.cs_f == pytest.approx(n["cs_overlap_f"] + n["cs_turn_f"])
    assert n["n_crossings"] == 1
    assert n["length_um"] == pytest.approx(built_n2[2]["geometry"]["length_um"], abs=1e-3)
    # process specification, sec. 2.13: TC1RSTM1 3700 ppm/K, TC1RSTM2 3800 ppm/K
    assert n["tc1_per_k"] == {"TopMetal1": pytest.approx(3.7e-3), "TopMetal2": pytest.approx(3.8e-3)}
    assert [p.tc1 for p in pi.rs_parts] == [pytest.approx(3.7e-3), pytest.approx(3.8e-3)]


def test_cli_prints_the_elements(built, tmp_path, capsys):
    path = tmp_path / "spiral_sym.json"
    path.write_text(json.dumps(built[2]))
    assert main([str(path), "--no-shield"]) == 0
    out = capsys.readouterr().out
    for word in ("Ls", "nH", "Rs", "ohm", "Cs", "fF", "Cox", "Csub", "Rsub", "shield: no"):
        assert word in out


# --- garbled inputs --------------------------------------------------------------------------

def test_missing_record_file(tmp_path):
    with pytest.raises(ModelError, match="not found: .*nothere.json"):
        load_record(tmp_path / "nothere.json")


def test_cli_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothere.json")]) == 1
    assert "nothere.json" in capsys.readouterr().err


@pytest.mark.parametrize("case, field", [
    ("bad_json.json", "not JSON"),
    ("missing_n.json", r"geometry\.N is missing"),
    ("string_coord.json", r"geometry\.segments\[0\]\.x0 = '0\.0' is not a number"),
    ("three_numbers.json", r"geometry\.segments\[0\]\.y1 is missing"),
    ("no_width.json", r"geometry\.segments\[0\]\.w_um is missing"),
])
def test_garbled_record(case, field):
    with pytest.raises(ModelError, match=field) as err:
        load_record(CASES / case)
    assert case in str(err.value)
    assert isinstance(err.value, KimcoilError)


def test_unknown_layer(stack):
    g = copy.deepcopy(ONE)
    g["segments"][0]["layer"] = "Metal9"
    with pytest.raises(ModelError, match=r"segments\[0\]\.layer: layer 'Metal9'"):
        pi_elements(g, stack, cell="case", shield=False, tc1=3.53e-3)


def test_length_disagrees_with_segments():
    g = copy.deepcopy(ONE)
    g["length_um"] = 101.0
    with pytest.raises(ModelError, match=r"length_um = 101"):
        check_geometry(g)


def test_missing_resistors_lib(tmp_path, monkeypatch, stack):
    with pytest.raises(ModelError, match="resistors_mod.lib"):
        kit_tc1(tmp_path / "resistors_mod.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="resistors_mod.lib"):
        kit_tc1()
    # the pi takes each layer's TC1 from the process specification, not from the kit's model file
    pi = pi_elements(ONE, stack, cell="case", shield=False, rs_form="eq2-12")
    assert pi.rs_parts[0].tc1 == pytest.approx(3.8e-3)


@pytest.mark.parametrize("case, what", [
    ("resistors_no_tc1.lib", "Rparasitic has no TC1="),
    ("resistors_garbled_tc1.lib", r":3: TC1=0\.0o353 .* not a number"),
    ("resistors_no_subckt.lib", "no .subckt Rparasitic"),
])
def test_garbled_resistors_lib(case, what):
    with pytest.raises(ModelError, match=what) as err:
        kit_tc1(CASES / case)
    assert case in str(err.value)


def test_tc1_on_a_continuation_line():
    assert kit_tc1(CASES / "resistors_continued.lib") == pytest.approx(3.8e-3)


# --- errata: the derivations behind doc/thesis-errata.rst ------------------------------------
# The pi of thesis fig. 10/20: series branch Y3 = 1/(Rs + jwLs) + jwCs, shunt Y1 = Cox in series
# with Rsub || Csub; Y11 = Y1 + Y3, Y12 = Y21 = -Y3 (eq. 3-10). Element values of the two-turn reference's
# order (nH, ohm, fF, kohm).

LS, RS, CS, COX, CSUB, RSUB = 1.44e-9, 3.5, 15e-15, 16e-15, 5.3e-15, 9.9e3
F = 2.4e9
W = 2 * math.pi * F


def y3(w=W, cs=CS):
    return 1 / (RS + 1j * w * LS) + 1j * w * cs


def y1(w=W, csub=CSUB, rsub=RSUB):
    return 1 / (1 / (1j * w * COX) + rsub / (1 + 1j * w * rsub * csub))


def test_errata_2_3_mutual_has_its_ln():
    # two parallel filaments, l = 100 um, d = 10 um: Neumann's integral (mu0 / 4 pi) int int dx dx' / r
    l, d = 100e-6, 10e-6
    m, _ = integrate.dblquad(lambda x, xp: 1 / math.hypot(x - xp, d), 0, l, 0, l, epsabs=1e-15)
    m *= MU0 / (4 * math.pi)
    q = math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l
    printed = (l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l
    assert 2e-7 * l * q == pytest.approx(m, rel=1e-6)  # eq. 2-2 with the ln: M = 2 l Q (mu0 / 2 pi = 2e-7)
    assert 2e-7 * l * printed > 5 * m


def test_errata_2_4_gmd_is_of_the_centre_distance():
    # two strips w = 8 um at centre distance d = 10 um: ln GMD = (1/w^2) int int ln|d + x - x'|
    w, d = 8.0, 10.0
    val, _ = integrate.dblquad(lambda x, xp: math.log(abs(d + x - xp)), 0, w, 0, w, epsabs=1e-12)
    ln_gmd = val / w**2
    series = math.log(d) - sum(w ** (2 * m) / (m * (2 * m + 1) * (2 * m + 2) * d ** (2 * m)) for m in range(1, 60))
    printed_terms = [1 / 12, 1 / 60, 1 / 168, 1 / 360, 1 / 660]
    assert [1 / (m * (2 * m + 1) * (2 * m + 2)) for m in range(1, 6)] == pytest.approx(printed_terms)
    assert series == pytest.approx(ln_gmd, abs=1e-6)


def test_errata_2_20_2_21():
    y = y1()
    ct = COX + CSUB
    rp = 1 / (W**2 * COX**2 * RSUB) + RSUB * ct**2 / COX**2  # 2-20 as printed
    cp = COX * (1 + W**2 * RSUB**2 * CSUB * ct) / (1 + W**2 * RSUB**2 * ct**2)  # 2-21 corrected
    assert 1 / y.real == pytest.approx(rp, rel=1e-12)
    assert y.imag / W == pytest.approx(cp, rel=1e-12)


def test_errata_2_25_is_3_25_and_minus_im_over_re_y11():
    # one-port of fig. 11 (port 2 shorted): Y11 = Y1 + Y3; Rp, Cp of Y1 (2-20, 2-21 corrected)
    y11 = y1() + y3()
    rp, cp = 1 / y1().real, y1().imag / W
    q = (W * LS / RS) * rp / (rp + RS * (1 + (W * LS / RS) ** 2)) * (1 - (RS**2 / LS + W**2 * LS) * (CS + cp))
    assert q == pytest.approx(-y11.imag / y11.real, rel=1e-12)


def test_errata_3_11_3_12_3_14():
    y11, y21 = y1() + y3(), -y3()
    d = RS**2 + W**2 * LS**2
    ct = COX + CSUB
    den = 1 + W**2 * RSUB**2 * ct**2
    re11 = RS / d + W**2 * RSUB * COX**2 / den
    im11 = -W * LS / d + W * CS + W * COX * (1 + W**2 * RSUB**2 * CSUB * ct) / den
    assert (y11.real, y11.imag) == (pytest.approx(re11, rel=1e-12), pytest.approx(im11, rel=1e-12))
    assert y21.real == pytest.approx(-RS / d, rel=1e-12)  # 3-13 as printed
    assert y21.imag == pytest.approx(W * LS / d - W * CS, rel=1e-12)  # 3-14 with C_S


def test_errata_3_15_ignores_cs_and_3_17_minus_root():
    y21 = -y3()
    printed = y21.imag / (W * abs(y21) ** 2)
    # first order in Cs: Ls' = Ls + Cs (w^2 Ls^2 - Rs^2), about w^2 Ls Cs high when w Ls >> Rs
    assert printed / LS - 1 == pytest.approx(CS * (W**2 * LS**2 - RS**2) / LS, rel=0.01)
    assert printed / LS - 1 == pytest.approx(W**2 * LS * CS, rel=0.05)
    assert (-1 / (y21 + 1j * W * CS)).imag / W == pytest.approx(LS, rel=1e-12)  # with Cs known
    g = -y21.real
    assert (1 / g - math.sqrt(g**-2 - 4 * W**2 * LS**2)) / 2 == pytest.approx(RS, rel=1e-9)


def test_errata_3_18_sign_and_3_20_condition():
    z1 = 1 / ((y1() + y3()) + (-y3()))  # 1 / (Y11 + Y12)
    assert z1.imag < 0  # the printed [Im (.)^-1]^-1 / w is a negative capacitance
    x = W * RSUB * CSUB
    c_series = 1 / (1 / COX + W**2 * RSUB**2 * CSUB / (1 + x**2))
    assert -1 / (W * z1.imag) == pytest.approx(c_series, rel=1e-12)
    z0 = 1 / y1(csub=0.0)  # Csub = 0: the corrected form returns Cox
    assert -1 / (W * z0.imag) == pytest.approx(COX, rel=1e-12)
    assert z1.real == pytest.approx(RSUB / (1 + x**2), rel=1e-12)  # Rsub only when x << 1
    assert x > 0.5
    ysub = 1 / (z1 - 1 / (1j * W * COX))  # exact with Cox known
    assert (1 / ysub.real, ysub.imag / W) == (pytest.approx(RSUB, rel=1e-9), pytest.approx(CSUB, rel=1e-9))


def test_errata_3_28_3_31_normalised_to_z0():
    import skrf  # a dependency (pyproject.toml): a missing one fails, never a skip
    z0 = 50.0
    y = np.array([[y1() + y3(), -y3()], [-y3(), y1() + y3()]])
    s = skrf.network.y2s(y[None, :, :], z0)[0]
    (s11, s12), (s21, s22) = s
    dd = (1 + s11) * (1 + s22) - s12 * s21
    printed = np.array([[((1 + s22) * (1 - s11) + s12 * s21) / dd, -2 * s12 / dd],
                        [-2 * s21 / dd, ((1 + s11) * (1 - s22) + s12 * s21) / dd]])
    assert np.allclose(printed / z0, y, rtol=1e-9, atol=0)
    assert np.allclose(skrf.network.s2y(s[None, :, :], z0)[0], y, rtol=1e-9, atol=0)


def test_side_eps_fringe_window_crosses_the_nitride_into_air_by_hand():
    """TopMetal2 (z 11.63 to 14.63 um in the kit's ITF), w 2, s 2 um: the fringe window is h = w + s / 2
    = 3 um on either side. Below: oxTopMetal1 and oxTopMetal2, er 4.1. Above: nitTop 0.4 um at 6.6,
    then 2.6 um of air: (0.4 x 6.6 + 2.6 x 1.0) / 3 = 1.746667. eps_fringe = (4.1 + 1.746667) / 2
    = 2.923333; eps_side 4.1. A window of w + s (4 um) would read (2.64 + 3.6) / 4 = 1.56 above and
    2.83 in all, 3 % off."""
    from kimcoil.model import side_eps

    st = load()
    es, ef = side_eps(st, "TopMetal2", 2.0, 2.0)
    assert es == pytest.approx(4.1, rel=1e-12)
    assert ef == pytest.approx((4.1 + (0.4 * 6.6 + 2.6) / 3) / 2, rel=1e-12)
    assert abs(ef / 2.83 - 1) > 0.03
    k = 2.0 / (2.0 + 2 * 2.0)
    c = EPS0 * (4.1 * 3.0 / 2.0 + ef * float(ellipk(1 - k * k) / ellipk(k * k)))
    assert c_per_length(st, "TopMetal2", 2.0, 2.0) == pytest.approx(c, rel=1e-12)
