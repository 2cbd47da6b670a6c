* ---------------------------------------------------------------------------
* core.spice          divider, taps, multiplexer and output buffer
* ---------------------------------------------------------------------------

.subckt core CK CKB S0 S1 S2 S3 S4 S5 S6 S7 S0B S1B S2B S3B S4B S5B S6B S7B
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 OUT OUTT VDD VSS

* divider
xdiv4 CK CKB P0 P1 P2 P3 P4 P5 P6 P7 D0 D1 D2 D3 D0B D1B D2B D3B VDD VSS div4

* taps
xtap0 P4 Q0 VDD VSS tap
xtap1 P5 Q1 VDD VSS tap
xtap2 P6 Q2 VDD VSS tap
xtap3 P7 Q3 VDD VSS tap
xtap4 P0 Q4 VDD VSS tap
xtap5 P1 Q5 VDD VSS tap
xtap6 P2 Q6 VDD VSS tap
xtap7 P3 Q7 VDD VSS tap

* multiplexer and buffer
xmux8 P0 P1 P2 P3 P4 P5 P6 P7 S0 S1 S2 S3 S4 S5 S6 S7
+ S0B S1B S2B S3B S4B S5B S6B S7B X VDD VSS mux8
xoutbuf X OUT OUTT VDD VSS outbuf

.ends core
