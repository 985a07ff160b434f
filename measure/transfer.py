# ------------------------------------------------------------------------------------------
# transfer.py: static transfer of the folding preprocessor
# ------------------------------------------------------------------------------------------
"""Static transfer of the folding preprocessor from a DC sweep of vd.

Input: an ngspice `wrdata` table (wr_singlescale, wr_vecnames): a header of names, column 0 the
swept vd (V), then the 16 fine ring signals s = 0..15 (V) in file order.

Signal s crosses zero at k = s (mod 16). Fine bit s is 1 when signal s > 0, so the crossings of
one signal alternate in direction by construction: it rises through zero (as vd increases) at
k = s + 32i and falls at k = s + 16 + 32i. Crossings are interpolated linearly between sweep
points. Transition T_n (n = 1..63) is the crossing of signal n mod 16 nearest the ideal
vd_n = -256 mV + n x 8 mV, within +-8 LSB. It is missing if there is none there, or if that
nearest crossing goes the wrong way; a missing transition is kept as NaN, never dropped.

Figures:
  dnl_lsb       largest |DNL| over codes 1..62; DNL_n = W_n / LSB_avg - 1, W_n = T_(n+1) - T_n,
                LSB_avg = (T63 - T1)/62 (from the outermost transitions found, if T1 or T63 is
                missing); a code next to a missing transition has DNL = -1.
  missing_codes codes 1..62 with W_n <= 0 or next to a missing transition (DNL <= -1).
  inl_rms_mv    rms deviation of T1..T63 from their least-squares line against n (mV).
  t1_err_lsb    (T1 - vd_1)/8 mV;  t63_err_lsb: (T63 - vd_63)/8 mV (signed).
  span_mv       T63 - T1 in mV (ideal 496).
  min_slope     smallest |d signal / d vd| (V/V) at the transitions found.
  fold_width_lsb  sharpest fold: smallest peak / |slope| (LSB) of the folded signals
                s = 0, 4, 8, 12 at their transitions, the peak being the largest |signal|
                within 8 LSB of the transition (16/pi = 5.09 LSB for a sine fold).
  extra_crossings  crossings at 0.5 < k < 63.5 that are no transition (a non-monotonic fold).
A figure that the missing transitions leave undefined prints as nan.

CLI: python3 -m measure.transfer FILE
"""
import argparse

import numpy as np

from measure.table import MeasureError, emit, read_table, run_cli

LSB = 0.008              # V of vd
VD0 = -0.256             # vd at k = 0
NSIG = 16                # fine ring signals
N = np.arange(1, 64)     # transition numbers
IDEAL = VD0 + N * LSB    # ideal transition levels (V)
MIN_POINTS = 100


def read_sweep(path):
    """(vd, sig): vd (P,) increasing, sig (16, P); raises MeasureError on a garbled table."""
    t = read_table(path, 1 + NSIG, MIN_POINTS)
    step = np.diff(t[:, 0])
    if np.all(step < 0):
        t = t[::-1]
    elif not np.all(step > 0):
        raise MeasureError(f"{path}: the sweep (column 0) is not monotonic")
    return t[:, 0], t[:, 1:].T


def crossings(vd, y):
    """Zero crossings of y(vd): (x, slope), slope = dy/dvd (V/V), its sign the direction."""
    i = np.flatnonzero(np.diff((y > 0).astype(int)))
    slope = (y[i + 1] - y[i]) / (vd[i + 1] - vd[i])
    return vd[i] - y[i] / slope, slope


def direction(n):
    """+1 where signal n mod 16 rises through T_n, -1 where it falls."""
    return 1 - 2 * ((n // NSIG) % 2)


def transitions(vd, sig):
    """(T, slope, extra): T1..T63 (V) and dy/dvd there, NaN where missing; extra crossings."""
    T = np.full(63, np.nan)
    slope = np.full(63, np.nan)
    found = [crossings(vd, y) for y in sig]
    claimed = [np.zeros(x.size, bool) for x, _ in found]
    for j, n in enumerate(N):
        x, dy = found[n % NSIG]
        near = np.abs(x - IDEAL[j]) <= 8 * LSB
        if not near.any():
            continue
        i = np.argmin(np.abs(x - IDEAL[j]))
        claimed[n % NSIG][i] = True
        if np.sign(dy[i]) == direction(n):
            T[j], slope[j] = x[i], dy[i]
    extra = sum(np.count_nonzero(~c & (np.abs((x - VD0) / LSB - 32) < 31.5))
                for (x, _), c in zip(found, claimed))
    return T, slope, extra


def dnl(T):
    """DNL of codes 0..63 (LSB); NaN for the end codes 0 and 63, -1 next to a missing T."""
    ok = np.flatnonzero(np.isfinite(T))
    avg = (T[ok[-1]] - T[ok[0]]) / (ok[-1] - ok[0]) if ok.size >= 2 else np.nan
    d = np.full(64, np.nan)
    d[1:63] = np.diff(T) / avg - 1
    d[1:63][np.isnan(d[1:63])] = -1.0
    return d


def tl_sigma(T):
    """rms deviation (mV) of the 63 transitions (V) from their least-squares line against n."""
    T = np.asarray(T, dtype=float)
    if T.shape != (63,) or not np.all(np.isfinite(T)):
        raise MeasureError("tl_sigma needs 63 finite transition levels")
    fit = np.polyval(np.polyfit(N, T, 1), N)
    return 1e3 * np.sqrt(np.mean((T - fit) ** 2))


def add_offsets(T, slope, offsets):
    """Transitions moved by the 16 fine comparators' input offsets (V).

    A comparator offset +x trips bit s where signal s = +x: near T_n the signal is
    slope x (vd - T_n), so T_n moves by x / slope, later on a rising crossing, earlier on a
    falling one.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (NSIG,) or not np.all(np.isfinite(offsets)):
        raise MeasureError("add_offsets needs 16 finite comparator offsets")
    return T + offsets[N % NSIG] / slope


def fold_width(vd, sig, T, slope):
    """Smallest peak / |slope| (LSB) of the folded signals at their transitions."""
    widths = []
    for j in np.flatnonzero(np.isfinite(T) & (N % 4 == 0)):
        near = np.abs(vd - T[j]) <= 8 * LSB
        peak = np.max(np.abs(sig[N[j] % NSIG][near]))
        widths.append(peak / abs(slope[j]) / LSB)
    return min(widths) if widths else np.nan


def figures(vd, sig):
    """The static bench's figures, by the definitions in the module docstring."""
    T, slope, extra = transitions(vd, sig)
    d = dnl(T)
    whole = bool(np.all(np.isfinite(T)))
    return {
        "dnl_lsb": np.max(np.abs(d[1:63])),
        "missing_codes": int(np.count_nonzero(d[1:63] <= -1)),
        "inl_rms_mv": tl_sigma(T) if whole else np.nan,
        "t1_err_lsb": (T[0] - IDEAL[0]) / LSB,
        "t63_err_lsb": (T[-1] - IDEAL[-1]) / LSB,
        "span_mv": 1e3 * (T[-1] - T[0]),
        "min_slope": np.nanmin(np.abs(slope)) if np.any(np.isfinite(slope)) else np.nan,
        "fold_width_lsb": fold_width(vd, sig, T, slope),
        "extra_crossings": int(extra),
    }


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file", help="wrdata table: vd, then the 16 fine signals")
    emit(figures(*read_sweep(ap.parse_args().file)))


if __name__ == "__main__":
    run_cli(main)
