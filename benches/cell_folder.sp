* folder cell bench
* ------------------------------------------------------------------------------------------
* cell_folder.sp: threshold and gain of the middle pair of one folder
* ------------------------------------------------------------------------------------------

* supply, and the three gate biases from 10 uA each in the bias cell's own diodes
vsup  vdd    0      {vdd}
ibp   vbp    0      10u
xmp   vbp    vbp    vdd  vdd  sg13_lv_pmos  w=8u  l=1u     ng=2
ibf   vdd    vbf    10u
xmf   vbf    vbf    sf   0    sg13_lv_nmos  w=4u  l=4u     ng=1
xrf   sf     0      0         rppd          w=0.5u  l=23u
xmc   dc     dc     vdd  vdd  sg13_lv_pmos  w=4u  l=0.25u  ng=1
xrc   dc     vbc    0         rppd          w=0.5u  l=43.9u
ibc   vbc    0      10u

* inputs about the preamp string's common mode; pairs 0, 1, 3 and 4 balanced, pair 2 swept
.param cm = {vdd - 0.22}
vcm   cm     0      {cm}
vd    vd     0      0
b2p   i2p    0      v = {cm} + v(vd)/2
b2n   i2n    0      v = {cm} - v(vd)/2

xdut cm cm cm cm i2p i2n cm cm cm cm outp outn vbf vbp vbc vdd 0 folder

.control
dc vd -0.02 0.02 0.0002
let out = v(outp) - v(outn)
meas dc vd_cross when out=0
let slope = deriv(out)
meas dc gain find slope when out=0
let threshold_err_mv = 1000 * vd_cross
print threshold_err_mv
print gain
.endc
.end
