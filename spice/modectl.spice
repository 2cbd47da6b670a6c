* ---------------------------------------------------------------------------
* modectl.spice       mode pin sampling, agreement filter and decode
* ---------------------------------------------------------------------------

.subckt modectl DIV4 UP DN OUTT SHIFT DIR MODE0 MODE1 VDD VSS

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
xoutt      OUTT outt_b                                             VDD VSS  inv_drive

* ---------------------------------------------------------------------------
* One sampling rank for all three pins
* ---------------------------------------------------------------------------
xdiv4s     DIV4 OUTT outt_b VSS div4_s div4_s_b                    VDD VSS  flop
xups       UP OUTT outt_b VSS up_s up_s_b                          VDD VSS  flop
xdns       DN OUTT outt_b VSS dn_s dn_s_b                          VDD VSS  flop

* ---------------------------------------------------------------------------
* Decode of the sample
* ---------------------------------------------------------------------------
xcode0     up_s_b dn_s div4_s code0                                VDD VSS  nor3
xcode1     dn_s_b up_s div4_s code1                                VDD VSS  nor3
xcode0b    code0 code0_b                                           VDD VSS  inv
xcode1b    code1 code1_b                                           VDD VSS  inv

* ---------------------------------------------------------------------------
* Agreement with the previous sample
* ---------------------------------------------------------------------------
xlast0     code0 OUTT outt_b VSS last0 last0_b                     VDD VSS  flop
xlast1     code1 OUTT outt_b VSS last1 last1_b                     VDD VSS  flop
xdiff0     code0 code0_b last0 last0_b diff0                       VDD VSS  mux2
xdiff1     code1 code1_b last1 last1_b diff1                       VDD VSS  mux2
xagree     diff0 diff1 agree                                       VDD VSS  nor2
xagreeb    agree agree_b                                           VDD VSS  inv

* ---------------------------------------------------------------------------
* Mode register and outputs
* ---------------------------------------------------------------------------
xnew0      MODE0 code0 agree agree_b new0                          VDD VSS  mux2
xnew1      MODE1 code1 agree agree_b new1                          VDD VSS  mux2
xmode0     new0 OUTT outt_b VSS MODE0 mode0_b                      VDD VSS  flop
xmode1     new1 OUTT outt_b VSS MODE1 mode1_b                      VDD VSS  flop
xshift     mode0_b mode1_b SHIFT                                   VDD VSS  nand2
xdir       mode0_b DIR                                             VDD VSS  inv

.ends modectl
