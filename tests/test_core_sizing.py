"""doc/reports/core_sizing.rst and its record (kimcoil.docs.core_sizing).

  C1  the committed .rst is the render of the committed runs.json (no simulation), whose sizes are
      design/core_sizing.toml's
  C2  one run re-simulated (tt, 1.2 V, c_max): frequency within 0.1 %, swing and supply current within
      1 % of the record
  C3  hand check at tt 1.2 V, c_max: the run's frequency against 1/(2 pi sqrt(L_eff C_total)), L_eff the
      pi's series L at f (recomputed here from kimcoil.model), C_total = C_ideal + C_spiral + C_pairs by
      .ac + C_load/2, within 1.5 % (a factor 2 in C_pairs moves it about 3.6 %)
  C4  the pairs' C by the two methods (from f; by .ac) within 15 % of each other at tt 1.2 V
  C5  refusals: a missing or garbled design file, an odd pair finger count, a record that lacks a field
  C6  the topologies compared (sec. 6): each topology's worst / least figures in the section's tables are
      the record's (recomputed here from runs.json); every alternative has the 18 + 9 runs
  C7  second computation of the alternatives' source current at the bias point: res_tail drop / R against
      I_VDD, pmos_tail's PSP ids against I_VDD - IREF, within 1 %
  C8  the comparison's picks: worst current, least swing, worst t90 taken the right way with unequal
      figures in both orders; a topology just past each margin fails its row
  C9  decks: each topology's deck has its own elements (and only those); refusals: an unknown topology,
      a resistor of 0 ohm, a design without [res_tail], pmos_tail's tail Vds without the run's VDD
"""

import math
import pathlib

import numpy as np
import pytest

from kimcoil.docs import core_sizing as cs

ROOT = pathlib.Path(__file__).resolve().parents[1]
RST = ROOT / "doc" / "reports" / "core_sizing.rst"
RECORD = ROOT / "doc" / "reports" / "core_sizing" / "runs.json"


@pytest.fixture(scope="module")
def rec():
    return cs.read_record(RECORD)


def _ref(rec):
    (r,) = [r for r in rec["runs"] if r["corner"] == "tt" and r["vdd"] == 1.2 and r["c_key"] == "c_max"]
    return r


def test_rst_is_the_record_rendered(rec):
    assert rec["design"] == cs.load_design(), "the record's sizes are not design/core_sizing.toml's"
    assert RST.read_text() == cs.render(rec)
    assert len(rec["runs"]) == 18 and len(rec["ac"]) == 9
    assert set(rec["alternatives"]) == set(cs.alternatives(rec["design"])) == {"pmos_tail", "res_tail", "no_tail"}
    for t, a in rec["alternatives"].items():
        assert len(a["runs"]) == 18 and len(a["ac"]) == 9, t


def test_one_run_again(rec, tmp_path):
    r = _ref(rec)
    again = cs.simulate(cs.load_design(), tmp_path, jobs=1, only=[("tt", 1.2, "c_max")])["runs"][0]
    assert again["f_ghz"] == pytest.approx(r["f_ghz"], rel=1e-3)
    assert again["swing_vpp"] == pytest.approx(r["swing_vpp"], rel=1e-2)
    assert again["idd_ma"] == pytest.approx(r["idd_ma"], rel=1e-2)


def test_hand_frequency(rec):
    r = _ref(rec)
    pi = cs.pi_texts()["tt"][1]
    f = r["f_ghz"] * 1e9
    l_eff = float(pi.l_series(np.array([f]), 27.0)[0])
    assert l_eff * 1e9 == pytest.approx(r["l_eff_nh"], rel=1e-6)
    c_total = (r["c_ideal_pf"] * 1e3 + r["c_spiral_ff"] + r["c_pairs_ac_ff"] + rec["bench"]["c_load_ff"] / 2) * 1e-15
    f_hand = 1.0 / (2 * math.pi * math.sqrt(l_eff * c_total))
    assert f == pytest.approx(f_hand, rel=0.015)
    # the spiral's own C against its elements: Cs + Cox/2 (the shield's Rsub and Csub take almost nothing)
    assert r["c_spiral_ff"] == pytest.approx((pi.cs_f + pi.cox_f / 2) * 1e15, rel=0.05)


def test_pairs_c_two_methods(rec):
    r = _ref(rec)
    assert r["c_pairs_f_ff"] == pytest.approx(r["c_pairs_ac_ff"], rel=0.15)


