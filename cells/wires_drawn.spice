* ------------------------------------------------------------------------------------------
* wires_drawn.spice: no estimated loads, for drawn levels' LVS
* ------------------------------------------------------------------------------------------
* A drawn level carries its wires in its own extraction, so its LVS reads these empty
* subcircuits in place of cells/wires.spice.

.subckt preamp_array_wires VINP VINN A0P A0N A1P A1N A2P A2N A3P A3N A4P A4N A5P A5N A6P A6N A7P
+ A7N A8P A8N A9P A9N A10P A10N A11P A11N A12P A12N A13P A13N A14P A14N A15P A15N A16P A16N A17P
+ A17N A18P A18N VSS
.ends preamp_array_wires

.subckt preproc_wires T1 T3 T5 T7 T9 T11 T13 T15 T17 T19 VBN VBF VBP VBC D0P D0N D2P D2N D4P D4N
+ D6P D6N D8P D8N D10P D10N D12P D12N D14P D14N D16P D16N D18P D18N FD0P FD0N FD1P FD1N FD2P
+ FD2N FD3P FD3N VSS
.ends preproc_wires

.subckt analog_wires S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P
+ S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N C16P C16N C32P C32N C48P C48N
+ CKC FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13
+ FINE14 FINE15 COARSE0 COARSE1 COARSE2 VSS
.ends analog_wires

.subckt adc_wires CLK VSS
.ends adc_wires
