"""cells/capbank4_array.sch -> SPICE netlist (xschem batch, kit rc + cells/xschemrc), held to the
design file the layout is built from (design/capbank4_array.toml) and to the kit's cap_cmim.

  M1  .subckt capbank4_array TP TN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VSS  (cells/capbank4_array.sym order;
      signoff/primitives.toml ports)
  M2  per half and bit k: one cap_cmim, top plate (kit pin c0 = PLUS) on T<half>, bottom plate on
      B<half>k, m = 2^k; w and l the design file's unit
  M3  per half one cap_cmim of the dummies, both plates on VSS, m = (rows + 2)(cols + 2) - (2^bits - 1)
  M4  the kit symbol's pins: c0 then c1, and the model's PLUS is the top plate
"""

import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from test_schematic import spice_value

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "capbank4_array"
PORTS = ["TP", "TN", "BP0", "BP1", "BP2", "BP3", "BN0", "BN1", "BN2", "BN3", "VSS"]
KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    cmd = ["xschem", "--rcfile", "cells/xschemrc", "--tcl", "set undo_type memory",
           "-n", "-s", "-q", "-x", "-o", str(out), "-N", f"{CELL}.spice", f"cells/{CELL}.sch"]
    run = subprocess.run(cmd, cwd=ROOT, env={**os.environ, "HOME": str(home)},
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"xschem exit {run.returncode}\n{run.stdout}\n{run.stderr}"
    return (out / f"{CELL}.spice").read_text()


@pytest.fixture(scope="module")
def design():
    return tomllib.loads((ROOT / "design" / f"{CELL}.toml").read_text())


def devices(netlist):
    out = []
    for line in netlist.splitlines():
        if line[:1] in ("X", "x"):
            tok = line.split()
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            nodes = [t for t in tok[1:] if "=" not in t]
            out.append({"name": tok[0], "nodes": nodes[:-1], "model": nodes[-1], "params": params})
    return out


def test_subckt_ports(netlist):
    subckt = [l.split() for l in netlist.splitlines() if l.lower().startswith(".subckt")]
    assert subckt == [[".subckt", CELL] + PORTS]


def test_bits_top_plate_first_binary_m(netlist, design):
    w, l = design["unit"]["w_um"] * 1e-6, design["unit"]["l_um"] * 1e-6
    bits = design["array"]["bits"]
    found = {}
    for d in devices(netlist):
        assert d["model"] == "cap_cmim", d
        assert spice_value(d["params"]["w"]) == pytest.approx(w, rel=1e-9), d
        assert spice_value(d["params"]["l"]) == pytest.approx(l, rel=1e-9), d
        found[tuple(d["nodes"])] = int(d["params"]["m"])
    for side in "PN":
        for k in range(bits):
            assert found.pop((f"T{side}", f"B{side}{k}")) == 2 ** k
    a = design["array"]
    dummies = (a["rows"] + 2) * (a["cols"] + 2) - (2 ** bits - 1)
    # the two halves' dummies, one device line each, both plates on VSS
    assert len([d for d in devices(netlist) if d["nodes"] == ["VSS", "VSS"]]) == 2
    assert found == {("VSS", "VSS"): dummies}


def test_kit_symbol_c0_is_plus_the_top_plate():
    # the kit symbol numbers no pins: xschem takes them in the order drawn
    sym = (KIT / "xschem/sg13g2_pr/cap_cmim.sym").read_text()
    assert re.findall(r"^B 5 [^{]*\{name=(\S+)", sym, re.M) == ["c0", "c1"]
    assert re.search(r'^format="@spiceprefix@name @pinlist @model', sym, re.M)
    lib = (KIT / "ngspice/models/capacitors_mod.lib").read_text()
    assert re.search(r"^\.subckt cap_cmim PLUS MINUS", lib, re.M)
    assert "top (Metal3) corresponds to PLUS pin" in lib
