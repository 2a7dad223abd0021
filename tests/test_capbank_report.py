"""doc/reports/capbank4_array.rst is current: regenerated (three `signoff sim` runs of the array's
bench, tt, ss, ff) it equals the committed file byte for byte; and the reader of signoff sim's print
refuses what it can't read."""

import pathlib

import pytest

from kimcoil.docs import capbank as report

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "doc" / "reports" / "capbank4_array.rst"
NAMES = ([f"c_bit{k}_{s}_ff" for k in range(4) for s in "pn"] + [f"c_vss_{p}_ff" for p in report.PORTS]
         + ["c_unit_ff"])


def line(corner="tt", drop=None, extra=""):
    pairs = [f"{n}={i + 1.5}" for i, n in enumerate(NAMES) if n != drop]
    return f"signoff 1.6\ncapbank4_array {corner}: {', '.join(pairs)}{extra}\nNot a sign-off.\n"


def test_report_is_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = report.build_report(tmp_path / "capbank4_array.rst")
    assert (tmp_path / "capbank4_array.rst").read_text() == text
    assert text == COMMITTED.read_text(), "doc/reports/capbank4_array.rst is stale: run `make docs`"


def test_figures_read():
    f = report.figures_of(line(), "tt")
    assert f["c_bit0_p_ff"] == 1.5 and f["c_unit_ff"] == len(NAMES) + 0.5


@pytest.mark.parametrize("text, says", [
    (line(drop="c_bit2_n_ff"), "no figure c_bit2_n_ff"),
    (line(extra=", c_x=abc"), "cannot read 'c_x=abc'"),
    (line(corner="ss"), "found 0"),
    (line() + line(), "found 2"),
    ("", "found 0"),
])
def test_figures_refused(text, says):
    with pytest.raises(report.ReportError, match=says):
        report.figures_of(text, "tt")


def test_failed_run_writes_nothing(tmp_path, monkeypatch):
    out = tmp_path / "r.rst"
    out.write_text("earlier\n")
    monkeypatch.setattr(report, "CONFIG", "signoff/no_such.toml")
    with pytest.raises(report.ReportError, match="exit"):
        report.build_report(out, root=ROOT)
    assert out.read_text() == "earlier\n"
