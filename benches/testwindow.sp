AWAROT test window on the transistor macro

* ---------------------------------------------------------------------------
* testwindow.sp       one test window, macro in ngspice, test logic in Icarus
* ---------------------------------------------------------------------------

* The macro runs as transistors (the drawn core extracted when run through
* signoff) and the test logic as its RTL in Icarus through d_cosim. The logic
* reads the buffered feeds that the macro gives it, so it sees the real Q0 and
* OUTT edges with their lag and the decoded mode bits.

.include spice/awarot.spice
.include benches/fixture.spice
.include benches/state.spice

.options klu bypass=1

.param fin=1.0e9 ratio=4.5
.param ramp=0 tramp=10p stuck=0
.param rb0=1 rb1=0 rb2=0 rb3=0 rb4=0 rb5=0 rb6=0 rb7=0
.param mode0={ratio > 4 ? 1 : 0} mode1={ratio < 4 ? 1 : 0}
.param ttest=40n tstop=2.25u tread=2.24u

vdiv4 div4_src 0 {ratio == 4 ? vdd : 0}
vup up_src 0 {ratio > 4 ? vdd : 0}
vdn dn_src 0 {ratio < 4 ? vdd : 0}

* ---------------------------------------------------------------------------
* Test logic
* ---------------------------------------------------------------------------

* TEST rises once the macro runs, and its source is the one on the pin
vtest_logic test_logic 0 pwl(0 0 {ttest} 0 {ttest + 0.1n} {vdd})

.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model testmode_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/testwindow/testwindow.vvp"]

abridge [test_logic xdut.tq0 xdut.toutt xdut.tmode0 xdut.tmode1]
+ [d_test d_q0 d_outt d_mode0 d_mode1] to_logic
* d_cosim takes the bits of a vector port from its most significant bit
alogic [d_test d_q0 d_outt d_mode0 d_mode1]
+ [d_tcnt9 d_tcnt8 d_tcnt7 d_tcnt6 d_tcnt5 d_tcnt4 d_tcnt3 d_tcnt2 d_tcnt1 d_tcnt0 d_tpass d_tdone]
+ testmode_rtl
aresult [d_tcnt0 d_tcnt1 d_tcnt2 d_tcnt3 d_tcnt4 d_tcnt5 d_tcnt6 d_tcnt7 d_tcnt8 d_tcnt9 d_tpass d_tdone]
+ [rcnt0 rcnt1 rcnt2 rcnt3 rcnt4 rcnt5 rcnt6 rcnt7 rcnt8 rcnt9 rpass rdone] to_analog

.csparam fin_hz={fin}
.csparam vhalf={vdd/2}
.csparam tstop_s={tstop}
.csparam tread_s={tread}
.csparam expected={ratio == 4 ? 504 : (ratio > 4 ? 448 : 576)}

.control
save v(out) v(xdut.outt) v(rdone) v(rpass) v(rcnt0) v(rcnt1) v(rcnt2) v(rcnt3) v(rcnt4)
+ v(rcnt5) v(rcnt6) v(rcnt7) v(rcnt8) v(rcnt9)
tran 10p $&tstop_s 0 100p
meas tran t_done when v(rdone)=$&vhalf rise=1
meas tran pass_level find v(rpass) at=$&tread_s
meas tran done_level find v(rdone) at=$&tread_s
meas tran b0 find v(rcnt0) at=$&tread_s
meas tran b1 find v(rcnt1) at=$&tread_s
meas tran b2 find v(rcnt2) at=$&tread_s
meas tran b3 find v(rcnt3) at=$&tread_s
meas tran b4 find v(rcnt4) at=$&tread_s
meas tran b5 find v(rcnt5) at=$&tread_s
meas tran b6 find v(rcnt6) at=$&tread_s
meas tran b7 find v(rcnt7) at=$&tread_s
meas tran b8 find v(rcnt8) at=$&tread_s
meas tran b9 find v(rcnt9) at=$&tread_s
let count = (b0 gt vhalf) * 1 + (b1 gt vhalf) * 2 + (b2 gt vhalf) * 4 + (b3 gt vhalf) * 8 + (b4 gt vhalf) * 16 + (b5 gt vhalf) * 32 + (b6 gt vhalf) * 64 + (b7 gt vhalf) * 128 + (b8 gt vhalf) * 256 + (b9 gt vhalf) * 512
let passed = pass_level gt vhalf
let done = done_level gt vhalf
echo "test_count = $&count"
echo "test_expected = $&expected"
echo "test_pass = $&passed"
echo "test_done = $&done"
.endc
.end
