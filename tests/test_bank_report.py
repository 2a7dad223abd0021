"""doc/reports/bank.rst is current: the text rendered from its record doc/reports/bank/runs.json (no
simulation; `python -m kimcoil.docs.bank doc/reports/bank.rst --record`) equals the committed file byte for
byte, and the record was made on the schematic netlist that build/cells/capbank4.spice holds now. The
record itself comes from `python -m kimcoil.docs.bank doc/reports/bank.rst` (signoff sim of the bench at
tt, ss, ff and 20 mismatch samples at tt), which this test does not run; its readers of signoff's print,
post.log and values.csv are tried here on stand-ins."""

import json
import pathlib
import shutil

import pytest

from kimcoil.docs import bank as report
from kimcoil.measure import bank as post

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "doc" / "reports" / "bank.rst"
RECORD = ROOT / "doc" / "reports" / "bank" / "runs.json"


def test_report_is_the_render_of_its_record(tmp_path):
    (tmp_path / "bank").mkdir()
    shutil.copy(RECORD, tmp_path / "bank" / "runs.json")
    text = report.build_report(tmp_path / "bank.rst", "record")
    assert (tmp_path / "bank.rst").read_text() == text
    assert text == COMMITTED.read_text(), "doc/reports/bank.rst is stale: run " + report.COMMAND + " --record"


def test_record_is_of_the_schematic_now():
    """The device lines of build/cells/capbank4.spice as the record holds them: a size change wants a rerun."""
    rec = report.load_record(RECORD)
    assert rec["schematic"] == report.schematic_devices(ROOT), "build/cells/capbank4.spice changed since the record: rerun " + report.COMMAND


def test_record_holds_every_run():
    rec = report.load_record(RECORD)
    assert list(rec["figures"]) == list(report.CORNERS)
    for c in report.CORNERS:
        assert list(rec["figures"][c]) == post.FIGURES
    seeds = [r["seed"] for r in rec["samples"]]
    assert len(seeds) == report.SAMPLES and len(set(seeds)) == report.SAMPLES
    assert rec["row"] == {"figure": "bank.dnl_lsb", "max": 0.5, "samples": 20, "unit": "LSB"}
    assert rec["own_error"]["d_dnl_lsb"] < 1e-3 and rec["own_error"]["max_dc_ff"] < 1e-3 * rec["own_error"]["lsb_ff"]


def test_hand_check_of_the_record():
    """Code 15 at tt against the hand figure of the same netlist, within the bound the report states."""
    rec = report.load_record(RECORD)
    assert abs(rec["figures"]["tt"]["c_code15_ff"] / rec["hand"]["c_ff"] - 1) <= report.HAND_REL
    assert abs(rec["figures"]["tt"]["q_code15"] / rec["hand"]["q"] - 1) <= report.HAND_Q_REL


def test_worst_sample_in_both_orders():
    a = {"sample": 1, "seed": 1, "figures": {"dnl_lsb": 0.3}}
    b = {"sample": 2, "seed": 2, "figures": {"dnl_lsb": 0.45}}
    assert report.worst_sample([a, b]) is b and report.worst_sample([b, a]) is b
    with pytest.raises(report.ReportError, match="no mismatch sample"):
        report.worst_sample([])


