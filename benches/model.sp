AWAROT model bench
* ---------------------------------------------------------------------------
* model.sp            held phases and rotation of the macro, one draw
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include blocks.spice
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/state.spice

.options klu bypass=1

.param fin=@FIN@ ratio=4 start=0
.param ramp=0 tramp=10p stuck=0
.param settle=3 cycles=1 held_settle=3 held_periods=2

* ring started at R(start), mode already taken
.param rb0={start == 0 ? 1 : 0} rb1={start == 1 ? 1 : 0} rb2={start == 2 ? 1 : 0} rb3={start == 3 ? 1 : 0}
.param rb4={start == 4 ? 1 : 0} rb5={start == 5 ? 1 : 0} rb6={start == 6 ? 1 : 0} rb7={start == 7 ? 1 : 0}
.param mode0={ratio > 4.25 ? 1 : 0} mode1={ratio < 3.75 ? 1 : 0}

* DIV4 for /4, UP for /4.5, DN for /3.5, held from the start
vdiv4 div4_src 0 {mode0 + mode1 == 0 ? vdd : 0}
vup up_src 0 {mode0 == 1 ? vdd : 0}
vdn dn_src 0 {mode1 == 1 ? vdd : 0}

.csparam tin={1/fin}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam nsettle={settle}
.csparam ncycles={cycles}
.csparam nheld_settle={held_settle}
.csparam nheld_periods={held_periods}

.control
set wr_singlescale
set wr_vecnames
save v(out)

let tjudge = nheld_settle * tin
let theld = (nheld_settle + 4 * nheld_periods + 1) * tin
echo "fin $&fin_hz" > model_plan.txt
echo "vdd $&vdd_v" >> model_plan.txt
echo "tjudge $&tjudge" >> model_plan.txt
echo "settle $&nsettle" >> model_plan.txt
echo "cycles $&ncycles" >> model_plan.txt

* selection held at each phase in /4
foreach k 0 1 2 3 4 5 6 7
  alterparam start = $k
  reset
  tran 2p $&theld 0 10p
  let out = v(out)
  wrdata held_{$k}.txt out
end

* rotation from R0, about one period past the last judged edge
alterparam start = 0
alterparam ratio = 3.5
reset
let trotation = (nsettle + 8 * ncycles + 2) * 3.5 * tin
tran 2p $&trotation 0 10p
let out = v(out)
wrdata rotation_3p5.txt out

alterparam ratio = 4.5
reset
let trotation = (nsettle + 8 * ncycles + 2) * 4.5 * tin
tran 2p $&trotation 0 10p
let out = v(out)
wrdata rotation_4p5.txt out
.endc
.end
