* ---------------------------------------------------------------------------
* outbuf.spice        output and feedback clock buffers
* ---------------------------------------------------------------------------

.subckt outbuf X OUT OUTT VDD VSS

xoutput   X OUT  VDD VSS output_driver
xfeedback X OUTT VDD VSS feedback_driver

.ends outbuf
