# rx_logic timing constraints

# Clocks
# clk_host comes from the host and CK250 from the lane's own divider, so the two are
# unrelated and only cross through the synchronisers.
create_clock -name clk_host -period 8.0 [get_ports clk_host]
create_clock -name ck250 -period 4.0 [get_ports ck250]
set_clock_groups -asynchronous -group {clk_host} -group {ck250}
set_clock_uncertainty 0.10 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reset
# rst_n is asynchronous and each domain releases it through its own synchroniser.
set_false_path -from [get_ports rst_n]

# Host bus
set host_inputs [get_ports {bus_wr bus_rd bus_addr* bus_wdata*}]
set_input_delay -clock clk_host -max 2.0 $host_inputs
set_input_delay -clock clk_host -min 0.5 $host_inputs
set_output_delay -clock clk_host -max 2.0 [get_ports bus_rdata*]
set_output_delay -clock clk_host -min 0.0 [get_ports bus_rdata*]

# Pins to the analog blocks on the host clock
set host_pins [get_ports {term_trim* ctle_code* cal force_mux* ofs_s* ofs_u* ofs_b*}]
set_output_delay -clock clk_host -max 1.0 $host_pins
set_output_delay -clock clk_host -min 0.0 $host_pins

# Deserialiser words
# D and E leave the CMOS 1:8 on the CK250 edge before, after its own clock-to-output.
set_input_delay -clock ck250 -max 1.2 [get_ports {d[*] e[*]}]
set_input_delay -clock ck250 -min 0.2 [get_ports {d[*] e[*]}]

# Lane outputs
set lane_pins [get_ports {h1_s h1_u* h1_b* eth_s eth_u* eth_b* prbs_lock prbs_err word_valid word*}]
set_output_delay -clock ck250 -max 1.0 $lane_pins
set_output_delay -clock ck250 -min 0.0 $lane_pins

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports -filter "direction == input"]
set_load 0.010 [all_outputs]

# Word-rate registers
source [file join [file dirname [info script]] timing_word_rate.sdc]
