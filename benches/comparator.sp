* comparator bench
* ------------------------------------------------------------------------------------------
* comparator.sp: fine and coarse comparators through their sources' impedance, clocked by clkbuf
* ------------------------------------------------------------------------------------------
.param vdd=1.2
.param vid=2m
* source impedance per leg: the fine input at phase 0 (ring tap and its 6 kOhm delay resistor,
* about 10.5 kOhm at slow, the highest), the coarse input at the string (about 6.5 kOhm at slow)
* behind the coarse tap's own delay resistor and MIM, drawn here from the kit as in the string;
* common modes: fine 0.25-0.47 V about the 0.32-0.44 V the folded nodes give, coarse about the
* string's VDD - 0.17..0.23 V
.param rring=11k
.param rstr=6.7k
.param cmf1=0.25
.param cmf2=0.35
.param cmf3=0.47
.param cmc1={vdd-0.3}
.param cmc2={vdd-0.2}
.param cmc3={vdd-0.12}
* step on one input for the charge-drawn capacitance, at vd = vdx
.param vstep=5m
.param vdx=30m

* supplies
* each comparator on its own source, so that its energy is read alone
vdd   vdd    0      {vdd}
vddf  vddf   0      {vdd}
vddc  vddc   0      {vdd}
vddx  vddx   0      {vdd}

* clock
* 200 MHz from 50 Ohm with 50 ps edges; pin edge k (50 %) at 2.025 + 5k ns
vck   ck0    0      pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rck   ck0    clk    50
xbuf  clk    ckc    vdd  0  clkbuf
* CKC also carries the clock pins of the other 13 comparators (about 4.5 fF each: the gates
* of the timing NAND, the DB precharge and the keeper) and 40 fF of spine wire
xlc   ckc    0      cparasitic  c=100f
* the CLK pin also feeds the encoder's clock tree: one buffer input and its wire
xle   clk    0      cparasitic  c=15f

* fine comparator
* cycle k samples at pin edge k; the inputs move 0.3 ns before the middle of the reset phase
*   k    0      1      2      3      4      5      6
*   CM   cmf1   cmf1   cmf1   cmf2   cmf2   cmf3   cmf3
*   vd   -vid   +vid   -vid   +vid   -vid   +vid   -vid
vfp   fsp    0      pwl(0 {cmf1-vid/2} 4.7n {cmf1-vid/2} 4.8n {cmf1+vid/2} 9.7n {cmf1+vid/2}
+                   9.8n {cmf1-vid/2} 14.7n {cmf1-vid/2} 14.8n {cmf2+vid/2} 19.7n {cmf2+vid/2}
+                   19.8n {cmf2-vid/2} 24.7n {cmf2-vid/2} 24.8n {cmf3+vid/2} 29.7n {cmf3+vid/2}
+                   29.8n {cmf3-vid/2})
vfn   fsn    0      pwl(0 {cmf1+vid/2} 4.7n {cmf1+vid/2} 4.8n {cmf1-vid/2} 9.7n {cmf1-vid/2}
+                   9.8n {cmf1+vid/2} 14.7n {cmf1+vid/2} 14.8n {cmf2-vid/2} 19.7n {cmf2-vid/2}
+                   19.8n {cmf2+vid/2} 24.7n {cmf2+vid/2} 24.8n {cmf3-vid/2} 29.7n {cmf3-vid/2}
+                   29.8n {cmf3+vid/2})
rfp   fsp    finp   {rring}
rfn   fsn    finn   {rring}
xwfp  finp   0      cparasitic  c=10f
xwfn  finn   0      cparasitic  c=10f
xf    finp   finn   ckc    fq   fqb   vddf  0  comparator_fine
* Q: one flip-flop input and 5 fF of wire; QB: wire only
xlfq  fq     0      cparasitic  c=8f
xlfqb fqb    0      cparasitic  c=3f

