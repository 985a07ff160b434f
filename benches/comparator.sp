* comparator bench: one StrongARM comparator (cells/comparator.spice) clocked by the clock
* buffer (cells/clkbuf.spice), inputs from the interpolation ring modelled as 5 kOhm per leg
* (about the ring's impedance) with 10 fF of wire, for six decisions of +-2 mV at input
* common modes 0.6 V, 0.8 V and VDD - 0.15 V (the ring sits at VDD - 0.2 V, cells/folder.spice;
* 0.6 V is the plan's lowest). Prints, as name = number:
*   td_{p,n}{060,080,hi}_ns  decision time, CKC rising (50 %) to Q valid (50 %), per case
*   comp_td_ns                the worst of those six
*   e{060,080,hi}_fj         comparator energy per cycle from its own supply, per common mode
*   comp_energy_fj            the worst of those three
*   comp_errors               wrong decisions: Q checked just after CKC falls (where the encoder
*                             captures) and again at the end of the reset phase (the SR latch holds)
*   kick_{pos,neg}_mv, kick_dm_mv  kickback at the comparator input through the 5 kOhm source
*                             (largest excursion of INP from its source, and of INP-INN), CM 0.8 V
*   ckc_{rise,fall}_ps, ckd_{rise,fall}_ps  clock edges (10-90 %) at the buffer outputs
*   ckc_delay_ps, ckd_delay_ps  CLK pin (50 %) to CKC and CKD rising (50 %)
*   clkbuf_uw                 clock buffer power at 200 MHz, its loads included
* Models, temperature and vdd come from the caller (no .lib, no .temp here).
.param vdd=1.2
.param vid=2m
.param cmhi={vdd-0.15}

* supplies: the comparator on its own source so that its energy is measured alone
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}

* clock pin: 200 MHz from 50 Ohm with 50 ps edges; the first rising edge (50 %) at 2.025 ns
vck ck0 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rck ck0 clk 50
xbuf clk ckc ckd vdd 0 clkbuf
* CKC also drives the clock pins of the other 18 comparators (18 x 3.5 fF) and 50 fF of wire
xlc ckc 0 cparasitic c=113f
* CKD drives the encoder's clock tree
xld ckd 0 cparasitic c=100f

* inputs: cycle k samples at the k-th rising edge (2.025 + 5k ns); inputs change in the
* middle of the reset phase before it (5k - 0.3 ns, 100 ps ramps)
*   k  0      1      2      3      4      5      6
*   CM 0.6    0.6    0.6    0.8    0.8    hi     hi     (hi = VDD - 0.15 V)
*   vd -vid   +vid   -vid   +vid   -vid   +vid   -vid
vsp sp 0 pwl(0 {0.6-vid/2} 4.7n {0.6-vid/2} 4.8n {0.6+vid/2} 9.7n {0.6+vid/2} 9.8n {0.6-vid/2}
+ 14.7n {0.6-vid/2} 14.8n {0.8+vid/2} 19.7n {0.8+vid/2} 19.8n {0.8-vid/2}
+ 24.7n {0.8-vid/2} 24.8n {cmhi+vid/2} 29.7n {cmhi+vid/2} 29.8n {cmhi-vid/2})
vsn sn 0 pwl(0 {0.6+vid/2} 4.7n {0.6+vid/2} 4.8n {0.6-vid/2} 9.7n {0.6-vid/2} 9.8n {0.6+vid/2}
+ 14.7n {0.6+vid/2} 14.8n {0.8-vid/2} 19.7n {0.8-vid/2} 19.8n {0.8+vid/2}
+ 24.7n {0.8+vid/2} 24.8n {cmhi-vid/2} 29.7n {cmhi-vid/2} 29.8n {cmhi+vid/2})
rsp sp inp 5k
rsn sn inn 5k
xwp inp 0 cparasitic c=10f
xwn inn 0 cparasitic c=10f

xdut inp inn ckc q qb vddc 0 comparator
* Q: one sg13g2 flip-flop D input (about 2-3 fF) plus 5 fF of wire; QB: wire only
xlq  q  0 cparasitic c=8f
xlqb qb 0 cparasitic c=3f

.save v(ckc) v(ckd) v(clk) v(q) v(inp) v(inn) v(sp) v(sn) i(vdd) i(vddc)
.tran 10p 37n 0 20p

* decision times (cycle k: pin edge at 2.025 + 5k ns; window opens 0.5 ns before it)
.meas tran td_p060 trig v(ckc) val={vdd/2} rise=1 td=6.5n  targ v(q) val={vdd/2} rise=1 td=6.5n
.meas tran td_n060 trig v(ckc) val={vdd/2} rise=1 td=11.5n targ v(q) val={vdd/2} fall=1 td=11.5n
.meas tran td_p080 trig v(ckc) val={vdd/2} rise=1 td=16.5n targ v(q) val={vdd/2} rise=1 td=16.5n
.meas tran td_n080 trig v(ckc) val={vdd/2} rise=1 td=21.5n targ v(q) val={vdd/2} fall=1 td=21.5n
.meas tran td_phi trig v(ckc) val={vdd/2} rise=1 td=26.5n targ v(q) val={vdd/2} rise=1 td=26.5n
.meas tran td_nhi trig v(ckc) val={vdd/2} rise=1 td=31.5n targ v(q) val={vdd/2} fall=1 td=31.5n
.meas tran td_p060_ns param='td_p060*1e9'
.meas tran td_n060_ns param='td_n060*1e9'
.meas tran td_p080_ns param='td_p080*1e9'
.meas tran td_n080_ns param='td_n080*1e9'
.meas tran td_phi_ns param='td_phi*1e9'
.meas tran td_nhi_ns param='td_nhi*1e9'
.meas tran comp_td_ns param='max(max(max(td_p060_ns,td_n060_ns),max(td_p080_ns,td_n080_ns)),max(td_phi_ns,td_nhi_ns))'

* Q just after CKC falls (pin falls at 4.525 + 5k ns) and at the end of the reset phase
.meas tran qc1 find v(q) at=9.75n
.meas tran qh1 find v(q) at=11.9n
.meas tran qc2 find v(q) at=14.75n
.meas tran qh2 find v(q) at=16.9n
.meas tran qc3 find v(q) at=19.75n
.meas tran qh3 find v(q) at=21.9n
.meas tran qc4 find v(q) at=24.75n
.meas tran qh4 find v(q) at=26.9n
.meas tran qc5 find v(q) at=29.75n
.meas tran qh5 find v(q) at=31.9n
.meas tran qc6 find v(q) at=34.75n
.meas tran qh6 find v(q) at=36.9n
.meas tran comp_errors param='(min(qc1,qh1) < vdd/2) + (max(qc2,qh2) > vdd/2) + (min(qc3,qh3) < vdd/2)
+ + (max(qc4,qh4) > vdd/2) + (min(qc5,qh5) < vdd/2) + (max(qc6,qh6) > vdd/2)'

* energy per cycle of the comparator, two cycles (one rise and one fall of Q) per common mode
.meas tran i060 avg i(vddc) from=6.5n  to=16.5n
.meas tran i080 avg i(vddc) from=16.5n to=26.5n
.meas tran ihi avg i(vddc) from=26.5n to=36.5n
.meas tran e060_fj param='-i060*vdd*5e-9*1e15'
.meas tran e080_fj param='-i080*vdd*5e-9*1e15'
.meas tran ehi_fj param='-ihi*vdd*5e-9*1e15'
.meas tran comp_energy_fj param='max(max(e060_fj,e080_fj),ehi_fj)'

* kickback at CM 0.8 V (cycles 3 and 4)
.meas tran kp max par('v(inp)-v(sp)') from=16.5n to=26.5n
.meas tran kn min par('v(inp)-v(sp)') from=16.5n to=26.5n
.meas tran kdp max par('v(inp)-v(inn)-v(sp)+v(sn)') from=16.5n to=26.5n
.meas tran kdn min par('v(inp)-v(inn)-v(sp)+v(sn)') from=16.5n to=26.5n
.meas tran kick_pos_mv param='kp*1e3'
.meas tran kick_neg_mv param='kn*1e3'
.meas tran kick_dm_mv param='max(kdp,-kdn)*1e3'

* clock buffer
.meas tran tr_c trig v(ckc) val={0.1*vdd} rise=2 targ v(ckc) val={0.9*vdd} rise=2
.meas tran tf_c trig v(ckc) val={0.9*vdd} fall=2 targ v(ckc) val={0.1*vdd} fall=2
.meas tran tr_d trig v(ckd) val={0.1*vdd} rise=2 targ v(ckd) val={0.9*vdd} rise=2
.meas tran tf_d trig v(ckd) val={0.9*vdd} fall=2 targ v(ckd) val={0.1*vdd} fall=2
.meas tran dl_c trig v(clk) val={vdd/2} rise=2 targ v(ckc) val={vdd/2} rise=2
.meas tran dl_d trig v(clk) val={vdd/2} rise=2 targ v(ckd) val={vdd/2} rise=2
.meas tran ibuf avg i(vdd) from=6.5n to=36.5n
.meas tran ckc_rise_ps param='tr_c*1e12'
.meas tran ckc_fall_ps param='tf_c*1e12'
.meas tran ckd_rise_ps param='tr_d*1e12'
.meas tran ckd_fall_ps param='tf_d*1e12'
.meas tran ckc_delay_ps param='dl_c*1e12'
.meas tran ckd_delay_ps param='dl_d*1e12'
.meas tran clkbuf_uw param='-ibuf*vdd*1e6'
.end
