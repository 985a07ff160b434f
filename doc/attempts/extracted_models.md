# Extracted leaves in the models configuration: recorded attempts

The locked rows are read in signoff/umafold.toml, where a leaf with a layout key is simulated
from its extracted layout. The aim is every drawn leaf extracted there, so that static, sigma,
bw, ramp and power all run on the drawn core. Only ladder and bias carry the key. The static
bench on the schematic leaves takes about 11 s a point, and CI runs it at 12 points and the
sigma command 40 times plus its breakdown.

## 1. All six leaves extracted

signoff/core.toml, static at tt: 346 s against 11 s, with another run sharing the machine, and
6-7 minutes a run at slow and fast. bw at slow, 100 C takes about 20 CPU-minutes (`make
extracted`). Magic extracts each finger of a multi-finger device as a device of its own (a
preamp of 8 devices becomes about 50) and each rppd body as a net coupled by capacitors alone.
Not kept in umafold.toml: the 12 static points alone would take about 80 CPU-minutes.

## 2. A substrate tap beside the resistor rows

The ladder drawn with ptap1 strips on all four sides of its row extracted with the same 22
floating body nets, its capacitance to VSS a few percent higher. Not kept.

## 3. Only the passive leaves added (string and ring)

A configuration equal to signoff/umafold.toml with string and ring given their layout keys
(default capacitance-only extraction), static at tt and its four points: 11 CPU-minutes for the
five runs, about 2.2 CPU-minutes a run against 11 s, with the same end_t1 and end_t63 (-0.220 and
+0.220 LSB) and inl_rms_mv 0.38-0.53. Not kept: the 12 points would cost about 26 CPU-minutes
and the 40 sigma samples about 90, where CI has about 8 to spare.

## Verdict

The aim is missed within CI's 150 CPU-minutes. The drawn core is read in signoff/core.toml (dnl
and missing codes at tt in CI, tt, slow and fast once outside it) and by `make extracted` for
bw_folded, and the locked rows keep ladder and bias extracted.
