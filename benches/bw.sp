* umafold bandwidth bench: small-signal -3 dB bandwidth from the input pins to each fine signal
* For each fine signal s, vd is set to its zero crossing nearest mid-scale (k = 32 + s for s <= 8,
* else k = 16 + s), and an .ac run takes v(S<s>P - S<s>N) / v(VINP - VINN) at the pins, with the 1 kOhm /
* 200 fF source network in place and the comparators (clock low, in reset) as the ring's load.
* f3db_mhz is the lowest over the 16; the folded nodes (s = 0, 4, 8, 12), the ring taps, and the
* preamp-string node at k = 32 (the coarse input) are also printed by kind.
.include ../cells/analog.spice
.param vdd=1.2
vsup vdd 0 {vdd}
vrt vrt_s 0 0.96125
rrt vrt_s vrt 50
vrb vrb_s 0 0.63875
rrb vrb_s vrb 50
vclk clk_s 0 0
rclk clk_s clk 50
vsp inp_s 0 dc 0.8 ac 0.5
vsn inn_s 0 dc 0.8 ac 0.5 180
rsp inp_s vinp 1k
rsn inn_s vinn 1k
csp vinp 0 200f
csn vinn 0 200f
xdut vinp vinn vrt vrb clk
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 ckd vdd 0 umafold_analog
.control
let fmin = 1e12
let ffold = 1e12
let fring = 1e12
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $s <= 8
    let k = 32 + $s
  else
    let k = 16 + $s
  end
  let vdx = (k - 32) * 0.008
  alter vsp dc = 0.8 + vdx / 2
  alter vsn dc = 0.8 - vdx / 2
  ac dec 40 1e6 2e10
  let h = mag((v(xdut.s{$s}p) - v(xdut.s{$s}n)) / (v(vinp) - v(vinn)))
  let hlim = h[0] / sqrt(2)
  meas ac fs when h = hlim fall = 1
  let fs_mhz = fs / 1e6
  print fs_mhz
  if fs < fmin
    let fmin = fs
  end
  if $s = 0 or $s = 4 or $s = 8 or $s = 12
    if fs < ffold
      let ffold = fs
    end
  else
    if fs < fring
      let fring = fs
    end
  end
end
alter vsp dc = 0.8
alter vsn dc = 0.8
ac dec 40 1e6 2e10
let hp = mag((v(xdut.c32p) - v(xdut.c32n)) / (v(vinp) - v(vinn)))
let hplim = hp[0] / sqrt(2)
meas ac fpre when hp = hplim fall = 1
let f3db_mhz = fmin / 1e6
let f3db_folded_mhz = ffold / 1e6
let f3db_ring_mhz = fring / 1e6
let f3db_preamp_mhz = fpre / 1e6
let gain_mid = hp[0]
print f3db_mhz f3db_folded_mhz f3db_ring_mhz f3db_preamp_mhz
.endc
.end