* coarse comparator
* the same sequence at cmc1, cmc2, cmc3
vcp   csp    0      pwl(0 {cmc1-vid/2} 4.7n {cmc1-vid/2} 4.8n {cmc1+vid/2} 9.7n {cmc1+vid/2}
+                   9.8n {cmc1-vid/2} 14.7n {cmc1-vid/2} 14.8n {cmc2+vid/2} 19.7n {cmc2+vid/2}
+                   19.8n {cmc2-vid/2} 24.7n {cmc2-vid/2} 24.8n {cmc3+vid/2} 29.7n {cmc3+vid/2}
+                   29.8n {cmc3-vid/2})
vcn   csn    0      pwl(0 {cmc1+vid/2} 4.7n {cmc1+vid/2} 4.8n {cmc1-vid/2} 9.7n {cmc1-vid/2}
+                   9.8n {cmc1+vid/2} 14.7n {cmc1+vid/2} 14.8n {cmc2-vid/2} 19.7n {cmc2-vid/2}
+                   19.8n {cmc2+vid/2} 24.7n {cmc2+vid/2} 24.8n {cmc3-vid/2} 29.7n {cmc3-vid/2}
+                   29.8n {cmc3+vid/2})
rcp   csp    ctp    {rstr}
rcn   csn    ctn    {rstr}
xdcp  ctp    cinp   0      rppd        w=0.5u  l=50u
xdcn  ctn    cinn   0      rppd        w=0.5u  l=50u
xmcp  cinp   0      cap_cmim    w=4.6u  l=4.6u
xmcn  cinn   0      cap_cmim    w=4.6u  l=4.6u
xwcp  cinp   0      cparasitic  c=10f
xwcn  cinn   0      cparasitic  c=10f
xc    cinp   cinn   ckc    cq   cqb   vddc  0  comparator_coarse
xlcq  cq     0      cparasitic  c=8f
xlcqb cqb    0      cparasitic  c=3f

* input capacitance
* twin comparators at cmf2 and cmc2, vd = +vdx, fed through 100 Ohm; INP of twin a steps by
* vstep in the reset phase (20.5 ns) and again after the decision and its self-timed reset
* (23.9 ns, CLK still high); the difference of the charge drawn by the twins over each step,
* over vstep, is the input capacitance (vdx is large so that both twins decide alike)
vxfa  xfpa   0      pwl(0 {cmf2+vdx/2} 20.5n {cmf2+vdx/2} 20.52n {cmf2+vdx/2+vstep}
+                   23.9n {cmf2+vdx/2+vstep} 23.92n {cmf2+vdx/2+2*vstep})
vxfb  xfpb   0      {cmf2+vdx/2}
vxfn  xfn    0      {cmf2-vdx/2}
rxfa  xfpa   xfia   100
rxfb  xfpb   xfib   100
rxfna xfn    xfina  100
rxfnb xfn    xfinb  100
xfa   xfia   xfina  ckc    xfqa  xfqba  vddx  0  comparator_fine
xfb   xfib   xfinb  ckc    xfqb  xfqbb  vddx  0  comparator_fine
vxca  xcpa   0      pwl(0 {cmc2+vdx/2} 20.5n {cmc2+vdx/2} 20.52n {cmc2+vdx/2+vstep}
+                   23.9n {cmc2+vdx/2+vstep} 23.92n {cmc2+vdx/2+2*vstep})
vxcb  xcpb   0      {cmc2+vdx/2}
vxcn  xcn    0      {cmc2-vdx/2}
rxca  xcpa   xcia   100
rxcb  xcpb   xcib   100
rxcna xcn    xcina  100
rxcnb xcn    xcinb  100
xca   xcia   xcina  ckc    xcqa  xcqba  vddx  0  comparator_coarse
xcb   xcib   xcinb  ckc    xcqb  xcqbb  vddx  0  comparator_coarse

.save v(ckc) v(clk) v(fq) v(cq) v(finp) v(finn) v(fsp) v(fsn) v(cinp) v(cinn) v(csp) v(csn)
+ i(vdd) i(vddf) i(vddc) i(vxfa) i(vxfb) i(vxca) i(vxcb)
.tran 10p 37n 0 20p

* decision times
* CKC rising (50 %) to Q valid (50 %); the window of cycle k opens 0.5 ns before pin edge k
.meas tran tf1 trig v(ckc) val={vdd/2} rise=1 td=6.5n  targ v(fq) val={vdd/2} rise=1 td=6.5n
.meas tran tf2 trig v(ckc) val={vdd/2} rise=1 td=11.5n targ v(fq) val={vdd/2} fall=1 td=11.5n
.meas tran tf3 trig v(ckc) val={vdd/2} rise=1 td=16.5n targ v(fq) val={vdd/2} rise=1 td=16.5n
.meas tran tf4 trig v(ckc) val={vdd/2} rise=1 td=21.5n targ v(fq) val={vdd/2} fall=1 td=21.5n
.meas tran tf5 trig v(ckc) val={vdd/2} rise=1 td=26.5n targ v(fq) val={vdd/2} rise=1 td=26.5n
.meas tran tf6 trig v(ckc) val={vdd/2} rise=1 td=31.5n targ v(fq) val={vdd/2} fall=1 td=31.5n
.meas tran tc1 trig v(ckc) val={vdd/2} rise=1 td=6.5n  targ v(cq) val={vdd/2} rise=1 td=6.5n
.meas tran tc2 trig v(ckc) val={vdd/2} rise=1 td=11.5n targ v(cq) val={vdd/2} fall=1 td=11.5n
.meas tran tc3 trig v(ckc) val={vdd/2} rise=1 td=16.5n targ v(cq) val={vdd/2} rise=1 td=16.5n
.meas tran tc4 trig v(ckc) val={vdd/2} rise=1 td=21.5n targ v(cq) val={vdd/2} fall=1 td=21.5n
.meas tran tc5 trig v(ckc) val={vdd/2} rise=1 td=26.5n targ v(cq) val={vdd/2} rise=1 td=26.5n
.meas tran tc6 trig v(ckc) val={vdd/2} rise=1 td=31.5n targ v(cq) val={vdd/2} fall=1 td=31.5n
.meas tran fine_td_ns param='1e9*max(max(max(tf1,tf2),max(tf3,tf4)),max(tf5,tf6))'
.meas tran coarse_td_ns param='1e9*max(max(max(tc1,tc2),max(tc3,tc4)),max(tc5,tc6))'
.meas tran comp_td_ns param='max(fine_td_ns,coarse_td_ns)'

