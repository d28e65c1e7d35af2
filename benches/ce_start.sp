ce_start: enable dropped and raised again at light load
* ----------------------------------------------------------------------------
* ce_start.sp  enable dropped and raised again at light load
* ----------------------------------------------------------------------------
.include benches/converter.inc

* pins and load
* CE falls at 20 us and rises again at 220 us; the run ends 500 us later.
* With VC clamped the time spent low only sets the output's sag (0.5 mA
* takes 23 mV/ms from 22 uF), so 200 us stands for longer times. Nothing is
* preset after CE falls, so VC and the network carry what the circuit leaves.
VCE   ce_src 0 pwl(0 {vdd18} 20u {vdd18} 20.002u 0 220u 0 220.002u {vdd18})
RCE   ce_src ce 1k
VMODE mode_src 0 {mode*vdd18}
RMODE mode_src mode 1k
ILOAD vout 0 {iload}

.meas tran vc_low_v max v(xdut.vc) from=25u to=220u
.meas tran vout_max_v max v(vout) from=20u to=720u
.meas tran vout_min_v min v(vout) from=20u to=720u

.control
set wr_singlescale
set wr_vecnames
save v(ce) v(xdut.xdrv.pg) v(vout) v(xdut.vc)
tran 10n 720u 0 100n
wrdata wave.txt v(ce) v(xdut.xdrv.pg) v(vout) v(xdut.vc)
.endc
.end
