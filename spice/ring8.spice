* ---------------------------------------------------------------------------
* ring8.spice         one-hot select ring with repair and watchdog
* ---------------------------------------------------------------------------

.subckt ring8 OUTT Q0 SHIFT DIR R0 R1 R2 R3 R4 R5 R6 R7 VDD VSS

* ---------------------------------------------------------------------------
* Shift controls
* ---------------------------------------------------------------------------
xhold   SHIFT           VSS VSS VDD VDD hold       sky130_fd_sc_hd__inv_1
xup     SHIFT DIR       VSS VSS VDD VDD up         sky130_fd_sc_hd__and2_1
xdown   DIR   SHIFT     VSS VSS VDD VDD down       sky130_fd_sc_hd__nor2b_1

* ---------------------------------------------------------------------------
* Next state, with the repair forcing R0 whatever SHIFT is
* ---------------------------------------------------------------------------
xnext0  hold R0 up R7 down R1  VSS VSS VDD VDD next_b0  sky130_fd_sc_hd__a222oi_1
xnext1  hold R1 up R0 down R2  VSS VSS VDD VDD next_b1  sky130_fd_sc_hd__a222oi_1
xnext2  hold R2 up R1 down R3  VSS VSS VDD VDD next_b2  sky130_fd_sc_hd__a222oi_1
xnext3  hold R3 up R2 down R4  VSS VSS VDD VDD next_b3  sky130_fd_sc_hd__a222oi_1
xnext4  hold R4 up R3 down R5  VSS VSS VDD VDD next_b4  sky130_fd_sc_hd__a222oi_1
xnext5  hold R5 up R4 down R6  VSS VSS VDD VDD next_b5  sky130_fd_sc_hd__a222oi_1
xnext6  hold R6 up R5 down R7  VSS VSS VDD VDD next_b6  sky130_fd_sc_hd__a222oi_1
xnext7  hold R7 up R6 down R0  VSS VSS VDD VDD next_b7  sky130_fd_sc_hd__a222oi_1

xforce0 next_b0 bad_b   VSS VSS VDD VDD d0_b       sky130_fd_sc_hd__and2_1
xforce1 next_b1 bad     VSS VSS VDD VDD d1         sky130_fd_sc_hd__nor2_1
xforce2 next_b2 bad     VSS VSS VDD VDD d2         sky130_fd_sc_hd__nor2_1
xforce3 next_b3 bad     VSS VSS VDD VDD d3         sky130_fd_sc_hd__nor2_1
xforce4 next_b4 bad     VSS VSS VDD VDD d4         sky130_fd_sc_hd__nor2_1
xforce5 next_b5 bad     VSS VSS VDD VDD d5         sky130_fd_sc_hd__nor2_1
xforce6 next_b6 bad     VSS VSS VDD VDD d6         sky130_fd_sc_hd__nor2_1
xforce7 next_b7 bad     VSS VSS VDD VDD d7         sky130_fd_sc_hd__nor2_1

* ---------------------------------------------------------------------------
* Ring flops on OUTT, set to R0 by the watchdog
* ---------------------------------------------------------------------------
* Bit 0 is stored inverted in a reset flop, because the kit's set flop is
* 0.2 ns slower to rise at ss.
xbit0   OUTT d0_b load_b  VSS VSS VDD VDD r0_b     sky130_fd_sc_hd__dfrtp_1
xout0   r0_b            VSS VSS VDD VDD R0         sky130_fd_sc_hd__inv_1
xbit1   OUTT d1 load_b  VSS VSS VDD VDD R1         sky130_fd_sc_hd__dfrtp_1
xbit2   OUTT d2 load_b  VSS VSS VDD VDD R2         sky130_fd_sc_hd__dfrtp_1
xbit3   OUTT d3 load_b  VSS VSS VDD VDD R3         sky130_fd_sc_hd__dfrtp_1
xbit4   OUTT d4 load_b  VSS VSS VDD VDD R4         sky130_fd_sc_hd__dfrtp_1
xbit5   OUTT d5 load_b  VSS VSS VDD VDD R5         sky130_fd_sc_hd__dfrtp_1
xbit6   OUTT d6 load_b  VSS VSS VDD VDD R6         sky130_fd_sc_hd__dfrtp_1
xbit7   OUTT d7 load_b  VSS VSS VDD VDD R7         sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------------------
* One-hot check
* ---------------------------------------------------------------------------
xnone0  R0 R1           VSS VSS VDD VDD none0      sky130_fd_sc_hd__nor2_1
xnone1  R2 R3           VSS VSS VDD VDD none1      sky130_fd_sc_hd__nor2_1
xnone2  R4 R5           VSS VSS VDD VDD none2      sky130_fd_sc_hd__nor2_1
xnone3  R6 R7           VSS VSS VDD VDD none3      sky130_fd_sc_hd__nor2_1
xboth0  R0 R1           VSS VSS VDD VDD both_b0    sky130_fd_sc_hd__nand2_1
xboth1  R2 R3           VSS VSS VDD VDD both_b1    sky130_fd_sc_hd__nand2_1
xboth2  R4 R5           VSS VSS VDD VDD both_b2    sky130_fd_sc_hd__nand2_1
xboth3  R6 R7           VSS VSS VDD VDD both_b3    sky130_fd_sc_hd__nand2_1

