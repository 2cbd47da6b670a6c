* ---------------------------------------------------------------------------
* ring8.spice         one-hot select ring with repair and watchdog
* ---------------------------------------------------------------------------

.subckt ring8 OUTT Q0 SHIFT DIR R0 R1 R2 R3 R4 R5 R6 R7 VDD VSS

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
xoutt      OUTT outt_b                                             VDD VSS  inv_drive

* ---------------------------------------------------------------------------
* Shift controls, all off while the check has failed
* ---------------------------------------------------------------------------
xshiftb    SHIFT shift_b                                           VDD VSS  inv
xdirb      DIR dir_b                                               VDD VSS  inv
xhold      SHIFT bad hold                                          VDD VSS  nor2
xholdb     hold hold_b                                             VDD VSS  inv
xup        shift_b dir_b bad up                                    VDD VSS  nor3
xupb       up up_b                                                 VDD VSS  inv
xdown      shift_b DIR bad down                                    VDD VSS  nor3
xdownb     down down_b                                             VDD VSS  inv

* ---------------------------------------------------------------------------
* Next state, forced to R0 after a failed check
* ---------------------------------------------------------------------------
* Bit 0 is stored inverted, so its multiplexer takes the inverted bits.
xr7b       R7 r7_b                                                 VDD VSS  inv
xr1b       R1 r1_b                                                 VDD VSS  inv
xnext0     r0_b r7_b r1_b hold hold_b up up_b down down_b bad d0   VDD VSS  mux3
xnext1     R1 R0 R2 hold hold_b up up_b down down_b bad d1         VDD VSS  mux3
xnext2     R2 R1 R3 hold hold_b up up_b down down_b bad d2         VDD VSS  mux3
xnext3     R3 R2 R4 hold hold_b up up_b down down_b bad d3         VDD VSS  mux3
xnext4     R4 R3 R5 hold hold_b up up_b down down_b bad d4         VDD VSS  mux3
xnext5     R5 R4 R6 hold hold_b up up_b down down_b bad d5         VDD VSS  mux3
xnext6     R6 R5 R7 hold hold_b up up_b down down_b bad d6         VDD VSS  mux3
xnext7     R7 R6 R0 hold hold_b up up_b down down_b bad d7         VDD VSS  mux3

* ---------------------------------------------------------------------------
* Ring flip-flops on OUTT, cleared by the watchdog
* ---------------------------------------------------------------------------
xbit0      d0 OUTT outt_b load r0_b bit0_b                         VDD VSS  flop
xr0        r0_b R0                                                 VDD VSS  inv
xbit1      d1 OUTT outt_b load R1 bit1_b                           VDD VSS  flop
xbit2      d2 OUTT outt_b load R2 bit2_b                           VDD VSS  flop
xbit3      d3 OUTT outt_b load R3 bit3_b                           VDD VSS  flop
xbit4      d4 OUTT outt_b load R4 bit4_b                           VDD VSS  flop
xbit5      d5 OUTT outt_b load R5 bit5_b                           VDD VSS  flop
xbit6      d6 OUTT outt_b load R6 bit6_b                           VDD VSS  flop
xbit7      d7 OUTT outt_b load R7 bit7_b                           VDD VSS  flop

* ---------------------------------------------------------------------------
* One-hot check
* ---------------------------------------------------------------------------
xnone0     R0 R1 none0                                             VDD VSS  nor2
xboth0     R0 R1 both0_b                                           VDD VSS  nand2
xnone1     R2 R3 none1                                             VDD VSS  nor2
xboth1     R2 R3 both1_b                                           VDD VSS  nand2
xnone2     R4 R5 none2                                             VDD VSS  nor2
xboth2     R4 R5 both2_b                                           VDD VSS  nand2
xnone3     R6 R7 none3                                             VDD VSS  nor2
xboth3     R6 R7 both3_b                                           VDD VSS  nand2

xany0      none0 none1 any0                                        VDD VSS  nand2
xany1      none2 none3 any1                                        VDD VSS  nand2
xempty0    any0 empty0                                             VDD VSS  inv
xempty1    any1 empty1                                             VDD VSS  inv
xmany0     none0 none1 both0_b both1_b many0                       VDD VSS  oai211
xmany1     none2 none3 both2_b both3_b many1                       VDD VSS  oai211
xright     any0 any1 empty0 empty1 many0 many1 right               VDD VSS  aoi2211

* Taken while OUTT is high and held from its falling edge, when the ring has
* settled, because the check glitches on every legal shift.
xcheck     right OUTT outt_b bad                                   VDD VSS  level_latch

* ---------------------------------------------------------------------------
* Watchdog in the Q0 domain
* ---------------------------------------------------------------------------
xq0b       Q0 q0_b                                                 VDD VSS  inv
xq0d       q0_b q0_d                                               VDD VSS  inv

* OUTT is judged against two thresholds, so that a level between them, as an
* all-one ring gives, counts as neither high nor low and lets both flags set.
xhighb     OUTT high_b                                             VDD VSS  inv_high
xhigh      high_b outt_high                                        VDD VSS  inv
xlow       OUTT outt_low                                           VDD VSS  inv_low

* A flag is set on the falling edge of Q0 and cleared by the opposite OUTT
* level. A flag still set a Q0 period later means OUTT held one level that long.
xlowseen   VDD q0_b q0_d outt_high low_seen low_seen_b             VDD VSS  flop
xhighseen  VDD q0_b q0_d outt_low high_seen high_seen_b            VDD VSS  flop
xcalm      low_seen high_seen calm_d                               VDD VSS  nor2
xwatch     calm_d q0_b q0_d VSS calm calm_b                        VDD VSS  flop

* The load follows Q0's falling edge. With R0 selected OUTT rises near Q0's
* rising edge, so the release lands half a Q0 period from the next shift.
xload      calm load                                               VDD VSS  inv_drive

.ends ring8
