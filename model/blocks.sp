* umafold model block runs
* ------------------------------------------------------------------------------------------
* blocks.sp: DC, transfer and noise of each block alone
* ------------------------------------------------------------------------------------------
* Each block is biased from its own bias cell and loaded by the resistance that the next block
* shows, so that the model composes them by its equations.
.param vdd=1.2
.param rpo=6.4k
.param rfo=22k

vsup  vdd    0      {vdd}

* ---- ladder and bias ---------------------------------------------------------------------
vrt   vrt_s  0      0.96125
rrt   vrt_s  vrt    50
vrb   vrb_s  0      0.63875
rrb   vrb_s  vrb    50
xlad  vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 0 ladder
xbias vrt vbn vbf vbp vbc vdd 0 bias

* ---- preamp --------------------------------------------------------------------------------
* u is the differential input against a balanced reference at 0.8 V; the tail gate is reached
* through vtn, which the sensitivity run moves by +-2 mV; the supply goes through vdp
vu    u      0      0  ac 1
bip   pip    0      v = 0.8 + v(u)/2
bin   pin    0      v = 0.8 - v(u)/2
vref  pref   0      0.8
vtn   vbn    vbnp   0
vdp   vdd    vddp   0
xpa   pip pin pref pref pop pon vbnp vddp 0 preamp
* differential test current for the output resistance
itp   pop    pon    0

* ---- folder --------------------------------------------------------------------------------
* pair 2 swept by uf around the preamp's output common mode (vfcm, set from the preamp run);
* pairs 0 and 1 held at +150 mV and pairs 3 and 4 at -150 mV, as at pair 2's crossing
vfcm  fcm    0      1.0
vuf   uf     0      0  ac 1
bf2p  f2p    0      v = v(fcm) + v(uf)/2
bf2n  f2n    0      v = v(fcm) - v(uf)/2
bfhp  fhp    0      v = v(fcm) + 0.075
bfhn  fhn    0      v = v(fcm) - 0.075
vtf   vbf    vbff   0
vtp   vbp    vbpf   0
vdf   vdd    vddf   0
xf    fhp fhn fhp fhn f2p f2n fhn fhp fhn fhp fop fon vbff vbpf vbc vddf 0 folder
itf   fop    fon    0

* ---- string --------------------------------------------------------------------------------
* P side: each preamp node driven from vs<p> through rpo/2; N side the same network at 0 V
vs0   se0p   0      0
vs1   s0p    0      0
vs2   s2p    0      0
vs3   s4p    0      0
vs4   s6p    0      0
vs5   s8p    0      0
vs6   s10p   0      0
vs7   s12p   0      0
vs8   s14p   0      0
vs9   s16p   0      0
vs10  s18p   0      0
vs11  se1p   0      0
rs0p  se0p   ae0p   {rpo/2}
rs1p  s0p    a0p    {rpo/2}
rs2p  s2p    a2p    {rpo/2}
rs3p  s4p    a4p    {rpo/2}
rs4p  s6p    a6p    {rpo/2}
rs5p  s8p    a8p    {rpo/2}
rs6p  s10p   a10p   {rpo/2}
rs7p  s12p   a12p   {rpo/2}
rs8p  s14p   a14p   {rpo/2}
rs9p  s16p   a16p   {rpo/2}
rs10p s18p   a18p   {rpo/2}
rs11p se1p   ae1p   {rpo/2}
rs0n  ae0n   0      {rpo/2}
rs1n  a0n    0      {rpo/2}
rs2n  a2n    0      {rpo/2}
rs3n  a4n    0      {rpo/2}
rs4n  a6n    0      {rpo/2}
rs5n  a8n    0      {rpo/2}
rs6n  a10n   0      {rpo/2}
rs7n  a12n   0      {rpo/2}
rs8n  a14n   0      {rpo/2}
rs9n  a16n   0      {rpo/2}
rs10n a18n   0      {rpo/2}
rs11n ae1n   0      {rpo/2}
xstr  ae0p ae0n a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n a6p a6n a7p a7n a8p a8n a9p a9n
+ a10p a10n a11p a11n a12p a12n a13p a13n a14p a14n a15p a15n a16p a16n a17p a17n a18p a18n ae1p ae1n
+ d0p d0n d2p d2n d4p d4n d6p d6n d8p d8n d10p d10n d12p d12n d14p d14n d16p d16n d18p d18n
+ k5p k5n k9p k9n k13p k13n 0 string

