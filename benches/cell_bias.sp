* bias cell bench
* ------------------------------------------------------------------------------------------
* cell_bias.sp: reference current and bias voltages of the bias cell alone
* ------------------------------------------------------------------------------------------

* supply and reference pin, as in the whole-circuit benches
vsup  vdd    0      {vdd}
vrt   vrt_s  0      0.96125
rrt   vrt_s  vrt    50

xdut vrt vbn vbf vbp vbc vdd 0 bias

.control
op
let iref_ua = -1e6 * i(vrt)
let vbn_v = v(vbn)
let vsg_bp_v = v(vdd) - v(vbp)
let vbf_v = v(vbf)
let vdd_vbc_v = v(vdd) - v(vbc)
print iref_ua
print vbn_v
print vsg_bp_v
print vbf_v
print vdd_vbc_v
.endc
.end
