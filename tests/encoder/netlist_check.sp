* netlist_check: the synthesised encoder (build/encoder/encoder.spice, kit cells as
* sg13_lv transistors) clocks two fixed words through to DOUT at tt, 1.2 V, 27 C.
*
* CLK 200 MHz, 50 ps edges, rising at 5, 10, 15 ... ns. RST_N low until 3 ns.
* Word A (even fold, p = 5; coarse 001: parity disagrees, p < 8 -> fold 2): code 37.
*   applied 5.5 ns (after the rising edge at 5 ns), due on DOUT after the edge at 15 ns.
* Word B (odd fold, p = 10, with a bubble on FINE3; coarse 011: fold 2 disagrees,
*   p >= 8 -> fold 1): code 26. Applied 15.5 ns, due after the edge at 25 ns.
* Prints code_* = N (DOUT read at 0.6 V), bad_levels = bits further than 10 % of VDD
* from a rail, meas_failed, and the mean supply power (clock-dominated: the data
* change twice). $ROOT is the project root. About 1 min on one thread.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/encoder/encoder.spice
.param vdd=1.2
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK VSS pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
vrst RST_N VSS pwl(0 0 3n 0 3.05n {vdd})

* Fine word A = 0x003F, B = 0xF808 (0xF800 with FINE3 bubbled).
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
* Coarse A = 001, B = 011.
vc0 COARSE0 VSS pwl(0 0 {ta} 0 {ta+te} {vdd})
vc1 COARSE1 VSS pwl(0 0 {tb} 0 {tb+te} {vdd})
vc2 COARSE2 VSS 0

xenc CLK RST_N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10
+ FINE11 FINE12 FINE13 FINE14 FINE15 COARSE0 COARSE1 COARSE2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VDD VSS umafold_encoder
* Next stage: about one gate and a short wire on each output.
cl0 DOUT0 VSS 5f
cl1 DOUT1 VSS 5f
cl2 DOUT2 VSS 5f
cl3 DOUT3 VSS 5f
cl4 DOUT4 VSS 5f
cl5 DOUT5 VSS 5f

.control
save DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 vdd#branch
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
let idd = 1
meas tran idd avg vdd#branch from=10n to=30n
if idd > 0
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
let p_uw = -idd * 1.2 * 1e6
echo "p_uw = $&p_uw"
echo "NETLIST_CHECK_DONE"
.endc
.end
