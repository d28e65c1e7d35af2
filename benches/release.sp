release: load release from 100 to 5 mA
* ----------------------------------------------------------------------------
* release.sp  load release from 100 to 5 mA
* ----------------------------------------------------------------------------
.param start_load = 100m
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u 100m 60u 100m 61u 5m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vc) v(xdut.osc_en) v(xdut.vlo)
tran 5n 450u 0 20n
meas tran vout_pre_v avg v(vout) from=40u to=60u
meas tran vout_max_v max v(vout) from=60u to=450u
meas tran vout_min_v min v(vout) from=60u to=450u
meas tran vc_min_v min v(xdut.vc) from=60u to=450u
meas tran vlo_v avg v(xdut.vlo) from=60u to=450u
let vc_floor_mv = (vc_min_v - vlo_v)*1e3
echo "vc_floor_mv = $&vc_floor_mv"
wrdata wave.txt v(vout) v(xdut.vc) v(xdut.osc_en) v(xdut.vlo)
.endc
.end
