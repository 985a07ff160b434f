* ------------------------------------------------------------------------------------------
* clkbuf.spice: clock buffer for the comparators
* ------------------------------------------------------------------------------------------
.subckt clkbuf CLK CKC VDD VSS

* comparator clock
* CKC drives the 19 comparators' clock pins and the spine, about 120 fF; the second stage is
* sized for a 10-90 % edge under 60 ps at slow, 1.08 V, 0 and 100 C with the drawn wiring
* (24u/48u read 61.4 ps at 100 C extracted); the first stage at a taper of about 4, since the
* CLK pin is driven from 50 Ohm; pmos 2.4 times the nmos for equal edges
xcan CA  CLK VSS VSS sg13_lv_nmos w=6u  l=0.13u ng=2
xcap CA  CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
xcbn CKC CA  VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
xcbp CKC CA  VDD VDD sg13_lv_pmos w=56u l=0.13u ng=28

.ends clkbuf
