* preamp cell bench
* ------------------------------------------------------------------------------------------
* cell_preamp.sp: threshold and gain of one quad preamp
* ------------------------------------------------------------------------------------------

* supply, and VBN from 10 uA in a unit diode as the bias cell makes it
vsup  vdd    0      {vdd}
ibn   vdd    vbn    10u
xmb   vbn    vbn    0    0    sg13_lv_nmos  w=4u  l=1u  ng=1

* references for T = -32 mV about 0.8 V; inputs swept about the same common mode
vrp   refp   0      0.784
vrn   refn   0      0.816
vd    vd     0      0
bp    inp    0      v = 0.8 + v(vd)/2
bn    inn    0      v = 0.8 - v(vd)/2

xdut inp inn refp refn outp outn vbn vdd 0 preamp

.control
dc vd -0.096 0.032 0.0005
let out = v(outp) - v(outn)
meas dc vd_cross when out=0
let slope = deriv(out)
meas dc gain find slope when out=0
let threshold_err_mv = 1000 * (vd_cross + 0.032)
print threshold_err_mv
print gain
.endc
.end
