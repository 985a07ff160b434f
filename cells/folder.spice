* ------------------------------------------------------------------------------------------
* folder.spice: five NMOS pairs into a folded PMOS cascode
* ------------------------------------------------------------------------------------------
.subckt folder I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBF VBP VBC VDD VSS

* pairs
* 36u/0.5u at 20 uA: 0.55 uA/um, weak inversion, so a pair 16 LSB off its threshold is spent even
* at 100 C; 18 um2 for 0.9 mV of Vth sigma a device
xm0a   XN    I0P   T0    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm0b   XP    I0N   T0    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm1a   XP    I1P   T1    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm1b   XN    I1N   T1    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm2a   XN    I2P   T2    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm2b   XP    I2N   T2    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm3a   XP    I3P   T3    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm3b   XN    I3N   T3    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm4a   XN    I4P   T4    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4
xm4b   XP    I4N   T4    VSS  sg13_lv_nmos  w=36u  l=0.5u  ng=4

* tails
* four degenerated unit fingers 4u/4u for 40 uA: 64 um2 and 0.12 V across 3 kOhm of rppd give
* sigma(dI/I) 0.23 %, with 130 mV of margin left under the pairs at ff, 100 C, 1.08 V
xt0    T0    VBF   R0    VSS  sg13_lv_nmos  w=16u  l=4u    ng=4
xt1    T1    VBF   R1    VSS  sg13_lv_nmos  w=16u  l=4u    ng=4
xt2    T2    VBF   R2    VSS  sg13_lv_nmos  w=16u  l=4u    ng=4
xt3    T3    VBF   R3    VSS  sg13_lv_nmos  w=16u  l=4u    ng=4
xt4    T4    VBF   R4    VSS  sg13_lv_nmos  w=16u  l=4u    ng=4
xr0    R0    VSS   VSS   rppd          w=2u    l=23u
xr1    R1    VSS   VSS   rppd          w=2u    l=23u
xr2    R2    VSS   VSS   rppd          w=2u    l=23u
xr3    R3    VSS   VSS   rppd          w=2u    l=23u
xr4    R4    VSS   VSS   rppd          w=2u    l=23u

* PMOS sources
* 130 uA = 2.5 tails plus 30 uA for the cascode, which keeps a third of it at the fold peaks;
* 26 unit fingers 4u/1u in two instances, 104 um2, sigma(dI/I) about 0.3 % at VDSAT 0.2 V
xsp1   XP    VBP   VDD   VDD  sg13_lv_pmos  w=52u  l=1u    ng=13
xsp2   XP    VBP   VDD   VDD  sg13_lv_pmos  w=52u  l=1u    ng=13
xsn1   XN    VBP   VDD   VDD  sg13_lv_pmos  w=52u  l=1u    ng=13
xsn2   XN    VBP   VDD   VDD  sg13_lv_pmos  w=52u  l=1u    ng=13

* cascodes
* six 4u/0.25u fingers: short for gm at X, wide for a low VDSAT under the folded node
xcp    OUTP  VBC   XP    VDD  sg13_lv_pmos  w=24u  l=0.25u  ng=6
xcn    OUTN  VBC   XN    VDD  sg13_lv_pmos  w=24u  l=0.25u  ng=6

* loads
* 11.2 kOhm: the heavy side at the fold peaks stays 95 mV inside the cascode's margin at ff, 100 C
xrp    OUTP  VSS   VSS   rppd          w=0.5u  l=21.3u
xrn    OUTN  VSS   VSS   rppd          w=0.5u  l=21.3u

.ends folder
