step: load step from 5 to 100 mA
* ----------------------------------------------------------------------------
* step.sp  load step from 5 to 100 mA
* ----------------------------------------------------------------------------
.param start_load = 5m
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u 5m 60u 5m 61u 100m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vc) v(xdut.osc_en)
* The step is capped at 5 ns. With 20 ns the solver once left the PWM
* latch's storage nodes flipped for one time point, a false clock pulse.
tran 5n 150u 0 5n
meas tran vout_pre_v avg v(vout) from=30u to=60u
meas tran vout_end_v avg v(vout) from=130u to=150u
wrdata wave.txt v(vout) v(xdut.vc) v(xdut.osc_en)
.endc
.end
