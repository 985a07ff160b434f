* ------------------------------------------------------------------------------------------
* preamp.spice: undegenerated quad preamp, rppd loads
* ------------------------------------------------------------------------------------------
.subckt preamp INP INN REFP REFN OUTP OUTN VBN VDD VSS

* input quad
* 48u/0.5u at 20 uA: 0.4 uA/um, deep weak inversion, so the folds stay sharp when hot;
* 24 um2 for 0.8 mV of Vth sigma a device
xm1    OUTN  INP   SA    VSS  sg13_lv_nmos  w=48u  l=0.5u  ng=8
xm2    OUTP  REFP  SA    VSS  sg13_lv_nmos  w=48u  l=0.5u  ng=8
xm3    OUTN  REFN  SB    VSS  sg13_lv_nmos  w=48u  l=0.5u  ng=8
xm4    OUTP  INN   SB    VSS  sg13_lv_nmos  w=48u  l=0.5u  ng=8

* tails
* four unit fingers 4u/1u for 40 uA, current given to the folders; VDSAT 0.15 V leaves 165 mV
* under the lowest gates at ss, 0 C
xm5    SA    VBN   VSS   VSS  sg13_lv_nmos  w=16u  l=1u    ng=4
xm6    SB    VBN   VSS   VSS  sg13_lv_nmos  w=16u  l=1u    ng=4

* loads
* 4.8 kOhm drops 0.19 V at 40 uA, the most that the top quad's inputs allow at ff, 100 C, 1.08 V
* (they are 40 mV short there, see the design notes); no PMOS source, since a fully steered output
* carries no current and would push it into triode
xrl1   VDD   OUTP  VSS   rppd          w=1u    l=18u
xrl2   VDD   OUTN  VSS   rppd          w=1u    l=18u

.ends preamp
