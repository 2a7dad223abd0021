"""python -m kimcoil.optimise: a design file from an inductance and a frequency.

The command as a product team runs it (symmetric, 1.75 nH, 2.4 GHz, over the shield, the centre tap
chosen by Q) writes a design file that kimcoil.layout.spiral builds and whose built record gives
kimcoil's pi an Ls within 1 % of the target; a bad argument or an infeasible problem exits 1 with
the reason and writes nothing, leaving a file already there unchanged."""

import pathlib
import tomllib

import pytest

from kimcoil import design, model, optimise as o
from kimcoil import stack as _stack
from kimcoil.layout import spiral as layout_spiral

L_NH = 1.75


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    out = tmp_path_factory.mktemp("cli") / "spiral_cli.toml"
    argv = ["--shape", "symmetric", "--l-nh", f"{L_NH}", "--f-ghz", "2.4", "--shield", str(out)]
    assert o.main(argv) == 0
    return out


def test_the_written_file_builds_and_its_l_is_the_target(tank, tmp_path):
    d = design.load(tank)
    assert d["cell"]["name"] == "spiral_cli" and d["spiral"]["shape"] == "symmetric"
    _gds, geom = layout_spiral.write(tank, tmp_path / "build")
    rec = model.load_record(geom)
    pi = model.pi_elements(rec["geometry"], _stack.load(), cell="spiral_cli", shield=True,
                           deck=model.record_deck(rec))
    assert abs(pi.ls_h / (L_NH * 1e-9) - 1) <= 0.01
    assert ("centre_tap" in rec["geometry"]) == d["spiral"]["centre_tap"]


def test_the_written_file_names_its_command_and_figures(tank):
    text = tank.read_text()
    assert text.startswith("# spiral_cli: symmetric spiral on TopMetal2 over a Metal1 patterned ground shield, "
                           "written by `python -m kimcoil.optimise --shape symmetric --l-nh 1.75 --f-ghz 2.4 --shield")
    assert "centre tap" in text.splitlines()[1] and "chosen by Q" in text.splitlines()[1]
    assert "Q" in text.splitlines()[3] and "self-resonance" in text.splitlines()[3]
    t = tomllib.loads(text)
    assert t["spiral"]["w_um"] <= o.w_max_um() and t["spiral"]["lead_um"] >= o.lead_min_um(
        o.Fixed.from_design(), t["spiral"]["w_um"]) - 1e-9


@pytest.mark.parametrize("argv, msg", [
    (["--shape", "square", "--l-nh", "1.75", "--f-ghz", "2.4", "--shield", "--centre-tap", "yes"], "square spiral has no centre tap"),
    (["--shape", "octagon", "--l-nh", "1.75", "--f-ghz", "0", "--shield"], "--f-ghz = 0.0 must be"),
    (["--shape", "octagon", "--l-nh", "1.75", "--f-ghz", "2.4", "--shield", "--name", "2bad"], "not a SPICE and GDS name"),
    (["--shape", "octagon", "--l-nh", "1.75", "--f-ghz", "2.4", "--shield", "--turns", "2", "--area-max-um2", "100"],
     "area_max_um2 = 100 um^2 is below"),
    (["--shape", "octagon", "--l-nh", "1.75", "--f-ghz", "2.4", "--shield", "--fixed", "nokit.toml"], "nokit.toml"),
    (["--shape", "octagon", "--l-nh", "1.75", "--f-ghz", "2.4"], "without --shield: kimcoil.layout draws every spiral"),
])
def test_a_bad_argument_or_no_feasible_point_writes_nothing(tmp_path, capsys, argv, msg):
    out = tmp_path / "kept.toml"
    out.write_text("# a file already there\n")
    assert o.main(argv + [str(out)]) == 1
    assert msg in capsys.readouterr().err
    assert out.read_text() == "# a file already there\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["kept.toml"]


def test_out_must_be_a_toml_file(tmp_path, capsys):
    assert o.main(["--shape", "octagon", "--l-nh", "1.75", "--f-ghz", "2.4", "--shield", str(tmp_path / "x.txt")]) == 1
    assert "the design file is a .toml" in capsys.readouterr().err


def test_missing_arguments_print_the_usage(capsys):
    with pytest.raises(SystemExit) as e:
        o.main(["--shape", "symmetric", "x.toml"])
    assert e.value.code == 2 and "--l-nh" in capsys.readouterr().err
