AWAROT count bench
* ---------------------------------------------------------------------------
* count.sp            whole-macro edge count across mode changes
* ---------------------------------------------------------------------------

.include spice/awarot.spice
.include benches/fixture.spice
.include benches/state.spice

.options klu bypass=1

.param fin=1.6e9
.param ramp=0 tramp=10p stuck=0
.param tedge=25p
.param latency=3 settle=8
.param tc1=1u tc2=2u tc3=3u

* initial state: R0 selected, /4
.param rb0=1 rb1=0 rb2=0 rb3=0 rb4=0 rb5=0 rb6=0 rb7=0 mode0=0 mode1=0

* /4 (DIV4), then /4.5 (UP), then /3.5 (DN, direct from UP), then /4 (DIV4)
* for 64 periods each, the last /4 for 12, which still shows its change
vdiv4 div4_src 0 pwl(0 {vdd} {tc1-tedge} {vdd} {tc1+tedge} 0 {tc3-tedge} 0 {tc3+tedge} {vdd})
vup up_src 0 pwl(0 0 {tc1-tedge} 0 {tc1+tedge} {vdd} {tc2-tedge} {vdd} {tc2+tedge} 0)
vdn dn_src 0 pwl(0 0 {tc2-tedge} 0 {tc2+tedge} {vdd} {tc3-tedge} {vdd} {tc3+tedge} 0)

.csparam tin={1/fin}
.csparam vhalf={vdd/2}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam lat={latency}
.csparam nsettle={settle}

.control
save v(out) v(xdut.outt)

* Short first run: the anchor edge and the OUT to OUTT offset place the changes.
let tpre = (nsettle + 4) * 4 * tin
tran 10p $&tpre 0 100p
meas tran t_anchor when v(out)=$&vhalf rise=9
meas tran t_outt when v(xdut.outt)=$&vhalf rise=9
let lead = t_anchor - t_outt

* Edge n of segment 1 at anchor + (n - 8) 4 T_in
let s1 = 72 - lat
let s2 = 136 - lat
let s3 = 200 - lat
let t72 = t_anchor + 64 * 4 * tin
let t136 = t72 + 64 * 4.5 * tin
let t200 = t136 + 64 * 3.5 * tin
let t264 = t200 + 12 * 4 * tin
let c1 = t_anchor + (s1 - 8) * 4 * tin - 2 * tin
let c2 = t72 + (s2 - 72) * 4.5 * tin - lead - 150e-12
let c3 = t136 + (s3 - 136) * 3.5 * tin - 1.75 * tin
let tstop = t264 + 3 * tin
alterparam tc1 = $&c1
alterparam tc2 = $&c2
alterparam tc3 = $&c3

* let vectors die with their plot, so the plan is kept in variables
set plan_changes = "$&c1 $&c2 $&c3"
set plan_tstop = "$&tstop"
reset

save v(out) v(xdut.outt)
+ v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7)
+ v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7)
+ v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7)
+ v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
tran 10p $plan_tstop 0 100p

echo "fin $&fin_hz" > count_plan.txt
echo "vdd $&vdd_v" >> count_plan.txt
echo "modes 4 4.5 3.5 4" >> count_plan.txt
echo "changes $plan_changes" >> count_plan.txt
echo "near 0 1 0" >> count_plan.txt
echo "latency $&lat" >> count_plan.txt
echo "settle $&nsettle" >> count_plan.txt

set wr_singlescale
set wr_vecnames
let out = v(out)
let outt = v(xdut.outt)
let p0 = v(xdut.xcore.p0)
let p1 = v(xdut.xcore.p1)
let p2 = v(xdut.xcore.p2)
let p3 = v(xdut.xcore.p3)
let p4 = v(xdut.xcore.p4)
let p5 = v(xdut.xcore.p5)
let p6 = v(xdut.xcore.p6)
let p7 = v(xdut.xcore.p7)
let s0 = v(xdut.s0)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let s3 = v(xdut.s3)
let s4 = v(xdut.s4)
let s5 = v(xdut.s5)
let s6 = v(xdut.s6)
let s7 = v(xdut.s7)
let r0 = v(xdut.r0)
let r1 = v(xdut.r1)
let r2 = v(xdut.r2)
let r3 = v(xdut.r3)
let r4 = v(xdut.r4)
let r5 = v(xdut.r5)
let r6 = v(xdut.r6)
let r7 = v(xdut.r7)
let q0 = v(xdut.q0)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let q3 = v(xdut.q3)
let q4 = v(xdut.q4)
let q5 = v(xdut.q5)
let q6 = v(xdut.q6)
let q7 = v(xdut.q7)
wrdata count.txt out outt p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7 r0 r1 r2 r3 r4 r5 r6 r7 q0 q1 q2 q3 q4 q5 q6 q7
.endc
.end