* decisions
* Q just after CKC falls (where the encoder captures) and at the end of the reset phase
.meas tran f1a find v(fq) at=9.75n
.meas tran f1b find v(fq) at=11.9n
.meas tran f2a find v(fq) at=14.75n
.meas tran f2b find v(fq) at=16.9n
.meas tran f3a find v(fq) at=19.75n
.meas tran f3b find v(fq) at=21.9n
.meas tran f4a find v(fq) at=24.75n
.meas tran f4b find v(fq) at=26.9n
.meas tran f5a find v(fq) at=29.75n
.meas tran f5b find v(fq) at=31.9n
.meas tran f6a find v(fq) at=34.75n
.meas tran f6b find v(fq) at=36.9n
.meas tran c1a find v(cq) at=9.75n
.meas tran c1b find v(cq) at=11.9n
.meas tran c2a find v(cq) at=14.75n
.meas tran c2b find v(cq) at=16.9n
.meas tran c3a find v(cq) at=19.75n
.meas tran c3b find v(cq) at=21.9n
.meas tran c4a find v(cq) at=24.75n
.meas tran c4b find v(cq) at=26.9n
.meas tran c5a find v(cq) at=29.75n
.meas tran c5b find v(cq) at=31.9n
.meas tran c6a find v(cq) at=34.75n
.meas tran c6b find v(cq) at=36.9n
.meas tran comp_errors param='(min(f1a,f1b) < vdd/2) + (max(f2a,f2b) > vdd/2) + (min(f3a,f3b) < vdd/2)
+ + (max(f4a,f4b) > vdd/2) + (min(f5a,f5b) < vdd/2) + (max(f6a,f6b) > vdd/2)
+ + (min(c1a,c1b) < vdd/2) + (max(c2a,c2b) > vdd/2) + (min(c3a,c3b) < vdd/2)
+ + (max(c4a,c4b) > vdd/2) + (min(c5a,c5b) < vdd/2) + (max(c6a,c6b) > vdd/2)'

* energy
* per cycle from each comparator's own supply, two cycles (Q rises and falls) per common mode
.meas tran if1 avg i(vddf) from=6.5n  to=16.5n
.meas tran if2 avg i(vddf) from=16.5n to=26.5n
.meas tran if3 avg i(vddf) from=26.5n to=36.5n
.meas tran ic1 avg i(vddc) from=6.5n  to=16.5n
.meas tran ic2 avg i(vddc) from=16.5n to=26.5n
.meas tran ic3 avg i(vddc) from=26.5n to=36.5n
.meas tran fine_energy_fj param='-1e15*vdd*5e-9*min(min(if1,if2),if3)'
.meas tran coarse_energy_fj param='-1e15*vdd*5e-9*min(min(ic1,ic2),ic3)'

