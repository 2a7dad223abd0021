"""Fixtures shared by the tests: symmetric spirals built into pytest's tmp_path, never into build/."""

import os

# one BLAS thread a process, as `make` sets it, before numpy loads (kimcoil.fd2d's SuperLU)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import json  # noqa: E402
import pathlib  # noqa: E402

import klayout.db as db  # noqa: E402
import pytest  # noqa: E402

from kimcoil.layout import spiral  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "spiral_sym.toml"
SYM_N2 = ROOT / "tests" / "cases" / "reference" / "sym_n2.toml"  # the two-turn reference of hand-worked figures
TURNS = [1, 2, 3, 4]


def _load(gds, geom, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name), json.loads(geom.read_text())


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """(layout, cell, geometry record) of spiral_sym."""
    gds, geom = spiral.write(DESIGN, tmp_path_factory.mktemp("build"))
    return _load(gds, geom, "spiral_sym")


@pytest.fixture(scope="session")
def built_n2(tmp_path_factory):
    """(layout, cell, geometry record) of the two-turn reference, tests/cases/reference/sym_n2.toml."""
    gds, geom = spiral.write(SYM_N2, tmp_path_factory.mktemp("sym_n2"))
    return _load(gds, geom, "sym_n2")


@pytest.fixture(scope="session")
def built3(tmp_path_factory):
    """(layout, cell, geometry record) of spiral_sym3, centre tap through the Metal5 underpass."""
    gds, geom = spiral.write(ROOT / "design" / "spiral_sym3.toml", tmp_path_factory.mktemp("sym3"))
    return _load(gds, geom, "spiral_sym3")


@pytest.fixture(scope="session", params=TURNS, ids=[f"N{n}" for n in TURNS])
def built_n(request, tmp_path_factory):
    """(layout, cell, geometry record) of tests/cases/reference/sym_n2.toml redrawn with N = 1 to 4 turns."""
    n = request.param
    text = SYM_N2.read_text()
    assert "turns = 2\n" in text and 'name = "sym_n2"\n' in text
    out = tmp_path_factory.mktemp(f"turns{n}")
    src = out / f"spiral_sym_n{n}.toml"
    src.write_text(text.replace("turns = 2\n", f"turns = {n}\n").replace('name = "sym_n2"\n', f'name = "spiral_sym_n{n}"\n'))
    gds, geom = spiral.write(src, out)
    return _load(gds, geom, f"spiral_sym_n{n}")
