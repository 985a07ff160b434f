* string cell bench
* ------------------------------------------------------------------------------------------
* cell_string.sp: midpoint error of the averaging string between fixed preamp outputs
* ------------------------------------------------------------------------------------------

* preamp outputs on the even nodes: an uneven profile about 1.0 V, so a node on the wrong
* segment shows; the odd nodes float
vae0p  ae0p  0  1.050
vae0n  ae0n  0  0.950
va0p   a0p   0  1.041
va0n   a0n   0  0.962
va2p   a2p   0  1.030
va2n   a2n   0  0.968
va4p   a4p   0  1.022
va4n   a4n   0  0.981
va6p   a6p   0  1.009
va6n   a6n   0  0.990
va8p   a8p   0  1.003
va8n   a8n   0  0.999
va10p  a10p  0  0.993
va10n  a10n  0  1.004
va12p  a12p  0  0.984
va12n  a12n  0  1.018
va14p  a14p  0  0.971
va14n  a14n  0  1.026
va16p  a16p  0  0.966
va16n  a16n  0  1.037
va18p  a18p  0  0.955
va18n  a18n  0  1.044
vae1p  ae1p  0  0.948
vae1n  ae1n  0  1.052

xdut ae0p ae0n a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n a6p a6n a7p a7n a8p a8n a9p a9n
+ a10p a10n a11p a11n a12p a12n a13p a13n a14p a14n a15p a15n a16p a16n a17p a17n a18p a18n
+ ae1p ae1n d0p d0n d2p d2n d4p d4n d6p d6n d8p d8n d10p d10n d12p d12n d14p d14n d16p d16n
+ d18p d18n k5p k5n k9p k9n k13p k13n 0 string

.control
op
let worst = 0
let k = 1
while k < 18
  set mid = a$&k
  let lo = k - 1
  let hi = k + 1
  set below = a$&lo
  set above = a$&hi
  let ep = abs(v({$mid}p) - (v({$below}p) + v({$above}p)) / 2)
  let en = abs(v({$mid}n) - (v({$below}n) + v({$above}n)) / 2)
  let worst = max(worst, max(ep, en))
  let k = k + 2
end
let mid_err_max_mv = 1000 * worst
let segment_kohm = (v(ae0p) - v(a0p)) / -i(vae0p) / 1000
print mid_err_max_mv
print segment_kohm
.endc
.end
