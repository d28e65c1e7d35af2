step: load step from 5 to 100 mA, and release back to 5 mA
* ----------------------------------------------------------------------------
* step.sp  load step from 5 to 100 mA, and release back to 5 mA
* ----------------------------------------------------------------------------
* The load steps up at 60 us and falls back at 160 us, so one run serves the
* step rows (up to 160 us, the post script's window) and the release rows
* (after 160 us), and the release needs no settled start of its own. From
* 100 to 5 mA, OV holds the switch off from about 6 us after the release,
* VOUT then bleeds at 0.23 mV/us, and its lowest point comes as the bursts
* resume, up to 275 us after the release (ss); 300 us leaves 25 us after it.
.param start_load = 5m
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u 5m 60u 5m 61u 100m 160u 100m 161u 5m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vc) v(xdut.osc_en) v(xdut.ov)
* The step is capped at 5 ns. With 20 ns the solver once left the PWM
* latch's storage nodes flipped for one time point, a false clock pulse.
tran 5n 460u 0 5n
meas tran vout_pre_v avg v(vout) from=30u to=60u
meas tran vout_end_v avg v(vout) from=140u to=160u
meas tran release_max_v max v(vout) from=160u to=460u
meas tran release_min_v min v(vout) from=160u to=460u
wrdata wave.txt v(vout) v(xdut.vc) v(xdut.osc_en) v(xdut.ov)
.endc
.end
