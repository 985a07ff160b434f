# inl_systematic: recorded attempts

The project's row (design review R4) asks the rms deviation of the nominal transitions from their
best-fit line to stay at 0.6 mV or less at the 12 static points. Every figure is from
benches/static.sp through `signoff sim signoff/umafold.toml static --corner C --at vdd=V --at
temp=T` (schematic leaves, ladder and bias extracted, no mismatch), its figure inl_rms_mv.

## 1. The design as kept

The third gain chain reads 0.38-0.58 mV at 11 of the 12 points and 0.81 mV at fast, 100 C, 1.08 V
(t1_err_lsb +0.22, min_slope 4.2 V/V). The second chain read 0.64 mV there (t1_err_lsb +0.16).

## 2. Why

The error sits at the ends. At fast, 100 C, 1.08 V the inputs of the quads at k = -4, 68 and of the
terminating quads are 40 mV into triode one pitch off their thresholds (doc/attempts/headroom.md),
so the end preamps give less gain than their neighbours and T1 and T63 move inwards by 0.22 LSB.
The third chain's preamps run at two thirds of the current
on the same input area, their VGS is about 18 mV lower, and the end quads' inputs are 15 mV deeper
in triode than before. Every remedy tried pulls the other way too: a higher VGS or a smaller drop
frees the end quads but gives all the quads less gain where the folds need it at 100 C (design
notes, "Preprocessor", items 7 and 10).

## 3. Attempts

All at fast, 100 C, 1.08 V unless named.

1. **Preamp inputs 32u/0.75u** (same area, twice the current per square). inl_rms_mv 1.22, T1
   +0.44 LSB; 1.01 mV at tt, 100 C, 1.08 V. The end quads' inputs gain 23 mV of margin (-16 mV
   against -40), but every fold softens. Not kept.
2. **Preamp loads 4.2 kOhm** (l = 15.75u, the drop 0.17 V in place of 0.19 V). inl_rms_mv 1.03, T1
   +0.35 LSB; 0.91 mV at tt, 100 C, 1.08 V. Not kept.
3. **The cascode gate 40 mV higher** (bias resistor l = 38u, every leaf a schematic). inl_rms_mv
   0.82 against 0.81 for the design as kept read the same way: X does not set this error. Not kept.

The second chain's own attempts at this point (design notes, "Preprocessor", item 10) read 0.66 mV
with a 3.5 kOhm preamp load and 0.82 mV with less gain.

## 4. Verdict

The row stays missed at one of 12 points, 0.81 mV against 0.6 mV, the best figure of this chain.
It follows the preamp headroom at the same point and would need the same fix: a level shift
between the preamp string and the folders, so that the preamp drop no longer meets the folder
pairs' gate level, after which a higher VGS or a larger drop could be chosen for the ends alone.
