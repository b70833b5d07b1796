# rx_logic timing at one corner

# Cells, netlist and constraints
set corner $env(TIMING_CORNER)
read_liberty $env(TIMING_LIB)
read_verilog $env(TIMING_NETLIST)
link_design rx_logic
read_sdc $env(TIMING_SDC)

# Reset trees
# Recovery and removal are left to the flow, which buffers each reset tree. A reset net
# passes through no gate, so the estimate has no tree for it and would show one register
# driving a thousand reset pins.
set sta_recovery_removal_checks_enabled 0
puts "timing: $corner: recovery and removal not checked, the flow times the buffered reset trees"

# Check the constraints reach every register
puts "timing: $corner: unclocked registers, unconstrained endpoints, loops"
check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks

# Print one figure from a report, or stop
proc figure {name text pattern} {
    if {![regexp $pattern $text -> value]} {
        puts "timing: no figure for $name in: $text"
        exit 1
    }
    puts "$name = $value"
}

# Worst slack and failing endpoints
sta::with_output_to_variable setup_text { report_worst_slack -max -digits 3 }
sta::with_output_to_variable hold_text { report_worst_slack -min -digits 3 }
sta::with_output_to_variable tns_text { report_tns -max -digits 3 }
figure setup_slack_${corner}_ns $setup_text {worst slack max (-?[0-9.]+)}
figure hold_slack_${corner}_ns $hold_text {worst slack min (-?[0-9.]+)}
figure setup_tns_${corner}_ns $tns_text {tns max (-?[0-9.]+)}
puts "setup_failing_endpoints_${corner} = [sta::endpoint_violation_count max]"
puts "hold_failing_endpoints_${corner} = [sta::endpoint_violation_count min]"

# Worst paths
puts "timing: $corner: worst setup endpoints"
report_checks -path_delay max -group_path_count 8 -endpoint_path_count 1 -format end -digits 3
report_checks -path_delay max -digits 3 -fields {fanout cap slew}
puts "timing: $corner: worst hold endpoints"
report_checks -path_delay min -group_path_count 4 -format end -digits 3
