"""Dynamic thresholds of the folding preprocessor on a near-full-scale sine, and the ladder's ripple.

Inputs, both ngspice `wrdata` tables (wr_singlescale, wr_vecnames) from benches/feedthrough.sp:
  DC    vd (V, swept), the 16 fine signals s = 0..15 (V), the ladder taps T1..T19 (V);
  TRAN  time (s, uniform grid, t = 0 where the sine starts), vd at the source, vd at the pins,
        the 16 fine signals, the taps T1..T19, VRT and VRB at the pins.

Static thresholds: each zero crossing of a fine signal in the DC sweep, interpolated by a cubic through
the four sweep points around it: its level L (V of vd) and direction (+1 where the signal rises with vd).

The measured period: from the first minimum of vd at the pins at or after half a period (the input
network's start-up has settled by then) to one period later; the frequency is taken from the source's
zero crossings. Every fine-signal zero crossing in it is matched to the static threshold of the same
signal with the direction it implies (the signal's direction in time times the sign of the pins'
slope) and the nearest level, within 4 LSB. Its error is e = vd_pins(t_c) - L (mV of vd): the time
from the instant the pins pass L to the crossing, times the pins' slope, without the division that
fails at the sine's peaks. e > 0 on a rising input is a late crossing.

Each threshold crossed once on the rising and once on the falling input gives a pair:
  reversing part  d = (e_rise - e_fall)/2   (what a delay, or feedthrough in phase with the slope, gives)
  common part     c = (e_rise + e_fall)/2   (a shift that does not follow the slope's sign)
A delay tau gives d = tau x w, w the mean |slope| of the pair; tau is fitted to all pairs by least
squares (ft_delay_ps), and what is left, r = d - tau w, is the level-dependent part that a delay
does not explain: the distortion (ft_thresh_*).

Ladder: ripple = tap voltage minus its DC value (the median over the DC sweep; the taps feed only
gates, so it does not move with vd). The reference error that preamp q (k = -4 + 8q, q = 0..9) sees
is ripple(T_{1+2q}) - ripple(T_{19-2q}), taken at the instants the pins pass its threshold.

Figures (all from the measured period):
  ft_pairs, ft_unmatched, ft_missed   pairs found; crossings with no static threshold; pin passages
                                      of a threshold with no crossing of its signal
  ft_delay_ps                          fitted common delay of the thresholds (pin-referred)
  ft_rev_rms_mv, ft_rev_peak_mv        the reversing part d, raw
  ft_thresh_rms_mv, ft_thresh_peak_mv, ft_thresh_rms_lsb, ft_thresh_peak_lsb    r, the distortion
  ft_common_rms_mv, ft_common_peak_mv  the common part c
  ladder_ripple_mv, ladder_ripple_tap  largest |ripple| over T1..T19 and where
  ladder_ripple_phase_deg              the pins' phase at that peak (0: vd rising through zero)
  ladder_ripple_lead_deg               phase of that tap's ripple fundamental against the pins' vd
  ref_shift_peak_mv, ref_shift_rms_mv  preamp reference error at its threshold passages
  in_gain, in_delay_ps                 the pins' fundamental against the source (input network)

CLI: python3 -m measure.feedthrough DC TRAN [--detail FILE]
"""
import argparse

import numpy as np

from measure.table import MeasureError, emit, read_table, run_cli

LSB = 0.008                  # V of vd
NSIG = 16                    # fine signals
NTAP = 19                    # ladder taps
MATCH = 4 * LSB              # largest |e| matched to a threshold
MIN_DC_POINTS = 100
MIN_TRAN_POINTS = 1000
TAU_MAX = 3e-9             # s: the largest delay searched for


def read_dc(path):
    """(vd, sig (16, P), taps (19, P)) from the DC table; vd made increasing."""
    t = read_table(path, 1 + NSIG + NTAP, MIN_DC_POINTS)
    step = np.diff(t[:, 0])
    if np.all(step < 0):
        t = t[::-1]
    elif not np.all(step > 0):
        raise MeasureError(f"{path}: the sweep (column 0) is not monotonic")
    return t[:, 0], t[:, 1:1 + NSIG].T, t[:, 1 + NSIG:].T


