# ------------------------------------------------------------------------------------------
# sigma.py: transition-level sigma of one mismatch sample
# ------------------------------------------------------------------------------------------
"""Transition-level sigma of one mismatch sample: the static sweep plus the fine comparators' offsets.

Inputs: the static sweep table (as measure.transfer reads it) and the log of the comparator offset
run, whose lines `off<s> = <volts>` (s = 0..15) give each fine comparator's input offset: the input
at which it trips. Each offset moves the four transitions of its signal by offset / slope
(measure.transfer.add_offsets). Figures:
  tl_sigma_mv        rms deviation (mV) of the 63 transitions, comparator offsets included, from
                     their least-squares line (the locked figure, per sample);
  tl_sigma_pre_mv    the same for the preprocessor alone (offsets left out);
  comp_term_rms_mv   rms (mV of vd) of the shifts that the comparator offsets add.
Every transition must be found and every offset given once; otherwise the sample fails.

Breakdown, from more sweeps of the same sample: a nominal sweep (no device mismatch) and one
sweep per device group with mismatch on that group alone. Figures:
  sigma_systematic_mv  tl_sigma of the nominal transfer (interpolation INL);
  sigma_<group>_mv     rms deviation of (group transitions - nominal transitions) from their
                       least-squares line: the group's own share, without the systematic part.

CLI: python3 -m measure.sigma STATIC_TABLE OFFSET_LOG [--nominal TABLE] [--group NAME=TABLE ...]
"""
import argparse
import re

import numpy as np

from measure.table import MeasureError, emit, run_cli
from measure.transfer import NSIG, add_offsets, read_sweep, tl_sigma, transitions

_OFFSET = re.compile(r"^\s*off(\d+)\s*=\s*(\S+)", re.M)


def read_offsets(path):
    """The 16 offsets (V) from `off<s> = value` lines; each exactly once, all finite."""
    with open(path) as f:
        found = _OFFSET.findall(f.read())
    offsets = {}
    for s, value in found:
        s = int(s)
        if s in offsets or s >= NSIG:
            raise MeasureError(f"{path}: off{s} given twice or out of range")
        try:
            offsets[s] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: off{s} is not a number: {value!r}") from None
    missing = sorted(set(range(NSIG)) - set(offsets))
    if missing:
        raise MeasureError(f"{path}: no offset for comparators {missing}")
    values = np.array([offsets[s] for s in range(NSIG)])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: an offset is not finite")
    return values


def whole_transitions(vd, sig, what):
    """(T, slope) of a sweep whose 63 transitions are all found; otherwise MeasureError."""
    T, slope, _ = transitions(vd, sig)
    if not np.all(np.isfinite(T)):
        raise MeasureError(f"{what}: transitions {list(np.flatnonzero(~np.isfinite(T)) + 1)} not found")
    return T, slope


def figures(vd, sig, offsets):
    T, slope = whole_transitions(vd, sig, "sweep")
    moved = add_offsets(T, slope, offsets)
    return {
        "tl_sigma_mv": tl_sigma(moved),
        "tl_sigma_pre_mv": tl_sigma(T),
        "comp_term_rms_mv": 1e3 * np.sqrt(np.mean((moved - T) ** 2)),
    }


def breakdown(nominal, groups):
    """sigma_systematic_mv and sigma_<name>_mv from (vd, sig) sweeps: nominal, {name: sweep}."""
    T0 = whole_transitions(*nominal, "nominal sweep")[0]
    out = {"sigma_systematic_mv": tl_sigma(T0)}
    for name, sweep in groups.items():
        out[f"sigma_{name}_mv"] = tl_sigma(whole_transitions(*sweep, f"group {name}")[0] - T0)
    return out


def parse_group(text):
    name, sep, path = text.partition("=")
    if not sep or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not path:
        raise MeasureError(f"--group {text!r}: expected NAME=TABLE, NAME in lower case")
    return name, path


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("static", help="wrdata table: vd, then the 16 fine signals")
    ap.add_argument("offsets", help="log with lines off<s> = volts")
    ap.add_argument("--nominal", help="the same sweep with no device mismatch")
    ap.add_argument("--group", action="append", default=[], help="NAME=TABLE, one group's sweep")
    a = ap.parse_args()
    groups = dict(parse_group(g) for g in a.group)
    if groups and not a.nominal:
        raise MeasureError("--group needs --nominal")
    if len(groups) != len(a.group):
        raise MeasureError("a group is named twice")
    out = figures(*read_sweep(a.static), read_offsets(a.offsets))
    if a.nominal:
        out.update(breakdown(read_sweep(a.nominal), {n: read_sweep(p) for n, p in groups.items()}))
    emit(out)


if __name__ == "__main__":
    run_cli(main)
