* ------------------------------------------------------------------------------------------
* ladder.spice: reference ladder and its tap capacitors
* ------------------------------------------------------------------------------------------
* Tap n sits at VRB + n x 16 mV (0.656 .. 0.944 V). The preamps use the odd taps for REFP and the
* mirrored odd taps for REFN.
.subckt ladder VRT VRB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 VSS

* segments
* rppd 1u x 2.2u: 2.2 sq x 260 Ohm + two 35 Ohm heads, about 640 Ohm, 12.8 kOhm in all and 25 uA
* from the 0.32 V span, so the bench's two 50 Ohm sources cost under 0.4 % of span; w=1u (not the
* 0.5u minimum) halves the width term of segment mismatch at little area
xr0  VRB T1  VSS rppd w=1u l=2.2u
xr1  T1  T2  VSS rppd w=1u l=2.2u
xr2  T2  T3  VSS rppd w=1u l=2.2u
xr3  T3  T4  VSS rppd w=1u l=2.2u
xr4  T4  T5  VSS rppd w=1u l=2.2u
xr5  T5  T6  VSS rppd w=1u l=2.2u
xr6  T6  T7  VSS rppd w=1u l=2.2u
xr7  T7  T8  VSS rppd w=1u l=2.2u
xr8  T8  T9  VSS rppd w=1u l=2.2u
xr9  T9  T10 VSS rppd w=1u l=2.2u
xr10 T10 T11 VSS rppd w=1u l=2.2u
xr11 T11 T12 VSS rppd w=1u l=2.2u
xr12 T12 T13 VSS rppd w=1u l=2.2u
xr13 T13 T14 VSS rppd w=1u l=2.2u
xr14 T14 T15 VSS rppd w=1u l=2.2u
xr15 T15 T16 VSS rppd w=1u l=2.2u
xr16 T16 T17 VSS rppd w=1u l=2.2u
xr17 T17 T18 VSS rppd w=1u l=2.2u
xr18 T18 T19 VSS rppd w=1u l=2.2u
xr19 T19 VRT VSS rppd w=1u l=2.2u

* tap capacitors
* The preamps' reference gates pull the odd taps with the input's slope. Each capacitor is a PMOS
* gate on its tap over an n-well on VSS: in depletion at 0.66-0.94 V it holds 4.3-8.6 fF/um2 and
* leaks at most 0.14 nA a finger at ff, 100 C. NMOS gates in inversion hold 12 fF/um2 but leak
* 20-125 nA a finger there, enough to bow the taps by about 1.6 mV. Fingers are 10u wide, so the well's path
* to its tap stays short, and 20u long, so the extracted cell holds 20 devices. Their count on
* each tap comes from the ripple run, for the largest REFP - REFN ripple at 0.2 of the bare
* ladder's at every corner; a finger on an upper tap holds up to twice the charge of one below.
* T3, 4 fingers, 3.6 pF: quad 1's REFP, 1.6 kOhm
xc3  VSS T3  VSS VSS sg13_lv_pmos w=40u l=20u ng=4
* T5, 5 fingers, 4.9 pF: quad 2's REFP, 2.4 kOhm, where the bare ladder's ripple peaks
xc5  VSS T5  VSS VSS sg13_lv_pmos w=50u l=20u ng=5
* T13, 1 finger, 1.4 pF: quad 3's REFN, which alone limits quad 3 at slow
xc13 VSS T13 VSS VSS sg13_lv_pmos w=10u l=20u ng=1
* T15, 3 fingers, 4.5 pF: quad 2's REFN
xc15 VSS T15 VSS VSS sg13_lv_pmos w=30u l=20u ng=3
* T17, 4 fingers, 6.4 pF: quad 1's REFN
xc17 VSS T17 VSS VSS sg13_lv_pmos w=40u l=20u ng=4
* T19, 3 fingers, 5.2 pF: quad 0's REFN; T1 stays bare, since a finger there holds half as much
xc19 VSS T19 VSS VSS sg13_lv_pmos w=30u l=20u ng=3
.ends ladder
