steady: whole converter at a constant load
* ----------------------------------------------------------------------------
* steady.sp  whole converter at a constant load
* ----------------------------------------------------------------------------
.include benches/converter.inc

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 0
RMODE mode_src mode 1k
ILOAD vout 0 {iload}

* settled start
* VC starts below the lowest mode trip and VOUT a few mV low, since a start
* from above bleeds away only through the load. The gate is held off during
* the operating point, so the inductor starts empty.
.ic v(vout)=1.795 v(xdut.xfilt.lead)=0.8 v(xdut.xfilt.integrate)=0.8 v(xdut.vc)=0.40 v(xdut.gate_on)=0

.tran 5n 250u 0 20n
.meas tran vout_v avg v(vout) from=100u to=250u
.meas tran vout_max max v(vout) from=100u to=250u
.meas tran vout_min min v(vout) from=100u to=250u
.meas tran ripple_mv param='(vout_max-vout_min)*1e3'
.meas tran vref_pin_ua avg par('abs(i(VMREF))*1e6') from=100u to=250u
.meas tran sw_peak_v max v(sw)
.meas tran vc_mean_v avg v(xdut.vc) from=100u to=250u

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sw) v(xdut.vc) v(xdut.ramp) v(xdut.clk) v(xdut.osc_en) v(xdut.gate_on) i(VMREF)
run
wrdata wave.txt v(xdut.clk) v(xdut.osc_en) v(xdut.gate_on) v(vout) v(xdut.vc) v(xdut.ramp) v(sw)
.endc
.end
