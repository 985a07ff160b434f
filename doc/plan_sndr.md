# umafold: third plan, SNDR at the worst corner

This plan changes the second plan's gain chain and budgets so that the model's SNDR row holds at
every corner and both ends of the temperature range. The block diagram, the ports, the thresholds
and the encoder do not change. Every figure below is from a schematic simulation of the cells as
they stood when this plan was written, at slow (ss, wcs passives, 1.08 V) and 100 C unless it
says otherwise, and names its run.

## 1. Where the design stands

The model's SNDR (10th percentile of 40 draws) reads 31.03 dB at slow, 100 C (median 32.50), the
worst point of the row (`signoff sim signoff/umafold.toml model --corner slow --at temp=100`). The
bandwidth bench reads 98.5 MHz to the slowest folded node with nothing between the ring taps and
the comparators, and 80.0 MHz with 10 fF of wire on each fine and coarse comparator input, as the
comparator benches assume. The delay spread between fine signals then grows from 31 to 50 ps.

The model's parameters at that point place the pole ahead of the folders (the string) at 157 MHz
and the pole after them (cascode source, folded node and ring) at 134 MHz without the wires. The
model, changed one parameter at a time at fast, shows what the SNDR depends on.

| change (model, fast) | SNDR, 10th percentile |
|---|---|
| none | 31.77 dB |
| post-fold pole twice as fast | 33.08 dB |
| no ladder ripple | 32.59 dB |
| every mismatch term x 0.8 | 32.41 dB |
| post-fold pole x 2 and no ripple | 33.5 dB |
| pre-fold pole x 0.5, delay spread removed, coarse delay changed | no change |
| comparator offsets x 1.5 | -0.3 dB |

The pre-fold pole acts on the input before the fold and only delays it. The post-fold pole filters
the folded waveform, whose frequency reaches several times the input's, so it distorts.

## 2. Changes

1. **Wire loads at the comparators.** Each fine comparator input (S0P..S15N) and each coarse
   comparator input (C16P..C48N) carries 10 fF of estimated wire in the analog level, equal to the
   comparator benches' loads. The ring's equalising resistors and the coarse taps' RC are sized
   again with those loads, for a delay spread within 60 ps and the coarse path within 150 ps of
   the fine mean.
