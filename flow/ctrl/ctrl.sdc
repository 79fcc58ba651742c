current_design ctrl

set period 12.5
set strobe 2.8
set decision_settled 2.3
set phase_after_strobe 1.2

# strobe, at its width at the slow hot crossing
create_clock -name strobe -period $period -waveform [list 0 $strobe] [get_ports CKP]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The comparator's latch clears to above as the strobe starts and settles within 2.3 ns of it at the
# slowest corner, then holds until the next strobe starts. The controller samples it as the strobe ends.
set_input_delay -clock strobe -max $decision_settled [get_ports {BELOW ABOVE}]
set_input_delay -clock strobe -min 0 [get_ports {BELOW ABOVE}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PHASE goes straight into the clock driver's phase logic, within 1.2 ns of the strobe's end, which
# keeps the edge to plate within its 6 ns at slow_cold with the 2.74 ns strobe
set_output_delay -clock strobe -clock_fall -max [expr {$period - $phase_after_strobe}] [get_ports PHASE]
set_output_delay -clock strobe -clock_fall -min 0 [get_ports PHASE]

# The clock driver takes SEGB in the dead time after a phase edge, so SEGB settles before the strobe
# ends, ahead of any phase edge that the strobe makes. READY settles within half a period.
set_output_delay -clock strobe -clock_fall -max 0 [get_ports SEGB]
set_output_delay -clock strobe -clock_fall -min 0 [get_ports SEGB]
set_output_delay -clock strobe -clock_fall -max [expr {$period / 2}] [get_ports READY]
set_output_delay -clock strobe -clock_fall -min 0 [get_ports READY]

# EN and RANGE are asynchronous, so their paths are bounded in length and have no hold check
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {EN RANGE}]
set_false_path -hold -from [get_ports {EN RANGE}]
