# ------------------------------------------------------------------------------------------
# model.py: the model bench's figures from its records
# ------------------------------------------------------------------------------------------
"""The model bench's figures from what the Icarus model wrote.

  agree LEVELS STATIC   tl_agree_rms_lsb: rms of (model level - transistor level) / 8 mV over
                        T1..T63; LEVELS holds the model's 63 levels (V), one a line; STATIC is
                        the static bench's sweep at the same corner (measure.transfer finds its
                        levels). A level missing on either side fails.
  sndr CODES [--codes-out F]
                        CODES holds "draw code ideal" lines, 1024 a draw; per draw SNDR by
                        measure.spectrum (127 cycles); sndr_db is the 10th percentile taken as
                        the draw at index floor(0.1 (N - 1)) of the ascending list (numpy's
                        "lower"), so that it is a draw's own figure; that draw's codes go to F.
                        Prints sndr_db, sndr_median_db, sndr_min_db, sndr_draws.
  yield LOG             nmc_yield_pct = 100 nmc_pass / nmc_draws from the model's log; 10,000
                        draws are required.
"""
import argparse
import re

import numpy as np

from measure import spectrum, transfer
from measure.table import MeasureError, emit, read_list, run_cli

N = 1024
CYCLES = 127
YIELD_DRAWS = 10000


def agree(levels, static):
    m = read_list(levels)
    if m.shape != (63,):
        raise MeasureError(f"{levels}: {m.size} levels, expected 63")
    t, _, _ = transfer.transitions(*transfer.read_sweep(static))
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{static}: the transistors' transfer misses levels")
    return float(np.sqrt(np.mean(((m - t) / transfer.LSB) ** 2)))


def read_codes(path):
    """{draw: codes (1024,)} from "draw code ideal" lines."""
    draws = {}
    with open(path) as f:
        text = f.read()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: empty or truncated")
    for i, line in enumerate(text.splitlines(), start=1):
        w = line.split()
        if len(w) != 3 or not all(re.fullmatch(r"\d+", x) for x in w):
            raise MeasureError(f"{path}:{i}: expected 'draw code ideal', got {line!r}")
        d, c = int(w[0]), int(w[1])
        if c > 63:
            raise MeasureError(f"{path}:{i}: code {c} is not a 6-bit code")
        draws.setdefault(d, []).append(c)
    for d, c in draws.items():
        if len(c) != N:
            raise MeasureError(f"{path}: draw {d} has {len(c)} codes, expected {N}")
    if not draws:
        raise MeasureError(f"{path}: no draws")
    return {d: np.array(c, dtype=float) for d, c in draws.items()}


def sndr(path):
    """(figures, codes of the 10th-percentile draw)."""
    draws = read_codes(path)
    keys = sorted(draws)
    s = np.array([spectrum.sndr_db(draws[d], N, CYCLES) for d in keys])
    order = np.argsort(s)
    pick = order[int(np.floor(0.1 * (len(s) - 1)))]
    figs = {"sndr_db": s[pick], "sndr_median_db": float(np.median(s)), "sndr_min_db": s.min(),
            "sndr_draws": len(s)}
    return figs, draws[keys[pick]]


def yield_pct(log):
    text = open(log).read()
    got = {k: re.findall(rf"^{k} = (\d+)\s*$", text, re.M) for k in ("nmc_draws", "nmc_pass")}
    if any(len(v) != 1 for v in got.values()):
        raise MeasureError(f"{log}: expected one nmc_draws and one nmc_pass line")
    draws, passed = int(got["nmc_draws"][0]), int(got["nmc_pass"][0])
    if draws != YIELD_DRAWS:
        raise MeasureError(f"{log}: {draws} draws, {YIELD_DRAWS} required")
    if not 0 <= passed <= draws:
        raise MeasureError(f"{log}: {passed} passing draws of {draws}")
    return 100.0 * passed / draws


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("agree")
    a.add_argument("levels")
    a.add_argument("static")
    s = sub.add_parser("sndr")
    s.add_argument("codes")
    s.add_argument("--codes-out")
    y = sub.add_parser("yield")
    y.add_argument("log")
    args = ap.parse_args()
    if args.cmd == "agree":
        emit({"tl_agree_rms_lsb": agree(args.levels, args.static)})
    elif args.cmd == "sndr":
        figs, codes = sndr(args.codes)
        if args.codes_out:
            np.savetxt(args.codes_out, codes, fmt="%d")
        emit(figs)
    else:
        emit({"nmc_yield_pct": yield_pct(args.log)})


if __name__ == "__main__":
    run_cli(main)
