* clkbuf: clock buffer of umafold. Two separate non-inverting chains of two inverters from the
* CLK pin, so the encoder's clock tree does not load the comparators' clock:
*   CKC drives the CLK pins of the 19 comparators and 50 fF of wire, about 117 fF sized for
*       the first comparators' 3.5 fF pins (the present ones present less).
*   CKD drives the encoder's clock tree: 100 fF.
* Target: 10-90 % edges under about 60 ps at slow (ss, 1.08 V, 0 and 100 C). The CLK pin is
* driven from 50 Ohm, so the first stage may be large (pin about 40 fF, 2 ps of RC): a taper
* of 4 then gives edges limited by the last stage. pmos 2.4x the nmos for equal edges (sg13_lv
* pmos carries about 40 % of the nmos current per um at these supplies). Minimum L for speed;
* fingers of 2-2.5 um.
.subckt clkbuf CLK CKC CKD VDD VSS
* comparator clock
xcan CA  CLK VSS VSS sg13_lv_nmos w=5u  l=0.13u ng=2
xcap CA  CLK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
xcbn CKC CA  VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
xcbp CKC CA  VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24
* encoder clock: the same chain, so CKD follows CKC within a few ps at every corner
xdan DA  CLK VSS VSS sg13_lv_nmos w=5u  l=0.13u ng=2
xdap DA  CLK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
xdbn CKD DA  VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
xdbp CKD DA  VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24
.ends clkbuf
