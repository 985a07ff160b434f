"""Output-code figures of a captured code sequence (integers 0..63), for a rising ramp.

  codes_hit       number of distinct codes in the capture.
  code_decreases  steps c[i+1] < c[i].
  code_errors     missing codes plus out-of-order steps, on a rising ramp that covers the full
                  scale: (64 - codes_hit) + #{i : c[i+1] < c[i] or c[i+1] > c[i] + 1}; a ramp
                  with at least one sample a code steps only by 0 or +1, so any decrease or skip
                  is an error (a skipped code counts once as missing and once as a skip).
  hist_dnl_lsb    largest |DNL| of the ramp's code density over codes 1..62 (end codes 0 and 63
                  excluded): DNL_n = h_n / mean(h_1..h_62) - 1; an unhit code has DNL -1.
  hist_missing_codes  codes 1..62 never hit.

CLI: python3 -m measure.codes FILE --vdd V --t0 S --period S
       FILE is a wrdata table (header of names): time, then DOUT0..DOUT5 (V, LSB first), read at
       t0 + i x period by linear interpolation, bit = 1 above VDD/2; a bit read between 20% and
       80% of VDD (mid-edge) is an error.
     python3 -m measure.codes FILE --codes
       FILE is one integer code a line.
"""
import argparse

import numpy as np

from measure.table import MeasureError, emit, read_list, read_table, run_cli

NCODES = 64


def check(codes):
    """codes as an int array; raises MeasureError unless they are integers 0..63."""
    c = np.asarray(codes, dtype=float)
    if c.ndim != 1 or c.size < 2 or np.any(c != np.round(c)) or np.any((c < 0) | (c > 63)):
        raise MeasureError("a capture is a list of at least 2 integer codes 0..63")
    return c.astype(int)


def codes_hit(codes):
    return int(np.unique(check(codes)).size)


def code_decreases(codes):
    return int(np.count_nonzero(np.diff(check(codes)) < 0))


def code_errors(codes):
    step = np.diff(check(codes))
    return NCODES - codes_hit(codes) + int(np.count_nonzero((step < 0) | (step > 1)))


def hist_dnl(codes):
    """DNL of codes 0..63 from a ramp's code density; NaN at the end codes 0 and 63."""
    h = np.bincount(check(codes), minlength=NCODES).astype(float)
    d = np.full(NCODES, np.nan)
    d[1:63] = h[1:63] / h[1:63].mean() - 1 if h[1:63].any() else -1.0
    return d


def figures(codes):
    d = hist_dnl(codes)
    return {
        "codes_hit": codes_hit(codes),
        "code_decreases": code_decreases(codes),
        "code_errors": code_errors(codes),
        "hist_dnl_lsb": np.max(np.abs(d[1:63])),
        "hist_missing_codes": int(np.count_nonzero(d[1:63] <= -1)),
    }


def sample_bits(path, vdd, t0, period):
    """Codes read from a time/DOUT0..DOUT5 table at t0 + i x period."""
    t = read_table(path, 7, 2)
    time = t[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time (column 0) is not increasing")
    if not (vdd > 0 and period > 0 and time[0] <= t0 <= time[-1]):
        raise MeasureError(f"{path}: need vdd > 0, period > 0 and t0 inside the capture")
    ts = t0 + period * np.arange(int((time[-1] - t0) / period) + 1)
    v = np.array([np.interp(ts, time, t[:, 1 + b]) for b in range(6)])
    if np.any((v > 0.2 * vdd) & (v < 0.8 * vdd)):
        raise MeasureError(f"{path}: a DOUT bit is mid-edge at a sample time; move t0")
    return ((v > vdd / 2).astype(int) << np.arange(6)[:, None]).sum(axis=0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--codes", action="store_true", help="FILE is one integer code a line")
    ap.add_argument("--vdd", type=float, help="supply (V); bit threshold VDD/2")
    ap.add_argument("--t0", type=float, help="first sample time (s)")
    ap.add_argument("--period", type=float, help="sample period (s)")
    a = ap.parse_args()
    if a.codes:
        codes = read_list(a.file)
    elif None in (a.vdd, a.t0, a.period):
        ap.error("a DOUT table needs --vdd, --t0 and --period")
    else:
        codes = sample_bits(a.file, a.vdd, a.t0, a.period)
    emit(figures(codes))


if __name__ == "__main__":
    run_cli(main)
