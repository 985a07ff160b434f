* ------------------------------------------------------------------------------------------
* string.spice: averaging and interpolation string, terminated ends
* ------------------------------------------------------------------------------------------
.subckt string AE0P AE0N
+ A0P A0N A1P A1N A2P A2N A3P A3N A4P A4N A5P A5N A6P A6N A7P A7N A8P A8N A9P A9N
+ A10P A10N A11P A11N A12P A12N A13P A13N A14P A14N A15P A15N A16P A16N A17P A17N A18P A18N AE1P AE1N
+ D0P D0N D2P D2N D4P D4N D6P D6N D8P D8N D10P D10N D12P D12N D14P D14N D16P D16N D18P D18N
+ K5P K5N K9P K9N K13P K13N VSS

* termination
* 1.4 kOhm to a quad on the reference pins at each end, set by the static run: T1 -0.23 LSB at tt and
* within 0.31 LSB at all 12 points (a full segment left T1 +0.6 LSB late at 100 C)
xte0p  AE0P  A0P   VSS   rppd  w=1u  l=5.1u
xte0n  AE0N  A0N   VSS   rppd  w=1u  l=5.1u
xte1p  A18P  AE1P  VSS   rppd  w=1u  l=5.1u
xte1n  A18N  AE1N  VSS   rppd  w=1u  l=5.1u

* P side
* 8.2 kOhm a half pitch, 1.7 x the preamp load: wide enough to average, short enough for sharp folds
xsp0   A0P   A1P   VSS   rppd  w=1u  l=31.35u
xsp1   A1P   A2P   VSS   rppd  w=1u  l=31.35u
xsp2   A2P   A3P   VSS   rppd  w=1u  l=31.35u
xsp3   A3P   A4P   VSS   rppd  w=1u  l=31.35u
xsp4   A4P   A5P   VSS   rppd  w=1u  l=31.35u
xsp5   A5P   A6P   VSS   rppd  w=1u  l=31.35u
xsp6   A6P   A7P   VSS   rppd  w=1u  l=31.35u
xsp7   A7P   A8P   VSS   rppd  w=1u  l=31.35u
xsp8   A8P   A9P   VSS   rppd  w=1u  l=31.35u
xsp9   A9P   A10P  VSS   rppd  w=1u  l=31.35u
xsp10  A10P  A11P  VSS   rppd  w=1u  l=31.35u
xsp11  A11P  A12P  VSS   rppd  w=1u  l=31.35u
xsp12  A12P  A13P  VSS   rppd  w=1u  l=31.35u
xsp13  A13P  A14P  VSS   rppd  w=1u  l=31.35u
xsp14  A14P  A15P  VSS   rppd  w=1u  l=31.35u
xsp15  A15P  A16P  VSS   rppd  w=1u  l=31.35u
xsp16  A16P  A17P  VSS   rppd  w=1u  l=31.35u
xsp17  A17P  A18P  VSS   rppd  w=1u  l=31.35u

* N side
xsn0   A0N   A1N   VSS   rppd  w=1u  l=31.35u
xsn1   A1N   A2N   VSS   rppd  w=1u  l=31.35u
xsn2   A2N   A3N   VSS   rppd  w=1u  l=31.35u
xsn3   A3N   A4N   VSS   rppd  w=1u  l=31.35u
xsn4   A4N   A5N   VSS   rppd  w=1u  l=31.35u
xsn5   A5N   A6N   VSS   rppd  w=1u  l=31.35u
xsn6   A6N   A7N   VSS   rppd  w=1u  l=31.35u
xsn7   A7N   A8N   VSS   rppd  w=1u  l=31.35u
xsn8   A8N   A9N   VSS   rppd  w=1u  l=31.35u
xsn9   A9N   A10N  VSS   rppd  w=1u  l=31.35u
xsn10  A10N  A11N  VSS   rppd  w=1u  l=31.35u
xsn11  A11N  A12N  VSS   rppd  w=1u  l=31.35u
xsn12  A12N  A13N  VSS   rppd  w=1u  l=31.35u
xsn13  A13N  A14N  VSS   rppd  w=1u  l=31.35u
xsn14  A14N  A15N  VSS   rppd  w=1u  l=31.35u
xsn15  A15N  A16N  VSS   rppd  w=1u  l=31.35u
xsn16  A16N  A17N  VSS   rppd  w=1u  l=31.35u
xsn17  A17N  A18N  VSS   rppd  w=1u  l=31.35u

