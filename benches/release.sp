release: load release from 150 mA to 0.5 mA
* ----------------------------------------------------------------------------
* release.sp  load release from a running load to a light one
* ----------------------------------------------------------------------------
* The release from 100 to 5 mA runs in step.sp, after its step.
.param load_high = 150m
.param load_low = 0.5m
.param release = 60u
.param span = 210u
.param start_load = {load_high}
.include benches/converter.inc

* measurement windows
.csparam release = {release}
.csparam before = {release - 20u}
.csparam late = {release + 100u}
.csparam span = {span}

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u {load_high} {release} {load_high} {release + 1u} {load_low})

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vc) v(xdut.osc_en) v(xdut.vlo) v(xdut.gate_on) v(xdut.ov)
* The step is capped at 5 ns. With 20 ns the solver once left the PWM
* latch's storage nodes flipped for one time point, a false clock pulse.
tran 5n $&span 0 5n
meas tran vout_pre_v avg v(vout) from=$&before to=$&release
meas tran vout_max_v max v(vout) from=$&release to=$&span
meas tran vout_min_v min v(vout) from=$&release to=$&span
meas tran vout_late_v max v(vout) from=$&late to=$&span
meas tran vc_min_v min v(xdut.vc) from=$&release to=$&span
meas tran vlo_v avg v(xdut.vlo) from=$&release to=$&span
let vc_floor_mv = (vc_min_v - vlo_v)*1e3
echo "vc_floor_mv = $&vc_floor_mv"
wrdata wave.txt v(vout) v(xdut.vc) v(xdut.osc_en) v(xdut.vlo) v(xdut.gate_on) v(xdut.ov)
.endc
.end
