* ------------------------------------------------------------------------------------------
* analog.spice: preprocessor, comparators and clock buffer
* ------------------------------------------------------------------------------------------
* FINE<s> = 1 when fine signal s is positive at the sampling edge (CLK rising), COARSE<i> = 1
* above k = 16 (i + 1). Each comparator's output latch holds its decision through the reset
* phase, so the encoder captures on CLK falling from CKD.
.include preproc.spice
.subckt umafold_analog VINP VINN VRT VRB CLK
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 CKD VDD VSS
xpre VINP VINN VRT VRB
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ C16P C16N C32P C32N C48P C48N VDD VSS preproc
xclk CLK CKC CKD VDD VSS clkbuf
xcf0 S0P S0N CKC FINE0 FB0 VDD VSS comparator_fine
xcf1 S1P S1N CKC FINE1 FB1 VDD VSS comparator_fine
xcf2 S2P S2N CKC FINE2 FB2 VDD VSS comparator_fine
xcf3 S3P S3N CKC FINE3 FB3 VDD VSS comparator_fine
xcf4 S4P S4N CKC FINE4 FB4 VDD VSS comparator_fine
xcf5 S5P S5N CKC FINE5 FB5 VDD VSS comparator_fine
xcf6 S6P S6N CKC FINE6 FB6 VDD VSS comparator_fine
xcf7 S7P S7N CKC FINE7 FB7 VDD VSS comparator_fine
xcf8 S8P S8N CKC FINE8 FB8 VDD VSS comparator_fine
xcf9 S9P S9N CKC FINE9 FB9 VDD VSS comparator_fine
xcf10 S10P S10N CKC FINE10 FB10 VDD VSS comparator_fine
xcf11 S11P S11N CKC FINE11 FB11 VDD VSS comparator_fine
xcf12 S12P S12N CKC FINE12 FB12 VDD VSS comparator_fine
xcf13 S13P S13N CKC FINE13 FB13 VDD VSS comparator_fine
xcf14 S14P S14N CKC FINE14 FB14 VDD VSS comparator_fine
xcf15 S15P S15N CKC FINE15 FB15 VDD VSS comparator_fine
* coarse comparators on the preamp-string taps at k = 16, 32, 48
xcc0 C16P C16N CKC COARSE0 CB0 VDD VSS comparator_coarse
xcc1 C32P C32N CKC COARSE1 CB1 VDD VSS comparator_coarse
xcc2 C48P C48N CKC COARSE2 CB2 VDD VSS comparator_coarse
* estimated wire loads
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
.ends umafold_analog
