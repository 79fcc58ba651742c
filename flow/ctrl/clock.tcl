# The flow's reference-clock step at global routing defines a lone clock again without its waveform,
# which would move the strobe's end to half the period, so the constraints are read again.
read_sdc [file join [file dirname [info script]] ctrl.sdc]
set_propagated_clock [all_clocks]
