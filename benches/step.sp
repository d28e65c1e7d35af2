step: load step from 5 to 100 mA
* ----------------------------------------------------------------------------
* step.sp  load step from 5 to 100 mA
* ----------------------------------------------------------------------------
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
ILOAD vout 0 pwl(0 5m 150u 5m 151u 100m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.vc) v(xdut.osc_en)
tran 5n 300u 0 20n
meas tran vout_pre_v avg v(vout) from=100u to=150u
meas tran vout_end_v avg v(vout) from=280u to=300u
wrdata wave.txt v(vout) v(xdut.vc) v(xdut.osc_en)
.endc
.end
