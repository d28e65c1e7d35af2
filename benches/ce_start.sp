ce_start: enable dropped and raised again at light load
* ----------------------------------------------------------------------------
* ce_start.sp  enable dropped and raised again at light load
* ----------------------------------------------------------------------------
.include benches/converter.inc

* pins and load
* CE falls at 20 us and rises again at 220 us; the run ends 500 us later.
* With VC clamped the time spent low only sets the output's sag (0.5 mA
* takes 23 mV/ms from 22 uF), so 200 us stands for longer times. Nothing is preset after CE
* falls, so VC and the network carry whatever the circuit leaves on them.
VCE   ce_src 0 pwl(0 {vdd18} 20u {vdd18} 20.002u 0 220u 0 220.002u {vdd18})
RCE   ce_src ce 1k
VMODE mode_src 0 {mode*vdd18}
RMODE mode_src mode 1k
ILOAD vout 0 {iload}

.tran 10n 720u 0 100n
.meas tran t_on  when v(xdut.xdrv.pg)='vdd/2' fall=1 from=220u
.meas tran t_off when v(xdut.xdrv.pg)='vdd/2' rise=1 from=220u
.meas tran first_on_us param='(t_off-t_on)*1e6'
.meas tran first_after_us param='(t_on-220u)*1e6'
.meas tran vc_low_v max v(xdut.vc) from=25u to=220u
.meas tran vout_max_v max v(vout) from=20u to=720u
.meas tran vout_min_v min v(vout) from=20u to=720u

.end
