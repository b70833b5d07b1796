# Constraints of the register pairs
create_clock -name ck250 -period $env(TIMING_PERIOD) [get_ports ck250]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_false_path -from [get_ports rst_n]
source [file join [file dirname [info script]] .. .. .. rtl timing_word_rate.sdc]
