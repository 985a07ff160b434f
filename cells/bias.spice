* umafold bias: a reference current from VRT through rppd into a diode NMOS, with no VDD in it and no
* loop, so it needs no start-up (R8). VBN sets every NMOS tail (10 uA per 8u/2u of width; L = 2u, so the tails' output
* resistance keeps their current within a few % of the ratio over their VDS);
* VBP sets the PMOS standing-current sources of the preamps and folders (10 uA per 4u/0.5u of width).
* Iref = (0.96 V - VGS 0.38 V) / 58 kOhm = 10 uA at tt; VGS moves about +-50 mV over the corners,
* so Iref moves about +-9 %, and the rppd corner adds +-10 %.
.subckt bias VRT VBN VBP VDD VSS
* 58 kOhm: 223 sq of rppd at 0.5 um width; the long body keeps its own mismatch negligible
xrb  VRT VBN VSS rppd w=0.5u l=111u
* diode: W/L = 4 puts it in moderate inversion at 10 uA, VGS about 0.38 V, and L = 2u matches the tails
xmd  VBN VBN VSS VSS sg13_lv_nmos w=8u l=2u
* mirror into the PMOS diode: 10 uA
xmn  VBP VBN VSS VSS sg13_lv_nmos w=8u l=2u
* PMOS diode: 4u/0.5u at 10 uA, VSG about 0.55 V; the folders' sources copy it
xmp  VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u
.ends bias
