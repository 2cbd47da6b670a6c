AWAROT startup bench
* ---------------------------------------------------------------------------
* startup.sp          self-start from supply ramps and corrupt ring states
* ---------------------------------------------------------------------------

.include spice/awarot.spice
.include benches/fixture.spice
.include benches/state.spice

.options klu bypass=1

.param fin=1.6e9 start=0
.param tramp=10n

* start: 0 ramp /4, 1 ramp /4.5, 2 all-zero /3.5, 3 all-one /4.5,
* 4 R0+R4 /4, 5 R0+R1 /3.5, 6 R4+R5 /4, 7 divider latches stuck with both
* outputs equal, ring at R0, /4.5
.param ramp={start <= 1 ? 1 : 0}
.param stuck={start == 7 ? 1 : 0}
.param ratio={(start == 1 || start == 3 || start == 7) ? 4.5 : ((start == 2 || start == 5) ? 3.5 : 4)}
.param rb0={(start == 3 || start == 4 || start == 5 || start == 7) ? 1 : 0}
.param rb1={(start == 3 || start == 5) ? 1 : 0}
.param rb2={start == 3 ? 1 : 0}
.param rb3={start == 3 ? 1 : 0}
.param rb4={(start == 3 || start == 4 || start == 6) ? 1 : 0}
.param rb5={(start == 3 || start == 6) ? 1 : 0}
.param rb6={start == 3 ? 1 : 0}
.param rb7={start == 3 ? 1 : 0}
.param mode0={ratio > 4 ? 1 : 0} mode1={ratio < 4 ? 1 : 0}

vdiv4 div4_src 0 pwl(0 0 {tramp} {ratio == 4 ? vdd : 0})
vup up_src 0 pwl(0 0 {tramp} {ratio > 4 ? vdd : 0})
vdn dn_src 0 pwl(0 0 {tramp} {ratio < 4 ? vdd : 0})

.csparam tin={1/fin}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam ratio_v={ratio}
.csparam ramp_v={ramp}
.csparam tramp_v={tramp}
.csparam b0={rb0}
.csparam b1={rb1}
.csparam b2={rb2}
.csparam b3={rb3}
.csparam b4={rb4}
.csparam b5={rb5}
.csparam b6={rb6}
.csparam b7={rb7}

.control
* judged from 10 periods after the supply is up, for 16 periods
let tup = ramp_v * tramp_v
let tjudge = tup + 10 * ratio_v * tin
let tend = tjudge + 17 * ratio_v * tin
let tstop = tend + tin
save v(out) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7)
tran 10p $&tstop 0 100p

echo "fin $&fin_hz" > startup_plan.txt
echo "vdd $&vdd_v" >> startup_plan.txt
echo "ratio $&ratio_v" >> startup_plan.txt
if ramp_v > 0.5
  echo "ring ramp" >> startup_plan.txt
else
  echo "ring $&b0$&b1$&b2$&b3$&b4$&b5$&b6$&b7" >> startup_plan.txt
end
echo "tjudge $&tjudge" >> startup_plan.txt
echo "tend $&tend" >> startup_plan.txt

set wr_singlescale
set wr_vecnames
let out = v(out)
let r0 = v(xdut.r0)
let r1 = v(xdut.r1)
let r2 = v(xdut.r2)
let r3 = v(xdut.r3)
let r4 = v(xdut.r4)
let r5 = v(xdut.r5)
let r6 = v(xdut.r6)
let r7 = v(xdut.r7)
wrdata startup.txt out r0 r1 r2 r3 r4 r5 r6 r7
.endc
.end
