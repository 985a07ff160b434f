* umafold bias: a reference current from VRT through rppd into a diode NMOS, with no VDD in it and no
* loop, so it needs no start-up (R8). VBN sets every NMOS tail (10 uA per two 4u/2u fingers); VBP
* every PMOS source (10 uA per two 2u/0.5u fingers). Mirrors are built of equal fingers (ng), since
* the kit's devices carry more current per um as they get wider: single devices of unequal width
* copied 2.5 as 4.0 in the first cut.
* Iref = (0.96 V - VGS 0.38 V) / 58 kOhm = 10 uA at tt; VGS moves about +-50 mV over the corners,
* so Iref moves about +-9 %, and the rppd corner adds +-10 %.
.subckt bias VRT VBN VBP VDD VSS
* 58 kOhm: 223 sq of rppd at 0.5 um width; the long body keeps its own mismatch negligible
xrb  VRT VBN VSS rppd w=0.5u l=111u
* diode: W/L = 4 puts it in moderate inversion at 10 uA, VGS about 0.38 V, and L = 2u matches the tails
xmd  VBN VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* mirror into the PMOS diode: 10 uA
xmn  VBP VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* PMOS diode: two 2u/0.5u fingers at 10 uA, VSG about 0.55 V; the PMOS sources copy it
xmp  VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
.ends bias
