"""The hand check on the extracted MIM array (the project's rule for figures signoff does not
re-simulate): benches/capbank4_array.sp on signoff's extraction of capbank4_array
(build/extracted/capbank4_array.spice, `make extract`), kit cap_typ, 27 C; the bench's c_unit_ff
(C between TP and BP0: bit 0 holds one unit) against one unit by hand from the kit's cap_carea and
the cmim_core model's CJSW (the kit names no cap_cperi). The extracted C(TP, BP0) also holds Magic's wiring capacitance
between the two nets (its Cw lines, about 2.5 fF, 1.2 %): the bench less those lines must equal
the hand figure within 0.1 %, and the bench less the hand figure must equal those lines within
0.05 fF; a factor of 2, or the perimeter term's sense, is far outside. A missing netlist fails;
nothing skips."""

import pathlib

from test_measure_capbank import check_unit_on_extracted

ROOT = pathlib.Path(__file__).resolve().parents[1]


def wiring_tp_bp0(netlist):
    """fF: the sum of the extracted netlist's C lines between TP and BP0."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Cc" and len(tok) >= 4 and {tok[1], tok[2]} == {"TP", "BP0"}:
            total += float(tok[3]) * 1e15
    return total


def test_unit_on_the_extracted_array_against_hand(tmp_path):
    netlist = ROOT / "build" / "extracted" / "capbank4_array.spice"
    assert netlist.is_file(), f"{netlist}: no extracted netlist (make extract)"
    wiring = wiring_tp_bp0(netlist)
    assert wiring > 0, "no wiring C between TP and BP0 in the extracted netlist"
    hand, bench = check_unit_on_extracted(netlist, tmp_path, rel=1e-3, wiring_ff=wiring)
    assert abs(hand - 217.92) < 0.01  # 12 x 12 um: 1.5 fF/um^2 x 144 + 0.04 fF/um x 48
    assert abs((bench - hand) - wiring) < 0.05, (hand, bench, wiring)
