* ------------------------------------------------------------------------------------------
* bias.spice: reference current, mirrors and cascode gate
* ------------------------------------------------------------------------------------------
.subckt bias VRT VBN VBF VBP VBC VDD VSS

* reference from VRT
* no VDD in the current and no loop, so no start-up (R8); Iref = (0.96 V - VGS) / 58 kOhm, 10 uA at tt
xrb    VRT   VBN   VSS   rppd          w=0.5u  l=111u
* unit NMOS finger 4u/1u at 10 uA, copied by the preamp tails
xmd    VBN   VBN   VSS   VSS  sg13_lv_nmos  w=4u  l=1u    ng=1

* PMOS diode
* two unit PMOS fingers 4u/1u at 5 uA each, copied by the folder PMOS sources
xmn    VBP   VBN   VSS   VSS  sg13_lv_nmos  w=4u  l=1u    ng=1
xmp    VBP   VBP   VDD   VDD  sg13_lv_pmos  w=8u  l=1u    ng=2

* degenerated NMOS diode
* unit finger 4u/4u over 12 kOhm at 10 uA, copied by the folder tails (0.12 V of rppd)
xmf    VBF   VBP   VDD   VDD  sg13_lv_pmos  w=8u  l=1u    ng=2
xmfd   VBF   VBF   SF    VSS  sg13_lv_nmos  w=4u  l=4u    ng=1
xrf    SF    VSS   VSS   rppd          w=0.5u  l=23u

* cascode gate
* VBC = VDD - VSG - 10 uA x 23 kOhm, so X sits about 0.27 V under VDD and follows it; 23 kOhm splits
* the margin between the PMOS sources (short at ss, 100 C) and the folder pairs (short at ff, 100 C)
xmcd   DC    DC    VDD   VDD  sg13_lv_pmos  w=4u  l=0.25u  ng=1
xrc    DC    VBC   VSS   rppd          w=0.5u  l=43.9u
xmcn   VBC   VBN   VSS   VSS  sg13_lv_nmos  w=4u  l=1u    ng=1

.ends bias
