* ---------------------------------------------------------------------------
* state.spice         start state, written by make_state.py
* ---------------------------------------------------------------------------

* divider latches
.ic v(xdut.xcore.xdiv4.s0)={(1-ramp)*vdd*(1)} v(xdut.xcore.xdiv4.s0b)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xcore.xdiv4.s1)={(1-ramp)*vdd*(1)} v(xdut.xcore.xdiv4.s1b)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xcore.xdiv4.s2)={(1-ramp)*vdd*(0)} v(xdut.xcore.xdiv4.s2b)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xcore.xdiv4.s3)={(1-ramp)*vdd*(0)} v(xdut.xcore.xdiv4.s3b)={(1-ramp)*vdd*(1-(0))}
* retimers follow the ring
.ic v(xdut.xretime.held0)={(1-ramp)*vdd*(rb0)} v(xdut.xretime.xflop0.slave_b)={(1-ramp)*vdd*(1-(rb0))}
.ic v(xdut.xretime.xflop0.master_b)={(1-ramp)*vdd*(rb0)} v(xdut.xretime.xflop0.master)={(1-ramp)*vdd*(1-(rb0))}
.ic v(xdut.xretime.held1)={(1-ramp)*vdd*(rb1)} v(xdut.xretime.xflop1.slave_b)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.xretime.xflop1.master_b)={(1-ramp)*vdd*(rb1)} v(xdut.xretime.xflop1.master)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.xretime.held2)={(1-ramp)*vdd*(rb2)} v(xdut.xretime.xflop2.slave_b)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.xretime.xflop2.master_b)={(1-ramp)*vdd*(rb2)} v(xdut.xretime.xflop2.master)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.xretime.held3)={(1-ramp)*vdd*(rb3)} v(xdut.xretime.xflop3.slave_b)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.xretime.xflop3.master_b)={(1-ramp)*vdd*(rb3)} v(xdut.xretime.xflop3.master)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.xretime.held4)={(1-ramp)*vdd*(rb4)} v(xdut.xretime.xflop4.slave_b)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.xretime.xflop4.master_b)={(1-ramp)*vdd*(rb4)} v(xdut.xretime.xflop4.master)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.xretime.held5)={(1-ramp)*vdd*(rb5)} v(xdut.xretime.xflop5.slave_b)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.xretime.xflop5.master_b)={(1-ramp)*vdd*(rb5)} v(xdut.xretime.xflop5.master)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.xretime.held6)={(1-ramp)*vdd*(rb6)} v(xdut.xretime.xflop6.slave_b)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.xretime.xflop6.master_b)={(1-ramp)*vdd*(rb6)} v(xdut.xretime.xflop6.master)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.xretime.held7)={(1-ramp)*vdd*(rb7)} v(xdut.xretime.xflop7.slave_b)={(1-ramp)*vdd*(1-(rb7))}
.ic v(xdut.xretime.xflop7.master_b)={(1-ramp)*vdd*(rb7)} v(xdut.xretime.xflop7.master)={(1-ramp)*vdd*(1-(rb7))}
* ring, bit 0 stored inverted
.ic v(xdut.xring.xbit0.a_1108_47#)={(1-ramp)*vdd*(1-rb0)} v(xdut.xring.xbit0.a_1283_21#)={(1-ramp)*vdd*(1-(1-rb0))} v(xdut.xring.xbit0.a_761_289#)={(1-ramp)*vdd*(1-rb0)} v(xdut.xring.xbit0.a_543_47#)={(1-ramp)*vdd*(1-(1-rb0))}
.ic v(xdut.xring.xbit1.a_1108_47#)={(1-ramp)*vdd*(rb1)} v(xdut.xring.xbit1.a_1283_21#)={(1-ramp)*vdd*(1-(rb1))} v(xdut.xring.xbit1.a_761_289#)={(1-ramp)*vdd*(rb1)} v(xdut.xring.xbit1.a_543_47#)={(1-ramp)*vdd*(1-(rb1))}
.ic v(xdut.xring.xbit2.a_1108_47#)={(1-ramp)*vdd*(rb2)} v(xdut.xring.xbit2.a_1283_21#)={(1-ramp)*vdd*(1-(rb2))} v(xdut.xring.xbit2.a_761_289#)={(1-ramp)*vdd*(rb2)} v(xdut.xring.xbit2.a_543_47#)={(1-ramp)*vdd*(1-(rb2))}
.ic v(xdut.xring.xbit3.a_1108_47#)={(1-ramp)*vdd*(rb3)} v(xdut.xring.xbit3.a_1283_21#)={(1-ramp)*vdd*(1-(rb3))} v(xdut.xring.xbit3.a_761_289#)={(1-ramp)*vdd*(rb3)} v(xdut.xring.xbit3.a_543_47#)={(1-ramp)*vdd*(1-(rb3))}
.ic v(xdut.xring.xbit4.a_1108_47#)={(1-ramp)*vdd*(rb4)} v(xdut.xring.xbit4.a_1283_21#)={(1-ramp)*vdd*(1-(rb4))} v(xdut.xring.xbit4.a_761_289#)={(1-ramp)*vdd*(rb4)} v(xdut.xring.xbit4.a_543_47#)={(1-ramp)*vdd*(1-(rb4))}
.ic v(xdut.xring.xbit5.a_1108_47#)={(1-ramp)*vdd*(rb5)} v(xdut.xring.xbit5.a_1283_21#)={(1-ramp)*vdd*(1-(rb5))} v(xdut.xring.xbit5.a_761_289#)={(1-ramp)*vdd*(rb5)} v(xdut.xring.xbit5.a_543_47#)={(1-ramp)*vdd*(1-(rb5))}
.ic v(xdut.xring.xbit6.a_1108_47#)={(1-ramp)*vdd*(rb6)} v(xdut.xring.xbit6.a_1283_21#)={(1-ramp)*vdd*(1-(rb6))} v(xdut.xring.xbit6.a_761_289#)={(1-ramp)*vdd*(rb6)} v(xdut.xring.xbit6.a_543_47#)={(1-ramp)*vdd*(1-(rb6))}
.ic v(xdut.xring.xbit7.a_1108_47#)={(1-ramp)*vdd*(rb7)} v(xdut.xring.xbit7.a_1283_21#)={(1-ramp)*vdd*(1-(rb7))} v(xdut.xring.xbit7.a_761_289#)={(1-ramp)*vdd*(rb7)} v(xdut.xring.xbit7.a_543_47#)={(1-ramp)*vdd*(1-(rb7))}
* one-hot check passes, watchdog quiet
.ic v(xdut.xring.xcheck.a_560_47#)={(1-ramp)*vdd*(1)} v(xdut.xring.xcheck.a_716_21#)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xring.xcount0.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xcount0.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xcount0.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xcount0.a_466_413#)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xcount1.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xcount1.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xcount1.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xcount1.a_466_413#)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xseen0.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xseen0.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xseen0.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xseen0.a_466_413#)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xseen1.a_891_413#)={(1-ramp)*vdd*(1)} v(xdut.xring.xseen1.a_1059_315#)={(1-ramp)*vdd*(1-(1))} v(xdut.xring.xseen1.a_634_159#)={(1-ramp)*vdd*(1)} v(xdut.xring.xseen1.a_466_413#)={(1-ramp)*vdd*(1-(1))}
.ic v(xdut.xring.xlast0.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xlast0.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xlast0.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xlast0.a_466_413#)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xlast1.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xlast1.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xlast1.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xlast1.a_466_413#)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xwas.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xwas.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xwas.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xwas.a_466_413#)={(1-ramp)*vdd*(1-(0))}
.ic v(xdut.xring.xload.a_891_413#)={(1-ramp)*vdd*(0)} v(xdut.xring.xload.a_1059_315#)={(1-ramp)*vdd*(1-(0))} v(xdut.xring.xload.a_634_159#)={(1-ramp)*vdd*(0)} v(xdut.xring.xload.a_466_413#)={(1-ramp)*vdd*(1-(0))}
* mode sampling, agreement and register
.ic v(xdut.xmode.xdiv4s.a_891_413#)={(1-ramp)*vdd*((1-mode0)*(1-mode1))} v(xdut.xmode.xdiv4s.a_1059_315#)={(1-ramp)*vdd*(1-((1-mode0)*(1-mode1)))} v(xdut.xmode.xdiv4s.a_634_159#)={(1-ramp)*vdd*((1-mode0)*(1-mode1))} v(xdut.xmode.xdiv4s.a_466_413#)={(1-ramp)*vdd*(1-((1-mode0)*(1-mode1)))}
.ic v(xdut.xmode.xups.a_891_413#)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xups.a_1059_315#)={(1-ramp)*vdd*(1-(mode0))} v(xdut.xmode.xups.a_634_159#)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xups.a_466_413#)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.xdns.a_891_413#)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xdns.a_1059_315#)={(1-ramp)*vdd*(1-(mode1))} v(xdut.xmode.xdns.a_634_159#)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xdns.a_466_413#)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.xmode.xlast0.a_891_413#)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xlast0.a_1059_315#)={(1-ramp)*vdd*(1-(mode0))} v(xdut.xmode.xlast0.a_634_159#)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xlast0.a_466_413#)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.xlast1.a_891_413#)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xlast1.a_1059_315#)={(1-ramp)*vdd*(1-(mode1))} v(xdut.xmode.xlast1.a_634_159#)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xlast1.a_466_413#)={(1-ramp)*vdd*(1-(mode1))}
.ic v(xdut.xmode.xmode0.a_1150_159#)={(1-ramp)*vdd*(mode0)} v(xdut.xmode.xmode0.a_1591_413#)={(1-ramp)*vdd*(1-(mode0))} v(xdut.xmode.xmode0.a_986_413#)={(1-ramp)*vdd*(1-(mode0))}
.ic v(xdut.xmode.xmode1.a_1150_159#)={(1-ramp)*vdd*(mode1)} v(xdut.xmode.xmode1.a_1591_413#)={(1-ramp)*vdd*(1-(mode1))} v(xdut.xmode.xmode1.a_986_413#)={(1-ramp)*vdd*(1-(mode1))}
