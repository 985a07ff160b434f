* ------------------------------------------------------------------------------------------
* ring.spice: x4 interpolation ring with delay-equalising taps
* ------------------------------------------------------------------------------------------
.subckt ring F0P F0N F1P F1N F2P F2N F3P F3N
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N VSS

* P side
* 2.7 kOhm a segment, 10.7 kOhm between folded nodes against their 7.6 kOhm loads: the ring in
* the folded loads' ratio, so the interpolation keeps its weights
xp0    F0P   Q1P   VSS   rppd  w=0.5u  l=4.93u
xp1    Q1P   Q2P   VSS   rppd  w=0.5u  l=4.93u
xp2    Q2P   Q3P   VSS   rppd  w=0.5u  l=4.93u
xp3    Q3P   F1P   VSS   rppd  w=0.5u  l=4.93u
xp4    F1P   Q5P   VSS   rppd  w=0.5u  l=4.93u
xp5    Q5P   Q6P   VSS   rppd  w=0.5u  l=4.93u
xp6    Q6P   Q7P   VSS   rppd  w=0.5u  l=4.93u
xp7    Q7P   F2P   VSS   rppd  w=0.5u  l=4.93u
xp8    F2P   Q9P   VSS   rppd  w=0.5u  l=4.93u
xp9    Q9P   Q10P  VSS   rppd  w=0.5u  l=4.93u
xp10   Q10P  Q11P  VSS   rppd  w=0.5u  l=4.93u
xp11   Q11P  F3P   VSS   rppd  w=0.5u  l=4.93u
xp12   F3P   Q13P  VSS   rppd  w=0.5u  l=4.93u
xp13   Q13P  Q14P  VSS   rppd  w=0.5u  l=4.93u
xp14   Q14P  Q15P  VSS   rppd  w=0.5u  l=4.93u
xp15   Q15P  F0N   VSS   rppd  w=0.5u  l=4.93u

* N side
* the twist: the loop closes on -F0
xn0    F0N   Q1N   VSS   rppd  w=0.5u  l=4.93u
xn1    Q1N   Q2N   VSS   rppd  w=0.5u  l=4.93u
xn2    Q2N   Q3N   VSS   rppd  w=0.5u  l=4.93u
xn3    Q3N   F1N   VSS   rppd  w=0.5u  l=4.93u
xn4    F1N   Q5N   VSS   rppd  w=0.5u  l=4.93u
xn5    Q5N   Q6N   VSS   rppd  w=0.5u  l=4.93u
xn6    Q6N   Q7N   VSS   rppd  w=0.5u  l=4.93u
xn7    Q7N   F2N   VSS   rppd  w=0.5u  l=4.93u
xn8    F2N   Q9N   VSS   rppd  w=0.5u  l=4.93u
xn9    Q9N   Q10N  VSS   rppd  w=0.5u  l=4.93u
xn10   Q10N  Q11N  VSS   rppd  w=0.5u  l=4.93u
xn11   Q11N  F3N   VSS   rppd  w=0.5u  l=4.93u
xn12   F3N   Q13N  VSS   rppd  w=0.5u  l=4.93u
xn13   Q13N  Q14N  VSS   rppd  w=0.5u  l=4.93u
xn14   Q14N  Q15N  VSS   rppd  w=0.5u  l=4.93u
xn15   Q15N  F0P   VSS   rppd  w=0.5u  l=4.93u

* equalising taps
* 6 kOhm into the folded nodes' comparators and 2 kOhm into phases 1 and 3 give every fine signal
* the delay of phase 2, 14 ps of spread at slow, 100 C with the comparators and their wires (bw
* run); phase 2 takes a 0.2 kOhm stub of the same kind
xe0p   F0P   S0P    VSS   rppd  w=0.5u  l=11.33u
xe0n   F0N   S0N    VSS   rppd  w=0.5u  l=11.33u
xe1p   Q1P   S1P    VSS   rppd  w=0.5u  l=3.67u
xe1n   Q1N   S1N    VSS   rppd  w=0.5u  l=3.67u
xe2p   Q2P   S2P    VSS   rppd  w=1u  l=0.5u
xe2n   Q2N   S2N    VSS   rppd  w=1u  l=0.5u
xe3p   Q3P   S3P    VSS   rppd  w=0.5u  l=3.67u
xe3n   Q3N   S3N    VSS   rppd  w=0.5u  l=3.67u
xe4p   F1P   S4P    VSS   rppd  w=0.5u  l=11.33u
xe4n   F1N   S4N    VSS   rppd  w=0.5u  l=11.33u
xe5p   Q5P   S5P    VSS   rppd  w=0.5u  l=3.67u
xe5n   Q5N   S5N    VSS   rppd  w=0.5u  l=3.67u
xe6p   Q6P   S6P    VSS   rppd  w=1u  l=0.5u
xe6n   Q6N   S6N    VSS   rppd  w=1u  l=0.5u
xe7p   Q7P   S7P    VSS   rppd  w=0.5u  l=3.67u
xe7n   Q7N   S7N    VSS   rppd  w=0.5u  l=3.67u
xe8p   F2P   S8P    VSS   rppd  w=0.5u  l=11.33u
xe8n   F2N   S8N    VSS   rppd  w=0.5u  l=11.33u
xe9p   Q9P   S9P    VSS   rppd  w=0.5u  l=3.67u
xe9n   Q9N   S9N    VSS   rppd  w=0.5u  l=3.67u
xe10p   Q10P  S10P    VSS   rppd  w=1u  l=0.5u
xe10n   Q10N  S10N    VSS   rppd  w=1u  l=0.5u
xe11p   Q11P  S11P    VSS   rppd  w=0.5u  l=3.67u
xe11n   Q11N  S11N    VSS   rppd  w=0.5u  l=3.67u
xe12p   F3P   S12P    VSS   rppd  w=0.5u  l=11.33u
xe12n   F3N   S12N    VSS   rppd  w=0.5u  l=11.33u
xe13p   Q13P  S13P    VSS   rppd  w=0.5u  l=3.67u
xe13n   Q13N  S13N    VSS   rppd  w=0.5u  l=3.67u
xe14p   Q14P  S14P    VSS   rppd  w=1u  l=0.5u
xe14n   Q14N  S14N    VSS   rppd  w=1u  l=0.5u
xe15p   Q15P  S15P    VSS   rppd  w=0.5u  l=3.67u
xe15n   Q15N  S15N    VSS   rppd  w=0.5u  l=3.67u

.ends ring
