* ---------------------------------------------------------------------------
* mux8.spice          eight-to-one pass-gate phase multiplexer
* ---------------------------------------------------------------------------

.subckt mux8 P0 P1 P2 P3 P4 P5 P6 P7 S0 S1 S2 S3 S4 S5 S6 S7
+ S0B S1B S2B S3B S4B S5B S6B S7B X VDD VSS

xpass0 P0 S0 S0B X VDD VSS pass_gate
xpass1 P1 S1 S1B X VDD VSS pass_gate
xpass2 P2 S2 S2B X VDD VSS pass_gate
xpass3 P3 S3 S3B X VDD VSS pass_gate
xpass4 P4 S4 S4B X VDD VSS pass_gate
xpass5 P5 S5 S5B X VDD VSS pass_gate
xpass6 P6 S6 S6B X VDD VSS pass_gate
xpass7 P7 S7 S7B X VDD VSS pass_gate

.ends mux8