def test_hand_code15_by_numbers():
    """Two units of 10 x 10 um a side at 1.5 fF/um^2 and 40 aF/um (151.6 fF each), 4 fF of wiring on TP and
    on TN, 1 fF between TP and TN: 1 + (2 x 151.6 + 4) x 2 / 4 = 154.6 fF; a C line off TP and TN counts not."""
    net = (".subckt capbank4 TP TN B0 B1 B2 B3 VSS\n"
           "X1 TP bp0 cap_cmim l=10u w=10u\nX2 TP bp1 cap_cmim l=10u w=10u\n"
           "X3 TN bn0 cap_cmim l=10u w=10u\nX4 TN bn1 cap_cmim l=10u w=10u\nX5 VSS VSS cap_cmim l=10u w=10u\n"
           "C1 TP VSS 4e-15\nC2 TN bn0 4e-15\nC3 TP TN 1e-15\nC4 bp0 VSS 9e-15\n.ends\n")
    h = report.hand_code15(net, 1.5e-15, 40e-18)
    assert h["c_ideal_ff"] == pytest.approx(154.6, rel=1e-12) and (h["units_tp"], h["units_tn"]) == (2, 2)
    assert "q" not in h
    with pytest.raises(report.ReportError, match="without w and l in um"):
        report.hand_code15(net.replace("l=10u w=10u\nX2", "l=10e-6 w=10u\nX2"), 1.5e-15, 40e-18)
    with pytest.raises(report.ReportError, match="no .subckt capbank4"):
        report.hand_code15(net.replace("capbank4", "other"), 1.5e-15, 40e-18)
    with pytest.raises(report.ReportError, match="no cap_cmim on TP or TN"):
        report.hand_code15(net.replace("X3 TN", "X3 VSS").replace("X4 TN", "X4 VSS"), 1.5e-15, 40e-18)


def test_hand_code15_with_loss_by_numbers():
    """One bit: a unit of 100 fF on TP and on TN (10 x 10 um at 1 fF/um^2, no CJSW), two fingers of 0.5 S
    each (1 ohm), 0.1 ohm a unit: Z = 0.1 + 1/(j w 100f) + 1 + 0.1 + 1/(j w 100f), no wiring; C and Q of
    1/Z. A bit without fingers fails."""
    net = (".subckt capbank4 TP TN B0 B1 B2 B3 VSS\n"
           "X1 TP bp0 cap_cmim l=10u w=10u\nX2 TN bn0 cap_cmim l=10u w=10u\n"
           "X3 bp0 B0 bn0 VSS sg13_lv_nmos w=5u l=0.13u\nX4 bn0 B0 bp0 VSS sg13_lv_nmos w=5u l=0.13u\n.ends\n")
    w = 2 * 3.141592653589793 * 2.4e9
    y = 1 / (1.2 + 2 / (1j * w * 100e-15))
    h = report.hand_code15(net, 1e-15, 0.0, gds_finger=0.5, r_mim=0.1)
    assert h["c_ff"] == pytest.approx(y.imag / w * 1e15, rel=1e-12) and h["q"] == pytest.approx(y.imag / y.real, rel=1e-12)
    assert h["ron_ohm"] == {"0": 1.0} and h["c_ideal_ff"] == pytest.approx(50.0, rel=1e-12)
    with pytest.raises(report.ReportError, match="no switch finger"):
        report.hand_code15(net.replace(" B0 ", " Bx "), 1e-15, 0.0, gds_finger=0.5)
    two = net.replace(".ends", "X5 TP bp1 cap_cmim l=10u w=10u\nX6 TN bn1 cap_cmim l=10u w=10u\n.ends")
    with pytest.raises(report.ReportError, match="bit 1 of capbank4: 1 units on TP, 1 on TN, 0 switch fingers"):
        report.hand_code15(two, 1e-15, 0.0, gds_finger=0.5)
    with pytest.raises(report.ReportError, match="unlike size"):
        report.hand_code15(net.replace("X4 bn0 B0 bp0 VSS sg13_lv_nmos w=5u", "X4 bn0 B0 bp0 VSS sg13_lv_nmos w=4u"),
                           1e-15, 0.0, gds_finger=0.5)


def test_summary_read_with_its_tail():
    out = "bank tt: c_code0_ff=394.56, q_code0=54.869 and 8 more\nNot a sign-off. runs in x\n"
    assert report.summary(out, "tt") == {"c_code0_ff": "394.56", "q_code0": "54.869"}
    with pytest.raises(report.ReportError, match="found 0"):
        report.summary(out, "ss")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.summary("bank tt: c_code0_ff=1, garbled\n", "tt")


