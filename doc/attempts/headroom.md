# headroom: recorded attempts

The project's row (design review R8) asks every preprocessor device to keep VDS - VDSAT of 50 mV
or more at vd = -320, -288, 0, +288 and +320 mV, at the 12 static points (tt, slow and fast; 1.08
and 1.32 V; 0 and 100 C). A device of an input pair counts where its pair is active. Every figure
below is from benches/headroom.sp through `signoff sim signoff/umafold.toml headroom --corner C
--at vdd=V --at temp=T`, schematic leaves with the ladder and bias extracted unless it says
otherwise, in mV, with the device kind that sets the smallest margin.

## 1. The design as kept

The third gain chain (design notes, "Preprocessor", third gain chain) reads these margins.

| corner | 1.08 V, 0 C | 1.32 V, 0 C | 1.08 V, 100 C | 1.32 V, 100 C |
|---|---|---|---|---|
| tt | 30 (PMOS source) | 53 (PMOS source) | 4 (PMOS source; preamp inputs 9) | 25 (PMOS source) |
| slow | 23 (PMOS source) | 45 (PMOS source) | -2 (PMOS source) | 18 (PMOS source) |
| fast | 35 (PMOS source) | 59 (PMOS source) | -40 (preamp inputs; pairs 9, sources 8, cascodes 31) | -4 (folder pairs) |

The second chain read -25 mV (preamp inputs) and -28 mV (folder pairs) at fast, 100 C, and 3 mV
at slow, 100 C, 1.08 V. 50 mV is met at 2 of the 12 points, as before.

## 2. Why the row is out of reach in this chain

Two stacks share VDD at fast, 100 C, and neither has 50 mV to spare.

The preamp stack at 1.08 V. The top quad's inputs sit at the reference pin (0.96 V) or on tap 19
(0.944 V); at 20 uA a device their VGS is about 0.27 V with body effect, so their sources are near
0.68 V. One pitch off its threshold the heavier output has dropped about 1.35 x 0.19 V, to about
0.82 V, which leaves 0.14 V of VDS against a VDSAT of 0.16 V: a margin of about -20 mV on the hand
sum, -40 mV simulated, 90 mV short of the row. The third chain's preamps, at two thirds of the current on the same
area, lost about 18 mV of VGS, and so 15 mV of this margin. A 0.19 V drop is what keeps the folds
sharp at 100 C (design notes, "Preprocessor", items 7 and 10).

The folder stack. X must sit at least VGS-pair + VDSAT-pair + 50 mV above the tail node for the
pairs at fast, 100 C, and at most VDD - VDSAT-source - 50 mV for the PMOS sources at slow, 100 C.
X = VBC + VSG of the cascode, and VBC = VDD - VSG - Iref x 23 kOhm with Iref from VRT through
rppd, so X moves about 50 mV the wrong way between those corners. The sum of the two margins
(pairs at fast, 100 C, 1.32 V, and sources at slow, 100 C, 1.08 V) is -6 mV; moving X trades one
for the other mV for mV.

## 3. Attempts

| attempt | fast, 100 C, 1.08 V | fast, 100 C, 1.32 V | slow, 100 C, 1.08 V | slow, 0 C, 1.08 V | inl_rms_mv at fast, 100 C, 1.08 V |
|---|---|---|---|---|---|
| design as kept | -40 (preamp inputs) | -4 (pairs) | -2 (sources) | 23 (sources) | 0.81 |
| 1. preamp inputs 32u/0.75u | -16 (preamp inputs; pairs 13) | not run | not run | not run | 1.22 |
| 2. preamp loads 4.2 kOhm | -12 (pairs; preamp inputs -10) | -22 (pairs) | not run | not run | 1.03 |
| 3. VBC 40 mV higher (schematic leaves) | -42 (preamp inputs; sources -18) | -0.4 (sources; pairs 28) | -24 (sources) | 2 (sources) | 0.82 |

1. **Preamp inputs of the same area at a longer L.** 32u/0.75u in place of 48u/0.5u doubles the
   current per square and raises VGS, so the sources of the top quads fall. The preamp inputs gain
   23 mV at fast, 100 C, 1.08 V, but the quad is less weakly inverted and the folds soften at
   100 C: inl_rms_mv 1.22 there and 1.01 at tt, 100 C, 1.08 V, T1 +0.44 LSB. Not kept.
2. **A smaller preamp drop.** Loads of 4.2 kOhm (l = 15.75u) in place of 4.8 kOhm: the preamp inputs
   gain 30 mV, but the string's common mode rises, the folder pairs' tails with it, and the pairs
   lose 20 mV at fast, 100 C; the folds soften (inl_rms_mv 1.03, 0.91 at tt, 100 C, T1 +0.35 LSB).
   Not kept.
3. **The cascode gate 40 mV higher.** The bias cell's cascode-gate resistor at l = 38u in place of
   43.9u (about 20 kOhm), read with every leaf as a schematic (`--schematic`, since the bias is
   simulated from its layout otherwise), against the design as kept read the same way (-41.5,
   +2.1 mV at fast, 100 C; pairs 15 and 2 mV). The pairs gain 23-26 mV and the PMOS sources lose
   22 mV, as section 2 says: -24 mV at slow, 100 C. Not kept.

## 4. Verdict

The row stays missed: -40 mV at fast, 100 C, 1.08 V is the best figure of this chain at its worst
point (-28 mV with the second chain, before the preamps gave up a third of their current). What
would recover it, not done: a cascode-gate reference whose drop does not grow with Iref (about
50 mV for the folder stack), and a level shift between the preamp string and the folder pairs
or PMOS-input folders, which would free the preamp drop from the pairs' gate level.