def read_tran(path):
    """dict of time, vsrc, vpin, sig (16, N), taps (19, N), vrt, vrb; time on a uniform grid."""
    t = read_table(path, 3 + NSIG + NTAP + 2, MIN_TRAN_POINTS)
    dt = np.diff(t[:, 0])
    if not np.all(dt > 0) or np.ptp(dt) > 1e-3 * np.mean(dt):
        raise MeasureError(f"{path}: time (column 0) is not a uniform increasing grid")
    return {"time": t[:, 0], "vsrc": t[:, 1], "vpin": t[:, 2],
            "sig": t[:, 3:3 + NSIG].T, "taps": t[:, 3 + NSIG:3 + NSIG + NTAP].T,
            "vrt": t[:, -2], "vrb": t[:, -1]}


def static_crossings(vd, y):
    """Zero crossings of y(vd): levels (V) by a cubic through the 4 points around each, directions."""
    idx = np.flatnonzero(np.diff((y > 0).astype(int)))
    levels, dirs = [], []
    for i in idx:
        lo, hi = max(i - 1, 0), min(i + 3, vd.size)
        x0, x1 = vd[i], vd[i + 1]
        c = np.polyfit(vd[lo:hi] - x0, y[lo:hi], hi - lo - 1)
        roots = np.roots(c)
        roots = roots[np.abs(roots.imag) < 1e-12].real
        roots = roots[(roots >= -1e-12) & (roots <= x1 - x0 + 1e-12)]
        if roots.size != 1:          # no single root in the step: fall back to the chord
            x = x0 - y[i] * (x1 - x0) / (y[i + 1] - y[i])
        else:
            x = x0 + roots[0]
        levels.append(x)
        dirs.append(1 if y[i + 1] > y[i] else -1)
    return np.array(levels), np.array(dirs, dtype=int)


def time_crossings(t, y):
    """Zero crossings of y(t) by linear interpolation: times and directions (+1 rising)."""
    i = np.flatnonzero(np.diff((y > 0).astype(int)))
    tc = t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    return tc, np.where(y[i + 1] > y[i], 1, -1)


def frequency(t, vsrc):
    """Sine frequency from the source's zero crossings (at least two of them)."""
    tc, _ = time_crossings(t, vsrc)
    if tc.size < 2:
        raise MeasureError("the source vd has fewer than two zero crossings: no frequency")
    return 0.5 / np.mean(np.diff(tc))


def fundamental(t, y, f):
    """Complex amplitude of y's component at f over a whole period: y ~ Re(a exp(j w t))."""
    w = 2 * np.pi * f
    return 2 * np.trapezoid(y * np.exp(-1j * w * t), t) / (t[-1] - t[0])


def measured_period(tr, f):
    """Index slice of one period from the first pin minimum at or after half a period."""
    t, vp = tr["time"], tr["vpin"]
    T = 1 / f
    if t[0] > 0.5 * T:
        raise MeasureError("the transient starts after half a period: no minimum to start on")
    seek = (t >= 0.5 * T) & (t <= 1.5 * T)
    i0 = np.flatnonzero(seek)[np.argmin(vp[seek])]
    i1 = np.searchsorted(t, t[i0] + T)
    if i1 >= t.size:
        raise MeasureError(f"the transient ends at {t[-1]:.4g} s, before one period from the pins' "
                           f"minimum at {t[i0]:.4g} s")
    return slice(i0, i1 + 1)


def thresholds(vd, sig):
    """Static thresholds: list of (signal, level, direction)."""
    out = []
    for s in range(NSIG):
        L, d = static_crossings(vd, sig[s])
        out += [(s, x, di) for x, di in zip(L, d)]
    if not out:
        raise MeasureError("the DC sweep has no zero crossing of any fine signal")
    return out


