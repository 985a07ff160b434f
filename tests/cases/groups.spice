* ------------------------------------------------------------------------------------------
* groups.spice: two small cells for the mismatch-group tests
* ------------------------------------------------------------------------------------------
.subckt pair INP INN OUTP OUTN VBN VDD VSS
xm1   OUTN  INP  TAIL  VSS  sg13_lv_nmos  w=4u  l=0.5u
xm2   OUTP  INN  TAIL  VSS  sg13_lv_nmos  w=4u  l=0.5u
xt    TAIL  VBN  VSS   VSS  sg13_lv_nmos
+ w=8u l=2u ng=2
xrl1  VDD   OUTP VSS   rppd w=0.5u l=10u
xcw   OUTP  VSS  cparasitic c=3f
.ends pair
.subckt load A B VDD
xp1   A     B    VDD   VDD  sg13_lv_pmos  w=2u  l=0.5u
.ends load
