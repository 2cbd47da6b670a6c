noise: output noise floor of the multiplexer and buffer path (estimate)

* ---------------------------------------------------------------------------
* noise.sp            noise floor estimate of the output path, drawn core
* ---------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the floor is an estimate. Each
* stage of the path from a divider latch to OUT is held at its switching
* threshold inside a copy of the core for .op and .noise, and its noise is
* turned into timing noise over the slew of a real edge of the same core
* (noise_post.py). Under sign-off the core is the extracted layout, so every
* stage carries its drawn wiring: P0, X and the buffer's inner node.
*
* stage 1  phase driver of latch 0 and pass gate 0 onto X, D0B forced
* stage 2  first inverter of the output buffer onto its inner node, X forced
* stage 3  last inverter onto OUT, the inner node forced

.include spice/inbuf.spice
.include spice/core.spice

.param fin=1.6e9
.csparam fout={fin/4.5}
.csparam supply={vdd}
.csparam tin={1/fin}

* KLU breaks .noise
.options sparse

vdd vdd 0 {vdd}

* retimer clock input, the load of each tap in the macro
.subckt clock_load A VDD VSS
xp y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_load

* taps and outputs loaded as in the macro
.subckt loads Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OUT OUTT VDD VSS
xl0 Q0 VDD VSS clock_load
xl1 Q1 VDD VSS clock_load
xl2 Q2 VDD VSS clock_load
xl3 Q3 VDD VSS clock_load
xl4 Q4 VDD VSS clock_load
xl5 Q5 VDD VSS clock_load
xl6 Q6 VDD VSS clock_load
xl7 Q7 VDD VSS clock_load
cout  OUT  VSS 50f
coutt OUTT VSS 40f
.ends loads

* ---------------------------------------------------------------------------
* Edge for the slews: the input buffer and the core dividing by 4
* ---------------------------------------------------------------------------

* The DC values hold CK still for the thresholds and .noise.
vinp inp_src 0 dc 1.4 sin(0.9 0.5 {fin} 0 0 0)
vinn inn_src 0 dc 0.4 sin(0.9 0.5 {fin} 0 0 180)
rinp inp_src inp 50
rinn inn_src inn 50
xinbuf inp inn ck ckb vdd 0 inbuf
xedge ck ckb vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ q0_e q1_e q2_e q3_e q4_e q5_e q6_e q7_e out_e outt_e vdd 0 core
xloads_e q0_e q1_e q2_e q3_e q4_e q5_e q6_e q7_e out_e outt_e vdd 0 loads
* latches 0 and 1 high, 2 and 3 low, so the divider starts in step
.ic v(xedge.d0)={vdd} v(xedge.d0b)=0 v(xedge.d1)={vdd} v(xedge.d1b)=0
.ic v(xedge.d2)=0 v(xedge.d2b)={vdd} v(xedge.d3)=0 v(xedge.d3b)={vdd}

* ---------------------------------------------------------------------------
* Stages at threshold, clocks held with the tails of latch 0 off
* ---------------------------------------------------------------------------

vd1 d1a 0 dc 0 ac 1
e1 d1 d1a xstage1.x 0 1
xstage1 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ q0_1 q1_1 q2_1 q3_1 q4_1 q5_1 q6_1 q7_1 out_1 outt_1 vdd 0 core
xloads_1 q0_1 q1_1 q2_1 q3_1 q4_1 q5_1 q6_1 q7_1 out_1 outt_1 vdd 0 loads
vf1 xstage1.d0b d1 0

vx2 x2a 0 dc 0 ac 1
e2 x2 x2a xstage2.xoutbuf.xoutput.mid 0 1
xstage2 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ q0_2 q1_2 q2_2 q3_2 q4_2 q5_2 q6_2 q7_2 out_2 outt_2 vdd 0 core
xloads_2 q0_2 q1_2 q2_2 q3_2 q4_2 q5_2 q6_2 q7_2 out_2 outt_2 vdd 0 loads
vf2 xstage2.x x2 0

vm3 m3a 0 dc 0 ac 1
e3 m3 m3a out_3 0 1
xstage3 0 vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+ q0_3 q1_3 q2_3 q3_3 q4_3 q5_3 q6_3 q7_3 out_3 outt_3 vdd 0 core
xloads_3 q0_3 q1_3 q2_3 q3_3 q4_3 q5_3 q6_3 q7_3 out_3 outt_3 vdd 0 loads
vf3 xstage3.xoutbuf.xoutput.mid m3 0