def match(tr, lo, hi, thr, g, tau, window, near=None):
    """Crossings of the fine signals in [lo, hi) matched against u(t) = g vd_pins(t - tau).

    Each crossing is matched to the threshold of its signal whose direction it implies (its own
    direction in time times the sign of u's slope) and whose level is nearest u(t_c), within
    `window` (V); with `near`, only crossings where |u| < near take part. Returns arrays s, level,
    rising (bool), t_c, and the count of crossings left unmatched.
    """
    t = tr["time"]
    u = lambda x: g * np.interp(x - tau, t, tr["vpin"])
    du = np.gradient(tr["vpin"], t)
    m = (t >= lo) & (t < hi)
    rows, unmatched = [], 0
    for s in range(NSIG):
        mine = [(x, d) for (ss, x, d) in thr if ss == s]
        tc, dtr = time_crossings(t[m], tr["sig"][s][m])
        for tci, di in zip(tc, dtr):
            v = u(tci)
            if near is not None and abs(v) >= near:
                continue
            rising = np.interp(tci - tau, t, du) > 0
            want = di * (1 if rising else -1)
            cand = np.array([x for (x, d) in mine if d == want])
            if cand.size == 0 or np.min(np.abs(cand - v)) > window:
                unmatched += 1
                continue
            rows.append((s, cand[np.argmin(np.abs(cand - v))], rising, tci))
    if not rows:
        raise MeasureError("no fine-signal crossing in the measured period matches a threshold")
    s, L, up, tc = (np.array(c) for c in zip(*rows))
    return s.astype(int), L, up.astype(bool), tc, unmatched


def fit_delay(tr, L, tc, span=TAU_MAX):
    """Gain g and delay tau that make u(t_c) = g vd_pins(t_c - tau) nearest the levels L (least squares)."""
    t, vp = tr["time"], tr["vpin"]

    def cost(tau):
        v = np.interp(tc - tau, t, vp)
        g = np.dot(v, L) / np.dot(v, v)
        return np.sum((g * v - L) ** 2), g

    step = t[1] - t[0]
    grid = np.arange(-span, span + step, step)
    tau = grid[int(np.argmin([cost(x)[0] for x in grid]))]
    fine = np.linspace(tau - step, tau + step, 201)
    tau = fine[int(np.argmin([cost(x)[0] for x in fine]))]
    if abs(tau) >= span:
        raise MeasureError(f"the fitted delay reaches the search limit of {span * 1e9:.1f} ns")
    return cost(tau)[1], tau


def missed(tr, lo, hi, thr, g, tau, s, L, up):
    """Passages of u(t) through a threshold (in its direction) with no matched crossing of its signal."""
    t = tr["time"]
    m = (t >= lo) & (t < hi)
    u = g * np.interp(t[m] - tau, t, tr["vpin"])
    n = 0
    for ss, x, _ in thr:
        _, dirs = time_crossings(t[m], u - x)
        for rising in (True, False):
            passes = np.count_nonzero(dirs == (1 if rising else -1))
            got = np.count_nonzero((s == ss) & (L == x) & (up == rising))
            n += abs(passes - got)
    return n


def pairs(s, L, up, r):
    """Thresholds crossed exactly once each way: arrays signal, level, reversing d, common c."""
    out = []
    for key in sorted(set(zip(s.tolist(), L.tolist())), key=lambda k: k[1]):
        m = (s == key[0]) & (L == key[1])
        ri, fi = m & up, m & ~up
        if np.count_nonzero(ri) == 1 and np.count_nonzero(fi) == 1:
            er, ef = r[ri][0], r[fi][0]
            out.append((key[0], key[1], (er - ef) / 2, (er + ef) / 2))
    if not out:
        raise MeasureError("no threshold is crossed both ways in the measured period")
    sp, lev, d, c = (np.array(x) for x in zip(*out))
    return sp.astype(int), lev, d, c


def ladder(dc_taps, tr, win, f):
    """Ripple figures of the taps against their DC values, and the preamps' reference errors."""
    t, vp = tr["time"][win], tr["vpin"][win]
    dc = np.median(dc_taps, axis=1)
    rip = tr["taps"][:, win] - dc[:, None]
    peak = np.max(np.abs(rip), axis=1)
    n = int(np.argmax(peak))
    j = int(np.argmax(np.abs(rip[n])))
    a_in = fundamental(t, vp, f)
    # the pins' phase, 0 where vd rises through zero: vd ~ |a| cos(w t + arg a) = |a| sin(phase)
    phase = np.degrees(2 * np.pi * f * t[j] + np.angle(a_in) + np.pi / 2) % 360
    lead = np.degrees(np.angle(fundamental(t, rip[n], f) / a_in))
    lead = (lead + 180) % 360 - 180
    shifts = []
    for q in range(10):
        dT = rip[2 * q] - rip[18 - 2 * q]           # taps T(1+2q) and T(19-2q) are rows 2q, 18-2q
        tq, _ = time_crossings(t, vp - (-0.288 + 0.064 * q))
        shifts += list(np.interp(tq, t, dT))
    shifts = np.array(shifts) if shifts else np.array([np.nan])
    return {
        "ladder_ripple_mv": 1e3 * peak[n],
        "ladder_ripple_tap": n + 1,
        "ladder_ripple_phase_deg": phase,
        "ladder_ripple_lead_deg": lead,
        "ladder_dc_spread_mv": 1e3 * np.max(np.ptp(dc_taps, axis=1)),
        "ref_shift_peak_mv": 1e3 * np.max(np.abs(shifts)),
        "ref_shift_rms_mv": 1e3 * np.sqrt(np.mean(shifts ** 2)),
    }, rip, dc


