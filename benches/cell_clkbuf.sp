* clkbuf cell bench
* ------------------------------------------------------------------------------------------
* cell_clkbuf.sp: clock buffer edges and delays into the comparator row
* ------------------------------------------------------------------------------------------

* supply
vsup  vdd    0      {vdd}

* 200 MHz from 50 Ohm with 50 ps edges; pin edge k (50 %) at 1.025 + 5k ns
vck   ck0    0      pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rck   ck0    clk    50

xdut  clk    ckc    vdd  0  clkbuf

* CKC: the clock gates of 16 fine and 3 coarse comparators, each source and drain on its
* rail, and the 40 fF of spine wire that cells/analog.spice gives
xfp   vdd    ckc    vdd    vdd  sg13_lv_pmos  w=0.5u   l=0.13u  m=19
xfd   vdd    ckc    vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  m=19
xfn   0      ckc    0      0    sg13_lv_nmos  w=1u     l=0.13u  m=16
xcn   0      ckc    0      0    sg13_lv_nmos  w=0.5u   l=0.13u  m=3
xfk   0      ckc    0      0    sg13_lv_nmos  w=0.15u  l=0.13u  m=19
xwc   ckc    0      cparasitic  c=40f
* the CLK pin's branch to the encoder: one buffer input and its wire, as the comparator bench
* takes it
xwe   clk    0      cparasitic  c=15f

.tran 1p 12n

* second cycle, the first edge settled
.meas tran tr_c trig v(ckc) val={0.1*vdd} rise=2 targ v(ckc) val={0.9*vdd} rise=2
.meas tran tf_c trig v(ckc) val={0.9*vdd} fall=2 targ v(ckc) val={0.1*vdd} fall=2
.meas tran dr_c trig v(clk) val={vdd/2} rise=2 targ v(ckc) val={vdd/2} rise=2
.meas tran df_c trig v(clk) val={vdd/2} fall=2 targ v(ckc) val={vdd/2} fall=2
.meas tran ckc_edge_ps  param='1e12*max(tr_c, tf_c)'
.meas tran ckc_delay_ps param='1e12*max(dr_c, df_c)'
.end