* ---- ring ----------------------------------------------------------------------------------
* folder j drives FjP and FjN from vr<j>p and vr<j>n through rfo/2 each
vr0p  r0p    0      0
vr0n  r0n    0      0
vr1p  r1p    0      0
vr1n  r1n    0      0
vr2p  r2p    0      0
vr2n  r2n    0      0
vr3p  r3p    0      0
vr3n  r3n    0      0
rr0p  r0p    g0p    {rfo/2}
rr0n  r0n    g0n    {rfo/2}
rr1p  r1p    g1p    {rfo/2}
rr1n  r1n    g1n    {rfo/2}
rr2p  r2p    g2p    {rfo/2}
rr2n  r2n    g2n    {rfo/2}
rr3p  r3p    g3p    {rfo/2}
rr3n  r3n    g3n    {rfo/2}
xring g0p g0n g1p g1n g2p g2n g3p g3n
+ q0p q0n q1p q1n q2p q2n q3p q3n q4p q4n q5p q5n q6p q6n q7p q7n
+ q8p q8n q9p q9n q10p q10n q11p q11n q12p q12n q13p q13n q14p q14n q15p q15n 0 ring

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* A failed operating point leaves an empty plot, a failed noise run leaves none (so that `setplot
* previous` steps to an older plot), and ngspice still exits 0 once a later run succeeds. Stop at
* the first failure instead.
set strict_errorhandling

* ---- operating point: ladder taps, preamp output common mode -------------------------------
op
let pcm = (v(pop) + v(pon)) / 2
set pcms = "$&pcm"
echo "vrt_pin = $&v(vrt)"
echo "vrb_pin = $&v(vrb)"
foreach t 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let vt = v(t{$t})
  echo "tap$t = $&vt"
end
echo "pre_vcm = $&pcm"
let pdrop = v(vdd) - pcm
echo "pre_ldrop = $&pdrop"
let ipre = abs(i(vdp))
echo "pre_isup = $&ipre"

* ---- preamp transfer and output resistance --------------------------------------------------
dc vu -0.64 0.64 0.004
let vpre = v(pop) - v(pon)
wrdata blocks_preamp.txt vpre
dc itp -1e-6 1e-6 2e-6
let dv = (v(pop) - v(pon))
let rpo = abs(dv[0] - dv[1]) / 2e-6
echo "pre_rout = $&rpo"
let rleg = rpo / 2
set rlegs = "$&rleg"

* ---- preamp tail sensitivity: d ln I / d VBN ------------------------------------------------
dc vtn -0.002 0.002 0.004
let ip = abs(i(vdp))
let sp = (ln(ip[0]) - ln(ip[1])) / 0.004
echo "pre_stail = $&sp"

* ---- folder at the preamp's output common mode ----------------------------------------------
alter vfcm dc = $pcms
op
let fcm = (v(fop) + v(fon)) / 2
echo "fold_vcm = $&fcm"
let isrc = abs(i(vdf))
echo "fold_isup = $&isrc"
echo "fold_vdeg = $&v(xf.r2)"
dc vuf -0.5 0.5 0.002
let vfold = v(fop) - v(fon)
wrdata blocks_folder.txt vfold
dc itf -1e-6 1e-6 2e-6
let dvf = (v(fop) - v(fon))
let rfo = abs(dvf[0] - dvf[1]) / 2e-6
echo "fold_rout = $&rfo"
let rlegf = rfo / 2
set rlegfs = "$&rlegf"

* tail: d ln V(R2) / d VBF, the degeneration drop following the tail current
dc vtf -0.002 0.002 0.004
let vdg = v(xf.r2)
let sft = (ln(vdg[0]) - ln(vdg[1])) / 0.004
echo "fold_stail = $&sft"
* PMOS sources: d ln I / d VSG (VBP moved down raises the current)
dc vtp -0.002 0.002 0.004
let ifs = abs(i(vdf))
let sfs = (ln(ifs[1]) - ln(ifs[0])) / 0.004
echo "fold_ssrc = $&sfs"

* ---- noise, input-referred, at the balance points -------------------------------------------
* the spectrum is the plot before the integrated one that noise leaves current
noise v(pop,pon) vu dec 4 1e6 1e9
setplot previous
wrdata blocks_noise_pre.txt inoise_spectrum
noise v(fop,fon) vuf dec 4 1e6 1e9
setplot previous
wrdata blocks_noise_fold.txt inoise_spectrum

* ---- string transfer: one preamp source at a time --------------------------------------------
* each leg behind half the preamp's differential output resistance
foreach p 0 1 2 3 4 5 6 7 8 9 10 11
  alter rs{$p}p = $rlegs
  alter rs{$p}n = $rlegs
end
foreach p 0 1 2 3 4 5 6 7 8 9 10 11
  alter vs$p dc = 1
  op
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let wa = v(a{$m}p)
    echo "ws $m $p = $&wa"
  end
  alter vs$p dc = 0
end

* ---- ring transfer: one folder at a time, +-0.5 V on its two legs -----------------------------
foreach j 0 1 2 3
  alter rr{$j}p = $rlegfs
  alter rr{$j}n = $rlegfs
end
foreach j 0 1 2 3
  alter vr{$j}p dc = 0.5
  alter vr{$j}n dc = -0.5
  op
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wq = v(q{$s}p) - v(q{$s}n)
    echo "wr $s $j = $&wq"
  end
  alter vr{$j}p dc = 0
  alter vr{$j}n dc = 0
end
echo "blocks done"
.endc
.end
