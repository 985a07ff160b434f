* umafold folding preprocessor (a level above the leaf cells: included by the decks, not listed as a cell).
* Ladder -> preamp array -> four folders -> interpolation ring. Outputs: the 16 fine signals
* S<s>P - S<s>N, each crossing zero at k = s (mod 16), rising in even folds; and the coarse signals at
* the string taps A5, A9, A13 (k = 16, 32, 48), positive above their thresholds.
.include preamp_array.spice
.subckt preproc VINP VINN VRT VRB
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ A5P A5N A9P A9N A13P A13N VDD VSS
xlad VRT VRB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 VSS ladder
xbias VRT VBN VBP VDD VSS bias
xpa VINP VINN VRT VRB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ A0P A0N A1P A1N A2P A2N A3P A3N A4P A4N A5P A5N A6P A6N A7P A7N A8P A8N A9P A9N
+ A10P A10N A11P A11N A12P A12N A13P A13N A14P A14N A15P A15N A16P A16N A17P A17N A18P A18N
+ VBN VBP VDD VSS preamp_array
* F0: k = 0, 16, 32, 48, 64
xf0 A1P A1N A5P A5N A9P A9N A13P A13N A17P A17N S0P S0N VBN VBP VDD VSS folder
* F1: k = 4, 20, 36, 52, 68
xf1 A2P A2N A6P A6N A10P A10N A14P A14N A18P A18N S4P S4N VBN VBP VDD VSS folder
* F2: k = 8, 24, 40, 56 and a fifth pair held steered one way (gates at VSS and VDD), so the fold is zero-mean
xf2 A3P A3N A7P A7N A11P A11N A15P A15N VSS VDD S8P S8N VBN VBP VDD VSS folder
* F3: k = -4, 12, 28, 44, 60 with the opposite signs: the same cell with its outputs swapped
xf3 A0P A0N A4P A4N A8P A8N A12P A12N A16P A16N S12N S12P VBN VBP VDD VSS folder
xring S0P S0N S4P S4N S8P S8N S12P S12N
+ S1P S1N S2P S2N S3P S3N S5P S5N S6P S6N S7P S7N S9P S9N S10P S10N S11P S11N S13P S13N S14P S14N S15P S15N VSS ring
* estimated wire loads: folded nodes about 10 fF (the ring's corners), ring taps about 3 fF
xcf0p S0P VSS cparasitic c=10f
xcf0n S0N VSS cparasitic c=10f
xcf1p S4P VSS cparasitic c=10f
xcf1n S4N VSS cparasitic c=10f
xcf2p S8P VSS cparasitic c=10f
xcf2n S8N VSS cparasitic c=10f
xcf3p S12P VSS cparasitic c=10f
xcf3n S12N VSS cparasitic c=10f
.ends preproc
