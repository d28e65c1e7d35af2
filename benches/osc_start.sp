osc_start: first clock pulse after OSC_EN rises, oscillator with the ramp as load

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

Vin        vin         0           {vdd}
Vlogic     vdd18       0           {vdd18}

Ibias_osc  ib_osc      0           dc 1u
Rbias_osc  ib_osc      0           20meg
Cbias_osc  ib_osc      0           1p
Ibias_ramp ib_ramp     0           dc 1u
Rbias_ramp ib_ramp     0           20meg
Cbias_ramp ib_ramp     0           1p

Vref_src   vref_src    0           0.8
Rref       vref_src    vref        5k
Cref       vref        0           10p

* OSC_EN rises at 8 us, once the bias and VLO have settled
Ven        en_src      0           pwl(0 0 8u 0 8.002u {vdd18})
Ren        en_src      en          1k

* ---------------------------------------------------------------------------
* Blocks and loads
* ---------------------------------------------------------------------------

Xosc       vin 0 vdd18 ib_osc  vref en clk             osc
Xramp      vin 0 vdd18 ib_ramp en   clk  ramp vlo      ramp

Cramp_load ramp        0           0.1p
Cvlo_load  vlo         0           0.1p
Cclk_load  clk         0           10f

.save v(clk) v(en)
.tran 1n 12u

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

* CLK is high while stopped, so the target only counts rising edges after the
* OSC_EN edge. A dead oscillator gives no rising edge and no value.
.meas tran first_pulse trig v(en)  val={vdd18/2} rise=1
+                      targ v(clk) val={vdd18/2} rise=1 td=8u
.meas tran first_pulse_us param='first_pulse*1e6'

.end
