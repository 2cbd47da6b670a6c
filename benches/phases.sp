AWAROT phases bench
* ---------------------------------------------------------------------------
* phases.sp           per-phase delays of inbuf and core, selection held
* ---------------------------------------------------------------------------

.include spice/inbuf.spice
.include spice/div4.spice
.include spice/mux8.spice
.include spice/outbuf.spice
.include spice/core.spice

.param fin=1.6e9
.param phase=0
.param settle=8 periods=2

.options klu bypass=1

* ---------------------------------------------------------------------------
* Supply and clock source
* ---------------------------------------------------------------------------

vdd vdd 0 {vdd}

* DCO stand-in: sine of 1.0 Vpp per side about 0.9 V, 50 ohm per side
vinp inp_src 0 sin(0.9 0.5 {fin} 0 0 0)
vinn inn_src 0 sin(0.9 0.5 {fin} 0 0 180)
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

vheld0 held0_src 0 {phase == 0 ? vdd : 0}
vheld1 held1_src 0 {phase == 1 ? vdd : 0}
vheld2 held2_src 0 {phase == 2 ? vdd : 0}
vheld3 held3_src 0 {phase == 3 ? vdd : 0}
vheld4 held4_src 0 {phase == 4 ? vdd : 0}
vheld5 held5_src 0 {phase == 5 ? vdd : 0}
vheld6 held6_src 0 {phase == 6 ? vdd : 0}
vheld7 held7_src 0 {phase == 7 ? vdd : 0}
rheld0 held0_src held0 50
rheld1 held1_src held1 50
rheld2 held2_src held2 50
rheld3 held3_src held3 50
rheld4 held4_src held4 50
rheld5 held5_src held5 50
rheld6 held6_src held6 50
rheld7 held7_src held7 50

* Each select is held by its own retimer, fed a bench level on D and clocked
* by its tap as in the macro, so the taps carry their real load.
xflop0 held0 q5 s0 s0b vdd 0 retimer
xflop1 held1 q6 s1 s1b vdd 0 retimer
xflop2 held2 q7 s2 s2b vdd 0 retimer
xflop3 held3 q0 s3 s3b vdd 0 retimer
xflop4 held4 q1 s4 s4b vdd 0 retimer
xflop5 held5 q2 s5 s5b vdd 0 retimer
xflop6 held6 q3 s6 s6b vdd 0 retimer
xflop7 held7 q4 s7 s7b vdd 0 retimer

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

cload out 0 50f
* ring and mode flip-flop clocks with their wire
coutt outt 0 40f

.csparam tin={1/fin}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam nsettle={settle}
.csparam nperiods={periods}

.control
let tstop = (nsettle + 4 * nperiods + 1) * tin
let tjudge = nsettle * tin
save v(out)
set wr_singlescale
set wr_vecnames

echo "fin $&fin_hz" > phases_plan.txt
echo "vdd $&vdd_v" >> phases_plan.txt
echo "tjudge $&tjudge" >> phases_plan.txt

* one run per held phase, same mismatch draw
foreach k 0 1 2 3 4 5 6 7
  alterparam phase = $k
  reset
  tran 1p $&tstop 0 5p
  let out = v(out)
  wrdata phases_{$k}.txt out
end
.endc
.end
