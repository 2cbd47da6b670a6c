AWAROT escape bench
* ---------------------------------------------------------------------------
* escape.sp           divider started off its cycle, selection held
* ---------------------------------------------------------------------------

.include spice/inbuf.spice
.include spice/div4.spice
.include spice/mux8.spice
.include spice/outbuf.spice
.include spice/core.spice

.param fin=1.6e9
.param start=0
.param phase=0
.param periods=12

.options klu bypass=1

* ---------------------------------------------------------------------------
* Start classes
* ---------------------------------------------------------------------------

* start  word at D0 D2 D0B D2B
*   0    1 1 1 1   static, high pairs on the CK latches
*   1    0 0 0 0   static, high pairs on the CKB latches
*   2    0 1 0 1   phases at 2 T_in
*   3    0 0 0 1   two latches equal, phases at 4 T_in
*   4    0 1 1 1   two latches equal, phases at 4 T_in
* D1B, D3B, D1 and D3 start as the inverse of D0, D2, D0B and D2B.
.param word_a={start == 0 ? 1 : 0}
.param word_b={(start == 0 || start == 2 || start == 4) ? 1 : 0}
.param word_c={(start == 0 || start == 4) ? 1 : 0}
.param word_d={start == 1 ? 0 : 1}

* Each Dk starts 0.1 mV above its DkB, because a transient has no noise to
* break an exactly equal pair.
.param split=0.1m

* ---------------------------------------------------------------------------
* Supply and clock source
* ---------------------------------------------------------------------------

vdd vdd 0 {vdd}

* DCO stand-in: sine of 1.0 Vpp per side about 0.9 V, 50 ohm per side. INP
* starts at its negative peak, with CKB high, so the CK latches hold the
* start word until CK first rises a quarter period later.
vinp inp_src 0 sin(0.9 0.5 {fin} 0 0 270)
vinn inn_src 0 sin(0.9 0.5 {fin} 0 0 90)
rinp inp_src inp 50
rinn inn_src inn 50

* ---------------------------------------------------------------------------
* Input buffer and core
* ---------------------------------------------------------------------------

xinbuf inp inn ck ckb vdd 0 inbuf
xcore ck ckb s0 s1 s2 s3 s4 s5 s6 s7 s0b s1b s2b s3b s4b s5b s6b s7b
+ q0 q1 q2 q3 q4 q5 q6 q7 out outt vdd 0 core

* ---------------------------------------------------------------------------
* Selection held at one phase
* ---------------------------------------------------------------------------

.include benches/held_select.spice

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

cload out 0 50f
* ring and mode flip-flop clocks with their wire
coutt outt 0 40f

* ---------------------------------------------------------------------------
* Start state
* ---------------------------------------------------------------------------

.ic v(xcore.d0)={word_a*vdd+split/2}     v(xcore.d0b)={word_c*vdd-split/2}
.ic v(xcore.d1)={(1-word_c)*vdd+split/2} v(xcore.d1b)={(1-word_a)*vdd-split/2}
.ic v(xcore.d2)={word_b*vdd+split/2}     v(xcore.d2b)={word_d*vdd-split/2}
.ic v(xcore.d3)={(1-word_d)*vdd+split/2} v(xcore.d3b)={(1-word_b)*vdd-split/2}

* The retimers start holding the selection, which a stopped tap never clocks.
.ic v(xflop0.master)={phase == 0 ? vdd : 0} v(s0)={phase == 0 ? vdd : 0} v(s0b)={phase == 0 ? 0 : vdd}
.ic v(xflop1.master)={phase == 1 ? vdd : 0} v(s1)={phase == 1 ? vdd : 0} v(s1b)={phase == 1 ? 0 : vdd}
.ic v(xflop2.master)={phase == 2 ? vdd : 0} v(s2)={phase == 2 ? vdd : 0} v(s2b)={phase == 2 ? 0 : vdd}
.ic v(xflop3.master)={phase == 3 ? vdd : 0} v(s3)={phase == 3 ? vdd : 0} v(s3b)={phase == 3 ? 0 : vdd}
.ic v(xflop4.master)={phase == 4 ? vdd : 0} v(s4)={phase == 4 ? vdd : 0} v(s4b)={phase == 4 ? 0 : vdd}
.ic v(xflop5.master)={phase == 5 ? vdd : 0} v(s5)={phase == 5 ? vdd : 0} v(s5b)={phase == 5 ? 0 : vdd}
.ic v(xflop6.master)={phase == 6 ? vdd : 0} v(s6)={phase == 6 ? vdd : 0} v(s6b)={phase == 6 ? 0 : vdd}
.ic v(xflop7.master)={phase == 7 ? vdd : 0} v(s7)={phase == 7 ? vdd : 0} v(s7b)={phase == 7 ? 0 : vdd}

.csparam tin={1/fin}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam start_v={start}
.csparam split_v={split}
.csparam nperiods={periods}

.control
let tstop = 4 * nperiods * tin
save v(ck) v(ckb) v(xcore.d0) v(xcore.d0b) v(xcore.d1) v(xcore.d1b) v(xcore.d2) v(xcore.d2b) v(xcore.d3) v(xcore.d3b)
tran 2p $&tstop 0 20p

echo "fin $&fin_hz" > escape_plan.txt
echo "vdd $&vdd_v" >> escape_plan.txt
echo "start $&start_v" >> escape_plan.txt
echo "split $&split_v" >> escape_plan.txt
echo "tstop $&tstop" >> escape_plan.txt

set wr_singlescale
set wr_vecnames
* enough digits to show the 0.1 mV split at t = 0
set numdgt=10
let ck = v(ck)
let ckb = v(ckb)
let d0 = v(xcore.d0)
let d0b = v(xcore.d0b)
let d1 = v(xcore.d1)
let d1b = v(xcore.d1b)
let d2 = v(xcore.d2)
let d2b = v(xcore.d2b)
let d3 = v(xcore.d3)
let d3b = v(xcore.d3b)
wrdata escape.txt ck ckb d0 d0b d1 d1b d2 d2b d3 d3b
rusage all
.endc
.end