* Every copy's divider starts its operating point in the .ic state (1.7 V, a
* guess that suits every supply), because a static ring of latches with held
* clocks has more than one.
.nodeset v(xedge.d0)=1.7 v(xedge.d0b)=0
.nodeset v(xedge.d1)=1.7 v(xedge.d1b)=0
.nodeset v(xedge.d2)=0 v(xedge.d2b)=1.7
.nodeset v(xedge.d3)=0 v(xedge.d3b)=1.7
.nodeset v(xstage1.d0)=1.7
.nodeset v(xstage1.d1)=1.7 v(xstage1.d1b)=0
.nodeset v(xstage1.d2)=0 v(xstage1.d2b)=1.7
.nodeset v(xstage1.d3)=0 v(xstage1.d3b)=1.7
.nodeset v(xstage2.d0)=1.7 v(xstage2.d0b)=0
.nodeset v(xstage2.d1)=1.7 v(xstage2.d1b)=0
.nodeset v(xstage2.d2)=0 v(xstage2.d2b)=1.7
.nodeset v(xstage2.d3)=0 v(xstage2.d3b)=1.7
.nodeset v(xstage3.d0)=1.7 v(xstage3.d0b)=0
.nodeset v(xstage3.d1)=1.7 v(xstage3.d1b)=0
.nodeset v(xstage3.d2)=0 v(xstage3.d2b)=1.7
.nodeset v(xstage3.d3)=0 v(xstage3.d3b)=1.7

.control
let half = supply/2
set half = "$&half"
set filetype = ascii

* thresholds: each stage's output fed back onto its input, so that one
* operating point settles all three at Vin = Vout. Threshold sweeps needed
* gmin stepping at most points at ff_cold (-20 C) and took over 30 minutes.
op
let trip1 = v(xstage1.x)
let trip2 = v(xstage2.xoutbuf.xoutput.mid)
let trip3 = v(out_3)
set trip1 = "$&trip1"
set trip2 = "$&trip2"
set trip3 = "$&trip3"

* bias at threshold, loops opened
alter e1 gain = 0
alter e2 gain = 0
alter e3 gain = 0
alter vd1 dc = $trip1
alter vx2 dc = $trip2
alter vm3 dc = $trip3
op
let bias_error = abs(v(xstage1.x) - v(d1)) + abs(v(xstage2.xoutbuf.xoutput.mid) - v(x2)) + abs(v(out_3) - v(m3))
echo "trip1 = $trip1"
echo "trip2 = $trip2"
echo "trip3 = $trip3"
echo "bias_error = $&bias_error"

* slews where the next stage switches, on the first rising edge of X, whose
* slews a run to the second edge matched to all printed digits
save xedge.x xedge.xoutbuf.xoutput.mid out_e
tran 2p 3.3n 0 2p
save all
let rate_x = deriv(v(xedge.x))
let rate_mid = -deriv(v(xedge.xoutbuf.xoutput.mid))
let rate_out = deriv(v(out_e))
meas tran t_x when v(xedge.x)=$trip2 rise=1
meas tran slope_x find rate_x when v(xedge.x)=$trip2 rise=1
meas tran slope_mid find rate_mid when v(xedge.xoutbuf.xoutput.mid)=$trip3 fall=1 from=$&t_x
meas tran slope_out find rate_out when v(out_e)=$half rise=1 from=$&t_x
echo "slope1 = $&slope_x"
echo "slope2 = $&slope_mid"
echo "slope3 = $&slope_out"
echo "fout = $&fout"

* stage noise at threshold, 1 MHz to 100 GHz, for the post script: the
* spectrum, and every device's integrated noise
noise v(xstage1.x) vd1 dec 20 1e6 1e11 1
setplot previous
write noise1_spot.raw frequency onoise_spectrum
setplot next
write noise1_total.raw
noise v(xstage2.xoutbuf.xoutput.mid) vx2 dec 20 1e6 1e11 1
setplot previous
write noise2_spot.raw frequency onoise_spectrum
setplot next
write noise2_total.raw
noise v(out_3) vm3 dec 20 1e6 1e11 1
setplot previous
write noise3_spot.raw frequency onoise_spectrum
setplot next
write noise3_total.raw
.endc
.end
