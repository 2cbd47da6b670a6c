* ---------------------------------------------------------------------------
* inbuf.spice         differential clock receiver and drivers
* ---------------------------------------------------------------------------

.subckt inbuf INP INN CK CKB VDD VSS

* receiver
xreceiver INP INN A B VDD VSS receiver

* clock drivers
xdriver   A CK  VDD VSS clock_driver
xdriverb  B CKB VDD VSS clock_driver

.ends inbuf
