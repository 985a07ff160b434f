* ------------------------------------------------------------------------------------------
* common.sp: supply, reference pins and input network of the benches
* ------------------------------------------------------------------------------------------

* supply
vsup  vdd    0      {vdd}

* reference pins through 50 Ohm
* 25 uA of ladder current drops 1.25 mV in each source, so the sources sit 1.25 mV out and the
* pins read 0.96 and 0.64 V at tt
vrt   vrt_s  0      0.96125
rrt   vrt_s  vrt    50
vrb   vrb_s  0      0.63875
rrb   vrb_s  vrb    50

* input network of the column driver, each leg
rsp   inp_s  vinp   1k
rsn   inn_s  vinn   1k
csp   vinp   0      200f
csn   vinn   0      200f
