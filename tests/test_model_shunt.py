"""kimcoil.model.pi_elements with the shunt from the cross-section (shunt form "kimcoil"): the
per-port split, the form's choice, the shield, bad input."""

import copy

import pytest

from kimcoil import model, stack as _stack
from kimcoil.model import ModelError


@pytest.fixture(scope="module")
def st():
    return _stack.load()


@pytest.fixture(scope="module")
def sym(built_n2):
    return built_n2[2]["geometry"]


def test_per_port_split_by_hand(sym, st):
    """Cox = (rings x the layer's path over their circumference + other layers) / 2; Csub, Rsub
    scaled by the same ratio, then / 2 and x 2 (thesis eq. 2-14 to 2-16)."""
    pi = model.pi_elements(sym, st, cell="s", shield=False)
    n = pi.notes
    total = n["shunt_cox_rings_f"] * n["shunt_k_ring"] + n["shunt_cox_other_f"]
    assert pi.cox_f == pytest.approx(total / 2, rel=1e-12)
    k = total / n["shunt_cox_rings_f"]
    lump = n["shunt_lumps"][n["shunt_f_hz"]]
    assert pi.csub_f == pytest.approx(lump["csub_f"], rel=1e-12)
    assert pi.rsub_ohm == pytest.approx(lump["rsub_ohm"], rel=1e-12)
    assert 0.9 < n["shunt_k_ring"] < 1.1 and k > 1.0


def test_fringe_raises_cox_over_the_plate(sym, st):
    new = model.pi_elements(sym, st, cell="s", shield=False)
    old = model.pi_elements(sym, st, cell="s", shield=False, shunt_form="eq2-14")
    assert new.notes["cox_eq214_f"] == pytest.approx(old.cox_f, rel=1e-12)
    assert 1.2 * old.cox_f < new.cox_f < 3.0 * old.cox_f  # w/h about 1.4: fringe up to the plate's again


def test_shield_takes_cox_and_keeps_its_elements(sym, st):
    bare = model.pi_elements(sym, st, cell="s", shield=False)
    sh = model.pi_elements(sym, st, cell="s", shield=True)
    old = model.pi_elements(sym, st, cell="s", shield=True, shunt_form="eq2-14")
    assert sh.cox_f > bare.cox_f  # the shield lies nearer than the silicon
    assert (sh.csub_f, sh.rsub_ohm) == (old.csub_f, old.rsub_ohm)
    assert sh.notes["shunt_ground"] == "Metal1" and bare.notes["shunt_ground"] == "substrate"


def test_coupling_below_the_groundless_closed_form(sym, st):
    """The ground takes part of the side field: Cs's turn-to-turn part below the closed form's."""
    new = model.pi_elements(sym, st, cell="s", shield=False)
    old = model.pi_elements(sym, st, cell="s", shield=False, shunt_form="eq2-14")
    assert 0.5 * old.notes["cs_turn_f"] < new.notes["cs_turn_f"] < old.notes["cs_turn_f"]
    assert new.notes["cs_overlap_f"] == old.notes["cs_overlap_f"]


def test_shunt_form_follows_rs_form(sym, st):
    assert model.pi_elements(sym, st, cell="s", shield=False).notes["shunt_form"] == "kimcoil"
    assert model.pi_elements(sym, st, cell="s", shield=False, rs_form="eq2-12").notes["shunt_form"] == "eq2-14"
    with pytest.raises(ModelError, match="shunt_form 'nokit'"):
        model.pi_elements(sym, st, cell="s", shield=False, shunt_form="nokit")


def test_missing_marker_named(sym, st):
    g = copy.deepcopy(sym)
    del g["marker_um"]
    with pytest.raises(ModelError, match="marker_um"):
        model.pi_elements(g, st, cell="s", shield=False)
    assert model.pi_elements(g, st, cell="s", shield=False, shunt_form="eq2-14").cox_f > 0


def test_cap_corner_moves_cox_and_coupling(sym, st):
    tt, ss, ff = (model.pi_elements(sym, st, cell="s", shield=True, corner=c) for c in ("tt", "ss", "ff"))
    assert ff.cox_f < tt.cox_f < ss.cox_f
    assert ff.notes["cs_turn_f"] < tt.notes["cs_turn_f"] < ss.notes["cs_turn_f"]
