* comp_offset bench: input-referred offset of 16 separately instanced comparators
* (cells/comparator.spice), one mismatch sample per run. Each comparator's inputs come from
* one shared differential ramp through its own 5 kOhm per leg (about the ring's impedance)
* with 10 fF of wire; CM 0.8 V (a caller may set cm); vd = V(INP) - V(INN) steps across
* -24..+24 mV in 0.75 mV per clock cycle (64 cycles at 200 MHz; the ramp is continuous, 0.75 mV
* per 5 ns, and the sampling edges see -23.625 mV + k x 0.75 mV, half a step off zero, so that no
* edge sits on vd = 0 and a comparator with no offset reads 0). Each comparator's first Q rise
* after the first decision gives the cycle k at which it first decided vd > 0; its offset is the
* vd of that edge less half a step (the trip point lies between edges k-1 and k), so the
* resolution is +-0.375 mV (4.6 sigma of range for a 5.2 mV sigma). An offset outside +-24 mV
* leaves a measure failed, and the run fails. (A first version ran 200 cycles of 0.25 mV: 4.5
* minutes a sample, too long for 40 samples in CI.)
* Prints off0 .. off15 = volts (offset at the comparator's input: the vd at which Q turns 1),
* and off_rms_mv, their rms about zero, for the notes.
* Models, temperature, seed and vdd come from the caller (no .lib, no .temp here).
.param vdd=1.2
.param cm=0.8
* clock pin edge k (50 %) at t0 + 5k ns
.param t0=2.025n
.param tper=5n
.param vstep=0.75m
.param vstart=-23.625m

vdd vdd 0 {vdd}
* clock from 50 Ohm with 50 ps edges, into the 16 clock pins and 50 fF of wire
vck ck0 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rck ck0 clk 50
xwc clk 0 cparasitic c=50f

* ramp: vd(t) = vstart + (t - t0) / tper x vstep, from t = 0 to t0 + 65 periods
vsp sp 0 pwl(0 {cm+(vstart-t0/tper*vstep)/2} {t0+65*tper} {cm+(vstart+65*vstep)/2})
vsn sn 0 pwl(0 {cm-(vstart-t0/tper*vstep)/2} {t0+65*tper} {cm-(vstart+65*vstep)/2})

rp0 sp inp0 5k
rn0 sn inn0 5k
xwp0 inp0 0 cparasitic c=10f
xwn0 inn0 0 cparasitic c=10f
x0 inp0 inn0 clk q0 qb0 vdd 0 comparator
xlq0 q0 0 cparasitic c=8f
xlqb0 qb0 0 cparasitic c=3f
rp1 sp inp1 5k
rn1 sn inn1 5k
xwp1 inp1 0 cparasitic c=10f
xwn1 inn1 0 cparasitic c=10f
x1 inp1 inn1 clk q1 qb1 vdd 0 comparator
xlq1 q1 0 cparasitic c=8f
xlqb1 qb1 0 cparasitic c=3f
rp2 sp inp2 5k
rn2 sn inn2 5k
xwp2 inp2 0 cparasitic c=10f
xwn2 inn2 0 cparasitic c=10f
x2 inp2 inn2 clk q2 qb2 vdd 0 comparator
xlq2 q2 0 cparasitic c=8f
xlqb2 qb2 0 cparasitic c=3f
rp3 sp inp3 5k
rn3 sn inn3 5k
xwp3 inp3 0 cparasitic c=10f
xwn3 inn3 0 cparasitic c=10f
x3 inp3 inn3 clk q3 qb3 vdd 0 comparator
xlq3 q3 0 cparasitic c=8f
xlqb3 qb3 0 cparasitic c=3f
rp4 sp inp4 5k
rn4 sn inn4 5k
xwp4 inp4 0 cparasitic c=10f
xwn4 inn4 0 cparasitic c=10f
x4 inp4 inn4 clk q4 qb4 vdd 0 comparator
xlq4 q4 0 cparasitic c=8f
xlqb4 qb4 0 cparasitic c=3f
rp5 sp inp5 5k
rn5 sn inn5 5k
xwp5 inp5 0 cparasitic c=10f
xwn5 inn5 0 cparasitic c=10f
x5 inp5 inn5 clk q5 qb5 vdd 0 comparator
xlq5 q5 0 cparasitic c=8f
xlqb5 qb5 0 cparasitic c=3f
rp6 sp inp6 5k
rn6 sn inn6 5k
xwp6 inp6 0 cparasitic c=10f
xwn6 inn6 0 cparasitic c=10f
x6 inp6 inn6 clk q6 qb6 vdd 0 comparator
xlq6 q6 0 cparasitic c=8f
xlqb6 qb6 0 cparasitic c=3f
rp7 sp inp7 5k
rn7 sn inn7 5k
xwp7 inp7 0 cparasitic c=10f
xwn7 inn7 0 cparasitic c=10f
x7 inp7 inn7 clk q7 qb7 vdd 0 comparator
xlq7 q7 0 cparasitic c=8f
xlqb7 qb7 0 cparasitic c=3f
rp8 sp inp8 5k
rn8 sn inn8 5k
xwp8 inp8 0 cparasitic c=10f
xwn8 inn8 0 cparasitic c=10f
x8 inp8 inn8 clk q8 qb8 vdd 0 comparator
xlq8 q8 0 cparasitic c=8f
xlqb8 qb8 0 cparasitic c=3f
rp9 sp inp9 5k
rn9 sn inn9 5k
xwp9 inp9 0 cparasitic c=10f
xwn9 inn9 0 cparasitic c=10f
x9 inp9 inn9 clk q9 qb9 vdd 0 comparator
xlq9 q9 0 cparasitic c=8f
xlqb9 qb9 0 cparasitic c=3f
rp10 sp inp10 5k
rn10 sn inn10 5k
xwp10 inp10 0 cparasitic c=10f
xwn10 inn10 0 cparasitic c=10f
x10 inp10 inn10 clk q10 qb10 vdd 0 comparator
xlq10 q10 0 cparasitic c=8f
xlqb10 qb10 0 cparasitic c=3f
rp11 sp inp11 5k
rn11 sn inn11 5k
xwp11 inp11 0 cparasitic c=10f
xwn11 inn11 0 cparasitic c=10f
x11 inp11 inn11 clk q11 qb11 vdd 0 comparator
xlq11 q11 0 cparasitic c=8f
xlqb11 qb11 0 cparasitic c=3f
rp12 sp inp12 5k
rn12 sn inn12 5k
xwp12 inp12 0 cparasitic c=10f
xwn12 inn12 0 cparasitic c=10f
x12 inp12 inn12 clk q12 qb12 vdd 0 comparator
xlq12 q12 0 cparasitic c=8f
xlqb12 qb12 0 cparasitic c=3f
rp13 sp inp13 5k
rn13 sn inn13 5k
xwp13 inp13 0 cparasitic c=10f
xwn13 inn13 0 cparasitic c=10f
x13 inp13 inn13 clk q13 qb13 vdd 0 comparator
xlq13 q13 0 cparasitic c=8f
xlqb13 qb13 0 cparasitic c=3f
rp14 sp inp14 5k
rn14 sn inn14 5k
xwp14 inp14 0 cparasitic c=10f
xwn14 inn14 0 cparasitic c=10f
x14 inp14 inn14 clk q14 qb14 vdd 0 comparator
xlq14 q14 0 cparasitic c=8f
xlqb14 qb14 0 cparasitic c=3f
rp15 sp inp15 5k
rn15 sn inn15 5k
xwp15 inp15 0 cparasitic c=10f
xwn15 inn15 0 cparasitic c=10f
x15 inp15 inn15 clk q15 qb15 vdd 0 comparator
xlq15 q15 0 cparasitic c=8f
xlqb15 qb15 0 cparasitic c=3f

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 50p 330n 0 50p
* first Q rise after the first decision (t > 3 ns); k = whole periods since t0
.meas tran tq0 when v(q0)={vdd/2} rise=1 td=3n
.meas tran tq1 when v(q1)={vdd/2} rise=1 td=3n
.meas tran tq2 when v(q2)={vdd/2} rise=1 td=3n
.meas tran tq3 when v(q3)={vdd/2} rise=1 td=3n
.meas tran tq4 when v(q4)={vdd/2} rise=1 td=3n
.meas tran tq5 when v(q5)={vdd/2} rise=1 td=3n
.meas tran tq6 when v(q6)={vdd/2} rise=1 td=3n
.meas tran tq7 when v(q7)={vdd/2} rise=1 td=3n
.meas tran tq8 when v(q8)={vdd/2} rise=1 td=3n
.meas tran tq9 when v(q9)={vdd/2} rise=1 td=3n
.meas tran tq10 when v(q10)={vdd/2} rise=1 td=3n
.meas tran tq11 when v(q11)={vdd/2} rise=1 td=3n
.meas tran tq12 when v(q12)={vdd/2} rise=1 td=3n
.meas tran tq13 when v(q13)={vdd/2} rise=1 td=3n
.meas tran tq14 when v(q14)={vdd/2} rise=1 td=3n
.meas tran tq15 when v(q15)={vdd/2} rise=1 td=3n
.meas tran off0 param='vstart + floor((tq0-t0)/tper)*vstep - vstep/2'
.meas tran off1 param='vstart + floor((tq1-t0)/tper)*vstep - vstep/2'
.meas tran off2 param='vstart + floor((tq2-t0)/tper)*vstep - vstep/2'
.meas tran off3 param='vstart + floor((tq3-t0)/tper)*vstep - vstep/2'
.meas tran off4 param='vstart + floor((tq4-t0)/tper)*vstep - vstep/2'
.meas tran off5 param='vstart + floor((tq5-t0)/tper)*vstep - vstep/2'
.meas tran off6 param='vstart + floor((tq6-t0)/tper)*vstep - vstep/2'
.meas tran off7 param='vstart + floor((tq7-t0)/tper)*vstep - vstep/2'
.meas tran off8 param='vstart + floor((tq8-t0)/tper)*vstep - vstep/2'
.meas tran off9 param='vstart + floor((tq9-t0)/tper)*vstep - vstep/2'
.meas tran off10 param='vstart + floor((tq10-t0)/tper)*vstep - vstep/2'
.meas tran off11 param='vstart + floor((tq11-t0)/tper)*vstep - vstep/2'
.meas tran off12 param='vstart + floor((tq12-t0)/tper)*vstep - vstep/2'
.meas tran off13 param='vstart + floor((tq13-t0)/tper)*vstep - vstep/2'
.meas tran off14 param='vstart + floor((tq14-t0)/tper)*vstep - vstep/2'
.meas tran off15 param='vstart + floor((tq15-t0)/tper)*vstep - vstep/2'
.meas tran off_rms_mv param='1e3*sqrt((off0*off0+off1*off1+off2*off2+off3*off3+off4*off4+off5*off5+off6*off6+off7*off7+off8*off8+off9*off9+off10*off10+off11*off11+off12*off12+off13*off13+off14*off14+off15*off15)/16)'
.end
