# ------------------------------------------------------------------------------------------
# test_mismatch_groups.py: tests of the mismatch groups
# ------------------------------------------------------------------------------------------
"""Tests of benches/mismatch_groups.py on tests/cases/groups.spice: which devices keep their
mismatch, continuation lines, and rules or files that can't be applied, which must fail."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]

import mismatch_groups  # noqa: E402

CASE = ROOT / "tests" / "cases" / "groups.spice"


def masked(tmp_path, *keep):
    out = tmp_path / "out.spice"
    args = [str(out), str(CASE)] + [f"--keep={k}" for k in keep]
    assert mismatch_groups.main(args) == 0
    return {line.split()[0]: line for line in out.read_text().splitlines()
            if line.startswith("x")}


def test_pair_kept_rest_masked(tmp_path):
    d = masked(tmp_path, "pair:xm[12]")
    assert "mm_ok" not in d["xm1"] and "mm_ok" not in d["xm2"]
    assert d["xt"].endswith("mm_ok=0") and d["xrl1"].endswith("mm_ok=0")
    assert d["xp1"].endswith("mm_ok=0")


def test_continuation_joined_and_kept(tmp_path):
    d = masked(tmp_path, "pair:xt")
    assert d["xt"].startswith("xt") and "ng=2" in d["xt"] and "mm_ok" not in d["xt"]
    assert d["xm1"].endswith("mm_ok=0")


def test_no_rule_masks_every_kit_device_and_no_other(tmp_path):
    d = masked(tmp_path)
    assert all(d[n].endswith("mm_ok=0") for n in ("xm1", "xm2", "xt", "xrl1", "xp1"))
    assert "mm_ok" not in d["xcw"]


def test_rule_scoped_to_its_cell(tmp_path):
    d = masked(tmp_path, "load:xp1")
    assert "mm_ok" not in d["xp1"] and d["xm1"].endswith("mm_ok=0")


def test_rule_matching_nothing_fails(tmp_path):
    assert mismatch_groups.main([str(tmp_path / "o"), str(CASE), "--keep=pair:xq.*"]) == 2
    assert not (tmp_path / "o").exists()


def test_garbled_rule_and_missing_file_fail(tmp_path):
    assert mismatch_groups.main([str(tmp_path / "o"), str(CASE), "--keep=pair"]) == 2
    assert mismatch_groups.main([str(tmp_path / "o"), str(tmp_path / "none.spice")]) == 2


def test_mm_ok_already_set_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c A B\nxm1 A B A A sg13_lv_nmos w=1u l=1u mm_ok=1\n.ends c\n")
    assert mismatch_groups.main([str(tmp_path / "o"), str(bad)]) == 2
