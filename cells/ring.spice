* umafold interpolation ring: x4 resistive interpolation between the four folders, closing on -F0.
* One closed string per side visits F0P F1P F2P F3P F0N F1N F2N F3N and back to F0P, with four equal
* rppd segments between folder nodes. Fine signal s = 4j + m (S<s>P - S<s>N) is
* ((4 - m) F_j + m F_(j+1)) / 4 with F_4 = -F_0, so it crosses zero at k = s (mod 16).
* Segment 4 kOhm (w=0.5u l=7.4u: 14.8 sq x 260 Ohm + 2 heads x 70 Ohm): 16 kOhm between folder nodes
* against the folder load of 10 kOhm, so the ring interpolates without halving the folded swing, and
* a mid node (about 8 kOhm Thevenin with 25 fF of comparator input and wire) settles near 800 MHz.
.subckt ring F0P F0N F1P F1N F2P F2N F3P F3N
+ S1P S1N S2P S2N S3P S3N S5P S5N S6P S6N S7P S7N S9P S9N S10P S10N S11P S11N S13P S13N S14P S14N S15P S15N VSS
* P side: F0P -> S1P S2P S3P -> F1P -> ... -> F3P -> S13P S14P S15P -> F0N
xa0  F0P S1P  VSS rppd w=0.5u l=7.4u
xa1  S1P S2P  VSS rppd w=0.5u l=7.4u
xa2  S2P S3P  VSS rppd w=0.5u l=7.4u
xa3  S3P F1P  VSS rppd w=0.5u l=7.4u
xa4  F1P S5P  VSS rppd w=0.5u l=7.4u
xa5  S5P S6P  VSS rppd w=0.5u l=7.4u
xa6  S6P S7P  VSS rppd w=0.5u l=7.4u
xa7  S7P F2P  VSS rppd w=0.5u l=7.4u
xa8  F2P S9P  VSS rppd w=0.5u l=7.4u
xa9  S9P S10P VSS rppd w=0.5u l=7.4u
xa10 S10P S11P VSS rppd w=0.5u l=7.4u
xa11 S11P F3P VSS rppd w=0.5u l=7.4u
xa12 F3P S13P VSS rppd w=0.5u l=7.4u
xa13 S13P S14P VSS rppd w=0.5u l=7.4u
xa14 S14P S15P VSS rppd w=0.5u l=7.4u
xa15 S15P F0N VSS rppd w=0.5u l=7.4u
* N side: F0N -> S1N S2N S3N -> F1N -> ... -> F3N -> S13N S14N S15N -> F0P (the twist)
xb0  F0N S1N  VSS rppd w=0.5u l=7.4u
xb1  S1N S2N  VSS rppd w=0.5u l=7.4u
xb2  S2N S3N  VSS rppd w=0.5u l=7.4u
xb3  S3N F1N  VSS rppd w=0.5u l=7.4u
xb4  F1N S5N  VSS rppd w=0.5u l=7.4u
xb5  S5N S6N  VSS rppd w=0.5u l=7.4u
xb6  S6N S7N  VSS rppd w=0.5u l=7.4u
xb7  S7N F2N  VSS rppd w=0.5u l=7.4u
xb8  F2N S9N  VSS rppd w=0.5u l=7.4u
xb9  S9N S10N VSS rppd w=0.5u l=7.4u
xb10 S10N S11N VSS rppd w=0.5u l=7.4u
xb11 S11N F3N VSS rppd w=0.5u l=7.4u
xb12 F3N S13N VSS rppd w=0.5u l=7.4u
xb13 S13N S14N VSS rppd w=0.5u l=7.4u
xb14 S14N S15N VSS rppd w=0.5u l=7.4u
xb15 S15N F0P VSS rppd w=0.5u l=7.4u
.ends ring
