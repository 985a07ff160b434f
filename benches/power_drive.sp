* ------------------------------------------------------------------------------------------
* power_drive.sp: stimulus and measures of the power benches
* ------------------------------------------------------------------------------------------
* The sine is 1/8 x 200 MHz at -0.5 dBFS. Power is averaged over 8 cycles, one period of the
* sine, after 8 to settle, from VDD and from the reference sources, whose net is the ladder's.
* A faster sine toggles the comparators more often than a slower one, in two thirds of the run.
.param vdd=1.2
.param tclk=5n

* clock and reset, each from 50 Ohm; RST_N released before the first falling edge
vclk  clk_s  0  pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk  clk_s  clk    50
vrst  rst_s  0  pwl(0 0 1n 0 1.05n {vdd})
rrst  rst_s  rst_n  50

* sine: 241.7 mV peak of vd at 25 MHz
vsp   inp_s  0  sin(0.8  0.12085 25meg 0 0 0)
vsn   inn_s  0  sin(0.8 -0.12085 25meg 0 0 0)

xdut  vdd 0 vinp vinn vrt vrb clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 umafold_adc

* DOUT loads: a short wire and one kit flip-flop each, the flip-flops on their own supply so
* that VDD carries the macro's current alone
vff   vff    0  {vdd}
cl0   dout0  0  10f
cl1   dout1  0  10f
cl2   dout2  0  10f
cl3   dout3  0  10f
cl4   dout4  0  10f
cl5   dout5  0  10f
xff0  q0  clk  dout0  vff  vff  0  sg13g2_dfrbpq_1
xff1  q1  clk  dout1  vff  vff  0  sg13g2_dfrbpq_1
xff2  q2  clk  dout2  vff  vff  0  sg13g2_dfrbpq_1
xff3  q3  clk  dout3  vff  vff  0  sg13g2_dfrbpq_1
xff4  q4  clk  dout4  vff  vff  0  sg13g2_dfrbpq_1
xff5  q5  clk  dout5  vff  vff  0  sg13g2_dfrbpq_1

.save i(vsup) i(vrt) i(vrb) v(vdd)
* the largest step 100 ps, the edges refining themselves: 0.003 mW from 50 ps on the extracted
* macro, in two thirds of the time
.tran 100p 80n
.meas tran i_vdd avg i(vsup) from=40n to=80n
.meas tran i_vrt avg i(vrt) from=40n to=80n
.meas tran i_vrb avg i(vrb) from=40n to=80n
.meas tran p_vdd_mw param='-i_vdd*vdd*1e3'
.meas tran p_ref_mw param='-(i_vrt*0.96125 + i_vrb*0.63875)*1e3'
.meas tran p_mw param='p_vdd_mw + p_ref_mw'
