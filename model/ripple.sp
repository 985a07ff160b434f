* umafold model ladder ripple runs
* ------------------------------------------------------------------------------------------
* ripple.sp: the ladder taps' response to the input, at each quad's threshold
* ------------------------------------------------------------------------------------------
* The input slews the ladder taps through the preamps' reference devices, so each quad's
* reference moves with the input's slope. The preamp array (ten quads, two terminating quads and
* the string) sits on its own ladder and bias, driven through the input network of the other
* benches; the folders' gates on the string are left out (they load the string, not the ladder).
* At vd on each inner quad's threshold (quad q at k = -4 + 8q, q = 0..9) a small-signal run at
* 24-26 MHz writes ripple_<q>.txt: every tap's response to vd at the pins, real and imaginary.
.include ../cells/preamp_array.spice
.include common.sp
.param vdd=1.2

vsp   inp_s  0      dc 0.8  ac 0.5
vsn   inn_s  0      dc 0.8  ac 0.5  180

xlad  vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 0 ladder
xbias vrt vbn vbf vbp vbc vdd 0 bias
xpa   vinp vinn vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n a6p a6n a7p a7n a8p a8n a9p a9n
+ a10p a10n a11p a11n a12p a12n a13p a13n a14p a14n a15p a15n a16p a16n a17p a17n a18p a18n
+ d0p d0n d2p d2n d4p d4n d6p d6n d8p d8n d10p d10n d12p d12n d14p d14n d16p d16n d18p d18n
+ k5p k5n k9p k9n k13p k13n vbn vdd 0 preamp_array

.control
set wr_singlescale
set wr_vecnames
foreach q 0 1 2 3 4 5 6 7 8 9
  let vdx = -0.288 + 0.064 * $q
  alter vsp dc = 0.8 + vdx / 2
  alter vsn dc = 0.8 - vdx / 2
  ac lin 3 24e6 26e6
  let hin = v(vinp) - v(vinn)
  let r1 = real(v(t1) / hin)
  let i1 = imag(v(t1) / hin)
  let r2 = real(v(t2) / hin)
  let i2 = imag(v(t2) / hin)
  let r3 = real(v(t3) / hin)
  let i3 = imag(v(t3) / hin)
  let r4 = real(v(t4) / hin)
  let i4 = imag(v(t4) / hin)
  let r5 = real(v(t5) / hin)
  let i5 = imag(v(t5) / hin)
  let r6 = real(v(t6) / hin)
  let i6 = imag(v(t6) / hin)
  let r7 = real(v(t7) / hin)
  let i7 = imag(v(t7) / hin)
  let r8 = real(v(t8) / hin)
  let i8 = imag(v(t8) / hin)
  let r9 = real(v(t9) / hin)
  let i9 = imag(v(t9) / hin)
  let r10 = real(v(t10) / hin)
  let i10 = imag(v(t10) / hin)
  let r11 = real(v(t11) / hin)
  let i11 = imag(v(t11) / hin)
  let r12 = real(v(t12) / hin)
  let i12 = imag(v(t12) / hin)
  let r13 = real(v(t13) / hin)
  let i13 = imag(v(t13) / hin)
  let r14 = real(v(t14) / hin)
  let i14 = imag(v(t14) / hin)
  let r15 = real(v(t15) / hin)
  let i15 = imag(v(t15) / hin)
  let r16 = real(v(t16) / hin)
  let i16 = imag(v(t16) / hin)
  let r17 = real(v(t17) / hin)
  let i17 = imag(v(t17) / hin)
  let r18 = real(v(t18) / hin)
  let i18 = imag(v(t18) / hin)
  let r19 = real(v(t19) / hin)
  let i19 = imag(v(t19) / hin)
  wrdata ripple_{$q}.txt r1 i1 r2 i2 r3 i3 r4 i4 r5 i5 r6 i6 r7 i7 r8 i8 r9 i9 r10 i10 r11 i11 r12 i12 r13 i13 r14 i14 r15 i15 r16 i16 r17 i17 r18 i18 r19 i19
end
echo "ripple done"
.endc
.end
