* umafold folder: five cross-coupled NMOS pairs, folding factor 4.
* Pair i takes the preamp-string signal at k_i (differential, positive when vd > T_k) and steers its
* tail to OUTN for i even and to OUTP for i odd, so OUTP - OUTN rises through zero at k_0, falls at k_1,
* rises at k_2, ... (a zero-mean fold of five terms). F3 uses this cell with its outputs swapped, and
* F2 drives its fifth pair with fixed gates (always steered one way).
* Standing current: each output carries 2.5 x 20 uA from the pairs; PMOS sources from VBP supply 30 uA
* of it, so the rppd loads carry only 20 +- 10 uA (R6, R7): the common mode sits 0.2 V under VDD and
* the loads see the signal.
*   gain per active pair: gm RL = 0.28 mS x 10 kOhm = 2.8 (tt; before the ring's loading)
.subckt folder I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBN VBP VDD VSS
* pairs: 16u/0.4u in two fingers = 6.4 um2, 1.5 mV Pelgrom sigma per device at the folder input,
* divided by the preamp gain in vd. W/L = 40 puts them in weak inversion (gm/Id 24 at 12 uA, tt, op
* of the static bench), so each pair switches within a few LSB of its threshold and is spent 16 LSB
* away. A first cut at 6u/0.8u (gm/Id about 12) switched so softly at 100 C that the alternating
* pairs cancelled and the fold shrank threefold (dnl 0.82 LSB at fast, 100 C). The wider drains
* cost about 10 % of the folded-node bandwidth.
xm0a OUTN I0P T0 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm0b OUTP I0N T0 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm1a OUTP I1P T1 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm1b OUTN I1N T1 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm2a OUTN I2P T2 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm2b OUTP I2N T2 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm3a OUTP I3P T3 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm3b OUTN I3N T3 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm4a OUTN I4P T4 VSS sg13_lv_nmos w=16u l=0.4u ng=2
xm4b OUTP I4N T4 VSS sg13_lv_nmos w=16u l=0.4u ng=2
* tails: 20 uA each: four 4u/2u fingers against the bias diode's two
xt0 T0 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xt1 T1 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xt2 T2 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xt3 T3 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xt4 T4 VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4
* PMOS standing-current sources: 30 uA each: six 2u/0.5u fingers against the bias diode's two
xpp OUTP VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
xpn OUTN VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
* loads: 10 kOhm (38 sq at 0.5 um)
xrp VDD OUTP VSS rppd w=0.5u l=19u
xrn VDD OUTN VSS rppd w=0.5u l=19u
.ends folder
