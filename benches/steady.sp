steady: whole converter at a constant load
* ----------------------------------------------------------------------------
* steady.sp  whole converter at a constant load
* ----------------------------------------------------------------------------
* MODE is low unless a row sets it
.param mode = 0
.param start_load = {iload}
.include benches/converter.inc

* Light loads in automatic mode settle by about 75 us (burst spacing and mean
* output) and need 150 us of window for three bursts at ff. Running loads and
* forced PWM settle within 50 us and repeat every cycle, so 60 us (35 cycles
* at 590 kHz) is enough. The post script opens its window at the same times.
.csparam run_start = {iload < 20m && mode < 0.5 ? 100u : 50u}
.csparam run_end = {iload < 20m && mode < 0.5 ? 250u : 110u}

* The step is capped at 5 ns. With 20 ns the solver once left the PWM
* latch's storage nodes flipped for one time point, a false clock pulse.
* Light loads in automatic mode get 2 ns: with 5 ns the oscillator's clock
* latch flipped in one step three times at ss and 5 mA, as SW rang up after
* the diode stopped, and OSC_EN once jumped for under a nanosecond at ff.
.csparam tmax = {iload < 20m && mode < 0.5 ? 2n : 5n}

* pins and load
VCE   ce_src 0 {vdd18}
RCE   ce_src ce 1k
VMODE mode_src 0 {mode*vdd18}
RMODE mode_src mode 1k
* the load ramps in over 1 us, so the board ESL sees no step at t = 0
ILOAD vout 0 pwl(0 0 1u {iload})

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sw) v(xdut.vc) v(xdut.ramp) v(xdut.clk) v(xdut.osc_en) v(xdut.gate_on) v(xdut.ov) i(VMREF)
tran $&tmax $&run_end 0 $&tmax

* figures over the settled window
meas tran vout_v avg v(vout) from=$&run_start to=$&run_end
meas tran vout_max max v(vout) from=$&run_start to=$&run_end
meas tran vout_min min v(vout) from=$&run_start to=$&run_end
meas tran vref_pin_a avg i(VMREF) from=$&run_start to=$&run_end
meas tran sw_peak_v max v(sw)
meas tran vc_mean_v avg v(xdut.vc) from=$&run_start to=$&run_end
let ripple_mv = (vout_max - vout_min)*1e3
let vref_pin_ua = abs(vref_pin_a)*1e6
echo "ripple_mv = $&ripple_mv"
echo "vref_pin_ua = $&vref_pin_ua"

wrdata wave.txt v(xdut.clk) v(xdut.osc_en) v(xdut.gate_on) v(xdut.ov) v(vout) v(xdut.vc) v(xdut.ramp) v(sw)
.endc
.end
