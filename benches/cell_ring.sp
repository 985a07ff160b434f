* ring cell bench
* ------------------------------------------------------------------------------------------
* cell_ring.sp: interpolation error of the ring's 32 outputs between fixed folder levels
* ------------------------------------------------------------------------------------------

* folder outputs: unequal differential levels about 1.0 V, so a node on the wrong segment shows
.param d0=40m d1=15m d2=-25m d3=-50m
v0p  f0p  0  {1.0 + d0/2}
v0n  f0n  0  {1.0 - d0/2}
v1p  f1p  0  {1.0 + d1/2}
v1n  f1n  0  {1.0 - d1/2}
v2p  f2p  0  {1.0 + d2/2}
v2n  f2n  0  {1.0 - d2/2}
v3p  f3p  0  {1.0 + d3/2}
v3n  f3n  0  {1.0 - d3/2}

xdut f0p f0n f1p f1n f2p f2n f3p f3n
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n 0 ring

.control
op
* each string runs F0 F1 F2 F3 and on into the other side's F0
let fp = vector(5)
let fn = vector(5)
let fp[0] = v(f0p)
let fp[1] = v(f1p)
let fp[2] = v(f2p)
let fp[3] = v(f3p)
let fp[4] = v(f0n)
let fn[0] = v(f0n)
let fn[1] = v(f1n)
let fn[2] = v(f2n)
let fn[3] = v(f3n)
let fn[4] = v(f0p)
let worst = 0
let j = 0
while j < 4
  let m = 0
  while m < 4
    let s = 4 * j + m
    set node = s$&s
    let ep = abs(v({$node}p) - ((4 - m) * fp[j] + m * fp[j + 1]) / 4)
    let en = abs(v({$node}n) - ((4 - m) * fn[j] + m * fn[j + 1]) / 4)
    let worst = max(worst, max(ep, en))
    let m = m + 1
  end
  let j = j + 1
end
let interp_err_max_mv = 1000 * worst
print interp_err_max_mv
.endc
.end
