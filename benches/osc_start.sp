osc_start: first clock pulse after OSC_EN rises, and early returns of OSC_EN
* ---------------------------------------------------------------------------
* osc_start.sp  first clock pulse and early OSC_EN returns
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------

Vin        vin         0           {vdd}
Vlogic     vdd18       0           {vdd18}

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

* ---------------------------------------------------------------------------
* OSC_EN
* ---------------------------------------------------------------------------

* OSC_EN rises at 8 us, once the bias and VLO have settled. From then on, the
* stand-in logic below drops it at each of the first six CLK rising edges and
* returns it d later (5, 10, 20, 30, 45 and 60 ns), as ruby_ctrl does when
* HEAVY or MODE comes back just after it stopped the oscillator.
Ven_start  en_start    0           pwl(0 0 8u 0 8.002u {vdd18})
Ben        en_src      0           v=v(en_start)*v(en_keep)
Ren        en_src      en          1k

* edge counter, one window per CLK low-to-low interval
Aclk       [clk]       [clk_d]                   to_digital
Aclk_n     clk_d       clk_nd                    inverter
Aone       one                                   logic_one
Aq0        one     clk_nd nil nil q0 q0_b        flop
Aq1        q0      clk_nd nil nil q1 q1_b        flop
Aq2        q1      clk_nd nil nil q2 q2_b        flop
Aq3        q2      clk_nd nil nil q3 q3_b        flop
Aq4        q3      clk_nd nil nil q4 q4_b        flop
Aq5        q4      clk_nd nil nil q5 q5_b        flop
Aq6        q5      clk_nd nil nil q6 q6_b        flop
Anil       nil                                   logic_zero

* a drop of d from the CLK rising edge inside each window
Adelay0    clk_d       clk_d0                    delay_5n
Adelay1    clk_d       clk_d1                    delay_10n
Adelay2    clk_d       clk_d2                    delay_20n
Adelay3    clk_d       clk_d3                    delay_30n
Adelay4    clk_d       clk_d4                    delay_45n
Adelay5    clk_d       clk_d5                    delay_60n
Adrop0     [q0 q1_b clk_d clk_d0_b]  drop0       and4
Adrop1     [q1 q2_b clk_d clk_d1_b]  drop1       and4
Adrop2     [q2 q3_b clk_d clk_d2_b]  drop2       and4
Adrop3     [q3 q4_b clk_d clk_d3_b]  drop3       and4
Adrop4     [q4 q5_b clk_d clk_d4_b]  drop4       and4
Adrop5     [q5 q6_b clk_d clk_d5_b]  drop5       and4
Anot0      clk_d0      clk_d0_b                  inverter
Anot1      clk_d1      clk_d1_b                  inverter
Anot2      clk_d2      clk_d2_b                  inverter
Anot3      clk_d3      clk_d3_b                  inverter
Anot4      clk_d4      clk_d4_b                  inverter
Anot5      clk_d5      clk_d5_b                  inverter
Akeep      [drop0 drop1 drop2 drop3 drop4 drop5] keep_d   nor6
Aout       [keep_d]    [en_keep]                 to_analog

.model to_digital adc_bridge(in_low=0.7 in_high=0.9)
.model to_analog  dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)
.model inverter   d_inverter
.model flop       d_dff(ic=0)
.model logic_one  d_pullup
.model logic_zero d_pulldown
.model and4       d_and
.model nor6       d_nor
.model delay_5n   d_buffer(rise_delay=5n  fall_delay=5n)
.model delay_10n  d_buffer(rise_delay=10n fall_delay=10n)
.model delay_20n  d_buffer(rise_delay=20n fall_delay=20n)
.model delay_30n  d_buffer(rise_delay=30n fall_delay=30n)
.model delay_45n  d_buffer(rise_delay=45n fall_delay=45n)
.model delay_60n  d_buffer(rise_delay=60n fall_delay=60n)

* ---------------------------------------------------------------------------
* Blocks and loads
* ---------------------------------------------------------------------------

Xosc       vin 0 vdd18 ib_osc  vref en clk             osc
Xramp      vin 0 vdd18 ib_ramp en   clk  ramp vlo      ramp

Cramp_load ramp        0           0.1p
Cvlo_load  vlo         0           0.1p
Cclk_load  clk         0           10f

.save v(clk) v(en)
.tran 1n 24u 0 4n

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* CLK is high while stopped, so the target only counts rising edges after the
* OSC_EN edge. A dead oscillator gives no rising edge and no value.
.meas tran first_pulse trig v(en)  val={vdd18/2} rise=1
+                      targ v(clk) val={vdd18/2} rise=1 td=8u
.meas tran first_pulse_us param='first_pulse*1e6'

* six early returns, then two free-running pulses
.meas tran high1 trig v(clk) val={vdd18/2} rise=1 td=8.2u targ v(clk) val={vdd18/2} fall=1 td=8.2u
.meas tran high2 trig v(clk) val={vdd18/2} rise=2 td=8.2u targ v(clk) val={vdd18/2} fall=2 td=8.2u
.meas tran high3 trig v(clk) val={vdd18/2} rise=3 td=8.2u targ v(clk) val={vdd18/2} fall=3 td=8.2u
.meas tran high4 trig v(clk) val={vdd18/2} rise=4 td=8.2u targ v(clk) val={vdd18/2} fall=4 td=8.2u
.meas tran high5 trig v(clk) val={vdd18/2} rise=5 td=8.2u targ v(clk) val={vdd18/2} fall=5 td=8.2u
.meas tran high6 trig v(clk) val={vdd18/2} rise=6 td=8.2u targ v(clk) val={vdd18/2} fall=6 td=8.2u
.meas tran high7 trig v(clk) val={vdd18/2} rise=7 td=8.2u targ v(clk) val={vdd18/2} fall=7 td=8.2u
.meas tran high8 trig v(clk) val={vdd18/2} rise=8 td=8.2u targ v(clk) val={vdd18/2} fall=8 td=8.2u
.meas tran clk_high_min_ns param='1e9*min(min(min(high1, high2), min(high3, high4)), min(min(high5, high6), min(high7, high8)))'
.meas tran clk_high_max_ns param='1e9*max(max(max(high1, high2), max(high3, high4)), max(max(high5, high6), max(high7, high8)))'

.end
