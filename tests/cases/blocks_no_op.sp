* ------------------------------------------------------------------------------------------
* blocks_no_op.sp: an operating point with no solution, planted in model/blocks.sp
* ------------------------------------------------------------------------------------------
* Deliberate test case. Once the string run drives preamp source 5 (node s8p) to 1 V, the
* current out of node noop is 1 mA (v^2 + v + 1), which has no zero for any real v, so that
* operating point cannot converge. Until then the source is a 1 kOhm resistor.
bnoop  noop  0  i = 1m * (1 + v(noop) * v(noop)) * v(s8p) + v(noop) / 1k
