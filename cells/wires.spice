* ------------------------------------------------------------------------------------------
* wires.spice: estimated wire loads of the schematic levels
* ------------------------------------------------------------------------------------------
* Each level instantiates its own subcircuit here. A drawn level's LVS reads the empty ones
* of cells/wires_drawn.spice instead, since its extraction carries the real wires.

.subckt preamp_array_wires VINP VINN A0P A0N A1P A1N A2P A2N A3P A3N A4P A4N A5P A5N A6P A6N A7P
+ A7N A8P A8N A9P A9N A10P A10N A11P A11N A12P A12N A13P A13N A14P A14N A15P A15N A16P A16N A17P
+ A17N A18P A18N VSS
* input buses past twelve quads, about 150 um of Metal2 each; each string node about 3 fF
xcwp   VINP  VSS  cparasitic  c=30f
xcwn   VINN  VSS  cparasitic  c=30f
xcw0p   A0P    VSS  cparasitic  c=3f
xcw0n   A0N    VSS  cparasitic  c=3f
xcw1p   A1P    VSS  cparasitic  c=3f
xcw1n   A1N    VSS  cparasitic  c=3f
xcw2p   A2P    VSS  cparasitic  c=3f
xcw2n   A2N    VSS  cparasitic  c=3f
xcw3p   A3P    VSS  cparasitic  c=3f
xcw3n   A3N    VSS  cparasitic  c=3f
xcw4p   A4P    VSS  cparasitic  c=3f
xcw4n   A4N    VSS  cparasitic  c=3f
xcw5p   A5P    VSS  cparasitic  c=3f
xcw5n   A5N    VSS  cparasitic  c=3f
xcw6p   A6P    VSS  cparasitic  c=3f
xcw6n   A6N    VSS  cparasitic  c=3f
xcw7p   A7P    VSS  cparasitic  c=3f
xcw7n   A7N    VSS  cparasitic  c=3f
xcw8p   A8P    VSS  cparasitic  c=3f
xcw8n   A8N    VSS  cparasitic  c=3f
xcw9p   A9P    VSS  cparasitic  c=3f
xcw9n   A9N    VSS  cparasitic  c=3f
xcw10p   A10P    VSS  cparasitic  c=3f
xcw10n   A10N    VSS  cparasitic  c=3f
xcw11p   A11P    VSS  cparasitic  c=3f
xcw11n   A11N    VSS  cparasitic  c=3f
xcw12p   A12P    VSS  cparasitic  c=3f
xcw12n   A12N    VSS  cparasitic  c=3f
xcw13p   A13P    VSS  cparasitic  c=3f
xcw13n   A13N    VSS  cparasitic  c=3f
xcw14p   A14P    VSS  cparasitic  c=3f
xcw14n   A14N    VSS  cparasitic  c=3f
xcw15p   A15P    VSS  cparasitic  c=3f
xcw15n   A15N    VSS  cparasitic  c=3f
xcw16p   A16P    VSS  cparasitic  c=3f
xcw16n   A16N    VSS  cparasitic  c=3f
xcw17p   A17P    VSS  cparasitic  c=3f
xcw17n   A17N    VSS  cparasitic  c=3f
xcw18p   A18P    VSS  cparasitic  c=3f
xcw18n   A18N    VSS  cparasitic  c=3f
.ends preamp_array_wires

