* ---------------------------------------------------------------------------
* awarot.spice        AWAROT top level, eight-phase rotating divider
* ---------------------------------------------------------------------------

.include spice/inbuf.spice
.include spice/div4.spice
.include spice/mux8.spice
.include spice/outbuf.spice
.include spice/core.spice
.include spice/retime8.spice
.include spice/ring8.spice
.include spice/modectl.spice

.subckt awarot INP INN DIV4 UP DN TEST OUT
+ TCNT0 TCNT1 TCNT2 TCNT3 TCNT4 TCNT5 TCNT6 TCNT7 TCNT8 TCNT9 TPASS TDONE VDD VSS

* input buffer
xinbuf INP INN CK CKB VDD VSS inbuf

* drawn core: divide-by-4, taps, multiplexer, output buffer
xcore CK CKB S0 S1 S2 S3 S4 S5 S6 S7 S0B S1B S2B S3B S4B S5B S6B S7B
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OUT OUTT VDD VSS core

* select retiming
xretime R0 R1 R2 R3 R4 R5 R6 R7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ S0 S1 S2 S3 S4 S5 S6 S7 S0B S1B S2B S3B S4B S5B S6B S7B VDD VSS retime8

* ring counter and mode control
xring OUTT Q0 SHIFT DIR R0 R1 R2 R3 R4 R5 R6 R7 VDD VSS ring8
xmode DIV4 UP DN OUTT SHIFT DIR MODE0 MODE1 VDD VSS modectl

* feeds of the test logic
* The test logic (rtl/testmode.sv, placed and routed as a digital block) is
* not simulated here. With TEST low it is held in reset, so the benches load
* its feeds with its routed input pins and leave TCNT, TPASS and TDONE open.
xtq0a   Q0    q0_n    VDD VSS inv
xtq0b   q0_n  TQ0     VDD VSS inv_drive
xtouta  OUTT  outt_n  VDD VSS inv
xtoutb  outt_n TOUTT  VDD VSS inv_drive
xtm0a   MODE0 mode0_n VDD VSS inv
xtm0b   mode0_n TMODE0 VDD VSS inv_drive
xtm1a   MODE1 mode1_n VDD VSS inv
xtm1b   mode1_n TMODE1 VDD VSS inv_drive
* pin and routed wire of the flowed block at its slow corner (flow report)
ctq0    TQ0    VSS 7.69f
ctoutt  TOUTT  VSS 11.69f
ctm0    TMODE0 VSS 2.83f
ctm1    TMODE1 VSS 3.01f
cttest  TEST   VSS 2.89f

* estimated wire loads, feedback side
* ring outputs run about 60 um to the retimers; OUTT and SHIFT/DIR about 100 um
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

.ends awarot
