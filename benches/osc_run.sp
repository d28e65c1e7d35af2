osc_run: free-running oscillator and ramp, frequency, pulse, levels and supply current

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

Vin        vin         0           {vdd}
Vlogic     vdd18       0           {vdd18}
Vin_osc    vin         vin_osc     0
Vin_ramp   vin         vin_ramp    0
Vlog_osc   vdd18       vdd18_osc   0
Vlog_ramp  vdd18       vdd18_ramp  0

* bias stand-ins, one sink for each block
Ibs        0           ibias       dc 1u
Rbs        ibias       0           20meg
Cbs        ibias       0           1p
Vce        ce          0           {vdd18}
Xbias      vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode bias_ok bias
* the other blocks' bias diodes
Xdiode_ea   ib_ea   ib_ea   vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_pwm  ib_pwm  ib_pwm  vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_mode ib_mode ib_mode vin vin sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vref_src   vref_src    0           0.8
Rref       vref_src    vref        5k
Cref       vref        0           10p

* OSC_EN low for 10 us, high for 30 us
Ven        en_src      0           pwl(0 0 10u 0 10.002u {vdd18})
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

.save v(clk) v(ramp) v(vlo) v(en) i(Vin_osc) i(Vin_ramp) i(Vlog_osc) i(Vlog_ramp) v(xosc.timing) v(xosc.pulse) v(xramp.pedestal)
.tran 1n 40u

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* CLK is low from 10.5 us until the first charge ends, so rising and falling
* edges counted from there pair up
.meas tran tfirst   when v(clk)={vdd18/2} rise=5  td=10.5u
.meas tran tlast    when v(clk)={vdd18/2} rise=13 td=10.5u
.meas tran fsw_khz  param='8/(tlast-tfirst)/1k'
.meas tran thigh    trig v(clk) val={vdd18/2} rise=9 td=10.5u targ v(clk) val={vdd18/2} fall=9 td=10.5u
.meas tran clk_high_ns param='thigh*1e9'
.meas tran ramp_valley_v min v(ramp) from=25u to=40u
.meas tran ramp_peak_v   max v(ramp) from=25u to=40u
.meas tran vlo_v         avg v(vlo)  from=25u to=40u
.meas tran vlo_idle_v    avg v(vlo)  from=8u  to=10u
.meas tran ramp_idle_v   avg v(ramp) from=8u  to=10u
.meas tran iosc_run  avg i(Vin_osc)  from=25u to=40u
.meas tran iramp_run avg i(Vin_ramp) from=25u to=40u
.meas tran ilog_run  avg par('i(Vlog_osc)+i(Vlog_ramp)') from=25u to=40u
.meas tran iosc_idle  avg i(Vin_osc)  from=8u to=10u
.meas tran iramp_idle avg i(Vin_ramp) from=8u to=10u
.meas tran ilog_idle  avg par('i(Vlog_osc)+i(Vlog_ramp)') from=8u to=10u
.meas tran run_ua  param='(iosc_run+iramp_run+ilog_run)*1e6'
.meas tran idle_ua param='(iosc_idle+iramp_idle+ilog_idle)*1e6'

.end