def figures(dc, tr, detail=None):
    """Every figure of the module docstring from the read tables; detail: per-threshold lines."""
    vd, sig, dc_taps = dc
    f = frequency(tr["time"], tr["vsrc"])
    win = measured_period(tr, f)
    t0, T = tr["time"][win][0], 1 / f
    if tr["time"][-1] < t0 + T + TAU_MAX:
        raise MeasureError(f"the transient ends at {tr['time'][-1]:.4g} s, under one period and "
                           f"{TAU_MAX * 1e9:.0f} ns after the pins' minimum at {t0:.4g} s")
    thr = thresholds(vd, sig)
    amp = np.max(np.abs(tr["vpin"][win]))
    # first guess from the crossings away from the peaks, where the slope's sign is clear
    s, L, up, tc, _ = match(tr, t0, t0 + T, thr, 1.0, 0.0, 12 * LSB, near=0.7 * amp)
    g, tau = fit_delay(tr, L, tc)
    for _ in range(2):
        lo = t0 + tau
        s, L, up, tc, unmatched = match(tr, lo, lo + T, thr, g, tau, MATCH)
        g, tau = fit_delay(tr, L, tc)
    r = g * np.interp(tc - tau, tr["time"], tr["vpin"]) - L
    sp, lev, d, c = pairs(s, L, up, r)
    tw = tr["time"][win]
    h = fundamental(tw, tr["vpin"][win], f) / fundamental(tw, tr["vsrc"][win], f)
    out = {
        "ft_pairs": lev.size,
        "ft_unmatched": unmatched,
        "ft_missed": missed(tr, lo, lo + T, thr, g, tau, s, L, up),
        "ft_delay_ps": 1e12 * tau,
        "ft_gain": g,
        "ft_thresh_rms_mv": 1e3 * np.sqrt(np.mean(d ** 2)),
        "ft_thresh_peak_mv": 1e3 * np.max(np.abs(d)),
        "ft_thresh_rms_lsb": np.sqrt(np.mean(d ** 2)) / LSB,
        "ft_thresh_peak_lsb": np.max(np.abs(d)) / LSB,
        "ft_common_rms_mv": 1e3 * np.sqrt(np.mean(c ** 2)),
        "ft_common_peak_mv": 1e3 * np.max(np.abs(c)),
        "ft_rest_rms_mv": 1e3 * np.sqrt(np.mean(r ** 2)),
    }
    lad, _, _ = ladder(dc_taps, tr, win, f)
    out.update(lad)
    out["in_gain"] = abs(h)
    out["in_delay_ps"] = 1e12 * -np.angle(h) / (2 * np.pi * f)
    if detail is not None:
        with open(detail, "w") as fh:
            fh.write("signal level_mv k reversing_mv common_mv\n")
            for ss, x, dd, cc in zip(sp, lev, d, c):
                fh.write(f"{ss} {1e3 * x:.3f} {(x + 0.256) / LSB:.2f} {1e3 * dd:.4f} {1e3 * cc:.4f}\n")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dc", help="wrdata table: vd, 16 fine signals, taps T1..T19")
    ap.add_argument("tran", help="wrdata table: time, vd source, vd pins, 16 fine signals, 19 taps, VRT, VRB")
    ap.add_argument("--detail", help="write the per-threshold pairs to this file")
    a = ap.parse_args()
    emit(figures(read_dc(a.dc), read_tran(a.tran), a.detail))


if __name__ == "__main__":
    run_cli(main)
