* umafold ramp bench
* ------------------------------------------------------------------------------------------
* ramp.sp: whole circuit converting a 256-cycle full-scale ramp
* ------------------------------------------------------------------------------------------
* The encoder runs in Icarus through d_cosim with its input pins as capacitors. measure.codes
* reads DOUT at every falling clock edge, since DOUT moves after the rising ones.
.include ../cells/analog.spice
.include ../cells/wires.spice
.include common.sp
.param vdd=1.2
.param tclk=5n
* solver
* KLU and reltol 1e-3 over the sign-off options, since the figures are codes; at slow, reltol
* 3e-3 stopped after 75 ns on a time step too small (the matrix singular at ring tap S6N),
* trapezoidal integration at 860 ns, and trtol 14 at 566 ns
.option klu reltol=1e-3
vclk clk_s 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 10n 0 10.05n {vdd})
rrst rst_s rst_n 50
* ramp: vd from -260 to +260 mV over 256 cycles after 20 ns at -260 mV
vsp inp_s 0 pwl(0 0.67 20n 0.67 1300n 0.93)
vsn inn_s 0 pwl(0 0.93 20n 0.93 1300n 0.67)
xdut vinp vinn vrt vrb clk
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 vdd 0 umafold_analog
* the encoder's input pins (Liberty capacitances of the synthesised netlist)
ccl clk 0 69f
crl rst_n 0 127f
cf0 fine0 0 1.4f
cf1 fine1 0 1.4f
cf2 fine2 0 1.4f
cf3 fine3 0 1.4f
cf4 fine4 0 1.4f
cf5 fine5 0 1.4f
cf6 fine6 0 1.4f
cf7 fine7 0 1.4f
cf8 fine8 0 1.4f
cf9 fine9 0 1.4f
cf10 fine10 0 1.4f
cf11 fine11 0 1.4f
cf12 fine12 0 1.4f
cf13 fine13 0 1.4f
cf14 fine14 0 1.4f
cf15 fine15 0 1.4f
cc0 coarse0 0 1.4f
cc1 coarse1 0 1.4f
cc2 coarse2 0 1.4f
* the encoder, co-simulated: bridges with explicit 20 ps delays (XSPICE defaults to 1 ns)
aenc_in [clk rst_n fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2]
+ [enc_ck enc_rst enc_f0 enc_f1 enc_f2 enc_f3 enc_f4 enc_f5 enc_f6 enc_f7 enc_f8 enc_f9
+ enc_f10 enc_f11 enc_f12 enc_f13 enc_f14 enc_f15 enc_c0 enc_c1 enc_c2] enc_a2d
aenc [enc_ck enc_rst enc_f0 enc_f1 enc_f2 enc_f3 enc_f4 enc_f5 enc_f6 enc_f7 enc_f8 enc_f9
+ enc_f10 enc_f11 enc_f12 enc_f13 enc_f14 enc_f15 enc_c0 enc_c1 enc_c2]
+ [enc_d0 enc_d1 enc_d2 enc_d3 enc_d4 enc_d5] enc_cosim
aenc_out [enc_d0 enc_d1 enc_d2 enc_d3 enc_d4 enc_d5] [dout0 dout1 dout2 dout3 dout4 dout5] enc_d2a
.model enc_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model enc_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/encoder/encoder_cosim.vvp"] delay=20p)
.model enc_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
* DOUT loads: one standard-cell input and a short wire each
cl0 dout0 0 5f
cl1 dout1 0 5f
cl2 dout2 0 5f
cl3 dout3 0 5f
cl4 dout4 0 5f
cl5 dout5 0 5f
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
.control
* ngspice drops trtol to 1 whenever an XSPICE device is present, which doubles the time points;
* the encoder bridges are digital, so the analog part keeps the default of 7
set xtrtol=7
tran 500p 1320n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
.endc
.end
