current_design ctrl

set period 12.5
set decision_early 0.3
set decision_late 2.0

# strobe and decisions
create_clock -name strobe -period $period -waveform {0 2.5} [get_ports CKP]
create_clock -name below -period $period -waveform {0 0.5} [get_ports BELOW]
create_clock -name above -period $period -waveform {0 0.5} [get_ports ABOVE]

# a decision pulse rises 0.3 to 2 ns after the strobe and lasts until the strobe falls
set_clock_latency -source -early $decision_early [get_clocks {below above}]
set_clock_latency -source -late $decision_late [get_clocks {below above}]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# phase reaches the clock driver within 0.8 ns of the latest decision
set_output_delay -clock strobe -max [expr {$period - $decision_late - 0.8}] [get_ports PHASE]
set_output_delay -clock strobe -min 0 [get_ports PHASE]

# segment b settles within 1.5 ns of the latest decision, ready within half a period
set_output_delay -clock strobe -max [expr {$period - $decision_late - 1.5}] [get_ports SEGB]
set_output_delay -clock strobe -min 0 [get_ports SEGB]
set_output_delay -clock strobe -max [expr {$period / 2}] [get_ports READY]
set_output_delay -clock strobe -min 0 [get_ports READY]

# EN and RANGE are asynchronous, so their paths are bounded in length and have no hold check
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {EN RANGE}]
set_false_path -hold -from [get_ports {EN RANGE}]
