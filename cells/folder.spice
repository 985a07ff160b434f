* ------------------------------------------------------------------------------------------
* folder.spice: five NMOS pairs into a folded PMOS cascode
* ------------------------------------------------------------------------------------------
.subckt folder I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N OUTP OUTN VBF VBP VBC VDD VSS

* pairs
* 36u/0.5u at 30 uA: 0.83 uA/um, weak inversion, so a pair 16 LSB off its threshold is spent even
* at 100 C; 18 um2 for 0.9 mV of Vth sigma a device; not widened with the current, so X and the
* string carry no more gate and drain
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
* six degenerated unit fingers 4u/4u for 60 uA, the current that sets the post-fold pole against
* the comparators' load: 96 um2 and 0.12 V across 2 kOhm of rppd give
* sigma(dI/I) 0.19 %, with 110 mV of margin left under the pairs at ff, 100 C, 1.08 V
xt0    T0    VBF   R0    VSS  sg13_lv_nmos  w=24u  l=4u    ng=6
xt1    T1    VBF   R1    VSS  sg13_lv_nmos  w=24u  l=4u    ng=6
xt2    T2    VBF   R2    VSS  sg13_lv_nmos  w=24u  l=4u    ng=6
xt3    T3    VBF   R3    VSS  sg13_lv_nmos  w=24u  l=4u    ng=6
xt4    T4    VBF   R4    VSS  sg13_lv_nmos  w=24u  l=4u    ng=6
xr0    R0    VSS   VSS   rppd          w=3u    l=23u
xr1    R1    VSS   VSS   rppd          w=3u    l=23u
xr2    R2    VSS   VSS   rppd          w=3u    l=23u
xr3    R3    VSS   VSS   rppd          w=3u    l=23u
xr4    R4    VSS   VSS   rppd          w=3u    l=23u

* PMOS sources
* 200 uA = 2.5 tails plus 50 uA for the cascode, which keeps 20 uA at the fold peaks; 40 unit
* fingers 4u/1u in two instances, 5 uA a finger for VDSAT 0.2 V; 160 um2, sigma(dI/I) 0.24 %
xsp1   XP    VBP   VDD   VDD  sg13_lv_pmos  w=80u  l=1u    ng=20
xsp2   XP    VBP   VDD   VDD  sg13_lv_pmos  w=80u  l=1u    ng=20
xsn1   XN    VBP   VDD   VDD  sg13_lv_pmos  w=80u  l=1u    ng=20
xsn2   XN    VBP   VDD   VDD  sg13_lv_pmos  w=80u  l=1u    ng=20

* cascodes
* nine 4u/0.25u fingers for 50 uA: short for gm at X (its pole near 350 MHz at ss, 100 C), not
* minimum, since a shorter cascode drops X by about 40 mV at ff, 100 C, under the pairs' margin
xcp    OUTP  VBC   XP    VDD  sg13_lv_pmos  w=36u  l=0.25u  ng=9
xcn    OUTN  VBC   XN    VDD  sg13_lv_pmos  w=36u  l=0.25u  ng=9

* loads
* 7.6 kOhm: the least that keeps the gain from vd to the weakest phase near 3.9 at ss, 100 C, so
* the comparators' load is charged through the least resistance; the heavy side (80 uA) reaches
* 0.58-0.62 V at ff, 100 C, 1.08 V, the cascode's edge
xrp    OUTP  VSS   VSS   rppd          w=0.5u  l=14.5u
xrn    OUTN  VSS   VSS   rppd          w=0.5u  l=14.5u

.ends folder
