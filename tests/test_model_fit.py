# ------------------------------------------------------------------------------------------
# test_model_fit.py: tests of the model's parameter fits
# ------------------------------------------------------------------------------------------
"""Tests of model/fit.py and model/comparator.py: known answers and garbled inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import comparator, fit  # noqa: E402
from measure.table import MeasureError  # noqa: E402


def test_tanh_fit_known_answer():
    u = np.linspace(-0.2, 0.2, 201)
    gain, width, rms = fit.tanh_fit(u, 2.5 * 0.06 * np.tanh(u / 0.06))
    assert gain == pytest.approx(2.5, rel=1e-3) and width == pytest.approx(0.06, abs=2e-4)
    assert rms < 1e-4


def test_tanh_fit_sign():
    u = np.linspace(-0.2, 0.2, 201)
    with pytest.raises(MeasureError):
        fit.tanh_fit(u, -0.1 * np.tanh(u / 0.05))


def test_one_pole_and_delay():
    f = np.logspace(7, 10, 61)
    tau, dly = 1e-9, 0.3e-9
    h = 1 / (1 + 2j * np.pi * f * tau) * np.exp(-2j * np.pi * f * dly)
    f3, tg = fit.pole_and_delay(f, np.abs(h), np.angle(h))
    assert f3 == pytest.approx(1 / (2 * np.pi * tau), rel=0.01)
    assert tg == pytest.approx(tau + dly, rel=0.01)


def test_pole_missing_fails():
    f = np.logspace(7, 8, 11)
    with pytest.raises(MeasureError):
        fit.pole_and_delay(f, np.ones(11), np.zeros(11))


def test_pelgrom_of_the_kit():
    pg = fit.Pelgrom()
    vt, beta = pg.mos_sigmas("sg13_lv_nmos", {"w": 48e-6, "l": 0.5e-6})
    assert vt == pytest.approx(0.0039 / math.sqrt(24), rel=1e-6)      # 0.80 mV
    vtp, _ = pg.mos_sigmas("sg13_lv_pmos", {"w": 48e-6, "l": 0.5e-6})
    assert vtp == pytest.approx(0.0022 / math.sqrt(24), rel=1e-6)
    assert beta > 2e-9 / 0.5e-6                                        # dL alone is 0.4 %
    # rppd 1u x 2.2u: 1.5 % um over sqrt(2.2) with the edges' terms
    assert pg.rppd_sigma({"w": 1e-6, "l": 2.2e-6}) == pytest.approx(0.0130, abs=2e-4)


def test_comparator_sensitivities():
    off = [0.001] * 16
    off[1] = 0.021                        # xm1 moved 20 mV: rho = 1
    off[5] = 0.001 - 0.007                # xp1: rho = -0.35
    nominal, rho = comparator.sensitivities(off)
    assert nominal == 0.001
    assert rho["xm1"] == pytest.approx(1.0) and rho["xp1"] == pytest.approx(-0.35)
    off[15] = 0.003
    with pytest.raises(MeasureError):
        comparator.sensitivities(off)


def test_comparator_log_missing_slot(tmp_path):
    log = tmp_path / "comp.log"
    log.write_text("".join(f"off{i} = 0.001\n" for i in range(15)))
    with pytest.raises(MeasureError):
        comparator.read(log)


def test_variant_moves_one_gate():
    body = [".subckt comparator_fine INP INN CLK Q QB VDD VSS",
            "xm1 DIP INP TAIL VDD sg13_lv_pmos w=9u l=0.25u ng=6",
            "xm2 DIN INN TAIL VDD sg13_lv_pmos w=9u l=0.25u ng=6", ".ends comparator_fine"]
    v = comparator.variant(body, "xm1")
    assert v[0].split()[1] == "comparator_fine_xm1"
    assert v[1].split()[2] == "INP__sh" and v[2] == "vsh_xm1 INP__sh INP 0.02"
    assert v[3] == body[2]
    with pytest.raises(MeasureError):
        comparator.variant(body, "xq9")


def test_quad_idgm_known_answer():
    # 80 uA in all, so 20 uA a device; gm = 0.4 mS and rout = 8 kOhm give a gain of 1.6, and
    # Id/gm = 20 uA / 0.4 mS = 50 mV
    assert fit.quad_idgm(80e-6, 8e3, 1.6) == pytest.approx(0.05, rel=1e-9)
    # twice the gain at the same current halves Id/gm
    assert fit.quad_idgm(80e-6, 8e3, 3.2) == pytest.approx(0.025, rel=1e-9)


def test_quad_idgm_bad_input():
    for args in [(0.0, 8e3, 1.6), (80e-6, -1.0, 1.6), (80e-6, 8e3, 0.0), (80e-6, 8e3, float("nan"))]:
        with pytest.raises(MeasureError):
            fit.quad_idgm(*args)
