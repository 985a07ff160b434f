* comp_offset bench
* ------------------------------------------------------------------------------------------
* comp_offset.sp: offsets of 16 fine comparators by bisection, one mismatch sample per run
* ------------------------------------------------------------------------------------------
.param vdd=1.2
* common mode the preprocessor gives (the sigma command sets it), and the ring tap's
* impedance per leg (5.7 kOhm at slow); each comparator adds its phase's delay resistor
.param cm=0.35
.param rsrc=5.7k

* supply and common-mode reference (read back by the search)
vdd   vdd    0      {vdd}
vcm   ncm    0      {cm}
rcm   ncm    0      1meg

* clock
* from 50 Ohm with 50 ps edges into the 16 clock pins and 50 fF of wire; one rising edge at
* 0.3 ns (50 %) from the reset state; Q is read at 2.2 ns, CLK still high
vck   ck0    0      pulse(0 {vdd} 0.275n 50p 50p 2.45n 10n)
rck   ck0    clk    50
xwc   clk    0      cparasitic  c=50f

* comparators
* each with its own pair of sources (the search moves them apart), 10 fF of wire, and rsrc
* plus the delay resistor of its phase s mod 4 per leg (6, 2, 0.2 and 2 kOhm for phases 0-3);
* separate instances, so that each draws its own mismatch
vp0   sp0    0      {cm}
vn0   sn0    0      {cm}
rp0   sp0    inp0   {rsrc+6k}
rn0   sn0    inn0   {rsrc+6k}
xwp0  inp0   0      cparasitic  c=10f
xwn0  inn0   0      cparasitic  c=10f
x0    inp0   inn0   clk  q0   qb0   vdd  0  comparator_fine
xlq0  q0     0      cparasitic  c=8f
vp1   sp1    0      {cm}
vn1   sn1    0      {cm}
rp1   sp1    inp1   {rsrc+2k}
rn1   sn1    inn1   {rsrc+2k}
xwp1  inp1   0      cparasitic  c=10f
xwn1  inn1   0      cparasitic  c=10f
x1    inp1   inn1   clk  q1   qb1   vdd  0  comparator_fine
xlq1  q1     0      cparasitic  c=8f
vp2   sp2    0      {cm}
vn2   sn2    0      {cm}
rp2   sp2    inp2   {rsrc+0.2k}
rn2   sn2    inn2   {rsrc+0.2k}
xwp2  inp2   0      cparasitic  c=10f
xwn2  inn2   0      cparasitic  c=10f
x2    inp2   inn2   clk  q2   qb2   vdd  0  comparator_fine
xlq2  q2     0      cparasitic  c=8f
vp3   sp3    0      {cm}
vn3   sn3    0      {cm}
rp3   sp3    inp3   {rsrc+2k}
rn3   sn3    inn3   {rsrc+2k}
xwp3  inp3   0      cparasitic  c=10f
xwn3  inn3   0      cparasitic  c=10f
x3    inp3   inn3   clk  q3   qb3   vdd  0  comparator_fine
xlq3  q3     0      cparasitic  c=8f
vp4   sp4    0      {cm}
vn4   sn4    0      {cm}
rp4   sp4    inp4   {rsrc+6k}
rn4   sn4    inn4   {rsrc+6k}
xwp4  inp4   0      cparasitic  c=10f
xwn4  inn4   0      cparasitic  c=10f
x4    inp4   inn4   clk  q4   qb4   vdd  0  comparator_fine
xlq4  q4     0      cparasitic  c=8f
vp5   sp5    0      {cm}
vn5   sn5    0      {cm}
rp5   sp5    inp5   {rsrc+2k}
rn5   sn5    inn5   {rsrc+2k}
xwp5  inp5   0      cparasitic  c=10f
xwn5  inn5   0      cparasitic  c=10f
x5    inp5   inn5   clk  q5   qb5   vdd  0  comparator_fine
xlq5  q5     0      cparasitic  c=8f
vp6   sp6    0      {cm}
vn6   sn6    0      {cm}
rp6   sp6    inp6   {rsrc+0.2k}
rn6   sn6    inn6   {rsrc+0.2k}
xwp6  inp6   0      cparasitic  c=10f
xwn6  inn6   0      cparasitic  c=10f
x6    inp6   inn6   clk  q6   qb6   vdd  0  comparator_fine
xlq6  q6     0      cparasitic  c=8f
vp7   sp7    0      {cm}
vn7   sn7    0      {cm}
rp7   sp7    inp7   {rsrc+2k}
rn7   sn7    inn7   {rsrc+2k}
xwp7  inp7   0      cparasitic  c=10f
xwn7  inn7   0      cparasitic  c=10f
x7    inp7   inn7   clk  q7   qb7   vdd  0  comparator_fine
xlq7  q7     0      cparasitic  c=8f
vp8   sp8    0      {cm}
vn8   sn8    0      {cm}
rp8   sp8    inp8   {rsrc+6k}
rn8   sn8    inn8   {rsrc+6k}
xwp8  inp8   0      cparasitic  c=10f
xwn8  inn8   0      cparasitic  c=10f
x8    inp8   inn8   clk  q8   qb8   vdd  0  comparator_fine
xlq8  q8     0      cparasitic  c=8f
vp9   sp9    0      {cm}
vn9   sn9    0      {cm}
rp9   sp9    inp9   {rsrc+2k}
rn9   sn9    inn9   {rsrc+2k}
xwp9  inp9   0      cparasitic  c=10f
xwn9  inn9   0      cparasitic  c=10f
x9    inp9   inn9   clk  q9   qb9   vdd  0  comparator_fine
xlq9  q9     0      cparasitic  c=8f
vp10  sp10   0      {cm}
vn10  sn10   0      {cm}
rp10  sp10   inp10  {rsrc+0.2k}
rn10  sn10   inn10  {rsrc+0.2k}
xwp10 inp10  0      cparasitic  c=10f
xwn10 inn10  0      cparasitic  c=10f
x10   inp10  inn10  clk  q10  qb10  vdd  0  comparator_fine
xlq10 q10    0      cparasitic  c=8f
vp11  sp11   0      {cm}
vn11  sn11   0      {cm}
rp11  sp11   inp11  {rsrc+2k}
rn11  sn11   inn11  {rsrc+2k}
xwp11 inp11  0      cparasitic  c=10f
xwn11 inn11  0      cparasitic  c=10f
x11   inp11  inn11  clk  q11  qb11  vdd  0  comparator_fine
xlq11 q11    0      cparasitic  c=8f
vp12  sp12   0      {cm}
vn12  sn12   0      {cm}
rp12  sp12   inp12  {rsrc+6k}
rn12  sn12   inn12  {rsrc+6k}
xwp12 inp12  0      cparasitic  c=10f
xwn12 inn12  0      cparasitic  c=10f
x12   inp12  inn12  clk  q12  qb12  vdd  0  comparator_fine
xlq12 q12    0      cparasitic  c=8f
vp13  sp13   0      {cm}
vn13  sn13   0      {cm}
rp13  sp13   inp13  {rsrc+2k}
rn13  sn13   inn13  {rsrc+2k}
xwp13 inp13  0      cparasitic  c=10f
xwn13 inn13  0      cparasitic  c=10f
x13   inp13  inn13  clk  q13  qb13  vdd  0  comparator_fine
xlq13 q13    0      cparasitic  c=8f
vp14  sp14   0      {cm}
vn14  sn14   0      {cm}
rp14  sp14   inp14  {rsrc+0.2k}
rn14  sn14   inn14  {rsrc+0.2k}
xwp14 inp14  0      cparasitic  c=10f
xwn14 inn14  0      cparasitic  c=10f
x14   inp14  inn14  clk  q14  qb14  vdd  0  comparator_fine
xlq14 q14    0      cparasitic  c=8f
vp15  sp15   0      {cm}
vn15  sn15   0      {cm}
rp15  sp15   inp15  {rsrc+2k}
rn15  sn15   inn15  {rsrc+2k}
xwp15 inp15  0      cparasitic  c=10f
xwn15 inn15  0      cparasitic  c=10f
x15   inp15  inn15  clk  q15  qb15  vdd  0  comparator_fine
xlq15 q15    0      cparasitic  c=8f

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) v(ncm)

