* ---------------------------------------------------------------------------
* div4.spice          eight-phase divide-by-4 of four latches
* ---------------------------------------------------------------------------

.subckt div4 CK CKB P0 P1 P2 P3 P4 P5 P6 P7 D0 D1 D2 D3 D0B D1B D2B D3B VDD VSS

* Johnson ring, inverted at the wrap. The latch states D0..D3 are ports so
* that the start state and the benches reach them by the same name in the
* schematic and in the extracted core.
xlatch0 D3B D3  CK  CKB D0 D0B P0 P4 VDD VSS latch
xlatch1 D0  D0B CKB CK  D1 D1B P1 P5 VDD VSS latch
xlatch2 D1  D1B CK  CKB D2 D2B P2 P6 VDD VSS latch
xlatch3 D2  D2B CKB CK  D3 D3B P3 P7 VDD VSS latch

.ends div4
