# Ramp bench time: recorded attempts

The ramp bench (benches/ramp.sp) runs the whole circuit for 1320 ns: 256 cycles of the ramp after
reset. CI runs it at tt, slow and fast, and the aim is at most 8 CPU-minutes a corner. With KLU,
reltol 1e-3 and trtol 7 it took about 24 CPU-minutes a corner in CI (20307 time points at slow).

A 120 ns run at slow with `rusage all` shows where the time goes: 89.9 s of 100.6 s is the device
load, 9.8 ms an iteration for 950 PSP transistors and 218 rppd resistors (the 19 comparators hold
about 780 of the transistors), at about 4.1 iterations a time point. Factor and solve take 5.8 s.
The time is therefore set by the number of iterations, and every attempt aims at fewer of them.
Each 120 ns figure below is one of eight runs that shared the machine (the base read 123 s there).

## 1. reltol 3e-3

Figure: stopped at slow after 75 ns on a time step too small, the matrix singular at ring tap
S6N. Not kept.

## 2. Trapezoidal integration and trtol 14

Figure: 120 ns at slow in 82 s (1308 time points, 7348 iterations, the same 21 codes as the base).
The whole ramp at slow stopped at 860 ns after 1313 iterations on its last time point, with 42
codes. Not kept.

## 3. Gear with trtol 14

Figure: 120 ns at slow in 95 s (1615 time points against 2241). With the earlier comparator and
coarse taps the whole ramp at slow passed in 1106 s (1029 s with abstol 1 nA and vntol 0.1 mV;
18141 time points, 11 % fewer, on a machine running eight jobs), with 64 codes and hist_dnl_lsb
0.26; tt and fast passed with the final cells in 1061 and 1114 s. With the final cells the ramp
at slow stopped on a time step too small at 566 ns (91 ns with the looser tolerances), and again
at 566 ns with rshunt 1e12. trtol 10 passed at slow in 1195 s (22864 time points) and trtol 7 in
1286 s (26127), both with 64 codes, no step down and hist_dnl_lsb 0.26. Not kept: the saving is
a few percent where it passes, and it does not pass at every corner. The bench keeps trtol 7.

## Verdict

The aim of 8 CPU-minutes a corner is missed; the ramp took 1286 s at slow with one other job
running, about 21 CPU-minutes. Most time points come from the comparators' and the encoder's
edges, 256 cycles of them, not from the truncation error, so a looser trtol gives only about a
tenth fewer over the whole ramp, and it breaks the slow corner. Reaching 8 minutes needs about a
third of the iterations, which the same transistors over the same 256 cycles do not allow.
