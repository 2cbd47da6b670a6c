# ---------------------------------------------------------------------------
# constraint.sdc      test logic clocks and port timing
# ---------------------------------------------------------------------------

# Clocks at the 1.0 GHz input
create_clock -name q0   -period 4.0 [get_ports q0]
create_clock -name outt -period 3.5 [get_ports outt]
set_clock_groups -asynchronous -group {q0} -group {outt}
set_clock_uncertainty 0.10 [all_clocks]
set_clock_transition  0.20 [all_clocks]

# Q0 and OUTT come from the macro's small tap and feedback drivers.
set_input_transition 0.30 [get_ports {q0 outt}]

# Asynchronous inputs
# TEST clears both domains directly and is released through each domain's own
# synchroniser, and the mode bits are synchronised into OUTT, so no path from
# these ports is timed.
set_input_transition 0.20 [get_ports {test mode0 mode1}]
set_false_path -from [get_ports {test mode0 mode1}]

# Result ports
# TCNT, TPASS and TDONE are static once TDONE is set and are read long after.
set_load 0.010 [all_outputs]
set_false_path -to [all_outputs]
