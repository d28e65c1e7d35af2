osc_start: first clock pulse after OSC_EN rises, oscillator with the ramp as load

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

Vin        vin         0           {vdd}
Vlogic     vdd18       0           {vdd18}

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
