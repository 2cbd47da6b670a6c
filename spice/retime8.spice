* ---------------------------------------------------------------------------
* retime8.spice       select retiming, flip-flop k clocked by Q(k+5)
* ---------------------------------------------------------------------------

.subckt retime8 R0 R1 R2 R3 R4 R5 R6 R7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ S0 S1 S2 S3 S4 S5 S6 S7 S0B S1B S2B S3B S4B S5B S6B S7B VDD VSS

* Clocked 2.5 input periods after its own phase rises, so each select moves
* while its phase and both neighbours are low.
xflop0   R0 Q5 S0 S0B   VDD VSS  retimer
xflop1   R1 Q6 S1 S1B   VDD VSS  retimer
xflop2   R2 Q7 S2 S2B   VDD VSS  retimer
xflop3   R3 Q0 S3 S3B   VDD VSS  retimer
xflop4   R4 Q1 S4 S4B   VDD VSS  retimer
xflop5   R5 Q2 S5 S5B   VDD VSS  retimer
xflop6   R6 Q3 S6 S6B   VDD VSS  retimer
xflop7   R7 Q4 S7 S7B   VDD VSS  retimer

.ends retime8