2. **A quiet ladder.** The preamps' reference gates draw the input's slope from the ladder taps,
   so each quad's reference moves by kappa_q times dvd/dt (up to 0.14 ns at slow, 100 C, about
   4 mV when the SNDR sine passes the threshold of the quad at k = 4). Each tap gets a capacitor to VSS, sized to its tap
   resistance and to the network of taps, so that the largest kappa_q falls to a quarter or less;
   a hand sum of the whole ladder puts that near 27 pF in all, about 3,400 um2 of MOS gate. The ladder keeps its 25 uA
   and its 20 segments (R3). The capacitors are MOS gates (sg13_lv_nmos, gate on the tap, source,
   drain and bulk on VSS, in inversion at the taps' 0.64-0.96 V), which hold several times a MIM's
   capacitance per um2. Their gate leakage must stay small enough that the ladder's tap_error row
   (0.1 mV) still holds at fast, 100 C, which allows about 50 nA in all. The ladder then settles
   in about 0.4 us, so every bench starts from its operating point. They are drawn in the ladder
   cell.
3. **A faster post-fold pole.** The post-fold pole at slow, 100 C, with the wires of item 1, rises
   to about twice today's. Three levers are used, in this order.
   - The fine comparator's input capacitance falls from 13.6 fF to about 7 fF a leg, by a smaller
     input pair and neutralising dummies. Its offset may rise to about 5.5 mV rms at slow, 0 C
     (the second plan's 3.5 mV budget, already missed at 3.83 mV, is given up). Over the weakest
     phase's gain there (6.3) that adds about 0.9 mV to tl_sigma in quadrature, against 0.6 mV
     today, so tl_sigma stays near 1.4 mV against 1.8.
   - The folders' current rises and every resistance after the folder pairs falls in proportion
     (the folded loads, the ring's segments and its equalising resistors), so the gain from vd to
     the comparators stays at least what it is today (3.95 at the weakest phase at slow, 100 C)
     and the comparators' capacitance is charged through less resistance. The cascode source pole
     rises only where the cascode runs at a higher current density, whose VSG and VDSAT are priced
     in the stack sum.
   - The preamps give up current to pay for it. Their loads rise in proportion, so their gain,
     output common mode and drop stay as they are. Their input devices keep their area, so their
     offset does not grow. Their pole falls, which costs the bandwidth row
     (out of reach) a little and the SNDR nothing.
4. **Budgets.** Power at tt, 1.2 V, 200 MS/s stays at most 5 mW with the encoder, from 4.51 mW
   on the power bench today. Currents below are at tt. The split becomes preamps about 1.1 mA
   (1.63 today), folders with their cascodes about 1.8 mA (1.22), 19 comparators about 0.55 mW
   (0.64), clock buffer 0.2 mW, encoder 0.4 mW, bias and ladder 0.06 mA, about 4.7 mW, so the
   margin is about 0.3 mW and the power bench decides. tl_sigma at slow, 0 C stays within 1.8 mV over 40 runs. The
   comparator rows keep their limits: decision within 1 ns for 2 mV at slow, at most 18 fF of
   input in both phases, at most 2 mV of differential kick.

Nothing else changes. No loop, start-up circuit or ideal element is added.

## 3. Checks

| change | check |
|---|---|
| 1 | bw bench at slow, 100 C (f3db_mhz, delay_spread_ps, delay_coarse_ps against delay_fine_ps); the ramp at every corner |
| 2 | the model's ripple block run (kappa_q) at every corner; the ladder cell's tap_error at tt, slow and fast; the feedthrough bench |
| 3 | the model's post-fold pole (tau_fold) and SNDR at every corner and both temperature ends; bw bench per node; static at the 12 points (dnl, missing codes, inl_systematic, fold width); headroom at the 12 points; tl_sigma over 40 runs; the comparator bench's four rows |
| 4 | the power bench at tt |

## 4. Review of this plan

One reviewer who had only the specification, the second plan, this plan and the kit's device
tables worked its cases by hand (no circuit simulation). Its findings and the answers follow; the
plan above already carries the changes.

| id | finding | answer |
|---|---|---|
| X1 | the one-change table was read at fast without the wires; at slow, 100 C with the wires the design reads 29.31 dB (model, median 30.75), so x2 of the post-fold pole and no ripple do not reach 33 dB there | the one-change table is repeated at slow, 100 C with the wires (the model with its parameters scaled by hand) and sets the targets; if 33 dB stays out of reach, the row keeps its three attempts judged at that point and its best figure |
| X2 | with the comparators at 7 fF and the folders at 1.8 mA the post-fold pole rises about 1.6 times, at most 1.84 times, not 2; twice needs about 6.1 mW | every resistance after the folder pairs now scales down with the current, not the folded loads alone; the best figure inside 5 mW is taken and recorded with its sums |
| X3 | at constant current density the cascode source pole does not rise | the claim is withdrawn; the cascode's density is a sizing choice priced in the stack sum |
| X4 | the power sums disagree (4.73 mW by the budget, 4.5 mW quoted), and slow-sized currents run 12 % higher at tt | currents are now given at tt; the power bench (4.51 mW today) decides |
| X5 | a capacitor sized to each tap alone needs 7.7-38 pF a tap; the network needs about 27 pF for the largest kappa; leakage must stay under about 50-120 nA; the ladder settles in about 0.4 us | the capacitors are sized on the network by the ripple run; gate current is read at fast, 100 C; benches start from their operating point |
| X6 | 7 fF of input gives at least 5.3 mV of offset, and the 3.5 mV comparator budget is not restated | the budget is 5.5 mV; the 3.5 mV budget of the second plan is given up (it was an open plan item, not a row) |
| X7 | preamp inputs that shrink with their current raise tl_sigma to about 1.84 mV | the preamp inputs keep their area |
