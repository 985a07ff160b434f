# ------------------------------------------------------------------------------------------
# test_model_measure.py: tests of the model bench's figures
# ------------------------------------------------------------------------------------------
"""Tests of measure/model.py: known answers, the percentile's pick fed both orders, and
inputs that can't be measured, which must fail. Cases come from tests/cases/make_cases.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure import model, spectrum  # noqa: E402
from measure.table import MeasureError  # noqa: E402

IDEAL = make_cases.VD0 + np.arange(1, 64) * make_cases.LSB


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def sweep(tmp_path):
    return write(tmp_path / "static.txt", make_cases.table(*make_cases.fold()))


def test_agree_known_rms(tmp_path, sweep):
    # every model level 0.1 LSB late: 0.1 LSB rms (not 0.8 mV, not 0.05)
    lv = write(tmp_path / "tl.txt", make_cases.lines(IDEAL + 0.1 * make_cases.LSB, "{:.9e}"))
    assert model.agree(lv, sweep) == pytest.approx(0.1, abs=2e-4)
    # one level 0.63 LSB early, the rest exact: sqrt(0.63^2 / 63) = 0.0794
    m = IDEAL.copy()
    m[10] -= 0.63 * make_cases.LSB
    lv = write(tmp_path / "tl1.txt", make_cases.lines(m, "{:.9e}"))
    assert model.agree(lv, sweep) == pytest.approx(0.63 / np.sqrt(63), abs=2e-4)


@pytest.mark.parametrize("n", [62, 64])
def test_agree_needs_63_levels(tmp_path, sweep, n):
    lv = write(tmp_path / "tl.txt", make_cases.lines(np.linspace(-0.25, 0.25, n), "{:.9e}"))
    with pytest.raises(MeasureError):
        model.agree(lv, sweep)


def codes_file(tmp_path, records):
    text = "".join(f"{d} {c} {c}\n" for d, rec in records.items() for c in rec)
    return write(tmp_path / "codes.txt", text)


def noisy(seed, amp):
    rng = np.random.default_rng(seed)
    x = 32 + 31 * np.sin(2 * np.pi * 127 * np.arange(1024) / 1024 + 0.3)
    return np.clip(np.floor(x + amp * rng.standard_normal(1024)), 0, 63).astype(int)


@pytest.mark.parametrize("order", [1, -1])
def test_sndr_percentile_pick_in_both_orders(tmp_path, order):
    # 11 draws of rising noise: the pick is index floor(0.1 * 10) = 1 of the ascending list
    amps = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0][::order]
    recs = {d + 1: noisy(d, a) for d, a in enumerate(amps)}
    s = sorted(spectrum.sndr_db(r, 1024, 127) for r in recs.values())
    figs, codes = model.sndr(codes_file(tmp_path, recs))
    assert figs["sndr_db"] == pytest.approx(s[1])
    assert figs["sndr_min_db"] == pytest.approx(s[0])
    assert figs["sndr_draws"] == 11
    assert spectrum.sndr_db(codes, 1024, 127) == pytest.approx(s[1])


def test_sndr_of_a_clean_quantiser(tmp_path):
    # ideal 6-bit quantiser at -0.5 dBFS: 6.02 x 6 + 1.76 - 0.5 = 37.4 dB within 0.6
    figs, _ = model.sndr(codes_file(tmp_path, {1: make_cases.quantised_sine()}))
    assert figs["sndr_db"] == pytest.approx(37.4, abs=0.6)


@pytest.mark.parametrize("text", ["1 3 3\n" * 1000, "1 3\n" * 1024, "1 x 3\n" * 1024,
                                  "1 64 3\n" * 1024, "", "1 3 3"])
def test_sndr_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        model.sndr(write(tmp_path / "c.txt", text))


def test_yield(tmp_path):
    log = write(tmp_path / "y.log", "nmc_draws = 10000\nnmc_pass = 9123\nnmc_terms = 7\n")
    assert model.yield_pct(log) == pytest.approx(91.23)


@pytest.mark.parametrize("text", ["nmc_draws = 1000\nnmc_pass = 999\n", "nmc_draws = 10000\n",
                                  "nmc_draws = 10000\nnmc_pass = 10001\n",
                                  "nmc_draws = 10000\nnmc_pass = 9000\nnmc_pass = 9000\n"])
def test_yield_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        model.yield_pct(write(tmp_path / "y.log", text))
