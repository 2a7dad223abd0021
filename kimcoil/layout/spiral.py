"""The spiral cells' entry: one design file in, its GDS and geometry record out, the drawing picked
by [spiral] shape (doc/spirals.rst, section 2):

    python -m kimcoil.layout.spiral design/CELL.toml build

- symmetric (inductor3 with the centre tap, inductor2 without): kimcoil.layout.symmetric;
- square, octagon (two-port, inductor): kimcoil.layout.two_port;
- what every cell shares (marker, pins, shield and tie, record, the write): kimcoil.layout.cell.

lengths_nm is kimcoil.layout.cell's, kept here for the callers that read a design file's lengths
as the layout does.
"""

import sys

from .. import design
from . import cell, symmetric, two_port
from .cell import lengths_nm  # noqa: F401  (kimcoil.layout.spiral.lengths_nm, read by kimcoil's tests)


def build(path):
    """(klayout Layout, geometry record) for the design file at path, drawn by its shape."""
    d = design.load(path)
    if d["spiral"]["shape"] == "symmetric":
        return symmetric.build(path, d)
    return two_port.build(path, d)


def write(path, out_dir):
    """Build the cell of design file path; write OUT/gds/CELL.gds and OUT/geom/CELL.json whole or not at all."""
    return cell.write(*build(path), out_dir)


def main(argv=None):
    return cell.main(sys.argv[1:] if argv is None else argv, build)


if __name__ == "__main__":
    sys.exit(main())