* search
* bisection, all 16 at once: each transient is one clock edge, after which every comparator's
* Q is read; vd of a comparator that decided 1 moves down by the step, else up, and the step
* halves: 16, 8, ..., 0.5 mV, six decisions, so the threshold (the vd at which Q turns 1) is
* found within +-0.5 mV over +-31.5 mV, about 6.5 sigma of a 4.8 mV offset (a +-16 mV range
* failed one of 8 sigma samples); a comparator that decided alike six times lies outside that
* range, and the run fails
.control
tran 50p 2.2n
set pl = $curplot
setplot const
let cmv = {$pl}.v(ncm)[0]
let vddv = {$pl}.v(vdd)[0]
let vd = vector(16) * 0
let nhi = vector(16) * 0
let step = 16m
let n = 0
while n < 6
  if n > 0
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let vpv = cmv + vd[$i] / 2
      let vnv = cmv - vd[$i] / 2
      alter vp$i = $&vpv
      alter vn$i = $&vnv
    end
    tran 50p 2.2n
    set pl = $curplot
    setplot const
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let qv = {$pl}.v(q$i)
    if qv[length(qv) - 1] > vddv / 2
      let vd[$i] = vd[$i] - step
      let nhi[$i] = nhi[$i] + 1
    else
      let vd[$i] = vd[$i] + step
    end
  end
  let step = step / 2
  let n = n + 1
end
let bad = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if nhi[$i] = 0 or nhi[$i] = 6
    echo comp_offset: comparator $i outside the search range
    let bad = bad + 1
  end
end
if bad > 0
  quit 1
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let o = vd[$i]
  echo off$i = $&o
end
let rms = 1e3 * sqrt(mean(vd * vd))
echo off_rms_mv = $&rms
.endc
.end