def test_refusals(tmp_path, rec):
    with pytest.raises(cs.ReportError, match="missing"):
        cs.load_design(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[core\n")
    with pytest.raises(cs.ReportError, match="not TOML"):
        cs.load_design(bad)
    odd = tmp_path / "odd.toml"
    odd.write_text(cs.DESIGN.read_text().replace("ng = 16", "ng = 15", 1))
    with pytest.raises(cs.ReportError, match="odd"):
        cs.load_design(odd)
    lacks = dict(rec)
    del lacks["bench"]
    with pytest.raises(cs.ReportError, match="bench"):
        cs.render(lacks)


# --- C6 to C9: the topologies compared -------------------------------------------------------------

def _section(text):
    i = text.index("6. The topologies compared")
    return text[i:text.index("7. Frequency", i)]


def _rows(section):
    """The list-table rows of a section, each a list of cells."""
    rows, row = [], None
    for ln in section.splitlines():
        if ln.startswith("   * - "):
            row = [ln[7:]]
            rows.append(row)
        elif ln.startswith("     - ") and row is not None:
            row.append(ln[7:])
        else:
            row = None
    return rows


def _topos(rec):
    return {rec["design"]["topology"]: rec["runs"], **{t: a["runs"] for t, a in rec["alternatives"].items()}}


def test_topology_figures_from_the_record(rec):
    sec = _section(RST.read_text())
    rows = _rows(sec)
    for t, runs in _topos(rec).items():
        good = [r for r in runs if "error" not in r]
        for v in cs.VDDS:
            rr = [r for r in good if r["vdd"] == v]
            wi, ws = max(rr, key=lambda r: r["idd_ma"]), min(rr, key=lambda r: r["swing_vpp"])
            wt = max((r for r in runs if r["vdd"] == v), key=lambda r: r["t90_ns"])
            (row,) = [r for r in rows if r[:2] == [t, f"{v:g}"]]
            assert row[2] == f"{wi['idd_ma']:.3f} ({wi['corner']} {wi['c_key']})", (t, v)
            assert row[3] == f"{ws['swing_vpp']:.3f} ({ws['corner']} {ws['c_key']})", (t, v)
            assert row[4] == f"{wt['t90_ns']:.1f} ({wt['corner']} {wt['c_key']})", (t, v)
            if cs.TAIL_DEV[t]:
                wh = min(rr, key=lambda r: r["headroom_v"])
                assert row[5] == f"{wh['headroom_v']:+.3f} ({wh['corner']} {wh['c_key']})", (t, v)
            else:
                assert row[5] == "no source" and all(r["headroom_v"] is None for r in rr), (t, v)
        (row,) = [r for r in rows if r[0] == t and len(r) == 7 and r[1] not in [f"{v:g}" for v in cs.VDDS]]
        wi = max(good, key=lambda r: r["idd_ma"])
        assert row[1] == f"{wi['idd_ma']:.3f} ({wi['vdd']:g} V {wi['corner']} {wi['c_key']})", t
        # every alternative run's own row: f, swing, I_VDD, t90 as recorded
        if t != rec["design"]["topology"]:
            for r in good:
                (rr_,) = [x for x in rows if x[:4] == [t, r["corner"], f"{r['vdd']:g}", r["c_key"]] and len(x) == 10]
                assert rr_[4:7] == [f"{r['f_ghz']:.4f}", f"{r['swing_vpp']:.3f}", f"{r['idd_ma']:.3f}"], (t, r["corner"])
                assert rr_[9] == f"{r['t90_ns']:.1f}"


def test_the_choice_is_the_design_s(rec):
    """The paragraph keeps the design's topology and gives the figures it rests on."""
    sec = _section(RST.read_text())
    chosen = rec["design"]["topology"]
    assert f"Kept: {chosen} (design/core_sizing.toml [core] topology)" in sec
    s = {t: cs.topology_summary(runs, [], t) for t, runs in _topos(rec).items()}
    assert s[chosen]["rows"]
    assert not s["no_tail"]["rows"] and s["no_tail"]["i"]["idd_ma"] > cs.ROW_I_MA
    # no topology with a source keeps it above Vdsat at 1.1 V
    assert all(s[t]["headroom_low"] is False for t in s if cs.TAIL_DEV[t])


def test_source_current_second_computation(rec):
    iref = rec["design"]["iref_ua"] * 1e-6
    for a in rec["alternatives"]["res_tail"]["ac"]:
        assert a["vds"] / rec["design"]["r_tail_ohm"] == pytest.approx(a["idd"], rel=1e-2)
    for a in rec["alternatives"]["pmos_tail"]["ac"]:
        assert abs(a["ids"]) == pytest.approx(a["idd"] - iref, rel=1e-2)
    # the resistor sized to nmos_tail's tail current at tt 1.2 V c_max, within the 0.2 % of size_res_tail
    (ra,) = [r for r in rec["alternatives"]["res_tail"]["runs"] if (r["corner"], r["vdd"], r["c_key"]) == cs.SIZE_AT]
    rn = _ref(rec)
    assert ra["idd_ma"] == pytest.approx(rn["idd_ma"] - iref * 1e3, rel=3e-3)


def _run(corner, vdd, i, sw, t90, hr=0.1, c_key="c_min"):
    return {"corner": corner, "vdd": vdd, "c_key": c_key, "idd_ma": i, "swing_vpp": sw, "t90_ns": t90, "headroom_v": hr}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_both_orders(order):
    runs = [_run("tt", 1.1, 2.0, 1.5, 20.0, -0.01), _run("ss", 1.1, 3.0, 1.2, 30.0, -0.03),
            _run("ff", 1.3, 2.5, 1.8, 10.0, 0.05)][::order]
    s = cs.topology_summary(runs, [], "nmos_tail")
    assert (s["i"]["corner"], s["i_least"]["corner"], s["sw"]["corner"], s["t90"]["corner"], s["hr"]["corner"]) == \
        ("ss", "tt", "ss", "ss", "ss")
    assert s["rows"] and s["headroom_low"] is False
    assert cs.topology_summary(runs, [], "res_tail")["hr"] is None


@pytest.mark.parametrize("field,value", [("idd_ma", cs.MARGIN_I_MA + 1e-3), ("swing_vpp", cs.MARGIN_SWING_V - 1e-3),
                                         ("t90_ns", cs.MARGIN_T90_NS + 1e-3)])
def test_summary_just_past_each_margin(field, value):
    ok = _run("tt", 1.1, cs.MARGIN_I_MA, cs.MARGIN_SWING_V, cs.MARGIN_T90_NS, 0.0)
    assert cs.topology_summary([ok], [], "nmos_tail")["rows"]
    assert cs.topology_summary([ok], [], "nmos_tail")["headroom_low"] is True
    past = dict(ok, **{field: value})
    assert not cs.topology_summary([ok, past], [], "nmos_tail")["rows"]
    assert not cs.topology_summary([ok, {**ok, "error": "dead", "t90_ns": 1e4}], [], "nmos_tail")["rows"]
    with pytest.raises(cs.ReportError, match="no runs"):
        cs.topology_summary([], [], "pmos_tail")


def test_decks_per_topology():
    sz = cs.load_design()
    d = {t: cs.deck("tran", "tt", 1.1, sz, "c_max", topology=t) for t in cs.TOPOLOGIES}
    assert "XMT TAIL IREF VSS VSS sg13_lv_nmos" in d["nmos_tail"] and "IREF vdd iref" in d["nmos_tail"]
    assert "XMT TAIL IREF VDD VDD sg13_lv_pmos w=960u" in d["pmos_tail"] and "IREF iref 0" in d["pmos_tail"]
    assert "XMP1 OUTP OUTN TAIL VDD sg13_lv_pmos" in d["pmos_tail"] and "XMN1 OUTP OUTN VSS VSS" in d["pmos_tail"]
    def elems(text):  # the deck without its comments
        return "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*"))

    assert f"RT TAIL VSS {sz['r_tail_ohm']:g}" in d["res_tail"]
    for t in ("res_tail", "no_tail"):
        assert "iref" not in elems(d[t]).lower(), t
    assert "tail" not in elems(d["no_tail"]).lower()
    for t in ("nmos_tail", "pmos_tail", "no_tail"):
        assert "RT " not in d[t]
    ac = cs.deck("ac", "tt", 1.1, sz, topology="pmos_tail")
    assert "@n.xc.xmt.nsg13_lv_pmos[vdss]" in ac


def test_topology_refusals(tmp_path):
    with pytest.raises(cs.ReportError, match="knows"):
        cs.deck("tran", "tt", 1.1, cs.load_design(), "c_max", topology="nokit_tail")
    bad = tmp_path / "topo.toml"
    bad.write_text(cs.DESIGN.read_text().replace('topology = "nmos_tail"', 'topology = "nokit_tail"'))
    with pytest.raises(cs.ReportError, match="nokit_tail"):
        cs.load_design(bad)
    zero = tmp_path / "zero.toml"
    zero.write_text(cs.DESIGN.read_text().replace("r_ohm = ", "r_ohm = 0.0 #", 1))
    with pytest.raises(cs.ReportError, match="r_ohm"):
        cs.load_design(zero)
    text = cs.DESIGN.read_text()
    nores = tmp_path / "nores.toml"
    nores.write_text(text[:text.index("[res_tail]")])
    with pytest.raises(cs.ReportError, match="res_tail"):
        cs.load_design(nores)
    with pytest.raises(cs.ReportError, match="VDD"):
        cs.measure_tran(tmp_path / "none.raw", topology="pmos_tail")
