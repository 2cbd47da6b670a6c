* ---------------------------------------------------------------------------
* div4.spice          eight-phase divide-by-4 of four latches
* ---------------------------------------------------------------------------

.subckt div4 CK CKB P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS

* Johnson ring, inverted at the wrap
xlatch0 S3B S3  CK  CKB S0 S0B P0 P4 VDD VSS latch
xlatch1 S0  S0B CKB CK  S1 S1B P1 P5 VDD VSS latch
xlatch2 S1  S1B CK  CKB S2 S2B P2 P6 VDD VSS latch
xlatch3 S2  S2B CKB CK  S3 S3B P3 P7 VDD VSS latch

.ends div4
