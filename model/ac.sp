* umafold model bandwidth runs
* ------------------------------------------------------------------------------------------
* ac.sp: pole and delay of each fine signal, and the input network, from the pins
* ------------------------------------------------------------------------------------------
* The whole analog part with its comparators in reset as the load, as in the bw bench: each fine
* signal s at its crossing nearest mid-scale (k = 32 + s for s <= 8, else 16 + s). ac_<s>.txt holds,
* against frequency, the pins' response to the source and signal s's response to the pins
* (magnitude and phase); ac_coarse.txt the coarse input's and the string tap's at k = 32. model/fit.py reads poles and delays from them.
.include ../cells/analog.spice
.include ../cells/wires.spice
.include common.sp
.param vdd=1.2

vsp   inp_s  0      dc 0.8  ac 0.5
vsn   inn_s  0      dc 0.8  ac 0.5  180
vclk  clk_s  0      0
rclk  clk_s  clk    50

xdut vinp vinn vrt vrb clk
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 vdd 0 umafold_analog

.control
* a failed analysis stops the run, so no figure is read from an older plot
set strict_errorhandling
set wr_singlescale
set wr_vecnames
* ascending k, so that each operating point starts one LSB from the last
foreach s 9 10 11 12 13 14 15 0 1 2 3 4 5 6 7 8
  if $s <= 8
    let k = 32 + $s
  else
    let k = 16 + $s
  end
  let vdx = (k - 32) * 0.008
  alter vsp dc = 0.8 + vdx / 2
  alter vsn dc = 0.8 - vdx / 2
  ac dec 10 1e7 1e10
  let hin = v(vinp) - v(vinn)
  let min = mag(hin)
  let pin = cph(hin)
  let h = (v(xdut.s{$s}p) - v(xdut.s{$s}n)) / hin
  let ms = mag(h)
  let ps = cph(h)
  if $s = 0
    * the coarse input and the string tap at k = 32
    let hc = (v(xdut.c32p) - v(xdut.c32n)) / hin
    let mc = mag(hc)
    let pc = cph(hc)
    let hs = (v(xdut.xpre.b9p) - v(xdut.xpre.b9n)) / hin
    let mt = mag(hs)
    let pt = cph(hs)
    wrdata ac_coarse.txt mc pc mt pt
  end
  wrdata ac_{$s}.txt min pin ms ps
end
echo "ac done"
.endc
.end
