"""cells/CELL.sch -> SPICE netlist (xschem batch, kit rc + cells/xschemrc), for each spiral cell.

Checks:
  S1  .subckt CELL LA LC LB VSS / LA LB VSS    (pin order of cells/CELL.sym)
  S2  X... LA LC LB VSS inductor3 ...           (kit inductor3 pin order LA LC LB B)
      X... LA LB VSS inductor ...               (kit inductor pin order p m sub)
  S3  no m= on the device line                  (design review R2)
  S4  w, s, d, nr_r > 0
  S5  w, s, d within 0.1 % of build/geom/CELL.json; nr_r exact
  S6  cells/inductor.sym and cells/inductor3.sym: pins in the kit symbol's order
"""

import json
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["spiral_tank", "spiral_sym", "spiral_sym3", "spiral_sq", "spiral_oct"]
# cell -> (kit device, the cell's ports = the device's nodes in the kit symbol's pin order)
DEVICE = {
    "spiral_tank": ("inductor", ["LA", "LB", "VSS"]),  # the symmetric spiral without a centre tap: p m sub
    "spiral_sym": ("inductor3", ["LA", "LC", "LB", "VSS"]),  # LA LC LB B
    "spiral_sym3": ("inductor3", ["LA", "LC", "LB", "VSS"]),
    "spiral_sq": ("inductor", ["LA", "LB", "VSS"]),  # p m sub
    "spiral_oct": ("inductor", ["LA", "LB", "VSS"]),
}
KIT_SYMBOLS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/sg13g2_pr"

_SUFFIX = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|k|m|u|n|p|f)?$", re.I)


def spice_value(text):
    """'164u' -> 1.64e-4, '2' -> 2.0, '1.5meg' -> 1.5e6 (SPICE scale suffixes)."""
    hit = _VALUE.match(text.strip())
    if not hit:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(hit.group(1)) * _SUFFIX.get((hit.group(2) or "").lower(), 1.0)


def test_spice_value_suffixes():
    assert spice_value("8u") == pytest.approx(8e-6)
    assert spice_value("164U") == pytest.approx(164e-6)
    assert spice_value("1.5meg") == pytest.approx(1.5e6)
    assert spice_value("3m") == pytest.approx(3e-3)
    assert spice_value("2") == 2.0
    assert spice_value("10e-6") == pytest.approx(1e-5)
    for s, v in (("4n", 4e-9), ("5p", 5e-12), ("6f", 6e-15), ("7k", 7e3)):
        assert spice_value(s) == pytest.approx(v)


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def netlist(cell, tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    cmd = [
        "xschem", "--rcfile", "cells/xschemrc", "--tcl", "set undo_type memory",
        "-n", "-s", "-q", "-x", "-o", str(out), "-N", f"{cell}.spice",
        f"cells/{cell}.sch",
    ]
    run = subprocess.run(cmd, cwd=ROOT, env={**os.environ, "HOME": str(home)},
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"xschem exit {run.returncode}\n{run.stdout}\n{run.stderr}"
    spice = out / f"{cell}.spice"
    assert spice.is_file(), f"xschem wrote no netlist\n{run.stdout}\n{run.stderr}"
    return spice.read_text()


@pytest.fixture(scope="module")
def device(netlist):
    lines = [l.split() for l in netlist.splitlines() if l[:1] in ("X", "x")]
    assert len(lines) == 1, f"expected one X line:\n{netlist}"
    tok = lines[0]
    params = dict(t.split("=", 1) for t in tok if "=" in t)
    nodes = [t for t in tok[1:] if "=" not in t]
    return {"name": tok[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params}


def test_subckt_pins_in_symbol_order(cell, netlist):
    subckt = [l.split() for l in netlist.splitlines() if l.lower().startswith(".subckt")]
    assert subckt == [[".subckt", cell] + DEVICE[cell][1]], netlist
    assert any(l.strip().lower() == ".ends" for l in netlist.splitlines()), netlist


def test_device_and_nodes_in_kit_pin_order(cell, device):
    assert device["model"] == DEVICE[cell][0]
    assert device["nodes"] == DEVICE[cell][1]


def _pins(sym):
    """Pin names of an xschem symbol in sim_pinnumber order."""
    pins = re.findall(r"^B 5 [^{]*\{([^}]*)\}", sym.read_text(), re.M)
    out = []
    for attrs in pins:
        name = re.search(r"\bname=(\S+)", attrs).group(1)
        number = int(re.search(r"\bsim_pinnumber=(\d+)", attrs).group(1))
        out.append((number, name))
    return [name for _, name in sorted(out)]


@pytest.mark.parametrize("sym, kit, ours", [
    # the kit's inductor.sym names its third pin XXX (labelled B on the drawing): the substrate
    ("inductor.sym", ["p", "m", "XXX"], ["p", "m", "sub"]),
    ("inductor3.sym", ["LA", "LC", "LB", "B"], ["LA", "LC", "LB", "B"]),
])
def test_project_symbols_keep_the_kit_pin_order(sym, kit, ours):
    assert _pins(KIT_SYMBOLS / sym) == kit
    assert _pins(ROOT / "cells" / sym) == ours
    text = (ROOT / "cells" / sym).read_text()
    fmt = re.search(r'^format="([^"]*)"', text, re.M).group(1)
    assert fmt == "@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r"  # no m=


def test_device_has_no_m(device):
    assert "m" not in {k.lower() for k in device["params"]}


def test_device_geometry_positive(device):
    p = device["params"]
    for key in ("w", "s", "d", "nr_r"):
        assert key in p, f"{key}= missing from {p}"
        assert spice_value(p[key]) > 0, f"{key}={p[key]}"


def test_schematic_matches_deck_values(cell, device):
    geom_path = ROOT / "build" / "geom" / f"{cell}.json"
    if not geom_path.is_file():
        pytest.fail(f"{geom_path.relative_to(ROOT)} missing: run `make` first to build it")
    geom = json.loads(geom_path.read_text())
    p = device["params"]
    for key in ("w", "s", "d"):
        sch_um = spice_value(p[key]) * 1e6
        assert sch_um == pytest.approx(float(geom[f"deck_{key}"]), rel=1e-3), \
            f"{key}: schematic {sch_um} um, deck {geom[f'deck_{key}']} um"
    assert spice_value(p["nr_r"]) == geom["deck_nr_r"], \
        f"nr_r: schematic {p['nr_r']}, deck {geom['deck_nr_r']}"
