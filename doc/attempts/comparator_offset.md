# Fine comparator offset: recorded attempts

The plan gives the fine comparator at most 3.5 mV rms of offset at slow (ss, wcs, 1.08 V, 0 C).
The comparator as it stood read 4.7 mV, the mean of the 40 sigma samples' rms over 16 comparators,
each at its own sample's fine_cm_v. tl_sigma was met with it (1.30 mV against 1.8).

Every attempt below was read on the same eight samples, benches/comp_offset.sp with the slow
mismatch libraries, seeds 1-8, common mode 0.282 V (the slow fine_cm_v), 16 comparators a sample,
through the ring's impedance and each phase's delay resistor. The figure is the rms over the 128
comparators (schematic). The bisection ends on a 0.5 mV step, so a group with no mismatch reads
0.5 mV. Decision time, energy, input capacitance and kick are from benches/comparator.sp at slow.

## Split of the comparator as it stood

Each group alone kept its mismatch (benches/mismatch_groups.py, mm_ok = 0 on the rest):

| group | offset |
|---|---|
| every device | 5.64 mV |
| input pair (6u x 0.25u) | 3.11 mV |
| latch nmos (1u x 0.5u) | 3.44 mV |
| latch pmos (0.5u x 0.13u) | 0.61 mV |
| release devices (2u x 0.13u) | 2.33 mV |
| neutralising dummies | 0.50 mV |
| timing, reset, buffers, output latch, done detector | 0.50 mV |

Decision 0.88 ns, 115 fJ a cycle, 9.3 fF of input, 1.07 mV of kick.

## 1. Latch nmos and latch tail doubled

Change: latch nmos 1u to 2u (L = 0.5u) and the latch tail 1u to 2u. Figure: 5.35 mV; decision
0.91 ns, 135 fJ. Not kept: the stronger latch regenerates sooner against the release devices, so
less of the input stage's gain reaches it.

## 2. Latch nmos doubled, tail as it was

Change: latch nmos 1u to 2u, tail 1u. Figure: 5.24 mV; decision 0.90 ns, 125 fJ, 0.80 mV of kick.
Kept as the base of attempt 3.

## 3. Wider input pair on the same tail

Change: attempt 2, with the input pair 6u to 9u (ng 4 to 6, L = 0.25u) and the neutralising dummies
3u to 4.5u. The wider pair runs at a higher gm/Id on the same narrow tail, so DIP and DIN part
further before the release, and the latch and release devices count less at the input. Figure:
4.44 mV; decision 0.85 ns, 133 fJ, 13.5 fF of input, 0.95 mV of kick; at tt 0.56 ns, 13.6 fF,
1.47 mV, at fast 0.47 ns, 13.6 fF, 1.17 mV (every comparator row met). Kept.

With it, `signoff sim signoff/umafold.toml sigma --corner slow` read tl_sigma 1.24 mV (was 1.30)
and a fine comparator offset of 3.83 mV, the mean of the 40 samples' rms (3.91 mV pooled). The
bandwidth row pays for the 4.2 fF more on each comparator input: bw_folded 103.1 MHz at slow,
100 C (was 112), `signoff sim signoff/umafold.toml bw --corner slow --at temp=100`.

## Verdict

The plan's 3.5 mV is still missed, at 3.83 mV. The input pair alone gives about 2.6 mV and the
latch and release devices, referred through a first-stage gain of about 3, give the rest. A pair
large enough to bring the whole to 3.5 mV would put about 17 fF on each input, next to the 18 fF
row, and take a further tenth off a bandwidth row that is already missed. tl_sigma, which the
comparator offset serves, is met with 0.56 mV to spare.
