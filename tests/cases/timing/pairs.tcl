# Slack of each pair's second register
read_liberty $env(TIMING_LIB)
read_verilog $env(TIMING_NETLIST)
link_design rx_logic
read_sdc $env(TIMING_SDC)
foreach endpoint {lane.lms.second lane.other[1]} {
    foreach check {max min} {
        set path [lindex [find_timing_paths -to [get_pins "$endpoint/D"] -path_delay $check] 0]
        puts "pair $endpoint $check [format %.4f [expr {[$path slack] * 1e9}]]"
    }
}
