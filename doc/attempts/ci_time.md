# ci_time: recorded attempts

The project keeps one .ci/run on a clean clone under 40 minutes of wall time on 8 cores and 180
CPU-minutes (150 CPU-minutes when attempts 1 to 3 were made) (it prints its own wall
time, core count and CPU-minutes from bash `times`). Before the model, the encoder's bench and flow
and their two faults, one run took 131.9 CPU-minutes (1926 s on 8 cores). Their own cost, run by
hand two or three at once: the model bench about 3.3 CPU-minutes at tt and fast and 5.5 at slow
(the yield's 10,000 draws), its fault one more model run at tt, the encoder's flow 3.5 and its
bench 0.5. Per-bench figures
below are the spans of each run folder's files, summed over the bench's runs.

## 1. Less work in the new benches, and a shorter sigma breakdown

Change: the encoder's bench reads the model's static parameters from the blocks' DC runs alone
(no bandwidth runs, no comparator search); the sigma bench's breakdown on its first four samples
instead of ten. CI run of b51f5d0 (signoff's default of 8 runs at once): 167.4 CPU-minutes, 2448 s.
The ramps took 1633 s each (1267-1335 s in the run before), power 803 s (585 s), the model bench
924 s for three corners: eight runs at once on this 8-vCPU machine make each run slower.

## 2. Four runs at once

Change: `signoff run -j 4` (Makefile SIGNOFF_JOBS). CI run of 0dd617a: 157.3 CPU-minutes, 3204 s
on 8 cores; the ramps 1372-1420 s each (4211 s in all), sigma 2205 s for 40 samples, the model
742 s, power 664 s, the extracted core's static run 371 s, the two faults 220 s, the encoder's flow
166 s. Kept: 10 CPU-minutes less, 13 minutes more of wall time.

## 3. KLU in the comparator offset search

Change: `.option klu` added to a copy of one sigma sample's comparator search (benches/comp_offset.sp
with its sample's netlist, slow). Figure: 50.9 CPU-seconds against 53.4, the same 16 offsets. Not
kept: 5 % of the search, about 2 CPU-minutes over 40 samples. Each of the search's six transients
starts from an operating point that ngspice reaches only by gmin stepping; how much of the time
that takes was not measured.

## Verdict

The run stays about 7 CPU-minutes over the budget: the three ramps (70 CPU-minutes) and the 40
sigma samples (37) are rows of the specification whose own attempts are in doc/attempts/ramp_time.md,
and the model, whose 40 spectra and 10,000 draws are the specification's, takes 12. Not tried here:
two runs at once (each run faster again, the wall time near 80 minutes), and an operating point kept
between the comparator search's transients.

## 4. The configurations side by side, and the model's points kept apart

Change: `make signoff` runs umafold.toml on every core but one, longest benches first, and the
other configurations one after another beside it; the model bench runs at every corner at 0 and
100 C, and draws the 10,000-draw yield at one point and the spectra at the temperature ends only.
CI run of 42ab686, before the model's points were kept apart: 2065 s on 8 cores, 183.2
CPU-minutes. CI run of dac82d2: 2093 s, 177.3 CPU-minutes. Met.

## 5. The drawn macro in a lane of its own, and a shorter power run

Change: the drawn macro's configuration (DRC, LVS, extraction, its held-codes row at three corners
and its planted fault) runs in a lane of its own beside umafold.toml, which takes every core but
two; the power bench's sine at 1/8 of the clock, averaged over its one period (80 ns of transient
in place of 120). CI run of 31451c3 on a clean clone: 2676 s on 8 cores, 233.0
CPU-minutes. The power run took 498 s against 736 s, the macro's configuration about 33
CPU-minutes, the three ramps 96, the 40 sigma samples 52 and the model 34 (each the spans of the
run folders' files). Over the budget by 53 CPU-minutes and 5 minutes of wall time. The CI run of
d6e719b, the same work with only the pending list's text changed, took 2285 s and 202.8
CPU-minutes: inside the wall time, 23 CPU-minutes over.

## Verdict

Over the budget on the machine of d6e719b's run. The CI run of b470d47 on a clean clone, with the
encoder of the fourth plan (power of the drawn macro), took 953 s on 8 cores and 90.6 CPU-minutes:
the three ramps 38 CPU-minutes, the 40 sigma samples 19, the macro's configuration 15 (its held
codes 6.7, its power 6.2), the model 12. The sigma samples simulate the same circuits as in
d6e719b's run and took 52 CPU-minutes there, so most of the change is the machine's, and the budget
is met on one machine and not on the other. Not tried: the macro's row at fewer corners or on a
shorter transient (its two held inputs take 2.2 CPU-minutes a corner on the extracted macro in
b470d47's run), the core's extracted static run moved out of CI beside the macro's, and fewer runs
at once to cut the contention between them.
