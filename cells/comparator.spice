* comparator: StrongARM latch with a NOR SR latch, one cell for the 16 fine and 3 coarse
* comparators of umafold.
*   CLK high = evaluate, CLK low = reset (OP, ON, DP, DN precharged to VDD).
*   Q = 1 when V(INP) > V(INN) at the CLK rising edge; the SR latch holds Q and QB through
*   the reset phase, so the encoder captures Q on CLK falling.
* Sizes were set at slow (ss, 1.08 V, 0 and 100 C) for the decision time, and at tt for the
* offset (sensitivity of the input-referred offset to each device; see the design notes,
* "Comparator and clock buffer").
* In sg13_lv the threshold rises as L shrinks (halo): at ss, 0 C, Vth(nmos) = 0.36 V at
* L = 0.5u and 0.52 V at L = 0.13u; pmos 0.42 V and 0.49 V. Lengths are chosen with that in mind.
.subckt comparator INP INN CLK Q QB VDD VSS
* --- StrongARM core ---
* tail switch: narrow, so the tail node rises during integration and the input pair works
* near weak inversion (high gm/I: more gain before the latch fires, so a smaller latch offset
* at the input); 1.5u rather than 1u buys 150 ps at ss, 1.08 V, 0 C, CM 0.6 V (1.01 ns to
* 0.85 ns) for about 5 % more offset.
xmt  TAIL CLK VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
* input pair: 3 um2 each (3.9 mV um / sqrt(3) = 2.3 mV per device). Wide and short
* (W/L = 48) rather than long: the higher gm/I divides the latch offset more than a longer L
* gains (W=8u L=0.4u and W=6u L=0.5u both measured worse, design notes);
* Cin is 11 fF in reset and 35 fF in evaluate (triode, after the decision).
xm1  DP   INP TAIL VSS sg13_lv_nmos w=12u l=0.25u ng=4
xm2  DN   INN TAIL VSS sg13_lv_nmos w=12u l=0.25u ng=4
* latch nmos: its offset reaches the input divided by the integration gain (about 3),
* so it gets 0.6 um2; L = 0.3u keeps its Vth low enough for regeneration at 1.08 V.
xm3  OP   ON  DP   VSS sg13_lv_nmos w=2u  l=0.3u
xm4  ON   OP  DN   VSS sg13_lv_nmos w=2u  l=0.3u
* latch pmos: enters last, its offset reaches the input divided by about 15; minimum L for
* the least load on OP/ON (a wider pmos slows the decision: it fights the nmos latch).
xm5  OP   ON  VDD  VDD sg13_lv_pmos w=1u  l=0.13u
xm6  ON   OP  VDD  VDD sg13_lv_pmos w=1u  l=0.13u
* reset switches: 2.5 ns to precharge a few fF, so the smallest useful width (least load
* on the latch and on the clock).
xm7  OP   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xm8  ON   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xm9  DP   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
xm10 DN   CLK VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
* --- buffers: equal small loads on OP and ON; S and R rise when OP or ON fall ---
xi1n S    OP  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xi1p S    OP  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
xi2n R    ON  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xi2p R    ON  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
* --- NOR SR latch: Q = NOR(R, QB), QB = NOR(S, Q); S = R = 0 in reset, so it holds ---
* Q falls one gate after R, but rises two gates after S (QB falls, then Q rises through two
* series pmos), so that path is sized up: xb1 1u, xq3/xq4 2u into one flip-flop input plus
* wire (about 8 fF); this took 160 ps off Q rising at slow. The rest is minimum-ish, since
* the bench toggles Q every cycle and every fF of the latch costs energy.
xq1  Q    R   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xq2  Q    QB  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xq3  QM   R   VDD  VDD sg13_lv_pmos w=2u   l=0.13u
xq4  Q    QB  QM   VDD sg13_lv_pmos w=2u   l=0.13u
xb1  QB   S   VSS  VSS sg13_lv_nmos w=1u   l=0.13u
xb2  QB   Q   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xb3  QBM  S   VDD  VDD sg13_lv_pmos w=1u   l=0.13u
xb4  QB   Q   QBM  VDD sg13_lv_pmos w=1u   l=0.13u
.ends comparator
