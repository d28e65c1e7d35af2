ce_start: enable dropped and raised again at light load
* ----------------------------------------------------------------------------
* ce_start.sp  enable dropped and raised again at light load
* ----------------------------------------------------------------------------
.param start_load = {iload}
.include benches/converter.inc

* pins and load
* CE falls at 30 us and rises again after ce_low. The low time is chosen so
* that the load takes about 4.5 mV from 22 uF while the switch is held open.
* Nothing is preset after CE falls, so VC and the network carry what the
* circuit leaves.
.param ce_low = {iload > 1m ? 20u : 200u}
.param ce_rise = {30u + ce_low}
.csparam run_end = {30u + ce_low + (iload > 1m ? 120u : 160u)}
VCE   ce_src 0 pwl(0 {vdd18} 30u {vdd18} 30.002u 0 {ce_rise} 0 {ce_rise + 2n} {vdd18})
RCE   ce_src ce 1k
VMODE mode_src 0 {mode*vdd18}
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u {iload})

.control
set wr_singlescale
set wr_vecnames
save v(ce) v(xdut.xdrv.pg) v(vout) v(xdut.vc) v(xdut.vlo)
tran 10n $&run_end 0 50n
wrdata wave.txt v(ce) v(xdut.xdrv.pg) v(vout) v(xdut.vc) v(xdut.vlo)
.endc
.end
