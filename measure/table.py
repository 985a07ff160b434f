"""Strict readers for the text tables that the benches write, and the CLI error path.

A table is what ngspice `wrdata` writes with `set wr_singlescale` and `set wr_vecnames`: one
header line of names, then rows of numbers separated by whitespace, each line ending in a
newline. Anything else (a missing file, a row cut short, a word, a NaN, too few rows) raises
MeasureError, so a capture that can't be measured never reads as a figure.
"""
import sys

import numpy as np


class MeasureError(ValueError):
    """An input that can't be measured."""


def _lines(path):
    with open(path) as f:
        text = f.read()
    if not text:
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: does not end in a newline (truncated?)")
    return text.splitlines()


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def _number(word, path, line):
    try:
        x = float(word)
    except ValueError:
        raise MeasureError(f"{path}:{line}: not a number: {word!r}") from None
    if not np.isfinite(x):
        raise MeasureError(f"{path}:{line}: not a finite number: {word!r}")
    return x


def read_table(path, ncols, min_rows):
    """Header of ncols names, then at least min_rows rows of ncols finite numbers: (rows, ncols)."""
    lines = _lines(path)
    head = lines[0].split()
    if len(head) != ncols:
        raise MeasureError(f"{path}:1: header has {len(head)} names, expected {ncols}")
    if _is_number(head[0]):
        raise MeasureError(f"{path}:1: expected a header line of names, found numbers")
    rows = []
    for i, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != ncols:
            raise MeasureError(f"{path}:{i}: {len(words)} columns, expected {ncols}")
        rows.append([_number(w, path, i) for w in words])
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    return np.array(rows)


def read_list(path):
    """One number a line, no header: a 1-D array of finite numbers."""
    lines = _lines(path)
    return np.array([_number(w.strip(), path, i) for i, w in enumerate(lines, start=1)])


def run_cli(main):
    """Run main(); an unmeasurable input prints 'error: ...' and exits 2, never a figure."""
    try:
        main()
    except (MeasureError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)


def emit(figures):
    """Print figures ngspice style, `name = number`, one a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
