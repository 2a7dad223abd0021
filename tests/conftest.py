"""Fixtures shared by the tests: spiral_sym built from its design file into pytest's tmp_path."""

import json
import pathlib

import klayout.db as db
import pytest

from kimcoil.layout import spiral

DESIGN = pathlib.Path(__file__).resolve().parents[1] / "design" / "spiral_sym.toml"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """(layout, cell, geometry record) of spiral_sym, never written into build/."""
    gds, geom = spiral.write(DESIGN, tmp_path_factory.mktemp("build"))
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("spiral_sym"), json.loads(geom.read_text())
