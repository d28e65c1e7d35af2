controller: oscillator, ramp and supply currents with every block biased
* ---------------------------------------------------------------------------
* controller.sp  oscillator, ramp, PWM delay and supply currents
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ---------------------------------------------------------------------------
* Supplies and pins
* ---------------------------------------------------------------------------

Vvin        vin_src      0            {vdd}
Vmvin       vin_src      vin          0
Vmpvin      vin_src      pvin         0
Vvdd18      vdd18_src    0            {vdd18}
Vmvdd18     vdd18_src    vdd18        0

Ibias       0            ibias        dc 1u
Rbias       ibias        0            20meg
Cbias       ibias        0            1p

Vref        vref_src     0            0.8
Rref        vref_src     vref         5k
Cref        vref         0            10p

* logic outputs as 1 kOhm sources with 2 ns edges, OSC_EN rising at 2 us
Vce         ce_src       0            {vdd18}
Rce         ce_src       ce           1k
Ven         en_src       0            pwl(0 0 2u 0 2.002u {vdd18})
Ren         en_src       osc_en       1k
Vhold       hold_src     0            0
Rhold       hold_src     hold         1k
Vmode       mode_src     0            0
Rmode       mode_src     mode         1k
Vgate       gate_src     0            0
Rgate       gate_src     gate_on      1k

* ---------------------------------------------------------------------------
* Blocks, connected as in ruby_burst
* ---------------------------------------------------------------------------

Xbias       vin 0 vdd18 ibias ce ib_ea ib_osc ib_ramp ib_pwm ib_mode ib_ov bias_ok  bias
Xfilt       vout fb vc 0                                   loop_filter
Xea         vin 0 vdd18 ib_ea vref fb vc hold vlo mode vc     error_amp
Xosc        vin 0 vdd18 ib_osc vref osc_en clk             osc
Xramp       vin 0 vdd18 ib_ramp osc_en clk ramp vlo        ramp
Xpwm        vin 0 vdd18 ib_pwm osc_en ramp vc pwm_off      pwm_cmp
Xmode       vin 0 vdd18 ib_mode vc vlo heavy               mode_cmp
Xdrv        pvin 0 0 vdd18 gate_on sw                      gate_drv

* wire estimates of the top level, plus an hd cell input on each logic input
Cwire_vc      vc       0  30f
Cwire_fb      fb       0  20f
Cwire_ramp    ramp     0  20f
Cwire_vlo     vlo      0  20f
Cwire_clk     clk      0  22.3f
Cwire_osc_en  osc_en   0  20f
Cwire_pwm_off pwm_off  0  22.3f
Cwire_heavy   heavy    0  22.3f
Cwire_gate_on gate_on  0  20f
Cwire_hold    hold     0  20f
Cwire_bias_ok bias_ok  0  22.3f

* switch node at rest, the inductor empty and the output at 1.8 V
L1          sw           lx           4.7u
RL          lx           vout_board   0.15
Vvout       vout_board   0            1.8
D1          0            sw           schottky
.include benches/schottky.inc

* ---------------------------------------------------------------------------
* VOUT servo
* ---------------------------------------------------------------------------

* VOUT follows VC through a 1e12 s low-pass, so the operating point puts VC
* at 0.5 V and VOUT stays at that balance for the whole run.
Ebuffer     vc_copy      0            vc 0 1
Rslow       vc_copy      vc_slow      1g
Cslow       vc_slow      0            1000
Eservo      vout         0            vol='1.8 + 4*(v(vc_slow) - 0.5)'

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(osc_en) v(clk) v(ramp) v(vlo) v(vc) v(pwm_off) v(vout) i(vmvin) i(vmpvin) i(vmvdd18)

* Against a 2 ns step limit, 10 ns moves the PWM delay by 0.5 ns and the
* frequency by 0.01 % (tt), at half the run time.
tran 2n 18u 0 10n
wrdata controller.txt v(osc_en) v(clk) v(ramp) v(vlo) v(vc) v(pwm_off) v(vout) i(vmvin) i(vmpvin) i(vmvdd18)
.endc

.end
