* umafold degenerated quad preamp: OUTP - OUTN = A (vd - T), vd = INP - INN, T = REFP - REFN.
* Pair 1 compares INP with REFP, pair 2 compares REFN with INN; their drains cross so the quad
* amplifies (INP - REFP) - (INN - REFN). Each pair has split tails with rppd degeneration RS between
* the sources, so no DC flows in RS and the gain leans on a resistor ratio (R9):
*   A = gm RL / (1 + gm RS/2), gm = 0.40 mS at 25 uA (tt) -> A = 0.31 mS x 8 kOhm = 2.5.
* Each output carries 2 x 25 uA; a PMOS source from VBP supplies 25 uA of it, so the load carries
* 25 uA and drops 0.2 V: the output common mode is VDD - 0.2 V, which keeps the input devices in
* saturation at 1.08 V (a first cut with the whole 50 uA in the load put them in triode there).
.subckt preamp INP INN REFP REFN OUTP OUTN VBN VBP VDD VSS
* inputs: 16u/1u = 16 um2 each, 0.98 mV Pelgrom sigma per device, so about 2 mV of vd per quad
* before averaging (architecture budget); W/L = 16 keeps VGS at 0.33-0.38 V at 25 uA, so the tails
* keep about 0.2 V under the lowest gate (0.64 V) at ss, 0 C (R8)
xm1 OUTN INP  S1A VSS sg13_lv_nmos w=16u l=1u
xm2 OUTP REFP S1B VSS sg13_lv_nmos w=16u l=1u
xm3 OUTN REFN S2A VSS sg13_lv_nmos w=16u l=1u
xm4 OUTP INN  S2B VSS sg13_lv_nmos w=16u l=1u
* split tails, 25 uA each: five 4u/2u fingers against the bias diode's two
xm5 S1A VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=5
xm6 S1B VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=5
xm7 S2A VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=5
xm8 S2B VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=5
* PMOS standing-current sources, 25 uA each: five 2u/0.5u fingers against the bias diode's two
xm9  OUTP VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
xm10 OUTN VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5
* degeneration: 1.5 kOhm, gm RS/2 = 0.3 (5.6 sq of rppd)
xrs1 S1A S1B VSS rppd w=0.5u l=2.6u
xrs2 S2A S2B VSS rppd w=0.5u l=2.6u
* loads: 8 kOhm (30 sq at 0.5 um)
xrl1 VDD OUTP VSS rppd w=0.5u l=15u
xrl2 VDD OUTN VSS rppd w=0.5u l=15u
.ends preamp
