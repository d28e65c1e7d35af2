# ----------------------------------------------------------------------------
# restore_clock.tcl  read the constraints again after global routing
# ----------------------------------------------------------------------------
# ORFS writes its reference SDC at the end of global routing and then creates
# clk again with the default 50 % waveform. That moves the falling edge from
# 60 ns to half the period, so every later stage and report would time the
# PWM latch against the wrong edge.
read_sdc $::env(RUBY_SDC)
set_propagated_clock [all_clocks]
