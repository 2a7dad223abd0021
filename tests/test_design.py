"""Design-file errors (kimcoil.design, kimcoil.layout.spiral.build) and whole-or-nothing output.

Design files with faults. Each case in cases/design/ is design/spiral_sym.toml with one fault, named on
its first line. A fault is a DesignError naming the field (or the file, for a TOML syntax
error), and spiral.write leaves no file behind and no earlier file changed.
"""

import pathlib
import re

import pytest

from kimcoil.design import DesignError
from kimcoil.layout import cell, spiral

ROOT = pathlib.Path(__file__).resolve().parents[1]
GOOD = ROOT / "design" / "spiral_sym.toml"
CASES = pathlib.Path(__file__).parent / "cases" / "design"

# case file -> what the DesignError message must say
BAD = {
    "missing_w.toml": r"spiral\.w_um",
    "garbled_w.toml": r"spiral\.w_um",
    "broken_syntax.toml": r"broken_syntax\.toml",
    "turns5.toml": r"spiral\.turns = 5: the symmetric spiral is drawn with 1 to 4 turns",
    "short_lead_tap.toml": r"\[spiral\]: lead = 18 um leaves no room for the centre tap's landing",
    "nokit.toml": r"cell\.kit",
    "off_step_s.toml": r"spiral\.s_um",
    "garbled_centre_tap.toml": r"field spiral\.centre_tap = 'no' is not true or false",
}


def test_every_case_file_says_what_is_wrong():
    files = sorted(p.name for p in CASES.glob("*.toml"))
    assert files == sorted(BAD)
    for name in files:
        first = (CASES / name).read_text().splitlines()[0]
        assert first.startswith("# kimcoil test input: ") and len(first) > len("# kimcoil test input: ")


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_design_is_a_design_error_naming_the_field(name):
    with pytest.raises(DesignError) as err:
        spiral.build(CASES / name)
    assert re.search(BAD[name], str(err.value)), str(err.value)


def test_missing_and_garbled_w_say_which_fault():
    with pytest.raises(DesignError, match=r"spiral\.w_um is missing"):
        spiral.build(CASES / "missing_w.toml")
    with pytest.raises(DesignError, match=r"spiral\.w_um = 'eight'"):
        spiral.build(CASES / "garbled_w.toml")


def _files(out):
    return sorted(str(p.relative_to(out)) for p in out.rglob("*") if p.is_file())


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_design_writes_nothing(name, tmp_path):
    with pytest.raises(DesignError):
        spiral.write(CASES / name, tmp_path)
    assert _files(tmp_path) == []  # no *.gds, *.json, *.tmp.* under gds/ or geom/


@pytest.fixture(scope="module")
def good_out(tmp_path_factory):
    out = tmp_path_factory.mktemp("good")
    gds, geom = spiral.write(GOOD, out)
    return out, gds, geom


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_design_keeps_earlier_output(name, good_out):
    out, gds, geom = good_out
    before = {p: p.read_bytes() for p in (gds, geom)}
    assert _files(out) == ["gds/spiral_sym.gds", "geom/spiral_sym.json"]
    with pytest.raises(DesignError):
        spiral.write(CASES / name, out)
    assert _files(out) == ["gds/spiral_sym.gds", "geom/spiral_sym.json"]
    for p, data in before.items():
        assert p.read_bytes() == data


def test_failure_after_the_gds_is_written_leaves_the_earlier_files(tmp_path, monkeypatch):
    """A fault late in write() (here: the record cannot be serialised) renames nothing."""
    spiral.write(GOOD, tmp_path)
    before = {f: (tmp_path / f).read_bytes() for f in _files(tmp_path)}

    def broken(*args, **kwargs):
        raise TypeError("record not serialisable")

    monkeypatch.setattr(cell.json, "dumps", broken)
    with pytest.raises(TypeError):
        spiral.write(GOOD, tmp_path)
    assert {f: (tmp_path / f).read_bytes() for f in _files(tmp_path)} == before


# the optional field [spiral] centre_tap (doc/spirals.rst, sections 1 and 10)

def test_centre_tap_defaults_to_true_on_the_symmetric_spiral_only():
    from kimcoil import design

    assert "centre_tap" not in GOOD.read_text()
    assert design.load(GOOD)["spiral"]["centre_tap"] is True
    assert "centre_tap" not in design.load(ROOT / "design" / "spiral_sq.toml")["spiral"]


@pytest.mark.parametrize("value, match", [("1", r"centre_tap = 1 is not true or false"),
                                          ('"false"', r"centre_tap = 'false' is not true or false"),
                                          ("[true]", r"centre_tap = \[True\] is not true or false")])
def test_centre_tap_not_a_bool_is_refused(tmp_path, value, match):
    src = tmp_path / "ct.toml"
    src.write_text(GOOD.read_text().replace('shape = "symmetric"\n', f'shape = "symmetric"\ncentre_tap = {value}\n'))
    with pytest.raises(DesignError, match=match):
        spiral.write(src, tmp_path / "out")
    assert _files(tmp_path / "out") == []


@pytest.mark.parametrize("shape", ["square", "octagon"])
def test_centre_tap_on_a_two_port_shape_is_refused(tmp_path, shape):
    src = tmp_path / f"{shape}.toml"
    text = (ROOT / "design" / {"square": "spiral_sq.toml", "octagon": "spiral_oct.toml"}[shape]).read_text()
    src.write_text(text.replace(f'shape = "{shape}"\n', f'shape = "{shape}"\ncentre_tap = true\n'))
    with pytest.raises(DesignError, match=rf"field spiral\.centre_tap is for shape \"symmetric\" only, not '{shape}'"):
        spiral.write(src, tmp_path / "out")
    assert _files(tmp_path / "out") == []
