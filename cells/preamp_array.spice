* umafold preamp array (a level above the leaf cells: included by the decks, not listed as a cell).
* Ten degenerated quad preamps at k = -4, 4, ..., 68 (a pitch of 8 LSB, 64 mV of vd), each comparing
* vd with T_k = (k - 32) x 8 mV taken from the ladder: REFP on tap 1+2q, REFN on tap 19-2q.
* One resistor string per side joins the preamp outputs A<2q>; its midpoints A<2q+1> are the x2
* interpolated signals at k = 0, 8, ..., 64, and the string averages the preamps' offsets.
* Output A<i> is the signal whose zero is at k = 4i - 4 (i = 0..18).
* String: 8 kOhm per half-pitch, 16 kOhm between preamps = 2 x the preamp load.
* Termination (R2): an open end bends a linear profile, since the end node lacks the string current
* that an inner node gets from its outer side (T1 came out 2 LSB late). Two input-driven preamps on the
* reference pins themselves (T = -320 and +320 mV, k = -8 and 72), half a pitch beyond the end preamps
* and joined by half a string pitch (one 8 kOhm segment), feed the end nodes that current; they feed
* no folder.
.subckt preamp_array VINP VINN VRT VRB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ A0P A0N A1P A1N A2P A2N A3P A3N A4P A4N A5P A5N A6P A6N A7P A7N A8P A8N A9P A9N
+ A10P A10N A11P A11N A12P A12N A13P A13N A14P A14N A15P A15N A16P A16N A17P A17N A18P A18N
+ VBN VBP VDD VSS
* k = -4: T = -288 mV
xp0 VINP VINN T1 T19 A0P A0N VBN VBP VDD VSS preamp
* k = 4: T = -224 mV
xp1 VINP VINN T3 T17 A2P A2N VBN VBP VDD VSS preamp
* k = 12: T = -160 mV
xp2 VINP VINN T5 T15 A4P A4N VBN VBP VDD VSS preamp
* k = 20: T = -96 mV
xp3 VINP VINN T7 T13 A6P A6N VBN VBP VDD VSS preamp
* k = 28: T = -32 mV
xp4 VINP VINN T9 T11 A8P A8N VBN VBP VDD VSS preamp
* k = 36: T = 32 mV
xp5 VINP VINN T11 T9 A10P A10N VBN VBP VDD VSS preamp
* k = 44: T = 96 mV
xp6 VINP VINN T13 T7 A12P A12N VBN VBP VDD VSS preamp
* k = 52: T = 160 mV
xp7 VINP VINN T15 T5 A14P A14N VBN VBP VDD VSS preamp
* k = 60: T = 224 mV
xp8 VINP VINN T17 T3 A16P A16N VBN VBP VDD VSS preamp
* k = 68: T = 288 mV
xp9 VINP VINN T19 T1 A18P A18N VBN VBP VDD VSS preamp
* termination preamps on the pins: k = -8 (REFP = VRB, REFN = VRT) and k = 72
xpe0 VINP VINN VRB VRT AE0P AE0N VBN VBP VDD VSS preamp
xpe1 VINP VINN VRT VRB AE1P AE1N VBN VBP VDD VSS preamp
xreP0 AE0P A0P VSS rppd w=0.5u l=15u
xreN0 AE0N A0N VSS rppd w=0.5u l=15u
xreP1 A18P AE1P VSS rppd w=0.5u l=15u
xreN1 A18N AE1N VSS rppd w=0.5u l=15u
* averaging and interpolation string, 8 kOhm segments (30 sq at 0.5 um)
xrP0 A0P A1P VSS rppd w=0.5u l=15u
xrP1 A1P A2P VSS rppd w=0.5u l=15u
xrP2 A2P A3P VSS rppd w=0.5u l=15u
xrP3 A3P A4P VSS rppd w=0.5u l=15u
xrP4 A4P A5P VSS rppd w=0.5u l=15u
xrP5 A5P A6P VSS rppd w=0.5u l=15u
xrP6 A6P A7P VSS rppd w=0.5u l=15u
xrP7 A7P A8P VSS rppd w=0.5u l=15u
xrP8 A8P A9P VSS rppd w=0.5u l=15u
xrP9 A9P A10P VSS rppd w=0.5u l=15u
xrP10 A10P A11P VSS rppd w=0.5u l=15u
xrP11 A11P A12P VSS rppd w=0.5u l=15u
xrP12 A12P A13P VSS rppd w=0.5u l=15u
xrP13 A13P A14P VSS rppd w=0.5u l=15u
xrP14 A14P A15P VSS rppd w=0.5u l=15u
xrP15 A15P A16P VSS rppd w=0.5u l=15u
xrP16 A16P A17P VSS rppd w=0.5u l=15u
xrP17 A17P A18P VSS rppd w=0.5u l=15u
xrN0 A0N A1N VSS rppd w=0.5u l=15u
xrN1 A1N A2N VSS rppd w=0.5u l=15u
xrN2 A2N A3N VSS rppd w=0.5u l=15u
xrN3 A3N A4N VSS rppd w=0.5u l=15u
xrN4 A4N A5N VSS rppd w=0.5u l=15u
xrN5 A5N A6N VSS rppd w=0.5u l=15u
xrN6 A6N A7N VSS rppd w=0.5u l=15u
xrN7 A7N A8N VSS rppd w=0.5u l=15u
xrN8 A8N A9N VSS rppd w=0.5u l=15u
xrN9 A9N A10N VSS rppd w=0.5u l=15u
xrN10 A10N A11N VSS rppd w=0.5u l=15u
xrN11 A11N A12N VSS rppd w=0.5u l=15u
xrN12 A12N A13N VSS rppd w=0.5u l=15u
xrN13 A13N A14N VSS rppd w=0.5u l=15u
xrN14 A14N A15N VSS rppd w=0.5u l=15u
xrN15 A15N A16N VSS rppd w=0.5u l=15u
xrN16 A16N A17N VSS rppd w=0.5u l=15u
xrN17 A17N A18N VSS rppd w=0.5u l=15u
* estimated wire loads: the input buses run past ten preamps (about 150 um of Metal2 each);
* each string node about 3 fF
xcwp VINP VSS cparasitic c=30f
xcwn VINN VSS cparasitic c=30f
xcw0p A0P VSS cparasitic c=3f
xcw0n A0N VSS cparasitic c=3f
xcw1p A1P VSS cparasitic c=3f
xcw1n A1N VSS cparasitic c=3f
xcw2p A2P VSS cparasitic c=3f
xcw2n A2N VSS cparasitic c=3f
xcw3p A3P VSS cparasitic c=3f
xcw3n A3N VSS cparasitic c=3f
xcw4p A4P VSS cparasitic c=3f
xcw4n A4N VSS cparasitic c=3f
xcw5p A5P VSS cparasitic c=3f
xcw5n A5N VSS cparasitic c=3f
xcw6p A6P VSS cparasitic c=3f
xcw6n A6N VSS cparasitic c=3f
xcw7p A7P VSS cparasitic c=3f
xcw7n A7N VSS cparasitic c=3f
xcw8p A8P VSS cparasitic c=3f
xcw8n A8N VSS cparasitic c=3f
xcw9p A9P VSS cparasitic c=3f
xcw9n A9N VSS cparasitic c=3f
xcw10p A10P VSS cparasitic c=3f
xcw10n A10N VSS cparasitic c=3f
xcw11p A11P VSS cparasitic c=3f
xcw11n A11N VSS cparasitic c=3f
xcw12p A12P VSS cparasitic c=3f
xcw12n A12N VSS cparasitic c=3f
xcw13p A13P VSS cparasitic c=3f
xcw13n A13N VSS cparasitic c=3f
xcw14p A14P VSS cparasitic c=3f
xcw14n A14N VSS cparasitic c=3f
xcw15p A15P VSS cparasitic c=3f
xcw15n A15N VSS cparasitic c=3f
xcw16p A16P VSS cparasitic c=3f
xcw16n A16N VSS cparasitic c=3f
xcw17p A17P VSS cparasitic c=3f
xcw17n A17N VSS cparasitic c=3f
xcw18p A18P VSS cparasitic c=3f
xcw18n A18N VSS cparasitic c=3f
.ends preamp_array
