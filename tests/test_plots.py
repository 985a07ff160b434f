# ------------------------------------------------------------------------------------------
# test_plots.py: tests of the datasheet's plot script
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "doc"), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
import plots  # noqa: E402
from measure.table import MeasureError  # noqa: E402

N, M = 1024, 127
LSB_MV = 8.0


def sine(amplitude, cycles=M, phase=0.3):
    return 31.5 + amplitude * np.sin(2 * np.pi * cycles * np.arange(N) / N + phase)


def write_codes(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{v}\n" for v in values))
    return path


def write_sample(folder, sweep, offsets):
    folder.mkdir(parents=True)
    (folder / "static.txt").write_text(make_cases.table(*sweep))
    log = "".join(f"off{s} = {v:.6e}\n" for s, v in enumerate(offsets))
    (folder / "sigma_comp.log").write_text(log)


def sndr_points():
    corners, rows = plots.limits()
    return list(plots.row_points(rows["sndr"], corners))


def make_root(tmp_path, samples=40, corners=None, skip=()):
    """A spec folder laid out as signoff leaves it, from ideal folds and quantised sines."""
    root = tmp_path / "spec"
    (root / "static" / "tt").mkdir(parents=True)
    static = make_cases.table(*make_cases.fold({21: 0.5}))
    (root / "static" / "tt" / "static.txt").write_text(static)
    for n in range(1, samples + 1):
        if n not in skip:
            moved = {32: 0.5} if n == 7 else {}
            write_sample(root / "sigma" / f"slow_sample_{n}", make_cases.fold(moved), np.zeros(16))
    for point in sndr_points() if corners is None else corners:
        write_codes(root / "model" / point / "sndr_codes.txt", make_cases.quantised_sine())
    return root


# ---- spectrum --------------------------------------------------------------------------

def level_at(values, m=M):
    freq, level = plots.spectrum_dbfs(values)
    return freq[m - 1], level[m - 1]


def test_full_scale_sine_reads_0_dbfs():
    freq, level = level_at(sine(32))
    assert level == pytest.approx(0, abs=1e-9)
    assert freq == pytest.approx(127 / 1024 * 200)


def test_quantised_full_scale_sine_reads_0_dbfs():
    assert level_at(make_cases.quantised_sine(dbfs=0))[1] == pytest.approx(0, abs=0.1)
    assert level_at(make_cases.quantised_sine(dbfs=-0.5))[1] == pytest.approx(-0.5, abs=0.1)


def test_half_scale_reads_minus_6_dbfs():
    assert level_at(sine(16))[1] == pytest.approx(-6.02, abs=0.01)


def test_nyquist_bin_counted_once():
    x = 31.5 + 32 * (-1.0) ** np.arange(N)
    assert level_at(x, N // 2)[1] == pytest.approx(0, abs=1e-9)


def test_dc_is_left_out():
    freq, level = plots.spectrum_dbfs(sine(1))
    assert freq[0] == pytest.approx(200 / 1024) and freq.size == N // 2
    assert np.argmax(level) == M - 1


@pytest.mark.parametrize("values", [np.zeros(1000), np.r_[np.zeros(N - 1), np.nan]])
def test_spectrum_refuses(values):
    with pytest.raises(MeasureError):
        plots.spectrum_dbfs(values)


# ---- worst corner ----------------------------------------------------------------------

def test_worst_corner_either_order():
    assert plots.worst_corner({"tt": 35.0, "slow": 33.2, "fast": 34.0}) == "slow"
    assert plots.worst_corner({"fast": 34.0, "slow": 33.2, "tt": 35.0}) == "slow"
    assert plots.worst_corner({"tt": 33.1, "slow": 36.0, "fast": 34.0}) == "tt"
    assert plots.worst_corner({"fast": 30.0, "tt": 33.1, "slow": 36.0}) == "fast"


def test_worst_corner_empty_fails():
    with pytest.raises(MeasureError):
        plots.worst_corner({})


# ---- model codes -----------------------------------------------------------------------

def test_codes_read(tmp_path):
    path = write_codes(tmp_path / "codes.txt", make_cases.quantised_sine())
    assert np.array_equal(plots.read_codes(path), make_cases.quantised_sine())


@pytest.mark.parametrize("text", [
    "1\n" * 1023,                                     # a code short
    "1\n" * 1023 + "64\n",                            # out of range
    "1\n" * 1023 + "-1\n",
    "1\n" * 1023 + "2.5\n",                           # not an integer
    "1\n" * 1023 + "one\n",
    "1\n" * 1024 + "1",                               # cut without its newline
    "",
])
def test_codes_garbled_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_codes(path)


def test_codes_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_codes(tmp_path / "none.txt")


def test_model_corner_missing_fails(tmp_path):
    root = make_root(tmp_path, samples=0, corners=("tt", "fast"))
    with pytest.raises(MeasureError, match="slow.*has not run"):
        plots.model_codes(root, ["tt", "slow", "fast"])


# ---- sigma samples ---------------------------------------------------------------------

def test_sigma_samples_in_order(tmp_path):
    values = plots.sigma_samples(make_root(tmp_path, samples=8, corners=()), "slow", 8)
    # T32 moved by half an LSB in sample 7: rms from the best-fit line is e sqrt(62)/63
    expect = 0.5 * LSB_MV * np.sqrt(62) / 63
    assert values[6] == pytest.approx(expect, rel=1e-3)
    assert np.all(np.delete(values, 6) < 1e-3)


@pytest.mark.parametrize("samples, skip, count", [(8, (3,), 8), (9, (), 8), (7, (), 8)])
def test_sigma_samples_wrong_set_fails(tmp_path, samples, skip, count):
    root = make_root(tmp_path, samples=samples, corners=(), skip=skip)
    with pytest.raises(MeasureError, match="expected samples"):
        plots.sigma_samples(root, "slow", count)


def test_sigma_sample_garbled_log_fails(tmp_path):
    root = make_root(tmp_path, samples=3, corners=())
    (root / "sigma" / "slow_sample_2" / "sigma_comp.log").write_text("off0 = 1e-3\n")
    with pytest.raises(MeasureError, match="no offset"):
        plots.sigma_samples(root, "slow", 3)


# ---- limits ----------------------------------------------------------------------------

def test_limits_of_the_lock():
    corners, rows = plots.limits()
    assert {"tt", "slow", "fast"} <= set(corners)
    assert rows["tl_sigma"]["samples"] == 40 and rows["tl_sigma"]["corners"] == ["slow"]


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                    '[[spec]]\nname = "dnl"\nmax = 0.5\n')
    with pytest.raises(MeasureError, match="tl_sigma"):
        plots.limits(path)


# ---- the script ------------------------------------------------------------------------

def test_empty_root_fails_every_plot(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    out = tmp_path / "img"
    out.mkdir()
    (out / "ds_sigma.png").write_bytes(b"an older figure")
    assert plots.main([str(tmp_path / "spec"), "--out", str(out)]) == 2
    err = capsys.readouterr().err
    assert "static.txt" in err and "sigma" in err and "sndr_codes.txt" in err
    assert not list(out.iterdir())


def test_missing_root_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), "--out", str(tmp_path / "img")]) == 2
    assert "no such folder" in capsys.readouterr().err


