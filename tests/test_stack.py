"""kimcoil.stack against the kit ITF ($PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf).

Heights per design review R12: a conductor's bottom z is the sum of the
dielectrics listed below it in the ITF; conductors add no height.
"""

import pathlib

import pytest

from kimcoil import KimcoilError
from kimcoil.stack import StackError, itf_path, load

CASES = pathlib.Path(__file__).parent / "cases" / "stack"
EPS0_AF_PER_UM = 8.8541878128  # aF/um


@pytest.fixture(scope="module")
def stack():
    return load()


def test_tm1_tm2_gap_is_2p8_um(stack):
    # oxTopMetal1 4.8 um minus TopMetal1 2.0 um
    assert stack.gap_um("TopMetal1", "TopMetal2") == pytest.approx(2.8)
    assert stack.gap_um("TopMetal2", "TopMetal1") == pytest.approx(2.8)


def test_tm2_z_bottom_is_sum_of_dielectrics_below(stack):
    # oxTopMetal1 + ox5 + ox4 + ox3 + ox2 + ox1 + dummyOx + nitride + fox + Trench
    hand = 4.8 + 1.34 + 1.03 + 1.03 + 1.03 + 0.920 + 0.64 + 0.04 + 0.4 + 0.400
    assert hand == pytest.approx(11.63)
    assert stack.conductor("TopMetal2").z_bottom_um == pytest.approx(hand)


def test_tm2_cap_per_area_to_substrate(stack):
    # sum t_i/er_i, um: Trench, fox, nitride, dummyOx, ox1..ox5, oxTopMetal1
    t_over_er = (
        0.400 / 8.85
        + 0.4 / 3.95
        + 0.04 / 6.5
        + 0.64 / 4.1
        + (0.920 + 1.03 + 1.03 + 1.03 + 1.34) / 4.1
        + 4.8 / 4.1
    )
    hand = EPS0_AF_PER_UM / t_over_er  # aF/um^2
    assert hand == pytest.approx(3.18, abs=0.01)
    assert stack.cap_per_area("TopMetal2") == pytest.approx(hand, rel=1e-3)


def test_tm1_tm2_cap_per_area(stack):
    hand = EPS0_AF_PER_UM * 4.1 / 2.8  # aF/um^2, oxTopMetal1 only
    assert stack.cap_per_area("TopMetal1", "TopMetal2") == pytest.approx(hand, rel=1e-3)
    assert stack.eps_eff(8.83, 11.63) == pytest.approx(4.1)


def test_tm2_sheet_res(stack):
    assert stack.sheet_res("TopMetal2") == pytest.approx(0.011)


def test_stack_error_is_kimcoil_error():
    assert issubclass(StackError, KimcoilError)


def test_missing_itf_names_path(tmp_path):
    p = tmp_path / "nokit_typ.itf"
    with pytest.raises(StackError, match="nokit_typ.itf"):
        load(p)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StackError, match="PDK_ROOT"):
        itf_path()
    with pytest.raises(StackError, match="PDK_ROOT"):
        load()


@pytest.mark.parametrize(
    "case, lineno",
    [
        ("garbled_thickness.itf", 5),
        ("unknown_statement.itf", 4),
        ("missing_brace.itf", 5),
        ("conductor_no_thickness.itf", 4),
    ],
)
def test_garbled_line_names_file_and_line(case, lineno):
    with pytest.raises(StackError, match=rf"{case}:{lineno}:") as e:
        load(CASES / case)
    bad = (CASES / case).read_text().splitlines()[lineno - 1].strip()
    assert bad in str(e.value)


def test_unknown_conductor_named(stack):
    with pytest.raises(StackError, match="nokit_metal") as e:
        stack.conductor("nokit_metal")
    assert "TopMetal2" in str(e.value)
