* cosim_check: the encoder as RTL in Icarus through ngspice's d_cosim, between analog
* nets, as the whole-circuit ramp bench uses it. Same words as netlist_check.sp:
*   CKD 200 MHz, 50 ps edges, rising at 5, 10, 15 ... ns; RST_N low until 3 ns.
*   Word A (fine 0x003F, coarse 001) at 5.5 ns: code 37 due after the edge at 15 ns.
*   Word B (fine 0xF808, a bubble on FINE3; coarse 011) at 15.5 ns: code 26 after 25 ns.
* Prints code_* = N (DOUT read as voltages at 0.5 VDD), bad_levels, meas_failed and the
* delay from CKD rising (15 ns) to DOUT0 rising. $ROOT is the project root; the image
* is made by flow/build_encoder.sh.

.param vdd=1.2

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CKD VSS pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
vrst RST_N VSS pwl(0 0 3n 0 3.05n {vdd})

.param ta=5.5n tb=15.5n te=50p
vf0  FINE0  VSS pwl(0 0 {ta} 0 {ta+te} {vdd} {tb} {vdd} {tb+te} 0)
vf1  FINE1  VSS pwl(0 0 {ta} 0 {ta+te} {vdd} {tb} {vdd} {tb+te} 0)
vf2  FINE2  VSS pwl(0 0 {ta} 0 {ta+te} {vdd} {tb} {vdd} {tb+te} 0)
vf3  FINE3  VSS pwl(0 0 {ta} 0 {ta+te} {vdd})
vf4  FINE4  VSS pwl(0 0 {ta} 0 {ta+te} {vdd} {tb} {vdd} {tb+te} 0)
vf5  FINE5  VSS pwl(0 0 {ta} 0 {ta+te} {vdd} {tb} {vdd} {tb+te} 0)
vf6  FINE6  VSS 0
vf7  FINE7  VSS 0
vf8  FINE8  VSS 0
vf9  FINE9  VSS 0
vf10 FINE10 VSS 0
vf11 FINE11 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vf12 FINE12 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vf13 FINE13 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vf14 FINE14 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vf15 FINE15 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vc0 COARSE0 VSS pwl(0 0 {ta} 0 {ta+te} {vdd})
vc1 COARSE1 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vc2 COARSE2 VSS 0

* ---- encoder by d_cosim: these lines go unchanged into the ramp deck -----------------
* Inputs are read at VDD/2; bridge and co-simulation delays are 20 ps (defaults are 1 ns).
aenc_in [CKD RST_N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10
+ FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2]
+ [enc_ck enc_rst enc_f0 enc_f1 enc_f2 enc_f3 enc_f4 enc_f5 enc_f6 enc_f7 enc_f8 enc_f9
+ enc_f10 enc_f11 enc_f12 enc_f13 enc_f14 enc_f15 enc_c0 enc_c1 enc_c2] enc_a2d
aenc [enc_ck enc_rst enc_f0 enc_f1 enc_f2 enc_f3 enc_f4 enc_f5 enc_f6 enc_f7 enc_f8 enc_f9
+ enc_f10 enc_f11 enc_f12 enc_f13 enc_f14 enc_f15 enc_c0 enc_c1 enc_c2]
+ [enc_d0 enc_d1 enc_d2 enc_d3 enc_d4 enc_d5] enc_cosim
aenc_out [enc_d0 enc_d1 enc_d2 enc_d3 enc_d4 enc_d5] [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5]
+ enc_d2a
.model enc_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model enc_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"]
+ delay=20p)
.model enc_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p)
* ---- end of the encoder lines ----------------------------------------------------------

* DOUT loads: a gate and a short wire each.
cl0 DOUT0 VSS 5f
cl1 DOUT1 VSS 5f
cl2 DOUT2 VSS 5f
cl3 DOUT3 VSS 5f
cl4 DOUT4 VSS 5f
cl5 DOUT5 VSS 5f

.control
save DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 CKD
tran 100p 30n
* reset: 2 ns; before A is due: 14.5 ns; A: 17 and 24.5 ns; B: 27 and 29.5 ns
let tpts = vector(6)
let tpts[0] = 2n
let tpts[1] = 14.5n
let tpts[2] = 17n
let tpts[3] = 24.5n
let tpts[4] = 27n
let tpts[5] = 29.5n
let codes = vector(6) * 0
let bad = 0
let measfail = 0
let i = 0
while i < 6
  let b = 0
  while b < 6
    let t = tpts[i]
    let vb = -1
    meas tran vb find v(DOUT$&b) at=$&t
    if vb < -0.5
      let measfail = measfail + 1
    end
    if vb > 0.6
      let codes[i] = codes[i] + 2^b
    end
    if (vb > 0.12) & (vb < 1.08)
      let bad = bad + 1
    end
    let b = b + 1
  end
  let i = i + 1
end
let td = -1
meas tran td trig v(CKD) val=0.6 rise=3 targ v(DOUT0) val=0.6 rise=1
if td < 0
  let measfail = measfail + 1
end
let c = codes[0]
echo "code_reset = $&c"
let c = codes[1]
echo "code_before_a = $&c"
let c = codes[2]
echo "code_a = $&c"
let c = codes[3]
echo "code_a_held = $&c"
let c = codes[4]
echo "code_b = $&c"
let c = codes[5]
echo "code_b_held = $&c"
echo "bad_levels = $&bad"
echo "meas_failed = $&measfail"
let td_ps = td * 1e12
echo "dout_delay_ps = $&td_ps"
echo "COSIM_CHECK_DONE"
.endc
.end
