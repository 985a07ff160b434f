# ------------------------------------------------------------------------------------------
# test_sigma.py: tests of the sigma measurement
# ------------------------------------------------------------------------------------------
"""Tests of measure/sigma.py: known answers on the ideal folds of tests/cases/make_cases.py, the sign
and size of a comparator offset's shift, and offset logs that can't be measured, which must fail."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import sigma, transfer  # noqa: E402
from measure.table import MeasureError  # noqa: E402

LSB = 0.008


def offsets_log(path, values, extra=""):
    path.write_text("".join(f"off{s} = {v!r}\n" for s, v in enumerate(values)) + extra)
    return path


def slope_at(n, gain=1.0):
    """dy/dvd of the ideal fold at transition n (V/V): AMP pi / (16 LSB), signed by the fold."""
    return transfer.direction(np.array(n)) * make_cases.AMP * np.pi / 16 / LSB


def test_ideal_zero_offsets():
    f = sigma.figures(*make_cases.fold(), np.zeros(16))
    assert f["tl_sigma_mv"] < 1e-3 and f["tl_sigma_pre_mv"] < 1e-3 and f["comp_term_rms_mv"] < 1e-6


def test_one_centre_transition_known_rms():
    # T32 moved by half an LSB: rms from the best-fit line is e sqrt(62)/63
    f = sigma.figures(*make_cases.fold({32: 0.5}), np.zeros(16))
    assert f["tl_sigma_pre_mv"] == pytest.approx(4.0 * np.sqrt(62) / 63, rel=1e-3)
    assert f["tl_sigma_mv"] == pytest.approx(f["tl_sigma_pre_mv"], rel=1e-9)


@pytest.mark.parametrize("x", [2e-3, 4e-3, -3e-3])
def test_offset_moves_its_four_transitions(x):
    vd, sig = make_cases.fold()
    off = np.zeros(16)
    off[5] = x
    T, slope, _ = transfer.transitions(vd, sig)
    moved = transfer.add_offsets(T, slope, off)
    shift = (moved - T) / LSB
    expect = x / np.abs(slope_at(5)) / LSB
    # rising at n = 5 and 37 (later for x > 0), falling at 21 and 53 (earlier)
    assert shift[4] == pytest.approx(expect, rel=1e-3) and shift[36] == pytest.approx(expect, rel=1e-3)
    assert shift[20] == pytest.approx(-expect, rel=1e-3) and shift[52] == pytest.approx(-expect, rel=1e-3)
    others = np.delete(shift, [4, 20, 36, 52])
    assert np.all(others == 0)
    f = sigma.figures(vd, sig, off)
    assert f["comp_term_rms_mv"] == pytest.approx(1e3 * abs(expect) * LSB * np.sqrt(4 / 63), rel=1e-3)


def test_offset_adds_to_preprocessor_sigma():
    # a planted preprocessor error and a comparator offset on another signal: both count
    vd, sig = make_cases.fold({32: 0.5})
    off = np.zeros(16)
    off[7] = 3e-3
    f = sigma.figures(vd, sig, off)
    assert f["tl_sigma_mv"] > f["tl_sigma_pre_mv"] > 0.4


def test_cli_reads_log(tmp_path):
    table = tmp_path / "static.txt"
    table.write_text(make_cases.table(*make_cases.fold()))
    log = offsets_log(tmp_path / "comp.log", [1e-3] * 16, "off_rms_mv = 1.0\n")
    done = subprocess.run([sys.executable, "-m", "measure.sigma", table, log], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "tl_sigma_mv = " in done.stdout and "comp_term_rms_mv = " in done.stdout


@pytest.mark.parametrize("how", ["missing_one", "twice", "word", "nan", "no_file"])
def test_bad_offset_log_fails(tmp_path, how):
    path = tmp_path / "comp.log"
    values = [1e-3] * 16
    if how == "missing_one":
        path.write_text("".join(f"off{s} = 0.001\n" for s in range(16) if s != 7))
    elif how == "twice":
        offsets_log(path, values, "off3 = 0.002\n")
    elif how == "word":
        offsets_log(path, values[:15]).write_text(path.read_text() + "off15 = failed\n")
    elif how == "nan":
        offsets_log(path, values[:15]).write_text(path.read_text() + "off15 = nan\n")
    with pytest.raises((MeasureError, OSError)):
        sigma.read_offsets(path)


def test_missing_transition_fails():
    vd, sig = make_cases.fold()
    sig = sig.copy()
    sig[3] = -np.abs(sig[3])          # signal 3 never crosses: its transitions are missing
    with pytest.raises(MeasureError):
        sigma.figures(vd, sig, np.zeros(16))


def test_breakdown_known_group_share():
    # nominal with a systematic error of 0.25 LSB at T32; a group adding 0.5 LSB more there
    nominal = make_cases.fold({32: 0.25})
    group = make_cases.fold({32: 0.75})
    f = sigma.breakdown(nominal, {"pairs": group})
    assert f["sigma_systematic_mv"] == pytest.approx(2.0 * np.sqrt(62) / 63, rel=1e-3)
    assert f["sigma_pairs_mv"] == pytest.approx(4.0 * np.sqrt(62) / 63, rel=1e-3)


def test_breakdown_removes_gain_and_offset():
    # a group that only scales the span (a gain error) has no share
    f = sigma.breakdown(make_cases.fold(), {"tails": make_cases.fold(gain=1.01)})
    assert f["sigma_tails_mv"] < 1e-3


def test_breakdown_two_groups_in_both_orders():
    small, large = make_cases.fold({20: 0.1}), make_cases.fold({40: 0.6})
    a = sigma.breakdown(make_cases.fold(), {"one": small, "two": large})
    b = sigma.breakdown(make_cases.fold(), {"one": large, "two": small})
    assert a["sigma_one_mv"] == pytest.approx(b["sigma_two_mv"])
    assert a["sigma_two_mv"] == pytest.approx(b["sigma_one_mv"])
    assert a["sigma_one_mv"] < a["sigma_two_mv"]


def test_cli_breakdown_and_its_bad_inputs(tmp_path):
    table = tmp_path / "static.txt"
    table.write_text(make_cases.table(*make_cases.fold()))
    group = tmp_path / "group.txt"
    group.write_text(make_cases.table(*make_cases.fold({32: 0.5})))
    log = offsets_log(tmp_path / "comp.log", [0.0] * 16)
    base = [sys.executable, "-m", "measure.sigma", table, log]

    def run(*extra):
        return subprocess.run(base + list(extra), cwd=ROOT, capture_output=True, text=True)

    done = run("--nominal", table, f"--group=pairs={group}")
    assert done.returncode == 0, done.stderr
    assert "sigma_pairs_mv = " in done.stdout and "sigma_systematic_mv = " in done.stdout
    assert run(f"--group=pairs={group}").returncode == 2                     # no nominal
    assert run("--nominal", table, "--group=Pairs").returncode == 2           # garbled
    assert run("--nominal", table, f"--group=pairs={tmp_path}/none").returncode == 2
    short = tmp_path / "short.txt"
    short.write_text(table.read_text()[:-200])                                  # truncated
    assert run("--nominal", table, f"--group=pairs={short}").returncode == 2
