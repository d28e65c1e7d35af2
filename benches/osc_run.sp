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
Ibias_osc  ib_osc      0           dc 1u
Rbias_osc  ib_osc      0           20meg
Cbias_osc  ib_osc      0           1p
Ibias_ramp ib_ramp     0           dc 1u
Rbias_ramp ib_ramp     0           20meg
Cbias_ramp ib_ramp     0           1p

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
