* ------------------------------------------------------------------------------------------
* analog.spice: preprocessor, comparators and clock buffer
* ------------------------------------------------------------------------------------------
* FINE<s> = 1 when fine signal s is positive at the sampling edge (CLK rising), COARSE<i> = 1
* above k = 16 (i + 1). Each comparator's output latch holds its decision until the next one,
* so the encoder, clocked from the CLK pin, captures it on the next rising edge.
.include preproc.spice
.subckt umafold_analog VINP VINN VRT VRB CLK
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 VDD VSS
xpre VINP VINN VRT VRB
+ S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N
+ S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
+ C16P C16N C32P C32N C48P C48N VDD VSS preproc
xclk CLK CKC VDD VSS clkbuf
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
* estimated wire loads, in cells/wires.spice
xwire S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N
+ S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N C16P C16N C32P C32N C48P C48N CKC FINE0
+ FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14
+ FINE15 COARSE0 COARSE1 COARSE2 VSS analog_wires
.ends umafold_analog
