* ladder cell bench
* ------------------------------------------------------------------------------------------
* cell_ladder.sp: tap error and end-to-end resistance of the reference ladder
* ------------------------------------------------------------------------------------------

* reference pins through 50 Ohm, as in the whole-circuit benches
vrt   vrt_s  0      0.96125
rrt   vrt_s  vrt    50
vrb   vrb_s  0      0.63875
rrb   vrb_s  vrb    50

xdut vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 0 ladder

.control
op
let span = v(vrt) - v(vrb)
let err = vector(19)
let n = 1
while n < 20
  set tap = t$&n
  let err[n-1] = abs(v($tap) - v(vrb) - n * span / 20)
  let n = n + 1
end
let tap_err_max_mv = 1000 * vecmax(err)
let ladder_kohm = span / i(vrb) / 1000
print tap_err_max_mv
print ladder_kohm
.endc
.end
