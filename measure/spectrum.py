"""SNDR and ENOB of a coherent capture (codes or volts), with no window.

For a record x of N points (N a power of 2) holding a sine of `cycles` whole cycles, with
X = DFT(x) and P_m = |X_m|^2:
  signal        P at bin m = cycles (and its mirror N - m);
  noise + dist. every other bin except DC, up to N/2 (with the mirrors: Nyquist once);
  SNDR = 10 log10(signal / (noise + distortion)) dB;  ENOB = (SNDR - 1.76) / 6.02 bits.
A record of another length, with non-numbers, or whose largest bin in 1..N/2 is not the
signal bin, raises MeasureError.

CLI: python3 -m measure.spectrum FILE --n 1024 --cycles 127   (FILE: one number a line)
"""
import argparse

import numpy as np

from measure.table import MeasureError, emit, read_list, run_cli


def sndr_db(x, n, cycles):
    x = np.asarray(x, dtype=float)
    if n < 8 or n & (n - 1):
        raise MeasureError(f"N = {n} is not a power of 2")
    if x.shape != (n,):
        raise MeasureError(f"the record has {x.size} points, expected N = {n}")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds non-numbers")
    if not 0 < cycles < n // 2:
        raise MeasureError(f"signal bin {cycles} is not inside 1..N/2-1")
    p = np.abs(np.fft.fft(x)) ** 2
    if np.argmax(p[1:n // 2 + 1]) + 1 != cycles:
        raise MeasureError(f"bin {cycles} is not the largest non-DC bin")
    signal = p[cycles] + p[n - cycles]
    return 10 * np.log10(signal / (p[1:].sum() - signal))


def enob(sndr):
    return (sndr - 1.76) / 6.02


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file", help="one sample a line")
    ap.add_argument("--n", type=int, required=True, help="record length (power of 2)")
    ap.add_argument("--cycles", type=int, required=True, help="signal bin")
    a = ap.parse_args()
    s = sndr_db(read_list(a.file), a.n, a.cycles)
    emit({"sndr_db": s, "enob": enob(s)})


if __name__ == "__main__":
    run_cli(main)
