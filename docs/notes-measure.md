# Measurement (measure/): design notes

What was built: measure/transfer.py (static transfer from a wrdata DC sweep), measure/codes.py
(ramp codes, histogram DNL), measure/spectrum.py (coherent SNDR, ENOB), measure/table.py (strict
table reader and CLI error path). Tests: tests/test_measure.py, 57 cases, on inputs written by
tests/cases/make_cases.py into a temporary folder at test time (about 3 MB, so none is committed).
All 57 pass (`python3 -m pytest tests/test_measure.py`, Python 3.11, numpy 2.4).

## Failures met, cause and fix

- Header check swallowed its own error. `read_table` raised MeasureError inside a
  `try: float(...) except ValueError` block; MeasureError is a ValueError, so a header of numbers
  passed. Found by reading, before the first run. Fix: a separate `_is_number` test.
- The mid-edge guard did not trip at t0 = 5 ns. The generated DOUT table has a row exactly at each
  cycle end, so a sample there reads the old level cleanly; the case was wrong, not the guard.
  Fix: the case samples at 5.025 ns, halfway up a 50 ps edge.
- Mutation run (each a one-line change to a copy under /tmp, tests rerun): 32 mutants; three
  survived the first set of cases and each got a case:
  - a +-16 LSB search window instead of +-8 passed, since the direction check hid it. Fix: case
    `far7`, a signal crossing once, 10 LSB from its ideal transition.
  - averaging the histogram over all 64 codes instead of codes 1..62 passed, because the end codes
    held the average count. Fix: the wide-code ramp overranges (codes 0 and 63 hold 9 and 11).
  - accepting rows with too many columns passed. Fix: case `joined`, two rows on one line.
  One survivor is equivalent and stays: `np.std` of the fit residuals equals their rms, since a
  least-squares line with an intercept leaves residuals of zero mean.
- A table cut exactly at a line end still reads as a shorter table. It fails only if under 100
  rows (transfer) or through the figures it gives. A truncation anywhere else is caught, because
  every line must end in a newline.

## Conventions chosen (stated in the docstrings)

- A code next to a missing or wrong-direction transition has DNL = -1. So missing_codes and
  dnl_lsb can never read as a pass while a transition is missing. The average LSB then comes from
  the outermost transitions found.
- A missing T1 costs code 1 alone, since code 0 is an end code outside 1..62. A missing T63
  likewise costs code 62 alone.
- Figures that a missing transition leaves undefined (inl_rms_mv, and t1_err_lsb, t63_err_lsb,
  span_mv when an end is missing) print `nan`. tl_sigma() raises on a missing transition, so a
  sigma sample with one fails loudly.
- extra_crossings is an added figure: crossings at 0.5 < k < 63.5 claimed by no transition (a
  non-monotonic fold). It is not counted in missing_codes.
- A descending sweep is read reversed. A sweep that is not monotonic fails.
- codes CLI: a DOUT bit read between 20% and 80% of VDD at a sample time is an error (t0 on an
  edge), not a guess.

## Checked outside the tests

- A real ngspice wrdata table (16 behavioural sine folds, `dc v1 -0.32 0.32 1m`, ngspice on this
  machine, run in /tmp/measure/real) reads and gives dnl_lsb 5e-11, span_mv 496, missing_codes 0.

## Open

- Nothing here has read a transistor sweep yet: no static bench exists in the tree.
- The sigma bench has add_offsets() and tl_sigma() but no CLI of its own.
