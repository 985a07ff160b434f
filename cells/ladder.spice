* umafold reference ladder: 20 equal rppd segments between the pins VRT (0.96 V) and VRB (0.64 V).
* Tap n sits at VRB + n x 16 mV (n = 1..19): 0.656 .. 0.944 V. The preamps use the odd taps for REFP
* and the mirrored odd taps for REFN (architecture, "Thresholds and codes").
* Segment: rppd w=1u l=2.2u = 2.2 sq x 260 Ohm + 2 heads x 35 Ohm = about 640 Ohm, so 12.8 kOhm in all and
* 25 uA from a 0.32 V span: the bench's two 50 Ohm sources then cost under 0.4 % of span (R3).
* w=1u (not the 0.5u minimum) halves the width term of segment mismatch at little area.
.subckt ladder VRT VRB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 VSS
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
.ends ladder