* delayed preamp taps
* the folders on preamp outputs (F1, F3) read them through 4.7 kOhm, a little over half a
* segment, so their inputs lag as the midpoints that F0 and F2 read do (those also carry the
* coarse taps), and the fine signals keep one delay: 14 ps of spread at slow, 100 C
xd0p   A0P   D0P   VSS   rppd  w=1u  l=18u
xd0n   A0N   D0N   VSS   rppd  w=1u  l=18u
xd2p   A2P   D2P   VSS   rppd  w=1u  l=18u
xd2n   A2N   D2N   VSS   rppd  w=1u  l=18u
xd4p   A4P   D4P   VSS   rppd  w=1u  l=18u
xd4n   A4N   D4N   VSS   rppd  w=1u  l=18u
xd6p   A6P   D6P   VSS   rppd  w=1u  l=18u
xd6n   A6N   D6N   VSS   rppd  w=1u  l=18u
xd8p   A8P   D8P   VSS   rppd  w=1u  l=18u
xd8n   A8N   D8N   VSS   rppd  w=1u  l=18u
xd10p  A10P  D10P  VSS   rppd  w=1u  l=18u
xd10n  A10N  D10N  VSS   rppd  w=1u  l=18u
xd12p  A12P  D12P  VSS   rppd  w=1u  l=18u
xd12n  A12N  D12N  VSS   rppd  w=1u  l=18u
xd14p  A14P  D14P  VSS   rppd  w=1u  l=18u
xd14n  A14N  D14N  VSS   rppd  w=1u  l=18u
xd16p  A16P  D16P  VSS   rppd  w=1u  l=18u
xd16n  A16N  D16N  VSS   rppd  w=1u  l=18u
xd18p  A18P  D18P  VSS   rppd  w=1u  l=18u
xd18n  A18N  D18N  VSS   rppd  w=1u  l=18u

* coarse taps
* 26 kOhm into 32 fF of MIM and the coarse comparator delay the coarse inputs by about as long as
* the fine path from the string through X and the ring (87 ps late on the schematic at slow,
* 100 C, 127 ps early on the extracted core), so coarse and fine agree on a moving input; a smaller
* MIM behind more resistance gave the same delay, but the comparator's kick reached 2.7 mV through
* 68 kOhm and 8 fF at fast; less resistance loads the string midpoints that F0 reads and spreads
* the fine delays (59 ps at 18.5 kOhm)
xk5p   A5P   K5P   VSS   rppd      w=0.5u  l=50u
xk5n   A5N   K5N   VSS   rppd      w=0.5u  l=50u
xk9p   A9P   K9P   VSS   rppd      w=0.5u  l=50u
xk9n   A9N   K9N   VSS   rppd      w=0.5u  l=50u
xk13p  A13P  K13P  VSS   rppd      w=0.5u  l=50u
xk13n  A13N  K13N  VSS   rppd      w=0.5u  l=50u
xck5p  K5P   VSS   cap_cmim  w=4.6u  l=4.6u
xck5n  K5N   VSS   cap_cmim  w=4.6u  l=4.6u
xck9p  K9P   VSS   cap_cmim  w=4.6u  l=4.6u
xck9n  K9N   VSS   cap_cmim  w=4.6u  l=4.6u
xck13p K13P  VSS   cap_cmim  w=4.6u  l=4.6u
xck13n K13N  VSS   cap_cmim  w=4.6u  l=4.6u

.ends string
