# ---------------------------------------------------------------------------
# report.tcl          routed test logic slack, violations and pin loads
# ---------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set derate  0.05

# Routed design and its extracted wires
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# Slack per corner
# A corner with no timed path reports an infinite slack. It is left out of the
# worst, and with no finite slack no figure is printed, so the row fails.
set setup_worst ""
set hold_worst  ""
foreach corner {slow fast} {
    set setup [worst_slack -corner $corner -max]
    set hold  [worst_slack -corner $corner -min]
    puts [format "corner %-4s  setup %8.3f ns  hold %8.3f ns" $corner $setup $hold]
    if {abs($setup) < 1e6 && ($setup_worst eq "" || $setup < $setup_worst)} { set setup_worst $setup }
    if {abs($hold)  < 1e6 && ($hold_worst  eq "" || $hold  < $hold_worst)}  { set hold_worst  $hold }
    report_checks -scenes $corner -path_delay max -group_path_count 2 -format full_clock_expanded
    report_checks -scenes $corner -path_delay min -group_path_count 2 -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Endpoints that are timed
set endpoints [llength [sta::endpoints]]
puts "timed endpoints: $endpoints"

# Window crossing
# The strobes from q0's edges to the first OUTT synchroniser stages are cut by
# the clock groups, so their routed delays and the OUTT latency are printed for
# the sweep of the q0 to OUTT phase.
foreach corner {slow fast} {
    foreach stage {strobe_sync late_sync} {
        foreach edge {rise fall} {
            report_checks -scenes $corner -unconstrained -path_delay max -digits 4 \
                -${edge}_through [get_pins "${stage}\[0\]*/D"] -format full_clock_expanded
        }
        report_checks -scenes $corner -path_delay max -digits 4 \
            -to [get_pins "${stage}\[1\]*/D"] -format full_clock_expanded
    }
    report_clock_latency -clocks {q0 outt} -scenes $corner
}

# Antennas after routing
set antennas [check_antennas]

# Input pin loads, both corners
puts ""
puts "input pin loads (fF): pins of the cells reached plus routed wire"
foreach port {q0 outt mode0 mode1 test} {
    foreach corner {slow fast} {
        set net   [get_nets $port]
        set scene [sta::find_scene $corner]
        set pins  [$net pin_capacitance $scene max]
        set wire  [$net wire_capacitance $scene max]
        puts [format "load %-5s %-4s  pins %6.2f  wire %6.2f  total %6.2f" $port $corner \
            [expr {$pins * 1e15}] [expr {$wire * 1e15}] [expr {($pins + $wire) * 1e15}]]
    }
    report_net -digits 4 $port
}

if {$setup_worst ne ""} { puts [format "FIGURE setup_slack_ns %.4f" $setup_worst] }
if {$hold_worst  ne ""} { puts [format "FIGURE hold_slack_ns %.4f"  $hold_worst] }
puts "FIGURE antenna_violations $antennas"
