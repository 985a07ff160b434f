* umafold static bench: DC transfer of the folding preprocessor
* vd swept over -320..+320 mV in 1 mV steps at a 0.8 V common mode; each leg through 1 kOhm with 200 fF
* at the pin (the column's driver); VRT and VRB through 50 Ohm, set so the pins read 0.96 and 0.64 V
* at tt. The 16 fine signals are written to static.txt; the post script
* finds the zero crossings (measure.transfer) and prints the static figures.
.include ../cells/preproc.spice
.param vdd=1.2
vsup vdd 0 {vdd}
* reference: 25 uA through each 50 Ohm source costs 1.25 mV, added here so the pins read 0.96/0.64 V
vrt vrt_s 0 0.96125
rrt vrt_s vrt 50
vrb vrb_s 0 0.63875
rrb vrb_s vrb 50
* input: a differential sweep source, its legs through the 1 kOhm / 200 fF network
vd vd 0 0
bp inp_s 0 v = 0.8 + v(vd)/2
bn inn_s 0 v = 0.8 - v(vd)/2
rsp inp_s vinp 1k
rsn inn_s vinn 1k
csp vinp 0 200f
csn vinn 0 200f
xdut vinp vinn vrt vrb
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c16p c16n c32p c32n c48p c48n vdd 0 preproc
.control
dc vd -0.32 0.32 0.001
set wr_singlescale
set wr_vecnames
let f0 = v(s0p)-v(s0n)
let f1 = v(s1p)-v(s1n)
let f2 = v(s2p)-v(s2n)
let f3 = v(s3p)-v(s3n)
let f4 = v(s4p)-v(s4n)
let f5 = v(s5p)-v(s5n)
let f6 = v(s6p)-v(s6n)
let f7 = v(s7p)-v(s7n)
let f8 = v(s8p)-v(s8n)
let f9 = v(s9p)-v(s9n)
let f10 = v(s10p)-v(s10n)
let f11 = v(s11p)-v(s11n)
let f12 = v(s12p)-v(s12n)
let f13 = v(s13p)-v(s13n)
let f14 = v(s14p)-v(s14n)
let f15 = v(s15p)-v(s15n)
wrdata static.txt f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
.endc
.end
