idle: supply current between bursts at 1 mA
* ----------------------------------------------------------------------------
* idle.sp  supply current between bursts at 1 mA
* ----------------------------------------------------------------------------
.param start_load = 1m
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u 1m)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.osc_en) v(xdut.gate_on) i(VMVIN) i(VMPVIN) i(VMVDD18) v(vout)
tran 5n 400u 0 50n
wrdata wave.txt v(xdut.osc_en) v(xdut.gate_on) i(VMVIN) i(VMPVIN) i(VMVDD18) v(vout)
.endc
.end
