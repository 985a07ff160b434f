* ------------------------------------------------------------------------------------------
* adc.spice: umafold_adc, the analog core and the encoder
* ------------------------------------------------------------------------------------------
* The encoder (umafold_encoder, rtl/encoder.sv on sg13g2 standard cells, built by make) is not
* included here: the benches include its synthesised netlist, build/encoder/encoder.spice, and
* the drawn macro's LVS its routed one, build/encoder/encoder_routed.spice, the same subcircuit
* with its clock tree, buffers and fillers.
.include analog.spice
.subckt umafold_adc VDD VSS VINP VINN VRT VRB CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5
xana VINP VINN VRT VRB CLK
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 VDD VSS umafold_analog
xenc CLK RST_N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13
+ FINE14 FINE15 COARSE0 COARSE1 COARSE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VDD VSS umafold_encoder
* estimated wire load, in cells/wires.spice
xwire CLK VSS adc_wires
.ends umafold_adc
