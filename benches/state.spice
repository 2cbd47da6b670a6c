* ---------------------------------------------------------------------------
* state.spice         start state, written by make_state.py
* ---------------------------------------------------------------------------

* divider latches
.ic v(xdut.xcore.d0)={(1-ramp)*(vdd*((1-stuck)*1+stuck*1)+stuck*0.05e-3)} v(xdut.xcore.d0b)={(1-ramp)*(vdd*((1-stuck)*(1-1)+stuck*1)-stuck*0.05e-3)}
.ic v(xdut.xcore.d1)={(1-ramp)*(vdd*((1-stuck)*1+stuck*0)+stuck*0.05e-3)} v(xdut.xcore.d1b)={(1-ramp)*(vdd*((1-stuck)*(1-1)+stuck*0)-stuck*0.05e-3)}
.ic v(xdut.xcore.d2)={(1-ramp)*(vdd*((1-stuck)*0+stuck*1)+stuck*0.05e-3)} v(xdut.xcore.d2b)={(1-ramp)*(vdd*((1-stuck)*(1-0)+stuck*1)-stuck*0.05e-3)}
.ic v(xdut.xcore.d3)={(1-ramp)*(vdd*((1-stuck)*0+stuck*0)+stuck*0.05e-3)} v(xdut.xcore.d3b)={(1-ramp)*(vdd*((1-stuck)*(1-0)+stuck*0)-stuck*0.05e-3)}
* retimers follow the ring
.ic v(xdut.xretime.xflop0.master)={(1-ramp)*vdd*(rb0)} v(xdut.xretime.xflop0.master_b)={(1-ramp)*vdd*(1-(rb0))}
.ic v(xdut.s0)={(1-ramp)*vdd*(rb0)} v(xdut.s0b)={(1-ramp)*vdd*(1-(rb0))}
.ic v(xdut.xretime.xflop1.master)={(1-ramp)*vdd*(rb1)} v(xdut.xretime.xflop1.master_b)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.s1)={(1-ramp)*vdd*(rb1)} v(xdut.s1b)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.xretime.xflop2.master)={(1-ramp)*vdd*(rb2)} v(xdut.xretime.xflop2.master_b)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.s2)={(1-ramp)*vdd*(rb2)} v(xdut.s2b)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.xretime.xflop3.master)={(1-ramp)*vdd*(rb3)} v(xdut.xretime.xflop3.master_b)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.s3)={(1-ramp)*vdd*(rb3)} v(xdut.s3b)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.xretime.xflop4.master)={(1-ramp)*vdd*(rb4)} v(xdut.xretime.xflop4.master_b)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.s4)={(1-ramp)*vdd*(rb4)} v(xdut.s4b)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.xretime.xflop5.master)={(1-ramp)*vdd*(rb5)} v(xdut.xretime.xflop5.master_b)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.s5)={(1-ramp)*vdd*(rb5)} v(xdut.s5b)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.xretime.xflop6.master)={(1-ramp)*vdd*(rb6)} v(xdut.xretime.xflop6.master_b)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.s6)={(1-ramp)*vdd*(rb6)} v(xdut.s6b)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.xretime.xflop7.master)={(1-ramp)*vdd*(rb7)} v(xdut.xretime.xflop7.master_b)={(1-ramp)*vdd*(1-(rb7))}
.ic v(xdut.s7)={(1-ramp)*vdd*(rb7)} v(xdut.s7b)={(1-ramp)*vdd*(1-(rb7))}
* ring, bit 0 stored inverted
.ic v(xdut.xring.xbit0.master)={(1-ramp)*vdd*(1-rb0)} v(xdut.xring.xbit0.master_b)={(1-ramp)*vdd*(1-(1-rb0))}
.ic v(xdut.xring.r0_b)={(1-ramp)*vdd*(1-rb0)} v(xdut.xring.bit0_b)={(1-ramp)*vdd*(1-(1-rb0))}
.ic v(xdut.r0)={(1-ramp)*vdd*(rb0)}
.ic v(xdut.xring.xbit1.master)={(1-ramp)*vdd*(rb1)} v(xdut.xring.xbit1.master_b)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.r1)={(1-ramp)*vdd*(rb1)} v(xdut.xring.bit1_b)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.xring.xbit2.master)={(1-ramp)*vdd*(rb2)} v(xdut.xring.xbit2.master_b)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.r2)={(1-ramp)*vdd*(rb2)} v(xdut.xring.bit2_b)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.xring.xbit3.master)={(1-ramp)*vdd*(rb3)} v(xdut.xring.xbit3.master_b)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.r3)={(1-ramp)*vdd*(rb3)} v(xdut.xring.bit3_b)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.xring.xbit4.master)={(1-ramp)*vdd*(rb4)} v(xdut.xring.xbit4.master_b)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.r4)={(1-ramp)*vdd*(rb4)} v(xdut.xring.bit4_b)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.xring.xbit5.master)={(1-ramp)*vdd*(rb5)} v(xdut.xring.xbit5.master_b)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.r5)={(1-ramp)*vdd*(rb5)} v(xdut.xring.bit5_b)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.xring.xbit6.master)={(1-ramp)*vdd*(rb6)} v(xdut.xring.xbit6.master_b)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.r6)={(1-ramp)*vdd*(rb6)} v(xdut.xring.bit6_b)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.xring.xbit7.master)={(1-ramp)*vdd*(rb7)} v(xdut.xring.xbit7.master_b)={(1-ramp)*vdd*(1-(rb7))}
.ic v(xdut.r7)={(1-ramp)*vdd*(rb7)} v(xdut.xring.bit7_b)={(1-ramp)*vdd*(1-(rb7))}
* one-hot check passes, watchdog quiet
.ic v(xdut.xring.xcheck.held)={(1-ramp)*vdd*(1)} v(xdut.xring.bad)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xring.xlowseen.master)={(1-ramp)*vdd*(0)} v(xdut.xring.xlowseen.master_b)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.low_seen)={(1-ramp)*vdd*(0)} v(xdut.xring.low_seen_b)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xhighseen.master)={(1-ramp)*vdd*(0)} v(xdut.xring.xhighseen.master_b)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.high_seen)={(1-ramp)*vdd*(0)} v(xdut.xring.high_seen_b)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xwatch.master)={(1-ramp)*vdd*(1)} v(xdut.xring.xwatch.master_b)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xring.calm)={(1-ramp)*vdd*(1)} v(xdut.xring.calm_b)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xring.load)={(1-ramp)*vdd*(0)}
* mode sampling, agreement and register
.ic v(xdut.xmode.xdiv4s.master)={(1-ramp)*vdd*((1-mode0)*(1-mode1))} v(xdut.xmode.xdiv4s.master_b)={(1-ramp)*vdd*(1-((1-mode0)*(1-mode1)))}
.ic v(xdut.xmode.div4_s)={(1-ramp)*vdd*((1-mode0)*(1-mode1))} v(xdut.xmode.div4_s_b)={(1-ramp)*vdd*(1-((1-mode0)*(1-mode1)))}
.ic v(xdut.xmode.xups.master)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xups.master_b)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.up_s)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.up_s_b)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.xdns.master)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xdns.master_b)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.xmode.dn_s)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.dn_s_b)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.xmode.xlast0.master)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xlast0.master_b)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.last0)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.last0_b)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.xlast1.master)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xlast1.master_b)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.xmode.last1)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.last1_b)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.xmode.xmode0.master)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xmode0.master_b)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.mode0)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.mode0_b)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.xmode1.master)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xmode1.master_b)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.mode1)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.mode1_b)={(1-ramp)*vdd*(1-(mode1))}
