* ------------------------------------------------------------------------------------------
* comparator_fine.spice: PMOS-input double-tail latch with self-timed reset, for folded nodes
* ------------------------------------------------------------------------------------------
.subckt comparator_fine INP INN CLK Q QB VDD VSS

* timing
* TG = NAND(CLK, DB) is high (reset) while CLK is low, or once DB falls after a decision that
* the output latch holds: the front end then returns to its reset state and the pair to cutoff;
* 1 um nmos is enough for the 2 um tail gate, and half the first cut's width saves 8 fJ
xtgp1 TG    CLK   VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xtgp2 TG    DB    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xtgn1 TG    CLK   TGM   VSS  sg13_lv_nmos  w=1u    l=0.13u
xtgn2 TGM   DB    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u

* latch enable
* EN = NOT TG through three inverters, the middle one long: the latch starts about 0.1 ns
* after the input stage, when DIP and DIN near the release level, so that it spends less
* time fighting the release devices (less offset from the latch, less crowbar energy)
xe1n  E1    TG    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xe1p  E1    TG    VDD   VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xe2n  E2    E1    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.3u
xe2p  E2    E1    VDD   VDD  sg13_lv_pmos  w=0.3u  l=0.3u
xenn  EN    E2    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xenp  EN    E2    VDD   VDD  sg13_lv_pmos  w=0.6u  l=0.13u

* input stage
* tail narrow, so that it limits the current at low common mode: DIP and DIN then rise at
* about the same rate from CM 0.25 to 0.45 V, and the pair runs at a higher gm/Id where the
* full tail gave it 0.8 V of VSG (at 4u DIP and DIN passed the release level within 0.35 ns
* at CM 0.25 V, before the pair had built its gain, and the decision came late);
* pair 1.125 um2 a device (2.2 mV um / sqrt(1.125) = 2.1 mV each), L = 0.25u near the lowest Vth
* (halo); 4.5u, not 9u: the input falls from 13.6 to 7 fF, and with 10 fF of wire on each input
* the sixteen comparators are most of the folded nodes' load; the offset rises from 3.8 to 4.5 mV
* rms at slow, within its 5.5 mV, and the decision at CM 0.25 V from 0.85 to 0.97 ns
xmt   TAIL  TG    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u
xm1   DIP   INP   TAIL  VDD  sg13_lv_pmos  w=4.5u  l=0.25u  ng=3
xm2   DIN   INN   TAIL  VDD  sg13_lv_pmos  w=4.5u  l=0.25u  ng=3

* neutralisation
* each input also sees the opposite drain through a dummy of half its width (two overlaps),
* so the pair's Miller charge reaches INP and INN alike and the kick is common mode
xk1   DIN   INP   DIN   VDD  sg13_lv_pmos  w=2.25u l=0.25u  ng=3
xk2   DIP   INN   DIP   VDD  sg13_lv_pmos  w=2.25u l=0.25u  ng=3

* integrator reset
* a few fF each to discharge in well under a clock phase
xr1   DIP   TG    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xr2   DIN   TG    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* release devices
* hold OP and ON high until DIP and DIN rise past VDD - |Vtp|; the faster side lets its output
* fall first; 2u against the 1u latch tail (at 1u the latch regenerated on its own offset, at
* 4u x 0.25u they loaded DIP and DIN and fought the latch: 1.2 ns at CM 0.45 V and 30 fJ more
* at slow); minimum L for the least gate load on DIP and DIN, and about 1 mV less offset
xp1   OP    DIP   VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u
xp2   ON    DIN   VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u

* latch
* its own NMOS tail, so the regeneration does not wait for the input current; tail 1u, since
* at 0.5u OP and ON sagged together to VDD/2 at CM 0.25 V and took 0.4 ns to part; long nmos,
* 2u x 0.5u (3.9 mV of Vth sigma, 5.5 mV at 1u), since at 1u the nmos pair was the largest share
* of the offset (3.4 mV rms of 5.6); the pmos share is 0.6 mV, because they turn on only once OP
* and ON part
xl1   OP    ON    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xl2   ON    OP    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xl3   OP    ON    LT    VSS  sg13_lv_nmos  w=2u    l=0.5u
xl4   ON    OP    LT    VSS  sg13_lv_nmos  w=2u    l=0.5u
xlt   LT    EN    VSS   VSS  sg13_lv_nmos  w=1u    l=0.13u

* buffers
* equal small loads on OP and ON; S rises when ON falls (INP above INN)
xi1n  S     ON    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xi1p  S     ON    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u
xi2n  R     OP    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xi2p  R     OP    VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u

* output latch
* Q = 1 when INP was above INN at CLK rising; each output is driven in one stage from the
* latch (Q up by ON, down by R; QB up by OP, down by S), about 0.2 ns sooner than a NOR SR
* latch at slow; in reset all four drivers are off and the keeper holds the decision through
* the reset phase, where the encoder captures; equal drivers on OP and ON, since unequal ones
* (1.5u against 1u) gave the latch an offset of more than 2 mV; small, for the least load on
* OP and ON
xq1   Q     ON    VDD   VDD  sg13_lv_pmos  w=0.75u l=0.13u
xq2   Q     R     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xb1   QB    OP    VDD   VDD  sg13_lv_pmos  w=0.75u l=0.13u
xb2   QB    S     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* keeper
* long and narrow, so that every driver overrides it at once
xkq1  Q     QB    VDD   VDD  sg13_lv_pmos  w=0.15u l=0.3u
xkq2  Q     QB    VSS   VSS  sg13_lv_nmos  w=0.15u l=0.5u
xkb1  QB    Q     VDD   VDD  sg13_lv_pmos  w=0.15u l=0.3u
xkb2  QB    Q     VSS   VSS  sg13_lv_nmos  w=0.15u l=0.5u

* done detector
* DB is precharged high while CLK is low and falls only once the latch holds the decision
* (S and Q, or R and QB), so the early reset cannot cut a decision short; the keeper holds
* DB low for the rest of the CLK-high phase
xdp   DB    CLK   VDD   VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xd1   DB    S     DM1   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xd2   DM1   Q     VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xd3   DB    R     DM2   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xd4   DM2   QB    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
xdk1  DB    TG    DM3   VSS  sg13_lv_nmos  w=0.15u l=0.5u
xdk2  DM3   CLK   VSS   VSS  sg13_lv_nmos  w=0.15u l=0.13u

.ends comparator_fine
