ce_start: enable dropped and raised again at light load
* ----------------------------------------------------------------------------
* ce_start.sp  enable dropped and raised again at light load
* ----------------------------------------------------------------------------
.include benches/converter.inc

* pins and load
* CE falls at 20 us and rises again at 1.02 ms; the run ends 700 us later. Nothing is preset after CE
* falls, so VC and the network carry whatever the circuit leaves on them.
VCE   ce_src 0 pwl(0 {vdd18} 20u {vdd18} 20.002u 0 1020u 0 1020.002u {vdd18})
RCE   ce_src ce 1k
VMODE mode_src 0 {mode*vdd18}
RMODE mode_src mode 1k
ILOAD vout 0 {iload}

.tran 10n 1720u 0 100n
.meas tran t_on  when v(xdut.xdrv.pg)='vdd/2' fall=1 from=1020u
.meas tran t_off when v(xdut.xdrv.pg)='vdd/2' rise=1 from=1020u
.meas tran first_on_us param='(t_off-t_on)*1e6'
.meas tran first_after_us param='(t_on-1020u)*1e6'
.meas tran vc_low_v max v(xdut.vc) from=25u to=1020u
.meas tran vout_max_v max v(vout) from=20u to=1720u
.meas tran vout_min_v min v(vout) from=20u to=1720u

.end