def test_check_summary():
    figs = {n: float(i + 1) for i, n in enumerate(post.FIGURES)}
    summ = {n: f"{figs[n]:.5g}" for n in post.FIGURES[:12]}
    report.check_summary([{"figures": figs}], summ, "here")
    summ["c_code3_ff"] = "4.5"
    with pytest.raises(report.ReportError, match="c_code3_ff in the post.log files"):
        report.check_summary([{"figures": figs}], summ, "here")
    with pytest.raises(report.ReportError, match="shows 2 figures"):
        report.check_summary([{"figures": figs}], {n: "1" for n in post.FIGURES[:2]}, "here")


def test_post_log_read(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("".join(f"{n} = 1.5\n" for n in post.FIGURES))
    assert report.post_figures(p)["dnl_lsb"] == 1.5
    p.write_text("".join(f"{n} = 1.5\n" for n in post.FIGURES if n != "dnl_lsb"))
    with pytest.raises(report.ReportError, match="no figure dnl_lsb"):
        report.post_figures(p)
    p.write_text("c_code0_ff = 1\nkimcoil.measure.bank: bank_3_tp.raw: raw file missing\n")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.post_figures(p)
    with pytest.raises(report.ReportError, match="the post script's output"):
        report.post_figures(tmp_path / "none.log")


def test_values_csv(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nbank_dnl,tt sample 1,1.08314,LSB,layout\nother,tt,3,V,layout\n")
    assert report.values_csv(p) == {"tt sample 1": "1.08314"}
    p.write_text("garbled\n")
    with pytest.raises(report.ReportError, match="not signoff's values.csv"):
        report.values_csv(p)


def _fake(monkeypatch, code, out):
    def run(cmd, **kw):
        return report.subprocess.CompletedProcess(cmd, code, out, "")
    monkeypatch.setattr(report.subprocess, "run", run)


def test_a_missed_row_is_a_result_a_failed_run_is_not(monkeypatch, tmp_path):
    tail = "Not a sign-off. Extracted netlists; runs in spec\n"
    _fake(monkeypatch, 1, "row bank_dnl, missed: 1.09 LSB (at most 0.5) at tt sample 11\n" + tail)
    assert report._signoff(["signoff"], tmp_path)[1] == tmp_path / "spec"
    _fake(monkeypatch, 1, "bank tt: run failed\n" + tail)
    with pytest.raises(report.ReportError, match="exit 1"):
        report._signoff(["signoff"], tmp_path)
    _fake(monkeypatch, 2, "row bank_dnl, missed: 1.09 LSB\n" + tail)
    with pytest.raises(report.ReportError, match="exit 2"):
        report._signoff(["signoff"], tmp_path)


def test_a_garbled_record_fails_and_writes_nothing(tmp_path):
    (tmp_path / "bank").mkdir()
    (tmp_path / "bank" / "runs.json").write_text("{ not json")
    with pytest.raises(report.ReportError, match="runs.json: not JSON"):
        report.build_report(tmp_path / "bank.rst", "record")
    assert not (tmp_path / "bank.rst").exists()


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(report.ReportError, match="the bank's record is missing: run python -m kimcoil.docs.bank"):
        report.build_report(tmp_path / "bank.rst", "record")
    assert not (tmp_path / "bank.rst").exists()


def test_a_record_lacking_a_corner_fails_and_keeps_the_old_report(tmp_path):
    rec = json.loads(RECORD.read_text())
    del rec["figures"]["ss"]
    (tmp_path / "bank").mkdir()
    (tmp_path / "bank" / "runs.json").write_text(json.dumps(rec))
    (tmp_path / "bank.rst").write_text("earlier\n")
    with pytest.raises(report.ReportError, match="the record lacks 'ss'"):
        report.build_report(tmp_path / "bank.rst", "record")
    assert (tmp_path / "bank.rst").read_text() == "earlier\n"
