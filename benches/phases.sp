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

.include benches/held_select.spice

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
