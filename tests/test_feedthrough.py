"""Tests of measure/feedthrough.py on generated tables with known answers, and on inputs that must fail.

The generated preprocessor is ideal: fine signal s is A sin(pi (k(v) - s)/16), k(v) = (v + 256 mV)/8 mV,
so it crosses zero at k = s (mod 16). In the transient it sees u(t) = G vd_pins(t - TAU) minus a
planted threshold shift, so the bench's figures are known: TAU and G come back as the fitted delay
and gain, and a shift that follows the sign of the slope (hysteresis) comes back as the reversing
part, one that does not as the common part.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import feedthrough as ft  # noqa: E402
from measure.table import MeasureError  # noqa: E402

F = 127 / 1024 * 200e6
VPK = 0.2417
TAU, G = 0.8e-9, 0.99              # planted delay and gain of the preprocessor
PIN_GAIN, PIN_DELAY = 0.98, 1.0e-9  # planted input network
TAPS = 0.64 + 0.016 * np.arange(1, 20)
STEP = 5e-12


def fold(v, s):
    return 0.1 * np.sin(np.pi * ((v + 0.256) / 0.008 - s) / 16)


def write(path, names, cols):
    rows = np.column_stack(cols)
    text = " " + " ".join(names) + "\n" + "".join(" ".join(f"{x:.12e}" for x in r) + " \n" for r in rows)
    Path(path).write_text(text)
    return path


def dc_table(path):
    vd = np.arange(-0.25, 0.25 + 1e-9, 0.0005)
    cols = [vd] + [fold(vd, s) for s in range(16)] + [np.full(vd.size, x) for x in TAPS]
    return write(path, ["v-sweep"] + [f"f{s}" for s in range(16)] + [f"t{n}" for n in range(1, 20)], cols)


def tran_table(path, shift=None, ripple=None, t1=75e-9):
    """shift(s, u, du): threshold shift (V) of signal s; ripple(t, vpin): (19, N) tap ripple (V)."""
    t = np.arange(20e-9, t1 + STEP / 2, STEP)
    w = 2 * np.pi * F
    vsrc = VPK * np.sin(w * t)
    vpin = PIN_GAIN * VPK * np.sin(w * (t - PIN_DELAY))
    u = G * PIN_GAIN * VPK * np.sin(w * (t - PIN_DELAY - TAU))
    du = G * PIN_GAIN * VPK * w * np.cos(w * (t - PIN_DELAY - TAU))
    sig = [fold(u - (shift(s, u, du) if shift else 0.0), s) for s in range(16)]
    taps = np.tile(TAPS[:, None], t.size) + (ripple(t, vpin) if ripple else 0.0)
    names = ["time", "v(vd)", "vdpin"] + [f"f{s}" for s in range(16)] + \
        [f"t{n}" for n in range(1, 20)] + ["v(vrt)", "v(vrb)"]
    return write(path, names, [t, vsrc, vpin, *sig, *taps, np.full(t.size, 0.96), np.full(t.size, 0.64)])


def run(tmp_path, **kw):
    dc = ft.read_dc(dc_table(tmp_path / "dc.txt"))
    tr = ft.read_tran(tran_table(tmp_path / "tran.txt", **kw))
    detail = tmp_path / "detail.txt"
    out = ft.figures(dc, tr, detail)
    rows = np.loadtxt(detail, skiprows=1)
    return out, rows


def test_ideal_delay_and_gain(tmp_path):
    out, rows = run(tmp_path)
    assert out["ft_delay_ps"] == pytest.approx(TAU * 1e12, abs=2)
    assert out["ft_gain"] == pytest.approx(G, abs=1e-3)
    assert out["ft_thresh_peak_mv"] < 0.02 and out["ft_common_peak_mv"] < 0.02
    assert out["ft_unmatched"] == 0 and out["ft_missed"] == 0
    # thresholds inside the reference's amplitude (0.99 x 0.98 x 241.7 = 234.5 mV): k = 3..61
    assert out["ft_pairs"] == 59 and rows.shape[0] == 59
    assert out["in_gain"] == pytest.approx(PIN_GAIN, abs=1e-3)
    assert out["in_delay_ps"] == pytest.approx(PIN_DELAY * 1e12, abs=2)
    assert out["ladder_ripple_mv"] < 1e-6


def test_hysteresis_is_reversing_with_its_sign(tmp_path):
    # signal 5 trips 2 mV late on a rising input and 2 mV early on a falling one
    out, rows = run(tmp_path, shift=lambda s, u, du: 0.002 * np.sign(du) * (s == 5))
    five = rows[rows[:, 0] == 5]
    assert five.shape[0] == 4
    # reversing part, mV, positive; the delay fit takes up to 0.15 mV of it (4 thresholds of 59)
    assert np.all(np.abs(five[:, 3] - 2.0) < 0.25)
    assert np.all(np.abs(five[:, 4]) < 0.05)                 # common part
    assert out["ft_thresh_peak_mv"] == pytest.approx(2.0, abs=0.25)
    assert out["ft_thresh_peak_lsb"] == pytest.approx(0.25, abs=0.03)
    assert out["ft_common_peak_mv"] < 0.05


def test_opposite_hysteresis_reads_negative(tmp_path):
    out, rows = run(tmp_path, shift=lambda s, u, du: -0.002 * np.sign(du) * (s == 5))
    assert np.all(np.abs(rows[rows[:, 0] == 5][:, 3] + 2.0) < 0.25)


def test_static_shift_is_common(tmp_path):
    # signal 9's thresholds sit 1.5 mV higher in the transient, both ways
    out, rows = run(tmp_path, shift=lambda s, u, du: 0.0015 * (s == 9))
    nine = rows[rows[:, 0] == 9]
    assert np.all(np.abs(nine[:, 4] - 1.5) < 0.1) and np.all(np.abs(nine[:, 3]) < 0.1)
    assert out["ft_common_peak_mv"] == pytest.approx(1.5, abs=0.1)
    assert out["ft_thresh_peak_mv"] < 0.1


def test_slope_proportional_shift_is_a_delay(tmp_path):
    # a shift of 100 ps times the slope on every signal is only more delay
    out, _ = run(tmp_path, shift=lambda s, u, du: 100e-12 * du)
    assert out["ft_delay_ps"] == pytest.approx(TAU * 1e12 + 100, abs=3)
    assert out["ft_thresh_peak_mv"] < 0.1


def test_ladder_ripple_size_tap_and_phase(tmp_path):
    w = 2 * np.pi * F

    def ripple(t, vpin):
        r = np.zeros((19, t.size))
        # 3 mV on T7 leading the pins' vd by 90 degrees; 1 mV on T3, and its opposite on T17
        r[6] = 0.003 * np.cos(w * (t - PIN_DELAY))
        r[2] = 0.001 * np.cos(w * (t - PIN_DELAY))
        r[16] = -r[2]
        return r
    out, _ = run(tmp_path, ripple=ripple)
    assert out["ladder_ripple_mv"] == pytest.approx(3.0, abs=0.01)
    assert out["ladder_ripple_tap"] == 7
    assert out["ladder_ripple_lead_deg"] == pytest.approx(90, abs=1)
    # the peak of a cosine is where the pins' sine rises through zero: phase 0 (or 360)
    assert min(out["ladder_ripple_phase_deg"], 360 - out["ladder_ripple_phase_deg"]) < 1
    # T7 is REFP of preamp q = 3 (T = -96 mV) and REFN of q = 6 (T = +96 mV); both pass their
    # thresholds where the cosine is sqrt(1 - (96 mV / 236.9 mV)^2) = 0.914 of its peak: 2.74 mV.
    # (T3 against T17, preamp q = 1 at -224 mV, gives only 2 mV x 0.28.)
    a = PIN_GAIN * VPK
    assert out["ref_shift_peak_mv"] == pytest.approx(3 * np.sqrt(1 - (0.096 / a) ** 2), abs=0.02)


def test_lagging_ripple_reads_negative(tmp_path):
    w = 2 * np.pi * F

    def ripple(t, vpin):
        r = np.zeros((19, t.size))
        r[11] = -0.002 * np.cos(w * (t - PIN_DELAY))
        return r
    out, _ = run(tmp_path, ripple=ripple)
    assert out["ladder_ripple_tap"] == 12
    assert out["ladder_ripple_lead_deg"] == pytest.approx(-90, abs=1)


# ---- inputs that can't be measured -----------------------------------------------------------

def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.feedthrough", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    r = cli(dc_table(tmp_path / "dc.txt"), tran_table(tmp_path / "tran.txt"))
    assert r.returncode == 0, r.stderr
    assert "ft_thresh_peak_lsb = " in r.stdout and "ladder_ripple_mv = " in r.stdout


def test_missing_file_fails(tmp_path):
    r = cli(tmp_path / "none.txt", tran_table(tmp_path / "tran.txt"))
    assert r.returncode == 2 and "error" in r.stderr and "=" not in r.stdout


def test_truncated_tran_fails(tmp_path):
    p = tran_table(tmp_path / "tran.txt")
    text = p.read_text()
    p.write_text(text[: len(text) // 2])        # cut mid-line
    with pytest.raises(MeasureError):
        ft.read_tran(p)


def test_short_tran_fails(tmp_path):
    # ends before one period after the pins' minimum
    p = tran_table(tmp_path / "tran.txt", t1=60e-9)
    with pytest.raises(MeasureError, match="ends"):
        ft.figures(ft.read_dc(dc_table(tmp_path / "dc.txt")), ft.read_tran(p))


def test_nan_and_wrong_columns_fail(tmp_path):
    p = dc_table(tmp_path / "dc.txt")
    lines = p.read_text().splitlines(keepends=True)
    bad = lines[:]
    bad[50] = bad[50].replace(bad[50].split()[3], "nan", 1)
    (tmp_path / "nan.txt").write_text("".join(bad))
    with pytest.raises(MeasureError):
        ft.read_dc(tmp_path / "nan.txt")
    short = lines[:]
    short[50] = " ".join(short[50].split()[:-1]) + "\n"
    (tmp_path / "cols.txt").write_text("".join(short))
    with pytest.raises(MeasureError):
        ft.read_dc(tmp_path / "cols.txt")
    # the static table in place of the transient one
    r = cli(p, p)
    assert r.returncode == 2


def test_uneven_time_fails(tmp_path):
    p = tran_table(tmp_path / "tran.txt")
    lines = p.read_text().splitlines(keepends=True)
    w = lines[100].split()
    w[0] = f"{float(w[0]) + 2e-12:.12e}"
    lines[100] = " ".join(w) + "\n"
    p.write_text("".join(lines))
    with pytest.raises(MeasureError, match="uniform"):
        ft.read_tran(p)


def test_no_crossings_fails(tmp_path):
    dc = ft.read_dc(dc_table(tmp_path / "dc.txt"))
    flat = (dc[0], np.abs(dc[1]) + 0.01, dc[2])          # no signal crosses zero
    with pytest.raises(MeasureError):
        ft.figures(flat, ft.read_tran(tran_table(tmp_path / "tran.txt")))
