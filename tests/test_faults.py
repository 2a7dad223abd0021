"""The planted faults (tests/faults/*.patch; signoff/*.toml [[fault]]; architecture sec. 11) apply to
the tree as it stands: `git apply --check` of each passes, with no fuzz (git apply takes none). A
patch whose context has gone stale is one signoff can no longer plant, so it fails here first,
naming the patch.
"""

import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
# the [[fault]] patches of signoff/spirals.toml and signoff/primitives.toml
KNOWN = {"spacing_cut.patch", "shield_loop.patch", "shield_via_loop.patch", "bank_unit_short.patch",
         "guard_ring_removed.patch"}


def configured_patches():
    """Every [[fault]] patch named by a signoff configuration (paths from the project's root)."""
    out = set()
    for conf in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(conf.read_text()).get("fault", []):
            if "patch" in fault:
                out.add(fault["patch"])
    return out


def apply_check(patch, cwd=ROOT):
    """git apply --check of patch in cwd; an AssertionError naming the patch and git's words if it
    does not apply as it stands, or if it is missing or empty."""
    patch = pathlib.Path(patch)
    assert patch.is_file(), f"{patch}: fault patch not found"
    assert "\n--- a/" in patch.read_text(), f"{patch}: no file diff in the fault patch"
    run = subprocess.run(["git", "apply", "--check", "-v", str(patch)], cwd=cwd, capture_output=True, text=True)
    assert run.returncode == 0, f"{patch}: git apply --check fails on the tree:\n{run.stderr}"
    return run.stderr


def test_every_configured_fault_is_in_tests_faults():
    names = configured_patches()
    assert {pathlib.Path(p).name for p in names} >= KNOWN
    assert all(pathlib.Path(p).parent == pathlib.Path("tests/faults") for p in names), names
    assert {p.name for p in FAULTS.glob("*.patch")} >= KNOWN


@pytest.mark.parametrize("name", sorted({p.name for p in FAULTS.glob("*.patch")} | KNOWN))
def test_fault_patch_applies_to_the_tree(name):
    log = apply_check(FAULTS / name)
    assert "Checking patch" in log


def test_fault_patch_says_it_is_a_deliberate_bug():
    for p in sorted(FAULTS.glob("*.patch")):
        assert p.read_text().startswith("Deliberate test bug"), p


def test_spacing_cut_plants_in_the_symmetric_drawing():
    text = (FAULTS / "spacing_cut.patch").read_text()
    assert "--- a/kimcoil/layout/symmetric.py\n+++ b/kimcoil/layout/symmetric.py\n" in text
    assert "w + 200, s - 200" in text


def test_bank_unit_short_plants_in_the_tiler_on_bit_2():
    text = (FAULTS / "bank_unit_short.patch").read_text()
    assert "--- a/kimcoil/layout/mim.py\n+++ b/kimcoil/layout/mim.py\n" in text
    assert "+            i, j = min(ij for ij, role in h.units.items() if role == 2)\n" in text
    assert '+        if side == "P":\n' in text
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    entries = [{k: v for k, v in f.items() if k != "name"} for f in conf["fault"]]
    for fails in ("lvs", "spec:bank_dnl"):
        assert {"patch": "tests/faults/bank_unit_short.patch", "build": "make gds netlists", "fails": fails} in entries


def test_guard_ring_removed_plants_in_the_pair_generator():
    text = (FAULTS / "guard_ring_removed.patch").read_text()
    assert "--- a/kimcoil/layout/ccpair.py\n+++ b/kimcoil/layout/ccpair.py\n" in text
    assert '+        if kind == "nmos":\n+            continue\n' in text
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert {"patch": "tests/faults/guard_ring_removed.patch", "build": "make gds", "command": "make check-layout",
            "says": "guard ring"} in conf["fault"]


# the check itself: a stale, a garbled and a missing patch each fail, naming the patch


def test_stale_context_fails_naming_the_patch(tmp_path):
    text = (FAULTS / "spacing_cut.patch").read_text()
    stale = tmp_path / "stale.patch"
    # a removed line that is not in the tree as it stands
    stale.write_text(text.replace(" tap=sp[\"centre_tap\"])\n", " tap=sp[\"centre_tap\"])  # moved\n", 1))
    with pytest.raises(AssertionError, match=r"stale\.patch: git apply --check fails on the tree"):
        apply_check(stale)


def test_garbled_patch_fails_naming_it(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("Deliberate test bug\n\n--- a/kimcoil/layout/symmetric.py\n+++ b/kimcoil/layout/symmetric.py\n"
                       "@@ -1,3 +1,3 @@\nnot a hunk line\n")
    with pytest.raises(AssertionError, match=r"garbled\.patch: git apply --check fails"):
        apply_check(garbled)


def test_missing_or_empty_patch_fails_naming_it(tmp_path):
    with pytest.raises(AssertionError, match=r"absent\.patch: fault patch not found"):
        apply_check(tmp_path / "absent.patch")
    (tmp_path / "empty.patch").write_text("Deliberate test bug, no diff\n")
    with pytest.raises(AssertionError, match=r"empty\.patch: no file diff"):
        apply_check(tmp_path / "empty.patch")
