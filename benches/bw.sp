* umafold bandwidth bench
* ------------------------------------------------------------------------------------------
* bw.sp: bandwidth and delay from the pins to every fine signal
* ------------------------------------------------------------------------------------------
* Each fine signal is taken at its crossing nearest mid-scale (k = 32 + s for s <= 8, else 16 + s),
* H = v(S<s>P - S<s>N) / v(VINP - VINN) at the pins, the real comparators in reset as the load.
* The group delay is -d(phase)/d(omega) between 49 and 51 MHz; delay_spread_ps is its max - min over the
* fine signals, delay_fine_ps their mean and delay_coarse_ps that of the coarse input at k = 32.
.include ../cells/analog.spice
.include ../cells/wires.spice
.include common.sp
.param vdd=1.2

* small-signal source at a 0.8 V common mode
vsp   inp_s  0      dc 0.8  ac 0.5
vsn   inn_s  0      dc 0.8  ac 0.5  180

* clock held low through its source
vclk  clk_s  0      0
rclk  clk_s  clk    50

xdut vinp vinn vrt vrb clk
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 vdd 0 umafold_analog

.control
let fmin  = 1e12
let ffold = 1e12
let fring = 1e12
let tdmin = 1
let tdmax = -1
let tdsum = 0
let ok    = 1
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $s <= 8
    let k = 32 + $s
  else
    let k = 16 + $s
  end
  let vdx = (k - 32) * 0.008
  alter vsp dc = 0.8 + vdx / 2
  alter vsn dc = 0.8 - vdx / 2

  * delay at 50 MHz
  ac lin 3 49e6 51e6
  let g = (v(xdut.s{$s}p) - v(xdut.s{$s}n)) / (v(vinp) - v(vinn))
  let ph = cph(g)
  let td = -(ph[2] - ph[0]) / (2 * pi * 2e6)
  if td < tdmin
    let tdmin = td
  end
  if td > tdmax
    let tdmax = td
  end
  let tdsum = tdsum + td
  let td_ps = td * 1e12
  set tdps = $&td_ps

  * -3 dB point
  ac dec 40 1e6 2e10
  let h = mag((v(xdut.s{$s}p) - v(xdut.s{$s}n)) / (v(vinp) - v(vinn)))
  let hlim = h[0] / sqrt(2)
  let fr = real(frequency)
  let n = length(h)
  let fs = -1
  let j = 1
  while j < n
    if h[j] < hlim
      let u = (h[j-1] - hlim) / (h[j-1] - h[j])
      let fs = exp(ln(fr[j-1]) + u * (ln(fr[j]) - ln(fr[j-1])))
      let j = n
    end
    let j = j + 1
  end
  if fs <= 0
    echo bw ERROR: no -3 dB point for fine signal $s
    let ok = 0
  end
  let fs_mhz = fs / 1e6
  let gain_dc = h[0]
  echo bw fine $s: f3db $&fs_mhz MHz, delay $tdps ps, gain $&gain_dc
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

* string midpoint at k = 32, and the coarse input that its delayed copy gives
alter vsp dc = 0.8
alter vsn dc = 0.8
ac lin 3 49e6 51e6
let gc = (v(xdut.c32p) - v(xdut.c32n)) / (v(vinp) - v(vinn))
let phc = cph(gc)
let tdc = -(phc[2] - phc[0]) / (2 * pi * 2e6)
let delay_coarse_ps = tdc * 1e12
set tdcps = $&delay_coarse_ps
ac dec 40 1e6 2e10
let hp = mag((v(xdut.xpre.b9p) - v(xdut.xpre.b9n)) / (v(vinp) - v(vinn)))
let hplim = hp[0] / sqrt(2)
let fr = real(frequency)
let n = length(hp)
let fpre = -1
let j = 1
while j < n
  if hp[j] < hplim
    let u = (hp[j-1] - hplim) / (hp[j-1] - hp[j])
    let fpre = exp(ln(fr[j-1]) + u * (ln(fr[j]) - ln(fr[j-1])))
    let j = n
  end
  let j = j + 1
end
if fpre <= 0
  let ok = 0
end

let f3db_mhz = fmin / 1e6
let f3db_folded_mhz = ffold / 1e6
let f3db_ring_mhz = fring / 1e6
let f3db_preamp_mhz = fpre / 1e6
let delay_spread_ps = (tdmax - tdmin) * 1e12
let delay_fine_ps = tdsum / 16 * 1e12
let delay_coarse_ps = $tdcps
if ok = 0
  echo bw ERROR: a -3 dB point was not found; figures voided
  let f3db_mhz = -1
  print f3db_mhz
else
  print f3db_mhz f3db_folded_mhz f3db_ring_mhz f3db_preamp_mhz delay_spread_ps
  print delay_fine_ps delay_coarse_ps
end
.endc
.end