.subckt preproc_wires T1 T3 T5 T7 T9 T11 T13 T15 T17 T19 VBN VBF VBP VBC D0P D0N D2P D2N D4P D4N
+ D6P D6N D8P D8N D10P D10N D12P D12N D14P D14N D16P D16N D18P D18N FD0P FD0N FD1P FD1N FD2P
+ FD2N FD3P FD3N VSS
* each odd ladder tap runs along the preamp row to the REFP gate of one quad and the REFN gate
* of its mirror image, about 0.1 fF/um of Metal2 over 90-370 um
xct1   T1    VSS  cparasitic  c=37f
xct3   T3    VSS  cparasitic  c=30f
xct5   T5    VSS  cparasitic  c=23f
xct7   T7    VSS  cparasitic  c=16f
xct9   T9    VSS  cparasitic  c=9f
xct11  T11   VSS  cparasitic  c=9f
xct13  T13   VSS  cparasitic  c=16f
xct15  T15   VSS  cparasitic  c=23f
xct17  T17   VSS  cparasitic  c=30f
xct19  T19   VSS  cparasitic  c=37f
* bias lines along the preamp and folder rows, about 400 um each
xcbn   VBN   VSS  cparasitic  c=40f
xcbf   VBF   VSS  cparasitic  c=40f
xcbp   VBP   VSS  cparasitic  c=40f
xcbc   VBC   VSS  cparasitic  c=40f
* delayed string taps into F1 and F3, as the string's own nodes
xcd0p  D0P   VSS  cparasitic  c=3f
xcd0n  D0N   VSS  cparasitic  c=3f
xcd2p  D2P   VSS  cparasitic  c=3f
xcd2n  D2N   VSS  cparasitic  c=3f
xcd4p  D4P   VSS  cparasitic  c=3f
xcd4n  D4N   VSS  cparasitic  c=3f
xcd6p  D6P   VSS  cparasitic  c=3f
xcd6n  D6N   VSS  cparasitic  c=3f
xcd8p  D8P   VSS  cparasitic  c=3f
xcd8n  D8N   VSS  cparasitic  c=3f
xcd10p D10P  VSS  cparasitic  c=3f
xcd10n D10N  VSS  cparasitic  c=3f
xcd12p D12P  VSS  cparasitic  c=3f
xcd12n D12N  VSS  cparasitic  c=3f
xcd14p D14P  VSS  cparasitic  c=3f
xcd14n D14N  VSS  cparasitic  c=3f
xcd16p D16P  VSS  cparasitic  c=3f
xcd16n D16N  VSS  cparasitic  c=3f
xcd18p D18P  VSS  cparasitic  c=3f
xcd18n D18N  VSS  cparasitic  c=3f
* folded nodes about 10 fF (the ring's corners)
xcf0p  FD0P  VSS  cparasitic  c=10f
xcf0n  FD0N  VSS  cparasitic  c=10f
xcf1p  FD1P  VSS  cparasitic  c=10f
xcf1n  FD1N  VSS  cparasitic  c=10f
xcf2p  FD2P  VSS  cparasitic  c=10f
xcf2n  FD2N  VSS  cparasitic  c=10f
xcf3p  FD3P  VSS  cparasitic  c=10f
xcf3n  FD3N  VSS  cparasitic  c=10f
.ends preproc_wires

.subckt analog_wires S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P
+ S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N C16P C16N C32P C32N C48P C48N
+ CKC FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13
+ FINE14 FINE15 COARSE0 COARSE1 COARSE2 VSS
* each comparator input about 10 fF of wire from its ring tap or coarse tap, as the comparator
* benches assume; the comparator clock spine about 300 um of Metal3; each logic output to the
* encoder about 60 um
xcws0p S0P VSS cparasitic c=10f
xcws0n S0N VSS cparasitic c=10f
xcws1p S1P VSS cparasitic c=10f
xcws1n S1N VSS cparasitic c=10f
xcws2p S2P VSS cparasitic c=10f
xcws2n S2N VSS cparasitic c=10f
xcws3p S3P VSS cparasitic c=10f
xcws3n S3N VSS cparasitic c=10f
xcws4p S4P VSS cparasitic c=10f
xcws4n S4N VSS cparasitic c=10f
xcws5p S5P VSS cparasitic c=10f
xcws5n S5N VSS cparasitic c=10f
xcws6p S6P VSS cparasitic c=10f
xcws6n S6N VSS cparasitic c=10f
xcws7p S7P VSS cparasitic c=10f
xcws7n S7N VSS cparasitic c=10f
xcws8p S8P VSS cparasitic c=10f
xcws8n S8N VSS cparasitic c=10f
xcws9p S9P VSS cparasitic c=10f
xcws9n S9N VSS cparasitic c=10f
xcws10p S10P VSS cparasitic c=10f
xcws10n S10N VSS cparasitic c=10f
xcws11p S11P VSS cparasitic c=10f
xcws11n S11N VSS cparasitic c=10f
xcws12p S12P VSS cparasitic c=10f
xcws12n S12N VSS cparasitic c=10f
xcws13p S13P VSS cparasitic c=10f
xcws13n S13N VSS cparasitic c=10f
xcws14p S14P VSS cparasitic c=10f
xcws14n S14N VSS cparasitic c=10f
xcws15p S15P VSS cparasitic c=10f
xcws15n S15N VSS cparasitic c=10f
xcwk16p C16P VSS cparasitic c=10f
xcwk16n C16N VSS cparasitic c=10f
xcwk32p C32P VSS cparasitic c=10f
xcwk32n C32N VSS cparasitic c=10f
xcwk48p C48P VSS cparasitic c=10f
xcwk48n C48N VSS cparasitic c=10f
xcwc CKC VSS cparasitic c=40f
xcwf0 FINE0 VSS cparasitic c=5f
xcwf1 FINE1 VSS cparasitic c=5f
xcwf2 FINE2 VSS cparasitic c=5f
xcwf3 FINE3 VSS cparasitic c=5f
xcwf4 FINE4 VSS cparasitic c=5f
xcwf5 FINE5 VSS cparasitic c=5f
xcwf6 FINE6 VSS cparasitic c=5f
xcwf7 FINE7 VSS cparasitic c=5f
xcwf8 FINE8 VSS cparasitic c=5f
xcwf9 FINE9 VSS cparasitic c=5f
xcwf10 FINE10 VSS cparasitic c=5f
xcwf11 FINE11 VSS cparasitic c=5f
xcwf12 FINE12 VSS cparasitic c=5f
xcwf13 FINE13 VSS cparasitic c=5f
xcwf14 FINE14 VSS cparasitic c=5f
xcwf15 FINE15 VSS cparasitic c=5f
xcwc0 COARSE0 VSS cparasitic c=5f
xcwc1 COARSE1 VSS cparasitic c=5f
xcwc2 COARSE2 VSS cparasitic c=5f
.ends analog_wires

.subckt adc_wires CLK VSS
* the CLK pin's branch to the encoder's clock pin, about 60 um of Metal3 and Metal4
xcwk CLK VSS cparasitic c=12f
.ends adc_wires
