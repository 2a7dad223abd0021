"""ngspice .ac of model-made pis, then the sweep fit: every element back within 2 % (architecture
sec. 6): square, octagonal and symmetric spirals, each without and with a shield.

The symmetric spiral is the two-turn reference (tests/cases/reference/sym_n2.toml) as built, with
its own shield. The square and the octagonal spirals are kimcoil.geometry's centre lines at the
same size (N 2, d_out 200 um, w 8 um, s 2 um), given the reference's octagonal shield table, which
lies under the same 200 um outline.
"""

import copy

import pytest

from kimcoil import extract, geometry, model, netlist, stack

SWEEP = ("dec", 40, 1e8, 1e10)  # 0.1 to 10 GHz, 81 points
SIZE = dict(turns=2, d_out=200000, w=8000, s=2000, lead=30000, port_len=2000, stub=6000)


@pytest.fixture(scope="module")
def st():
    return stack.load()


@pytest.fixture(scope="module")
def geometries(built_n2):
    _layout, _cell, rec = built_n2
    sym = rec["geometry"]
    out = {"symmetric": sym}
    for cls in (geometry.SquareSpiral, geometry.OctagonalSpiral):
        g = geometry.model_record(cls(**SIZE))
        g["shield"] = copy.deepcopy(sym["shield"])
        g["marker_um"] = list(sym["marker_um"])  # the same d_out: the same marker (kimcoil.layout.spiral.surround)
        out[g["shape"]] = g
    return out


@pytest.mark.parametrize("shield", [False, True], ids=["bare", "shield"])
@pytest.mark.parametrize("shape", ["square", "octagon", "symmetric"])
def test_sweep_fit_returns_every_element_within_2_percent(geometries, st, shape, shield):
    pi = model.pi_elements(geometries[shape], st, cell=f"m_{shape}", shield=shield)
    assert pi.centre_tap == (shape == "symmetric")
    pins = extract.CENTRE_TAP if pi.centre_tap else extract.TWO_PORT
    assert pi.rs_form == "kimcoil"
    f, y = extract.y_by_ac(netlist.pi_subckt(pi), f"m_{shape}_pi", pins, SWEEP)
    fit = extract.sweep_fit(f, y, series="ladder")
    assert fit["ls_h"] == pytest.approx(pi.ls_h, rel=0.02)
    assert fit["cs_f"] == pytest.approx(pi.cs_f, rel=0.02)
    assert fit["cox_f"] == pytest.approx(pi.cox_f, rel=0.02)
    assert fit["csub_f"] == pytest.approx(pi.csub_f, rel=0.02)
    assert fit["rsub_ohm"] == pytest.approx(pi.rsub_ohm, rel=0.02)
    for fk, rk, lk in zip(f, fit["rs_ohm"], fit["l_h"]):
        assert rk == pytest.approx(pi.rs(fk, 27.0), rel=0.02)
        assert lk == pytest.approx(float(pi.l_series(fk, 27.0)), rel=0.02)


@pytest.mark.parametrize("shape", ["square", "symmetric"])
def test_eq212_form_still_fits_with_a_constant_ls(geometries, st, shape):
    """The thesis's form (Rs by eq. 2-12, Ls constant): the constant-Ls sweep fit returns it."""
    pi = model.pi_elements(geometries[shape], st, cell=f"e_{shape}", shield=True, rs_form="eq2-12")
    pins = extract.CENTRE_TAP if pi.centre_tap else extract.TWO_PORT
    f, y = extract.y_by_ac(netlist.pi_subckt(pi), f"e_{shape}_pi", pins, SWEEP)
    fit = extract.sweep_fit(f, y)
    assert fit["ls_h"] == pytest.approx(pi.ls_h, rel=0.02)
    assert fit["cs_f"] == pytest.approx(pi.cs_f, rel=0.02)


def test_constant_ls_fit_misses_kimcoils_form(geometries, st):
    """kimcoil's L falls with f as R rises (about 3 % from 0.1 to 10 GHz here): the constant-Ls fit
    can't hold it to 1e-3 and says so."""
    pi = model.pi_elements(geometries["symmetric"], st, cell="k_sym", shield=False)
    f, y = extract.y_by_ac(netlist.pi_subckt(pi), "k_sym_pi", extract.CENTRE_TAP, SWEEP)
    with pytest.raises(extract.ExtractError, match="series residual"):
        extract.sweep_fit(f, y)


def test_shield_changes_the_thesis_shunt_the_fit_reads(geometries, st):
    """The fit tells the two shunts apart on the thesis's shunt (eq. 2-14 to 2-16, the form this
    expectation was first written for): with the shield Rsub falls by over 100x and Csub rises by
    over 10x."""
    g = geometries["octagon"]
    fits = {}
    for shield in (False, True):
        pi = model.pi_elements(g, st, cell="m_oct", shield=shield, shunt_form="eq2-14")
        f, y = extract.y_by_ac(netlist.pi_subckt(pi), "m_oct_pi", extract.TWO_PORT, SWEEP)
        fits[shield] = extract.sweep_fit(f, y, series="ladder")
    assert fits[True]["rsub_ohm"] < fits[False]["rsub_ohm"] / 100
    assert fits[True]["csub_f"] > 10 * fits[False]["csub_f"]


def test_shield_changes_the_shunt_the_fit_reads(geometries, st):
    """The fit tells the two shunts apart: each fit returns its own pi's Rsub and Csub within 2 %,
    and with the shield Rsub falls by over 10x (the shield's 22 ohm against the substrate's
    1 kohm from the cross-section solve) and Csub rises by over 5x."""
    g = geometries["octagon"]
    fits, pis = {}, {}
    for shield in (False, True):
        pis[shield] = pi = model.pi_elements(g, st, cell="m_oct", shield=shield)
        f, y = extract.y_by_ac(netlist.pi_subckt(pi), "m_oct_pi", extract.TWO_PORT, SWEEP)
        fits[shield] = extract.sweep_fit(f, y, series="ladder")
        assert fits[shield]["rsub_ohm"] == pytest.approx(pi.rsub_ohm, rel=0.02)
        assert fits[shield]["csub_f"] == pytest.approx(pi.csub_f, rel=0.02)
    assert fits[True]["rsub_ohm"] < fits[False]["rsub_ohm"] / 10
    assert fits[True]["csub_f"] > 5 * fits[False]["csub_f"]
