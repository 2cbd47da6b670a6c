AWAROT supply ledger bench
* ---------------------------------------------------------------------------
* ledger.sp           supply current of each block in rotation
* ---------------------------------------------------------------------------

.include spice/inbuf.spice
.include spice/div4.spice
.include spice/mux8.spice
.include spice/outbuf.spice
.include spice/core.spice
.include spice/retime8.spice
.include spice/ring8.spice
.include spice/modectl.spice
.include benches/state.spice

.options klu bypass=1

.param fin=1.6e9 ratio=4.5
.param ramp=0 tramp=10p stuck=0
.param settle=3 cycles=1
.param rb0=1 rb1=0 rb2=0 rb3=0 rb4=0 rb5=0 rb6=0 rb7=0
.param mode0={ratio > 4 ? 1 : 0} mode1={ratio < 4 ? 1 : 0}

* ---------------------------------------------------------------------------
* The macro's top level with one supply a block
* ---------------------------------------------------------------------------

* Instances, feeds and wire loads as in spice/awarot.spice. The state
* include reaches them through xdut by the same names.
.subckt ledger INP INN DIV4 UP DN OUT VRX VCLK VCORE VRET VRING VMODE VFEED VSS
xreceiver INP INN A B VRX VSS receiver
xdriver   A CK  VCLK VSS clock_driver
xdriverb  B CKB VCLK VSS clock_driver
xcore CK CKB S0 S1 S2 S3 S4 S5 S6 S7 S0B S1B S2B S3B S4B S5B S6B S7B
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OUT OUTT VCORE VSS core
xretime R0 R1 R2 R3 R4 R5 R6 R7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ S0 S1 S2 S3 S4 S5 S6 S7 S0B S1B S2B S3B S4B S5B S6B S7B VRET VSS retime8
xring OUTT Q0 SHIFT DIR R0 R1 R2 R3 R4 R5 R6 R7 VRING VSS ring8
xmode DIV4 UP DN OUTT SHIFT DIR MODE0 MODE1 VMODE VSS modectl
xtq0a   Q0    q0_n    VFEED VSS inv
xtq0b   q0_n  TQ0     VFEED VSS inv_drive
xtouta  OUTT  outt_n  VFEED VSS inv
xtoutb  outt_n TOUTT  VFEED VSS inv_drive
xtm0a   MODE0 mode0_n VFEED VSS inv
xtm0b   mode0_n TMODE0 VFEED VSS inv_drive
xtm1a   MODE1 mode1_n VFEED VSS inv
xtm1b   mode1_n TMODE1 VFEED VSS inv_drive
ctq0    TQ0    VSS 7.69f
ctoutt  TOUTT  VSS 11.69f
ctm0    TMODE0 VSS 2.83f
ctm1    TMODE1 VSS 3.01f
cwr0 R0 VSS 6f
cwr1 R1 VSS 6f
cwr2 R2 VSS 6f
cwr3 R3 VSS 6f
cwr4 R4 VSS 6f
cwr5 R5 VSS 6f
cwr6 R6 VSS 6f
cwr7 R7 VSS 6f
cwoutt OUTT VSS 10f
cwshift SHIFT VSS 8f
cwdir DIR VSS 8f
.ends ledger

* ---------------------------------------------------------------------------
* Supplies, clock source and pins
* ---------------------------------------------------------------------------

vrx   vrx   0 {vdd}
vclk  vclk  0 {vdd}
vcore vcore 0 {vdd}
vret  vret  0 {vdd}
vring vring 0 {vdd}
vmode vmode 0 {vdd}
vfeed vfeed 0 {vdd}

vinp inp_src 0 sin(0.9 0.5 {fin} 0 0 0)
vinn inn_src 0 sin(0.9 0.5 {fin} 0 0 180)
rinp inp_src inp 50
rinn inn_src inn 50

vdiv4 div4_src 0 0
vup up_src 0 {ratio > 4 ? vdd : 0}
vdn dn_src 0 {ratio < 4 ? vdd : 0}
rdiv4 div4_src div4 50
rup up_src up 50
rdn dn_src dn 50

cload out 0 50f

xdut inp inn div4 up dn out vrx vclk vcore vret vring vmode vfeed 0 ledger

.csparam tin={1/fin}
.csparam fin_hz={fin}
.csparam vdd_v={vdd}
.csparam ratio_v={ratio}
.csparam nsettle={settle}
.csparam ncycles={cycles}

.control
let tstop = (nsettle + 8 * ncycles + 2) * ratio_v * tin
save v(out) i(vrx) i(vclk) i(vcore) i(vret) i(vring) i(vmode) i(vfeed)
tran 2p $&tstop 0 10p

echo "fin $&fin_hz" > ledger_plan.txt
echo "vdd $&vdd_v" >> ledger_plan.txt
echo "ratio $&ratio_v" >> ledger_plan.txt
echo "settle $&nsettle" >> ledger_plan.txt
echo "cycles $&ncycles" >> ledger_plan.txt

set wr_singlescale
set wr_vecnames
let out = v(out)
wrdata ledger.txt out i(vrx) i(vclk) i(vcore) i(vret) i(vring) i(vmode) i(vfeed)
.endc
.end
