"""doc/reports/bank_sizing.rst and its record (kimcoil.docs.bank_sizing).

  B1  the committed .rst is the render of the committed runs.json (no simulation), whose sizes are
      design/capbank4.toml's
  B2  one corner re-simulated (tt): every slice's C and Q within 0.1 % of the record
  B3  hand checks at tt: Ron by .op against Re Z of the .ac; C_off against the PSP overlap and junction C
      at 0 V with the MIMs in series; each R_k by the rppd formula against the DC probe; the resistors'
      loss all off against 15 a^2 / (2 R_0); code 15's f against 1/(2 pi sqrt(1.449 nH C_tank))
  B4  the choices: just past Q 40 and just past 5 %, unequal candidates in both orders; the record's
      choices and solve are the design file's
  B5  refusals: a missing or garbled design file, an odd F, resistors not R_0 / 2^k, a record without a
      field, ngspice output without a figure
"""

import math
import pathlib

import pytest

from kimcoil.docs import bank_sizing as bs

ROOT = pathlib.Path(__file__).resolve().parents[1]
RST = ROOT / "doc" / "reports" / "bank_sizing.rst"
RECORD = ROOT / "doc" / "reports" / "bank_sizing" / "runs.json"


@pytest.fixture(scope="module")
def rec():
    return bs.read_record(RECORD)


def test_rst_is_the_record_rendered(rec):
    assert rec["design"] == bs.load_design(), "the record's sizes are not design/capbank4.toml's"
    assert RST.read_text() == bs.render(rec)


def test_one_corner_again(rec, tmp_path):
    again = bs.run_corner("tt", bs.load_design(), tmp_path)
    for name, y in rec["corners"]["tt"]["y"].items():
        assert bs.c_ff(again["y"][name]) == pytest.approx(bs.c_ff(y), rel=1e-3), name
        assert bs.q(again["y"][name]) == pytest.approx(bs.q(y), rel=1e-3), name


def test_hand_ron_and_c_off(rec):
    u = bs.unit_figures(rec, "tt")
    assert u["re_z"] == pytest.approx(u["ron_op"], rel=0.05)
    cr, sz = rec["corners"]["tt"], rec["design"]
    op = cr["op"]["b0offN"]
    cu = bs.mim_c_ff(sz["side_um"])
    cd = (op["cgdol"] + op["cjd"]) * 1e15 + bs.C_WIRE_FF[0]
    cs_ = (op["cgsol"] + op["cjs"]) * 1e15 + bs.C_WIRE_FF[0]
    c_hand = 1 / (2 / cu + 1 / cd + 1 / cs_)
    assert bs.c_ff(cr["y"]["b0offN"]) == pytest.approx(c_hand, rel=0.03)
    # the switch's own off C a side near the band plan's 0.8 fF/um (within a factor 1.5)
    assert 0.53 < (op["cgdol"] + op["cjd"]) * 1e15 / bs.sw_w_um(sz) < 1.2
    # Q_sw = 1/(omega C_series Ron) against the .ac's Q without resistors
    q_hand = 1 / (bs.W * cu / 2 * 1e-15 * u["ron_op"])
    assert bs.q(cr["y"]["b0onN"]) == pytest.approx(q_hand, rel=0.05)


def test_hand_resistors(rec):
    sz = rec["design"]
    for c, cn in bs.CORNERS.items():
        for k in range(bs.BITS):
            assert rec["corners"][c]["r_dc"][f"r{k}"] == pytest.approx(bs.rppd_ohm(sz["r"][k], cn["res"], cn["temp"]), rel=2e-3)
    cr = rec["corners"]["tt"]
    cu = bs.mim_c_ff(sz["side_um"])
    a = cu / (cu + bs.c_side_ff(bs.c_ff(cr["y"]["b0offN"]), cu))
    g_hand = 15 * a ** 2 / (2 * cr["r_dc"]["r0"])
    assert bs.loss(rec, "tt")["codes"][0]["g_r_s"] == pytest.approx(g_hand, rel=0.15)


def test_hand_frequency(rec):
    code15 = bs.band(rec, "tt")["codes"][-1]
    f_hand = 1 / (2 * math.pi * math.sqrt(bs.L_BAND_NH * 1e-9 * code15["c_tank_ff"] * 1e-15))
    assert code15["f_hz"] == pytest.approx(f_hand, rel=0.01)