* kick
* differential and common-mode excursion of the input from its source, from CKC rising (about
* 0.1 ns after the pin edge) to 1 ns later: the first 200 ps, the rest of the evaluation and
* the self-timed reset; differential in cycles 1 to 6, common mode in cycle 3
.meas tran kf1p max par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=7.125n  to=8.125n
.meas tran kf1n min par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=7.125n  to=8.125n
.meas tran kf2p max par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=12.125n to=13.125n
.meas tran kf2n min par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=12.125n to=13.125n
.meas tran kf3p max par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=17.125n to=18.125n
.meas tran kf3n min par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=17.125n to=18.125n
.meas tran kf4p max par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=22.125n to=23.125n
.meas tran kf4n min par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=22.125n to=23.125n
.meas tran kf5p max par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=27.125n to=28.125n
.meas tran kf5n min par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=27.125n to=28.125n
.meas tran kf6p max par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=32.125n to=33.125n
.meas tran kf6n min par('v(finp)-v(finn)-v(fsp)+v(fsn)') from=32.125n to=33.125n
.meas tran kc1p max par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=7.125n  to=8.125n
.meas tran kc1n min par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=7.125n  to=8.125n
.meas tran kc2p max par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=12.125n to=13.125n
.meas tran kc2n min par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=12.125n to=13.125n
.meas tran kc3p max par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=17.125n to=18.125n
.meas tran kc3n min par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=17.125n to=18.125n
.meas tran kc4p max par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=22.125n to=23.125n
.meas tran kc4n min par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=22.125n to=23.125n
.meas tran kc5p max par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=27.125n to=28.125n
.meas tran kc5n min par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=27.125n to=28.125n
.meas tran kc6p max par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=32.125n to=33.125n
.meas tran kc6n min par('v(cinp)-v(cinn)-v(csp)+v(csn)') from=32.125n to=33.125n
.meas tran fine_kick_dm_mv param='1e3*max(max(max(max(kf1p,-kf1n),max(kf2p,-kf2n)),max(max(kf3p,-kf3n),max(kf4p,-kf4n))),max(max(kf5p,-kf5n),max(kf6p,-kf6n)))'
.meas tran coarse_kick_dm_mv param='1e3*max(max(max(max(kc1p,-kc1n),max(kc2p,-kc2n)),max(max(kc3p,-kc3n),max(kc4p,-kc4n))),max(max(kc5p,-kc5n),max(kc6p,-kc6n)))'
.meas tran kick_dm_mv param='max(fine_kick_dm_mv,coarse_kick_dm_mv)'
.meas tran kfcp max par('(v(finp)+v(finn)-v(fsp)-v(fsn))/2') from=17.125n to=18.125n
.meas tran kfcn min par('(v(finp)+v(finn)-v(fsp)-v(fsn))/2') from=17.125n to=18.125n
.meas tran fine_kick_cm_mv param='1e3*max(kfcp,-kfcn)'
.meas tran kccp max par('(v(cinp)+v(cinn)-v(csp)-v(csn))/2') from=17.125n to=18.125n
.meas tran kccn min par('(v(cinp)+v(cinn)-v(csp)-v(csn))/2') from=17.125n to=18.125n
.meas tran coarse_kick_cm_mv param='1e3*max(kccp,-kccn)'

* input capacitance
* charge drawn over 0.5 ns from each step, twin a less twin b
.meas tran qfa1 integ i(vxfa) from=20.45n to=20.95n
.meas tran qfb1 integ i(vxfb) from=20.45n to=20.95n
.meas tran qfa2 integ i(vxfa) from=23.85n to=24.35n
.meas tran qfb2 integ i(vxfb) from=23.85n to=24.35n
.meas tran qca1 integ i(vxca) from=20.45n to=20.95n
.meas tran qcb1 integ i(vxcb) from=20.45n to=20.95n
.meas tran qca2 integ i(vxca) from=23.85n to=24.35n
.meas tran qcb2 integ i(vxcb) from=23.85n to=24.35n
.meas tran fine_cin_track_ff param='-1e15*(qfa1-qfb1)/vstep'
.meas tran fine_cin_decided_ff param='-1e15*(qfa2-qfb2)/vstep'
.meas tran coarse_cin_track_ff param='-1e15*(qca1-qcb1)/vstep'
.meas tran coarse_cin_decided_ff param='-1e15*(qca2-qcb2)/vstep'
.meas tran comp_cin_ff param='max(max(fine_cin_track_ff,fine_cin_decided_ff),max(coarse_cin_track_ff,coarse_cin_decided_ff))'

* clock buffer
.meas tran tr_c trig v(ckc) val={0.1*vdd} rise=2 targ v(ckc) val={0.9*vdd} rise=2
.meas tran tf_c trig v(ckc) val={0.9*vdd} fall=2 targ v(ckc) val={0.1*vdd} fall=2
.meas tran dl_c trig v(clk)  val={vdd/2}  rise=2 targ v(ckc) val={vdd/2}     rise=2
.meas tran ibuf avg i(vdd) from=6.5n to=36.5n
.meas tran ckc_rise_ps param='tr_c*1e12'
.meas tran ckc_fall_ps param='tf_c*1e12'
.meas tran ckc_delay_ps param='dl_c*1e12'
.meas tran clkbuf_uw param='-ibuf*vdd*1e6'
.end
