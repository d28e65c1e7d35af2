osc_run: free-running oscillator and ramp, frequency, pulse, levels and supply current
* ---------------------------------------------------------------------------
* osc_run.sp  free-running oscillator with its bias and the ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

Vin        vin         0           {vdd}
Vlogic     vdd18       0           {vdd18}
Vin_osc    vin         vin_osc     0
Vin_ramp   vin         vin_ramp    0
Vlog_osc   vdd18       vdd18_osc   0
Vlog_ramp  vdd18       vdd18_ramp  0

Ibs        0           ibias       dc 1u
Rbs        ibias       0           20meg
Cbs        ibias       0           1p
Vce        ce          0           {vdd18}
Xbias      vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok bias

* the other blocks' bias diodes
Xdiode_ea   ib_ea   ib_ea   vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_pwm  ib_pwm  ib_pwm  vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_mode ib_mode ib_mode vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_ov   ib_ov   ib_ov   vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vref_src   vref_src    0           0.8
Rref       vref_src    vref        5k
Cref       vref        0           10p

* OSC_EN low for 2 us, then high
Ven        en_src      0           pwl(0 0 2u 0 2.002u {vdd18})
Ren        en_src      en          1k

* ---------------------------------------------------------------------------
* Blocks and loads
* ---------------------------------------------------------------------------

Xosc       vin_osc  0 vdd18_osc  ib_osc  vref en clk              osc
Xramp      vin_ramp 0 vdd18_ramp ib_ramp en   clk  ramp vlo       ramp

* comparator gates and wire
Cramp_load ramp        0           0.1p
Cvlo_load  vlo         0           0.1p
Cclk_load  clk         0           10f

* The 4 ns step limit halves the run time and moves the frequency by 0.05 %
.save v(clk) v(ramp) v(vlo) v(en) i(Vin_osc) i(Vin_ramp) i(Vlog_osc) i(Vlog_ramp)
.tran 1n 12.5u 0 4n

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* CLK is low from 2.5 us until the first charge ends, so rising and falling
* edges counted from there pair up. rise1 ends the first charge.
.meas tran rise1    when v(clk)={vdd18/2} rise=1 td=2.5u
.meas tran rise2    when v(clk)={vdd18/2} rise=2 td=2.5u
.meas tran rise3    when v(clk)={vdd18/2} rise=3 td=2.5u
.meas tran rise4    when v(clk)={vdd18/2} rise=4 td=2.5u
.meas tran rise5    when v(clk)={vdd18/2} rise=5 td=2.5u
.meas tran fsw_khz  param='3/(rise5-rise2)/1k'
.meas tran period_min_us param='1e6*min(min(rise2-rise1, rise3-rise2), min(rise4-rise3, rise5-rise4))'
.meas tran period_max_us param='1e6*max(max(rise2-rise1, rise3-rise2), max(rise4-rise3, rise5-rise4))'
.meas tran thigh    trig v(clk) val={vdd18/2} rise=3 td=2.5u targ v(clk) val={vdd18/2} fall=3 td=2.5u
.meas tran clk_high_ns param='thigh*1e9'

* levels and currents while running, and idle before OSC_EN
.meas tran ramp_valley_v min v(ramp) from=6u to=9.5u
.meas tran ramp_peak_v   max v(ramp) from=6u to=9.5u
.meas tran vlo_v         avg v(vlo)  from=6u to=9.5u
.meas tran vlo_idle_v    avg v(vlo)  from=1u to=1.9u
.meas tran ramp_idle_v   avg v(ramp) from=1u to=1.9u
.meas tran iosc_run  avg i(Vin_osc)  from=6u to=9.5u
.meas tran iramp_run avg i(Vin_ramp) from=6u to=9.5u
.meas tran ilog_run  avg par('i(Vlog_osc)+i(Vlog_ramp)') from=6u to=9.5u
.meas tran iosc_idle  avg i(Vin_osc)  from=1u to=1.9u
.meas tran iramp_idle avg i(Vin_ramp) from=1u to=1.9u
.meas tran ilog_idle  avg par('i(Vlog_osc)+i(Vlog_ramp)') from=1u to=1.9u
.meas tran run_ua  param='(iosc_run+iramp_run+ilog_run)*1e6'
.meas tran idle_ua param='(iosc_idle+iramp_idle+ilog_idle)*1e6'

.end
