idle: supply current between bursts at 1 mA
* ----------------------------------------------------------------------------
* idle.sp  supply current between bursts at 1 mA
* ----------------------------------------------------------------------------
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
ILOAD vout 0 1m

.ic v(vout)=1.795 v(xdut.xfilt.lead)=0.8 v(xdut.xfilt.integrate)=0.8 v(xdut.vc)=0.40 v(xdut.gate_on)=0

.tran 5n 400u 0 50n

.control
set wr_singlescale
set wr_vecnames
save v(xdut.osc_en) v(xdut.gate_on) i(VMVIN) i(VMPVIN) i(VMVDD18) v(vout)
run
wrdata wave.txt v(xdut.osc_en) v(xdut.gate_on) i(VMVIN) i(VMPVIN) i(VMVDD18) v(vout)
.endc
.end
