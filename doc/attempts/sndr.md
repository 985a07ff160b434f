# sndr: recorded attempts

The specification's row asks for an SNDR of 33 dB or more at 200 MS/s with a coherent sine below
fs/8, at the worst corner, from the model. The model bench (benches/model.sh) reads it as the 10th
percentile of 40 fixed-seed mismatch draws with comparator noise, 1024-point coherent FFT, fin =
127/1024 x fs, -0.5 dBFS of the model's measured span. Every figure below is from that bench, run as
`signoff sim CONFIG model --corner C` on the sources of this page's commit, the model's parameters
taken from its block runs at that corner; the attempts ran on scratch copies of the project with the
changes named, their ladder a schematic (the design's figures read it from its extracted layout).

The design as kept reads 32.61 dB at tt, 32.03 dB at slow and 31.77 dB at fast (median of the 40
draws 33.3, 32.9 and 33.1 dB; with no mismatch and no noise 33.78, 33.22 and 34.09 dB). An ideal
6-bit quantiser gives 37.4 dB on this sine.

## What takes the SNDR down (fast, the worst corner; model runs by hand on its parameters)

| model run | 10th percentile | median |
|---|---|---|
| no mismatch, no noise, no ladder ripple | 35.7 dB (one draw) | - |
| no mismatch, no noise | 34.09 dB (one draw) | - |
| mismatch, static (every decision from the static transfer) | 34.4-36.4 dB (8 draws) | - |
| mismatch, dynamics, no ladder ripple (kappa = 0) | 32.59 | 34.38 |
| the same, ladder ripple halved | 32.12 | 33.77 |
| the same, ladder ripple a quarter | 32.43 | 34.10 |
| the design (full ripple) | 31.77 | 33.11 |

Noise moves no figure by more than 0.01 dB (0.16-0.20 mV input-referred, a .noise estimate).
At fast the folds' dynamics (a post-fold pole near 150 MHz, and the ladder's ripple, which moves
each quad's reference by up to 176 ps times the input's slope) take the nominal converter from
37.4 dB (its static transfer) to 34.1 dB; the transition levels' mismatch takes 1.0 dB more at the
median of the draws and 2.3 dB at their 10th percentile. Even with no ripple at all the 10th
percentile stays under 33 dB at fast.

## 1. The ladder at a quarter of its resistance

Change: ladder segments rppd w=4u (was 1u), l=2.2u, about 100 uA from the reference pins; the
benches' reference sources set 5 mV out so that the pins read 0.96 and 0.64 V. The ripple's
coefficients fall to about a quarter. Figure: 32.34 dB at fast, 33.00 dB at slow (32.996).
Not kept: still missed at fast, and the ladder current is the plan's R3 limit (25 uA); four times
the current would reopen that finding and redraw the ladder.

## 2. Gain traded for bandwidth at the folded node

Change: folded loads 11.2 to 7 kOhm (rppd l=13.3u), as in the bandwidth row's third attempt.
Figure: 31.72 dB at fast, 32.60 dB at slow. Not kept: the bandwidth gained (about 11 %) is paid in
gain, and the comparators' offsets weigh more at the input; the figure falls at fast.

## 3. Both

Change: attempts 1 and 2 together. Figure: 32.43 dB at fast, 33.46 dB at slow; the worst corner
stays missed by 0.6 dB.

## Verdict

The row stays missed at every corner; the best figure at the worst corner is 32.43 dB (attempt 3),
the design as kept reads 31.77 dB at fast. The model shows it as the sum of two effects that the
plan's review already named (design review V7): the post-fold bandwidth (bw_folded 98.5 MHz
against 400, three attempts in doc/attempts/bw_folded.md) with the ladder's ripple takes about
3.3 dB from every draw, and the transition levels' mismatch (tl_sigma 1.24 mV at slow on the
transistors, met) 2.3 dB more at the 10th percentile. The review's estimate for 33 dB was a post-fold bandwidth
near 250 MHz, which the 5 mW row does not leave; a smaller tl_sigma was not tried here.
