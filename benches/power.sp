* umafold power bench
* ------------------------------------------------------------------------------------------
* power.sp: whole circuit converting a coherent sine, schematic levels, encoder as kit cells
* ------------------------------------------------------------------------------------------
.include ../cells/adc.spice
.include ../build/encoder/encoder.spice
.include ../cells/wires.spice
.include common.sp
* KLU and reltol 1e-3 (the sign-off options set 1e-4): 1.7x faster on this transient, whose figure
* is an average supply current; the DC benches keep 1e-4
.option klu reltol=1e-3
.include power_drive.sp
.end
