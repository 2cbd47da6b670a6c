AWAROT rotation bench
* ---------------------------------------------------------------------------
* rotation.sp         steady /3.5 or /4.5 rotation, edges and supply
* ---------------------------------------------------------------------------

.include spice/awarot.spice
.include benches/fixture.spice
.include benches/state.spice

.options klu bypass=1

.param fin=1.6e9 ratio=4.5
.param ramp=0 tramp=10p stuck=0
.param settle=3 cycles=1

* initial state: R0 selected, mode already taken
.param rb0=1 rb1=0 rb2=0 rb3=0 rb4=0 rb5=0 rb6=0 rb7=0
.param mode0={ratio > 4 ? 1 : 0} mode1={ratio < 4 ? 1 : 0}

* UP for /4.5, DN for /3.5, held from the start
vdiv4 div4_src 0 0
vup up_src 0 {ratio > 4 ? vdd : 0}
vdn dn_src 0 {ratio < 4 ? vdd : 0}

.csparam tin={1/fin}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam ratio_v={ratio}
.csparam nsettle={settle}
.csparam ncycles={cycles}

.control
* about one period past the last judged edge, which comes about one period
* after the start
let tstop = (nsettle + 8 * ncycles + 2) * ratio_v * tin
save v(out) i(vdd)
tran 2p $&tstop 0 10p

echo "fin $&fin_hz" > spur_plan.txt
echo "vdd $&vdd_v" >> spur_plan.txt
echo "ratio $&ratio_v" >> spur_plan.txt
echo "settle $&nsettle" >> spur_plan.txt
echo "cycles $&ncycles" >> spur_plan.txt
shell cp spur_plan.txt power_plan.txt

set wr_singlescale
set wr_vecnames
let out = v(out)
wrdata spur.txt out
wrdata power.txt out i(vdd)
.endc
.end