def test_model_missing_fails_and_others_written(tmp_path, capsys):
    root = make_root(tmp_path, corners=())
    out = tmp_path / "img"
    assert plots.main([str(root), "--out", str(out)]) == 2
    assert "model bench has not run" in capsys.readouterr().err
    assert sorted(p.name for p in out.iterdir()) == ["ds_sigma.png", "ds_transfer.png"]


def test_transfer_with_missing_codes_is_drawn(tmp_path):
    root = make_root(tmp_path, samples=0, corners=())
    vd, sig = make_cases.fold()
    sig[7] = 0.05                                     # signal 7 never crosses: T7, T23, ... missing
    (root / "static" / "tt" / "static.txt").write_text(make_cases.table(vd, sig))
    vd, sig, per_code, figures = plots.static_transfer(root)
    assert figures["missing_codes"] == 8 and per_code[6] == -1
    corners, rows = plots.limits()
    plots.draw_transfer(tmp_path / "t.png", vd, sig, per_code, figures, 0.5, corners["tt"])
    assert (tmp_path / "t.png").stat().st_size < 80_000


def test_whole_root_writes_small_figures(tmp_path):
    import matplotlib.image

    root = make_root(tmp_path)
    out = tmp_path / "img"
    assert plots.main([str(root), "--out", str(out)]) == 0
    for name in ("ds_transfer.png", "ds_sigma.png", "ds_spectrum.png"):
        assert matplotlib.image.imread(out / name).shape[:2] == (400, 640)
        assert (out / name).stat().st_size < 80_000


def test_row_points_of_the_lock():
    corners, rows = plots.limits()
    points = plots.row_points(rows["sndr"], corners)
    assert "slow_temp_100" in points and "fast_temp_0" in points and len(points) == 6
    assert points["slow_temp_100"]["temp"] == 100 and points["slow_temp_100"]["process"] == "ss"
    assert corners["slow"]["temp"] == 0                      # the corner itself is left as it is


def test_row_points_without_at():
    corners = {"tt": {"name": "tt", "temp": 25}, "slow": {"name": "slow", "temp": 0}}
    assert plots.row_points({"corners": ["slow"]}, corners) == {"slow": corners["slow"]}


def test_spectrum_point_missing_fails(tmp_path):
    points = sndr_points()
    root = make_root(tmp_path, samples=0, corners=points[1:])
    with pytest.raises(MeasureError, match="has not run"):
        plots.model_codes(root, points)
