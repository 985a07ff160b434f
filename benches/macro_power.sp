* umafold macro power bench
* ------------------------------------------------------------------------------------------
* macro_power.sp: the drawn macro converting a coherent sine, encoder as kit transistors
* ------------------------------------------------------------------------------------------
.include common.sp
* KLU and reltol 1e-3, as in power.sp; a 1 TOhm shunt on every node for the extracted rppd
* bodies, which float (preproc_mid.sp)
.option klu reltol=1e-3 rshunt=1e12
.include power_drive.sp
.end