xany0   none0 none1     VSS VSS VDD VDD any0       sky130_fd_sc_hd__nand2_1
xany1   none2 none3     VSS VSS VDD VDD any1       sky130_fd_sc_hd__nand2_1
xmany0  none0 none1 both_b0 both_b1  VSS VSS VDD VDD many0  sky130_fd_sc_hd__o211ai_1
xmany1  none2 none3 both_b2 both_b3  VSS VSS VDD VDD many1  sky130_fd_sc_hd__o211ai_1

xsame   any0 any1       VSS VSS VDD VDD same       sky130_fd_sc_hd__xnor2_1
xright  same many0 many1  VSS VSS VDD VDD right    sky130_fd_sc_hd__nor3_1

* Taken while OUTT is high and held from its falling edge, when the ring has
* settled, because the check glitches on every legal shift.
xcheck  right OUTT      VSS VSS VDD VDD bad_b bad  sky130_fd_sc_hd__dlxbp_1

* ---------------------------------------------------------------------------
* Watchdog in the Q0 domain
* ---------------------------------------------------------------------------
xq0b    Q0              VSS VSS VDD VDD q0_b       sky130_fd_sc_hd__inv_1
xq0d    q0_b            VSS VSS VDD VDD q0_d       sky130_fd_sc_hd__inv_2

* Gray count of OUTT edges, so a sample that lands on a change is never
* mistaken for a quiet period.
xcount0 OUTT count1_b   VSS VSS VDD VDD count0     sky130_fd_sc_hd__dfxtp_1
xcount1 OUTT count0     VSS VSS VDD VDD count1     sky130_fd_sc_hd__dfxtp_1
xcountb count1          VSS VSS VDD VDD count1_b   sky130_fd_sc_hd__inv_1

xseen0  q0_d count0     VSS VSS VDD VDD seen0      sky130_fd_sc_hd__dfxtp_1
xseen1  q0_d count1     VSS VSS VDD VDD seen1      sky130_fd_sc_hd__dfxtp_1
xlast0  q0_d seen0      VSS VSS VDD VDD last0      sky130_fd_sc_hd__dfxtp_1
xlast1  q0_d seen1      VSS VSS VDD VDD last1      sky130_fd_sc_hd__dfxtp_1
xeq0    seen0 last0     VSS VSS VDD VDD equal0     sky130_fd_sc_hd__xnor2_1
xeq1    seen1 last1     VSS VSS VDD VDD equal1     sky130_fd_sc_hd__xnor2_1
xquiet  equal0 equal1   VSS VSS VDD VDD quiet      sky130_fd_sc_hd__and2_1
xwas    q0_d quiet      VSS VSS VDD VDD was_quiet  sky130_fd_sc_hd__dfxtp_1
xfire   quiet was_quiet VSS VSS VDD VDD fire       sky130_fd_sc_hd__and2_1

* Load on the falling edge of Q0. With R0 selected, OUTT rises near the
* rising edge of Q0, so the release lands half a Q0 period from any OUTT edge.
xload   q0_b fire       VSS VSS VDD VDD load load_b  sky130_fd_sc_hd__dfxbp_1

.ends ring8
