* ---------------------------------------------------------------------------
* modectl.spice       mode pin sampling, agreement filter and decode
* ---------------------------------------------------------------------------

.subckt modectl DIV4 UP DN OUTT SHIFT DIR MODE0 MODE1 VDD VSS

* ---------------------------------------------------------------------------
* One sampling rank for all three pins
* ---------------------------------------------------------------------------
xdiv4s  OUTT DIV4       VSS VSS VDD VDD div4_s     sky130_fd_sc_hd__dfxtp_1
xups    OUTT UP         VSS VSS VDD VDD up_s       sky130_fd_sc_hd__dfxtp_1
xdns    OUTT DN         VSS VSS VDD VDD dn_s       sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------------------
* Decode of the sample
* ---------------------------------------------------------------------------
xcode0  div4_s dn_s up_s  VSS VSS VDD VDD code0    sky130_fd_sc_hd__nor3b_1
xcode1  div4_s up_s dn_s  VSS VSS VDD VDD code1    sky130_fd_sc_hd__nor3b_1

* ---------------------------------------------------------------------------
* Agreement with the previous sample
* ---------------------------------------------------------------------------
xlast0  OUTT code0      VSS VSS VDD VDD last0      sky130_fd_sc_hd__dfxtp_1
xlast1  OUTT code1      VSS VSS VDD VDD last1      sky130_fd_sc_hd__dfxtp_1
xsame0  code0 last0     VSS VSS VDD VDD same0      sky130_fd_sc_hd__xnor2_1
xsame1  code1 last1     VSS VSS VDD VDD same1      sky130_fd_sc_hd__xnor2_1
xagree  same0 same1     VSS VSS VDD VDD agree      sky130_fd_sc_hd__and2_1

* ---------------------------------------------------------------------------
* Mode register and outputs
* ---------------------------------------------------------------------------
xmode0  OUTT code0 agree  VSS VSS VDD VDD MODE0    sky130_fd_sc_hd__edfxtp_1
xmode1  OUTT code1 agree  VSS VSS VDD VDD MODE1    sky130_fd_sc_hd__edfxtp_1
xshift  MODE0 MODE1     VSS VSS VDD VDD SHIFT      sky130_fd_sc_hd__or2_1
xdir    MODE0           VSS VSS VDD VDD DIR        sky130_fd_sc_hd__buf_1

.ends modectl