def test_record_choices_are_the_design_s(rec):
    sz = rec["design"]
    sw = bs.choose_switch(bs.switch_cands(rec))
    assert (sw["ng"], sw["w_um"]) == (sz["sw_ng"], bs.sw_w_um(sz))
    r = bs.choose_r0(bs.r0_cands(rec))
    assert r["l_um"] == sz["r"][0]["l_um"]
    s = bs.solve_unit(rec)
    assert (s["side_um"], s["fixed_pairs"]) == (sz["side_um"], sz["fixed_pairs"])
    m = bs.margins({c: bs.band(rec, c) for c in bs.CORNERS})
    assert all(v["holds"] for v in m.values())
    assert max(bs.loss(rec, c)["worst"]["share"] for c in bs.CORNERS) <= bs.LOSS_MAX


@pytest.mark.parametrize("order", [1, -1])
def test_choose_switch_just_past_q40(order):
    cands = [{"ng": 7, "w_um": 35.0, "q_tt": bs.Q_SW_MIN - 1e-3}, {"ng": 9, "w_um": 45.0, "q_tt": bs.Q_SW_MIN},
             {"ng": 11, "w_um": 55.0, "q_tt": 50.0}][::order]
    assert bs.choose_switch(cands)["ng"] == 9
    with pytest.raises(bs.ReportError, match="Q 40"):
        bs.choose_switch([{"ng": 7, "w_um": 35.0, "q_tt": bs.Q_SW_MIN - 1e-3}])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_r0_just_past_5_percent(order):
    cands = [{"l_um": 38.0, "r0_ohm": 78e3, "share": bs.LOSS_MAX + 1e-5},
             {"l_um": 39.0, "r0_ohm": 80e3, "share": bs.LOSS_MAX},
             {"l_um": 45.0, "r0_ohm": 92e3, "share": 0.04}][::order]
    assert bs.choose_r0(cands)["l_um"] == 39.0
    with pytest.raises(bs.ReportError, match="5 %"):
        bs.choose_r0([{"l_um": 38.0, "r0_ohm": 78e3, "share": bs.LOSS_MAX + 1e-5}])


def test_margins_just_past_each_edge():
    f_lo = (bs.F_MIN_ROW - bs.BENCH_ERR_HZ) * math.sqrt(1 - bs.L_ERR)
    f_hi = (bs.F_MAX_ROW + bs.BENCH_ERR_HZ) * math.sqrt(1 + bs.L_ERR)
    assert bs.margins({"ff": {"f_min": f_lo - 1e3, "f_max": f_hi + 1e3}})["ff"]["holds"]
    assert not bs.margins({"ff": {"f_min": f_lo + 1e3, "f_max": f_hi + 1e3}})["ff"]["holds"]
    assert not bs.margins({"ss": {"f_min": f_lo - 1e3, "f_max": f_hi - 1e3}})["ss"]["holds"]


def test_refusals(tmp_path, rec):
    with pytest.raises(bs.ReportError, match="missing"):
        bs.load_design(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[sizing\n")
    with pytest.raises(bs.ReportError, match="not TOML"):
        bs.load_design(bad)
    text = bs.DESIGN.read_text()
    odd = tmp_path / "odd.toml"
    odd.write_text(text.replace("fixed_pairs = 14", "fixed_pairs = 13", 1))
    with pytest.raises(bs.ReportError, match="even"):
        bs.load_design(odd)
    ratio = tmp_path / "ratio.toml"
    i = text.index("[sizing.r2]")
    ratio.write_text(text[:i] + text[i:].replace("m = 4", "m = 3", 1))
    with pytest.raises(bs.ReportError, match="R_0 / 2"):
        bs.load_design(ratio)
    nor = tmp_path / "nor.toml"
    nor.write_text(text[:text.index("[sizing.r3]")])
    with pytest.raises(bs.ReportError, match="r3"):
        bs.load_design(nor)
    lacks = dict(rec)
    del lacks["tank"]
    with pytest.raises(bs.ReportError, match="tank"):
        bs.render(lacks)
    with pytest.raises(bs.ReportError, match="printed no"):
        bs.read_corner("real(y_b0onr) = 1.0\n", rec["design"])


def test_build_report_keeps_nothing_on_refusal(tmp_path):
    out = tmp_path / "r.rst"
    with pytest.raises(bs.ReportError, match="missing"):
        bs.build_report(out, "record")
    assert not out.exists()
