ramp_swing: sawtooth peak, valley and VLO of the ramp alone at a 600 kHz clock
* ---------------------------------------------------------------------------
* ramp_swing.sp  sawtooth levels of the ramp alone
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vin        vin         0           {vdd}
Vlogic     vdd18       0           {vdd18}

* IBIAS pin stand-in and one cascoded copy of the bias block's sink. The
* copy keeps the 20 MOhm off IB, which sits 1.4 V below VIN and would
* otherwise draw up to 20 % more current at 5.5 V.
Ibs        0           bias_in     dc 1u
Rbs        bias_in     0           20meg
Cbs        bias_in     0           1p
Xsink_in   bias_in     bias_in     0           0    sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsink      sink_mid    bias_in     0           0    sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsink_cas  ib          vdd18       sink_mid    0    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* Clock and enable
* ---------------------------------------------------------------------------

* stopped with CLK high until 5 us, then 60 ns pulses every 1.667 us
Ven        en_src      0           pwl(0 0 5u 0 5.002u {vdd18})
Ren        en_src      en          1k
Vclk       clk_src     0           pulse({vdd18} 0 5.01u 2n 2n 1.6047u 1.6667u)
Rclk       clk_src     clk         1k

* ---------------------------------------------------------------------------
* Ramp and its loads
* ---------------------------------------------------------------------------

Xramp      vin 0 vdd18 ib en clk ramp vlo ramp

* PWM comparator input pair, VC held at mid-swing
Ipwm_tail  vin         pwm_tail    dc 8u
Xpwm_inp   pwm_d1      ramp        pwm_tail    vin  sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
Xpwm_inn   pwm_d2      vc          pwm_tail    vin  sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
Xpwm_n1    pwm_d1      pwm_d1      0           0    sky130_fd_pr__nfet_g5v0d10v5 w=6  l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpwm_n2    pwm_d2      pwm_d1      0           0    sky130_fd_pr__nfet_g5v0d10v5 w=6  l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Vvc_src    vc_src      0           0.6
Rvc        vc_src      vc          10k

* mode comparator's two VLO fingers and their tail, body on the tail
Imode_tail vin         mode_tail   dc 1u
Xmode_b2   mode_d2     vlo         mode_tail   mode_tail sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmode_b7   mode_d2     vlo         mode_tail   mode_tail sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmode_n2   mode_d2     mode_d2     0           0    sky130_fd_pr__nfet_g5v0d10v5 w=4  l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 1n 25u

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.meas tran peak_v      max v(ramp) from=15u to=25u
.meas tran valley_v    min v(ramp) from=15u to=25u
.meas tran vlo_v       avg v(vlo)  from=15u to=25u
.meas tran vlo_idle_v  avg v(vlo)  from=3u  to=5u
.meas tran vlo_error_mv   param='(vlo_v-valley_v)*1e3'
.meas tran vlo_error_pct  param='100*(vlo_v-valley_v)/(peak_v-valley_v)'

.end
