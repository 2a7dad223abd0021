"""The hand check on the extracted MIM array (the project's rule for figures signoff does not
re-simulate): benches/capbank4_array.sp on signoff's extraction of capbank4_array
(build/extracted/capbank4_array.spice, `make extract`), kit cap_typ, 27 C; the bench's c_unit_ff
(C between TP and BP0: bit 0 holds one unit) against one unit by hand from the kit's cap_carea and
the cmim_core model's CJSW (the kit names no cap_cperi), within 1 %: a factor of 2, or the
perimeter term's sense, is far outside. The extracted C(TP, BP0) also holds Magic's wiring
capacitance between the two nets (about 0.7 fF, 0.3 %). A missing netlist fails; nothing skips."""

import pathlib

from test_measure_capbank import check_unit_on_extracted

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_unit_on_the_extracted_array_against_hand(tmp_path):
    hand, bench = check_unit_on_extracted(ROOT / "build" / "extracted" / "capbank4_array.spice", tmp_path)
    assert abs(hand - 217.92) < 0.01  # 12 x 12 um: 1.5 fF/um^2 x 144 + 0.04 fF/um x 48
    assert 0 < bench - hand < 2.0, (hand, bench)  # the wiring adds, and less than 1 %
